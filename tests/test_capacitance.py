# -----------------------------------------------------------------------------
# test_capacitance.py
# Pin capacitance by charge over swing
# -----------------------------------------------------------------------------

import pytest

from hence_aged import characterize, kit, netlist
from hence_aged.characterize import (CharacterizationError, Task, capacitances, grid_groups_of,
                                     thresholds)

CORNER = kit.DEFAULT_CORNER
CELL   = "sg13g2_inv_1"
VDD    = 1.2


def inverter_groups():
    return grid_groups_of(kit.kit_cell(CORNER, CELL), ["fresh"], {}, check=True)


def charged(groups, rise_fc: float, fall_fc: float, extra: dict | None = None):
    """Fill every run at the smallest load with the charge of the given capacitances."""
    for grid in groups:
        smallest = grid.refinement.loads[0]
        for side in grid.sides:
            farads = rise_fc if side.in_edge == "rise" else fall_fc
            sign = -1.0 if side.in_edge == "rise" else 1.0
            grid.results[("fresh", side)] = {
                (slew, smallest): {"charge": sign * farads * 1e-15 * VDD}
                for slew in grid.refinement.slews
            }
            for point, farads_off in (extra or {}).items():
                grid.results[("fresh", side)][point(grid)] = {"charge": sign * farads_off * 1e-15 * VDD}
    return capacitances(groups, "fresh", VDD)


# -- Rise and fall ------------------------------------------------------------

@pytest.mark.parametrize("rise_fc, fall_fc", [(3.0, 4.0), (4.0, 3.0)])
def test_unequal_rise_and_fall_keep_their_places(rise_fc, fall_fc):
    pins = charged(inverter_groups(), rise_fc, fall_fc)
    assert pins["A"]["rise_capacitance"] == pytest.approx(rise_fc * 1e-3)
    assert pins["A"]["fall_capacitance"] == pytest.approx(fall_fc * 1e-3)
    assert pins["A"]["rise_capacitance_range"] == pytest.approx([rise_fc * 1e-3] * 2)
    assert pins["A"]["fall_capacitance_range"] == pytest.approx([fall_fc * 1e-3] * 2)


def test_off_grid_slews_are_left_out():
    def edge_midpoint(grid):
        slews = grid.refinement.slews
        return (0.5 * (slews[0] + slews[1]), grid.refinement.loads[0])

    def larger_load(grid):
        return (grid.refinement.slews[0], grid.refinement.loads[1])

    pins = charged(inverter_groups(), 3.0, 4.0, {edge_midpoint: 40.0, larger_load: 50.0})
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.003)
    assert pins["A"]["fall_capacitance_range"] == pytest.approx([0.004, 0.004])


def test_spread_over_slews_gives_the_range():
    groups = inverter_groups()
    charged(groups, 3.0, 4.0)
    for grid in groups:
        side = grid.sides[0]
        first = (grid.refinement.slews[0], grid.refinement.loads[0])
        sign = -1.0 if side.in_edge == "rise" else 1.0
        farads = 2.0 if side.in_edge == "rise" else 5.0
        grid.results[("fresh", side)][first] = {"charge": sign * farads * 1e-15 * VDD}
    pins = capacitances(groups, "fresh", VDD)
    assert pins["A"]["rise_capacitance_range"] == pytest.approx([0.002, 0.003])
    assert pins["A"]["fall_capacitance_range"] == pytest.approx([0.004, 0.005])


def test_missing_edge_refused():
    groups = inverter_groups()
    for grid in groups:
        for side in grid.sides:
            grid.results[("fresh", side)] = {}
    with pytest.raises(CharacterizationError, match="pin A lacks a rise or fall capacitance sample"):
        capacitances(groups, "fresh", VDD)


# -- Sign against ngspice -----------------------------------------------------

def test_charge_drawn_by_the_pin_is_positive(tmp_path):
    path = netlist.write_netlist(tmp_path / f"{CELL}.sp", netlist.fresh_copy(CELL), "fresh copy")
    groups = inverter_groups()
    for grid in groups:
        point = (grid.refinement.slews[0], grid.refinement.loads[0])
        for side in grid.sides:
            task = Task(name=f"sign_{side.label()}", cell=CELL,
                        ports=netlist.kit_subcircuit(CELL).ports, netlist=str(path),
                        corner=kit.corner(CORNER), pin="A", output="Y", side=side,
                        out_edge=grid.out_edge, points=[point], thresholds=thresholds(CORNER))
            grid.results[("fresh", side)] = characterize.measure(task, tmp_path / "run")

    # The whole charge of inv_1 pin A at typ is near 3.7 fF for either input edge
    pins = capacitances(groups, "fresh", kit.corner(CORNER).vdd)
    assert 0.003 < pins["A"]["rise_capacitance"] < 0.0045
    assert 0.003 < pins["A"]["fall_capacitance"] < 0.0045
