# -----------------------------------------------------------------------------
# test_capacitance.py
# Pin capacitance by charge over swing
# -----------------------------------------------------------------------------

import pytest

from hence_aged import characterize, kit, netlist
from hence_aged.characterize import (HELD_SHARE, CharacterizationError, PinPowerTask, Task,
                                     capacitances, grid_groups_of, held_blend,
                                     pin_power_groups_of, thresholds)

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
    with pytest.raises(CharacterizationError, match="pin A lacks a rise capacitance sample"):
        capacitances(groups, "fresh", VDD)


# -- Held pins ----------------------------------------------------------------

NAND = "sg13g2_nand2_1"


def nand_groups():
    kit_cell = kit.kit_cell(CORNER, NAND)
    return (grid_groups_of(kit_cell, ["fresh"], {}, check=True)
            + pin_power_groups_of(kit_cell, ["fresh"], {}, check=True))


def held_charged(groups, switching_fc: dict, held_fc: dict) -> dict:
    """Fill the arc runs with switching charges and the held runs with held ones.

    Each charge map takes an input edge to the capacitances in fF of the
    successive slews, repeated as the slews run on.
    """
    for grid in groups:
        held = grid.refinement.loads == []
        values = held_fc if held else switching_fc
        for side in grid.sides:
            sign = -1.0 if side.in_edge == "rise" else 1.0
            series = values[side.in_edge]
            grid.results[("fresh", side)] = {
                (slew if held else (slew, grid.refinement.loads[0])):
                    {"charge": sign * series[index % len(series)] * 1e-15 * VDD}
                for index, slew in enumerate(grid.refinement.slews)}
    return capacitances(groups, "fresh", VDD)


def test_each_pin_of_a_nand_has_a_held_group():
    held = [grid for grid in nand_groups() if grid.refinement.loads == []]
    assert [grid.key for grid in held] == ["A:held", "B:held"]
    for grid in held:
        assert grid.groups == [] and grid.refinement.bounds == {}
        assert {side.levels for side in grid.sides} == {((("B" if grid.pin == "A" else "A"), 0),)}
        assert grid.refinement.slews[:2] == [0.0186, 0.04239] and len(grid.refinement.slews) == 8
        grid.refinement.phase = "grid"
        for slew in grid.refinement.wanted():
            grid.refinement.supply(slew, {})
        grid.refinement.advance()
        assert grid.refinement.finished


def test_held_pin_is_written_at_the_blend():
    # 4.0 fF switching and 2.4 fF held lie 1.6 fF apart, and 0.43 of that is 0.688 fF
    assert HELD_SHARE == 0.43
    assert held_blend(4.0, 2.4) == pytest.approx(3.312)
    pins = held_charged(nand_groups(), {"rise": [4.0], "fall": [3.6]}, {"rise": [2.4], "fall": [3.2]})
    assert pins["A"]["rise_capacitance"] == pytest.approx(3.312e-3)
    assert pins["A"]["fall_capacitance"] == pytest.approx((3.6 - HELD_SHARE * 0.4) * 1e-3)


@pytest.mark.parametrize("switching, held", [([3.0, 4.0], [2.0, 2.6]), ([4.0, 3.0], [2.6, 2.0])])
def test_held_range_blends_the_least_and_the_greatest(switching, held):
    pins = held_charged(nand_groups(), {"rise": switching, "fall": switching},
                        {"rise": held, "fall": held})
    low, high = held_blend(3.0, 2.0) * 1e-3, held_blend(4.0, 2.6) * 1e-3
    assert pins["B"]["rise_capacitance_range"] == pytest.approx([low, high])
    assert pins["B"]["fall_capacitance_range"] == pytest.approx([low, high])
    assert low < pins["B"]["rise_capacitance"] < high


def test_held_charge_off_the_held_slews_is_left_out():
    groups = nand_groups()
    held_charged(groups, {"rise": [4.0], "fall": [4.0]}, {"rise": [2.0], "fall": [2.0]})
    for grid in groups:
        if grid.refinement.loads == []:
            for side in grid.sides:
                grid.results[("fresh", side)][0.5 * sum(grid.refinement.slews[:2])] = {"charge": 1.0}
    assert capacitances(groups, "fresh", VDD)["A"]["rise_capacitance"] == \
        pytest.approx(held_blend(4.0, 2.0) * 1e-3)


def test_switching_charge_still_needed_with_held_runs():
    groups = nand_groups()
    held_charged(groups, {"rise": [4.0], "fall": [4.0]}, {"rise": [2.0], "fall": [2.0]})
    for grid in groups:
        if grid.refinement.loads != []:
            for side in grid.sides:
                if side.in_edge == "fall":
                    grid.results[("fresh", side)] = {}
    with pytest.raises(CharacterizationError, match="lacks a fall capacitance sample"):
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


def test_held_charge_is_positive_and_below_the_switching_charge(tmp_path):
    path = netlist.write_netlist(tmp_path / f"{NAND}.sp", netlist.fresh_copy(NAND), "fresh copy")
    groups = nand_groups()
    ports = netlist.kit_subcircuit(NAND).ports
    for grid in groups:
        held = grid.refinement.loads == []
        point = grid.refinement.slews[0] if held else (grid.refinement.slews[0],
                                                        grid.refinement.loads[0])
        for side in grid.sides:
            name = f"{grid.key.replace('->', '_').replace(':', '_')}_{side.label()}"
            if held:
                task = PinPowerTask(name=name, cell=NAND, ports=ports, netlist=str(path),
                                    corner=kit.corner(CORNER), pin=grid.pin, side=side,
                                    points=[point], thresholds=thresholds(CORNER))
                grid.results[("fresh", side)] = task.run(tmp_path / "run")
            else:
                task = Task(name=name, cell=NAND, ports=ports, netlist=str(path),
                            corner=kit.corner(CORNER), pin=grid.pin, output="Y", side=side,
                            out_edge=grid.out_edge, points=[point], thresholds=thresholds(CORNER))
                grid.results[("fresh", side)] = characterize.measure(task, tmp_path / "run")

    # nand2_1 pin A at typ and 18.6 ps draws near 3.7 fF switching and 2.2 to 2.4 fF held
    pins = capacitances(groups, "fresh", kit.corner(CORNER).vdd)
    for edge in ("rise", "fall"):
        low, high = pins["A"][f"{edge}_capacitance_range"]
        assert low == pytest.approx(high)
        assert 0.0030 < pins["A"][f"{edge}_capacitance"] < 0.0033
