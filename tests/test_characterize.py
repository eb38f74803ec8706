# -----------------------------------------------------------------------------
# test_characterize.py
# Side states, output edges and arc decks
# -----------------------------------------------------------------------------

import copy
import re

import numpy
import pytest

from hence_aged import kit, netlist, spice
from hence_aged.characterize import (DELAY_BOUND, ENERGY_BOUNDS, ENERGY_WINDOW_NS, SETTLE_SHARE,
                                     T_HOLD_NS, CharacterizationError, SideState,
                                     count_side_states, deck_text, drive_class, expected_names,
                                     grid_groups_of, internal_energy, output_edge,
                                     pin_power_groups_of, pin_power_sides, power_sides,
                                     quiet_sides, runs_by_edge, sensitising_states, thresholds)

CORNER = kit.DEFAULT_CORNER


def group(cell, pin, when=None):
    for candidate in kit.kit_cell(CORNER, cell).timing:
        if candidate.related_pin == pin and candidate.when == when:
            return candidate
    raise AssertionError(f"{cell} has no group {pin} {when}")


def test_a221oi_side_states_counted_from_function():
    assert count_side_states(CORNER, "sg13g2_a221oi_1") == 21


def test_a221oi_c1_default_has_nine_states():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_a221oi_1")
    states = sensitising_states(kit_cell, group("sg13g2_a221oi_1", "C1"))
    assert len(states) == 9
    for levels in states:
        level = dict(levels)
        assert not (level["A1"] and level["A2"]) and not (level["B1"] and level["B2"])


def test_when_group_has_its_one_state():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_a221oi_1")
    states = sensitising_states(kit_cell, group("sg13g2_a221oi_1", "C1", "(!A1 * !A2 * !B1 * !B2)"))
    assert states == [(("A1", 0), ("A2", 0), ("B1", 0), ("B2", 0))]


def test_sample_cells_side_states():
    assert count_side_states(CORNER, "sg13g2_inv_1") == 1
    assert count_side_states(CORNER, "sg13g2_nand2_1") == 2
    assert count_side_states(CORNER, "sg13g2_nor3_1") == 3
    assert count_side_states(CORNER, "sg13g2_buf_8") == 1


def test_negative_unate_edges():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_nor3_1")
    runs = runs_by_edge(kit_cell, group("sg13g2_nor3_1", "A"))
    assert runs["rise"] == [SideState((("B", 0), ("C", 0)), "fall")]
    assert runs["fall"] == [SideState((("B", 0), ("C", 0)), "rise")]


def test_positive_unate_edges():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_buf_8")
    runs = runs_by_edge(kit_cell, group("sg13g2_buf_8", "A"))
    assert runs["rise"] == [SideState((), "rise")]
    assert runs["fall"] == [SideState((), "fall")]


def test_non_unate_default_takes_both_senses():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_xnor2_1")
    runs = runs_by_edge(kit_cell, group("sg13g2_xnor2_1", "A"))
    assert sorted(runs["rise"], key=str) == sorted([SideState((("B", 0),), "fall"),
                                                    SideState((("B", 1),), "rise")], key=str)
    assert len(runs["fall"]) == 2


def test_output_edge_both_orders():
    nand = kit.boolean("!(A&B)")
    assert output_edge(nand, "A", {"B": 1}, "rise") == "fall"
    assert output_edge(nand, "A", {"B": 1}, "fall") == "rise"
    assert output_edge(nand, "A", {"B": 0}, "rise") is None


def test_unsatisfiable_when_refused():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_nand2_1")
    bad = group("sg13g2_nand2_1", "A")
    bad = type(bad)(bad.output, "A", bad.timing_sense, bad.timing_type, "!B", None, bad.tables)
    with pytest.raises(CharacterizationError, match="no side state sensitises the arc"):
        sensitising_states(kit_cell, bad)


@pytest.mark.parametrize("text, refusal", [
    ("A &",    r"cannot parse Boolean expression 'A &'"),
    ("(A | B", r"unbalanced parentheses in '\(A \| B'"),
    ("A $ B",  r"cannot parse Boolean expression 'A \$ B'"),
])
def test_garbled_function_refused(text, refusal):
    with pytest.raises(kit.KitError, match=refusal):
        kit.boolean(text)


def test_fresh_and_aged_share_one_grid():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_nor3_1")
    groups = grid_groups_of(kit_cell, ["fresh", "aged_x"], {}, check=True)
    assert len(groups) == 6
    for grid in groups:
        names = set(grid.refinement.bounds)
        for state in ("fresh", "aged_x"):
            assert any(name.startswith(f"{state}/") for name in names)


def test_when_and_default_groups_share_the_pin_runs():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_a221oi_1")
    groups = grid_groups_of(kit_cell, ["fresh"], {}, check=True)
    c1_rise = next(grid for grid in groups if grid.key == "C1->Y:rise")
    assert len(c1_rise.sides) == 9
    assert len(c1_rise.groups) == 6
    assert len(c1_rise.members["C1->Y:default"]) == 9
    assert all(len(c1_rise.members[group.key]) == 1 for group in c1_rise.groups if group.when)


def test_low_end_points_join_the_kit_axes():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_nor3_1")
    grid = grid_groups_of(kit_cell, ["fresh"], {}, check=True)[0]
    assert len(grid.refinement.slews) == 8 and len(grid.refinement.loads) == 9
    assert grid.refinement.loads[:4] == [0.001, 0.00286, 0.008181, 0.0234]


# -- Slowest side state -------------------------------------------------------

def a221oi_a1_grid():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_a221oi_1")
    groups = grid_groups_of(kit_cell, ["fresh"], {}, check=True)
    return next(grid for grid in groups if grid.key == "A1->Y:rise")


def fill(grid, delays, slews, energies=None):
    point = (0.1, 0.01)
    energies = energies or [0.0] * len(delays)
    for side, delay, slew, energy in zip(grid.sides, delays, slews, energies):
        grid.results[("fresh", side)] = {point: {"delay": delay, "transition": slew,
                                                 "charge": 0.0, "energy": energy}}
    return grid.tables_at(point)


def test_default_group_takes_the_slowest_state_in_both_orders():
    grid = a221oi_a1_grid()
    assert len(grid.sides) == 3
    for delays, slews in (([0.1, 0.2, 0.3], [0.6, 0.5, 0.4]), ([0.3, 0.2, 0.1], [0.4, 0.5, 0.6])):
        tables = fill(grid, delays, slews)
        assert tables["fresh/A1->Y:default/cell_rise"] == 0.3
        assert tables["fresh/A1->Y:default/rise_transition"] == 0.6


def test_default_group_keeps_the_fastest_state_in_both_orders():
    grid = a221oi_a1_grid()
    for delays, slews in (([0.1, 0.2, 0.3], [0.6, 0.5, 0.4]), ([0.3, 0.2, 0.1], [0.4, 0.5, 0.6])):
        tables = fill(grid, delays, slews)
        assert tables["fresh/A1->Y:default/cell_rise fastest"] == 0.1
        assert tables["fresh/A1->Y:default/rise_transition fastest"] == 0.4
    fastest = [name for name in tables if name.endswith(" fastest")]
    assert all("/A1->Y:default/" in name for name in fastest) and len(fastest) == 2


def test_fastest_state_follows_crossing_side_states():
    # One side state is faster at the small load and another at the large one
    grid = a221oi_a1_grid()
    small, large = (0.1, 0.001), (0.1, 0.3)
    delays = {small: [0.05, 0.07, 0.09], large: [0.9, 0.8, 0.7]}
    for index, side in enumerate(grid.sides):
        grid.results[("fresh", side)] = {
            point: {"delay": values[index], "transition": 2 * values[index], "charge": 0.0,
                    "energy": 0.0}
            for point, values in delays.items()}
    for point, fastest, slowest in ((small, 0.05, 0.09), (large, 0.7, 0.9)):
        tables = grid.tables_at(point)
        assert tables["fresh/A1->Y:default/cell_rise fastest"] == fastest
        assert tables["fresh/A1->Y:default/rise_transition fastest"] == 2 * fastest
        assert tables["fresh/A1->Y:default/cell_rise"] == slowest


def test_fastest_tables_join_the_refinement():
    grid = a221oi_a1_grid()
    bounds = grid.refinement.bounds
    assert bounds["fresh/A1->Y:default/cell_rise fastest"] is DELAY_BOUND
    assert bounds["fresh/A1->Y:default/rise_transition fastest"] is DELAY_BOUND
    assert not [name for name in bounds if name.endswith(" fastest") and ":default/" not in name]


def test_when_group_takes_its_own_state():
    grid = a221oi_a1_grid()
    tables = fill(grid, [0.1, 0.2, 0.3], [0.6, 0.5, 0.4])
    for group in grid.groups:
        if group.when is None:
            continue
        side = grid.members[group.key][0]
        index = grid.sides.index(side)
        assert tables[f"fresh/{group.key}/cell_rise"] == [0.1, 0.2, 0.3][index]


def changed_kit(monkeypatch, change) -> None:
    shipped = copy.deepcopy(kit.read_liberty(CORNER))
    change(shipped)
    monkeypatch.setattr(kit, "read_liberty", lambda corner: shipped)


def test_unequal_slew_thresholds_refused(monkeypatch):
    def lower_fall(library):
        for attribute in library.attributes:
            if attribute.name == "slew_lower_threshold_pct_fall":
                attribute.value = 10

    changed_kit(monkeypatch, lower_fall)
    with pytest.raises(kit.KitError, match="unequal rise and fall slew thresholds"):
        thresholds(CORNER)


def test_missing_slew_threshold_refused(monkeypatch):
    def drop(library):
        library.attributes = [attribute for attribute in library.attributes
                              if attribute.name != "slew_lower_threshold_pct_rise"]

    changed_kit(monkeypatch, drop)
    with pytest.raises(kit.KitError, match="typ_1p20V_25C lacks slew_lower_threshold_pct_rise"):
        thresholds(CORNER)


# -- Internal energy ----------------------------------------------------------

def test_energy_of_a_rise_takes_off_the_load_charge_at_the_end():
    # 0.1 pF charged to 1.19 V, 4 fC more drawn, 10 pA leaking for 1 ns
    energy = internal_energy(vdd=1.2, load_pf=0.1, out_edge="rise",
                             supply_charge=-(0.1e-12 * 1.19 + 4e-15), quiet_current=-1e-11,
                             end_time=1e-9, end_level=1.19)
    assert energy == pytest.approx(1.2 * (4e-15 - 1e-20) * 1e12, rel=1e-9)


def test_energy_of_a_fall_keeps_the_whole_supply_charge():
    energy = internal_energy(vdd=1.2, load_pf=0.1, out_edge="fall", supply_charge=-4e-15,
                             quiet_current=-1e-11, end_time=1e-9, end_level=0.012)
    assert energy == pytest.approx(1.2 * (4e-15 - 1e-20) * 1e12, rel=1e-9)


def test_charge_returned_to_the_supply_gives_negative_energy():
    energy = internal_energy(vdd=1.2, load_pf=0.001, out_edge="fall", supply_charge=1e-15,
                             quiet_current=0.0, end_time=1e-9, end_level=0.0)
    assert energy == pytest.approx(-1.2e-3)


# -- Energy window against ngspice ---------------------------------------------

WINDOW_END = (T_HOLD_NS + ENERGY_WINDOW_NS) * 1e-9


def inverter_rise(tmp_path, load_pf: float) -> tuple:
    """Results of one sg13g2_inv_1 output rise at 18.6 ps, and its supply current."""
    cell = "sg13g2_inv_1"
    path = netlist.write_netlist(tmp_path / f"{cell}.sp", netlist.fresh_copy(cell), "fresh copy")
    grid = next(grid for grid in grid_groups_of(kit.kit_cell(CORNER, cell), ["fresh"], {},
                                                check=True) if grid.out_edge == "rise")
    task = grid.make_task("window", netlist.kit_subcircuit(cell).ports, str(path),
                          kit.corner(CORNER), thresholds(CORNER), grid.sides[0],
                          [(0.0186, load_pf)])
    printed = "print supply_0 end_time_0 end_level_0\n"
    deck = deck_text(task)
    assert printed in deck
    deck = deck.replace(printed, printed + "wrdata supply.txt i(VVDD)\n")
    results = spice.run_deck(tmp_path / "run", "window", deck, expected_names(task))
    return results, numpy.loadtxt(tmp_path / "run" / "supply.txt")


def test_energy_run_resumes_to_the_window_end(tmp_path):
    results, supply = inverter_rise(tmp_path, 0.001)
    assert results["end_time_0"] == pytest.approx(WINDOW_END, rel=1e-6)
    assert supply[-1, 0] == pytest.approx(WINDOW_END, rel=1e-6)

    # trapezoidal sum of the written current, which rings at the fast edge
    time, current = supply[:, 0], supply[:, 1]
    charge = float(numpy.sum(numpy.diff(time) * (current[1:] + current[:-1]) / 2))
    assert results["supply_0"] == pytest.approx(charge, rel=1e-5)


@pytest.mark.parametrize("load_pf, resumed", [(1.0, True), (1.5, False)])
def test_energy_run_ends_at_a_settled_stop_past_the_window(tmp_path, load_pf, resumed):
    # At 1.5 pF the output settles 0.8 ns after the window's end
    results, _ = inverter_rise(tmp_path, load_pf)
    vdd = kit.corner(CORNER).vdd
    if resumed:
        assert results["end_time_0"] == pytest.approx(WINDOW_END, rel=1e-6)
    else:
        assert WINDOW_END < results["end_time_0"] < WINDOW_END + 2e-9
        assert results["end_level_0"] >= (1 - SETTLE_SHARE) * vdd


def test_drive_class_from_the_name():
    assert [drive_class(f"sg13g2_buf_{drive}") for drive in (1, 2, 4, 8, 16)] == \
        ["standard", "standard", "high", "high", "high"]
    with pytest.raises(CharacterizationError, match="sg13g2_nokit has no drive suffix"):
        drive_class("sg13g2_nokit")


def test_energy_bounds_join_the_refinement_by_class():
    inverter = grid_groups_of(kit.kit_cell(CORNER, "sg13g2_inv_1"), ["fresh"], {}, check=True)
    buffer = grid_groups_of(kit.kit_cell(CORNER, "sg13g2_buf_8"), ["fresh"], {}, check=True)
    rise = next(grid for grid in inverter if grid.out_edge == "rise")
    assert rise.refinement.bounds["fresh/power:A->Y:default/rise_power"] == ENERGY_BOUNDS["standard"]
    assert ENERGY_BOUNDS["standard"].absolute == 0.5e-3
    fall = next(grid for grid in buffer if grid.out_edge == "fall")
    assert fall.refinement.bounds["fresh/power:A->X:default/fall_power"] == ENERGY_BOUNDS["high"]
    assert ENERGY_BOUNDS["high"].absolute == 3e-3


def test_power_when_group_takes_its_own_states():
    grid = a221oi_a1_grid()
    when_groups = [group for group in grid.power if group.when]
    assert len(when_groups) == 3
    for group in when_groups:
        assert len(grid.members[group.key]) == 1
    default = next(group for group in grid.power if group.when is None)
    assert grid.members[default.key] == grid.sides


def test_power_when_naming_its_related_pin_refused():
    grid = a221oi_a1_grid()
    group = copy.deepcopy(grid.power[0])
    group.when = "A1 & A2"
    with pytest.raises(CharacterizationError, match="names its own related pin"):
        power_sides(group, grid.sides)


def test_default_power_group_takes_the_mean_in_both_orders():
    grid = a221oi_a1_grid()
    for energies in ([0.001, 0.002, 0.006], [0.006, 0.002, 0.001]):
        tables = fill(grid, [0.1, 0.2, 0.3], [0.4, 0.5, 0.6], energies)
        assert tables["fresh/power:A1->Y:default/rise_power"] == pytest.approx(0.003)
        for group in grid.power:
            if group.when:
                index = grid.sides.index(grid.members[group.key][0])
                assert tables[f"fresh/{group.key}/rise_power"] == energies[index]


# -- Input-pin power ----------------------------------------------------------

def mux_select_group():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_mux2_1")
    groups = pin_power_groups_of(kit_cell, ["fresh"], {}, check=True)
    assert [group.key for group in groups] == ["A0:held", "A1:held", "S:power"]
    return groups[2]


def test_select_pin_moves_no_output_only_with_equal_data():
    sides = quiet_sides(kit.kit_cell(CORNER, "sg13g2_mux2_1"), "S")
    assert sorted((side.levels, side.in_edge) for side in sides) == [
        ((("A0", 0), ("A1", 0)), "fall"), ((("A0", 0), ("A1", 0)), "rise"),
        ((("A0", 1), ("A1", 1)), "fall"), ((("A0", 1), ("A1", 1)), "rise")]
    assert quiet_sides(kit.kit_cell(CORNER, "sg13g2_inv_1"), "A") == []


def test_select_pin_groups_take_their_states():
    group = mux_select_group()
    by_when = {power.when: group.members[power.key] for power in group.groups}
    assert {side.levels for side in by_when["(A0 * A1)"]} == {(("A0", 1), ("A1", 1))}
    assert {side.levels for side in by_when["(!A0 * !A1)"]} == {(("A0", 0), ("A1", 0))}
    assert len(by_when[None]) == 4
    assert group.refinement.slews[:2] == [0.0186, 0.04239] and len(group.refinement.slews) == 8
    assert set(group.refinement.bounds.values()) == {ENERGY_BOUNDS["standard"]}


def test_select_pin_when_naming_itself_refused():
    group = copy.deepcopy(mux_select_group().groups[0])
    group.when = "S & A0"
    with pytest.raises(CharacterizationError, match="names the pin itself"):
        pin_power_sides(group, quiet_sides(kit.kit_cell(CORNER, "sg13g2_mux2_1"), "S"))


def test_select_pin_energy_is_the_mean_of_each_edge_in_both_orders():
    group = mux_select_group()
    for low, high in ((0.001, 0.003), (0.003, 0.001)):
        for side in group.sides:
            rising = side.in_edge == "rise"
            energy = (low if side.levels[0][1] == 0 else high) + (0.0 if rising else 0.01)
            group.results[("fresh", side)] = {0.1: {"energy": energy}}
        tables = group.tables_at(0.1)
        assert tables["fresh/power:none->S:default/rise_power"] == pytest.approx(0.002)
        assert tables["fresh/power:none->S:default/fall_power"] == pytest.approx(0.012)
        assert tables["fresh/power:none->S:(A0 * A1)/rise_power"] == pytest.approx(high)
        assert tables["fresh/power:none->S:(!A0 * !A1)/fall_power"] == pytest.approx(low + 0.01)


def test_select_pin_deck_leaves_the_output_unloaded():
    group = mux_select_group()
    side = group.members["power:none->S:(A0 * A1)"][0]
    task = group.make_task("select", ["A0", "A1", "S", "VDD", "VSS", "X"], "mux.sp",
                           kit.corner(CORNER), thresholds(CORNER), side, [0.1, 0.2])
    deck = task.deck()
    assert deck.startswith("* hence-aged input-pin power run select\n")
    assert "CLOAD" not in deck and "VSIDE_A0 A0 0 DC 1.2" in deck
    stops = [line for line in deck.splitlines() if line.startswith("stop when")]
    assert len(stops) == 2
    assert all("when vvdd#branch > -1e-06" in line and "when vin#branch < 1e-06" in line
               for line in stops)


# -- Extreme corners ----------------------------------------------------------

def kit_conditions(corner: str) -> tuple:
    """Voltage and temperature of the kit Liberty's operating_conditions, read as text."""
    text = (kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{corner}.lib").read_text()
    block = re.search(r"operating_conditions \(\S+\) \{(.*?)\}", text, re.S).group(1)
    voltage = float(re.search(r"voltage : ([0-9.]+);", block).group(1))
    temperature = float(re.search(r"temperature : (-?[0-9.]+);", block).group(1))
    return voltage, temperature


@pytest.mark.parametrize("corner, section", [("slow_1p08V_125C", "mos_ss"),
                                             ("fast_1p65V_m40C", "mos_ff")])
def test_extreme_corner_decks_follow_the_kit(corner, section):
    voltage, temperature = kit_conditions(corner)
    assert (voltage, temperature) == ((1.08, 125.0) if corner.startswith("slow") else (1.65, -40.0))
    grid = grid_groups_of(kit.kit_cell(corner, "sg13g2_inv_1"), ["fresh"], {}, check=True)[0]
    side = grid.sides[0]
    task = grid.make_task("deck", ["Y", "A", "VDD", "VSS"], "inv.sp", kit.corner(corner),
                          thresholds(corner), side, [(0.1, 0.01)])
    deck = deck_text(task)
    assert f".lib cornerMOSlv.lib {section}\n" in deck
    assert f".temp {temperature:g}\n" in deck
    assert f"VVDD VDD 0 {voltage:g}\n" in deck
    assert f"val={voltage / 2:g}" in deck
    low, high = (0.0, voltage) if side.in_edge == "rise" else (voltage, 0.0)
    assert f"PWL(0 {low:g} 5e-11 {low:g} '5e-11+slew/0.6' {high:g})" in deck
