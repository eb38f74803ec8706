# -----------------------------------------------------------------------------
# test_checks.py
# Written power and capacitance against direct runs
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from hence_aged import build, checks, cli, kit, netlist, power, spice
from hence_aged.checks import (CapacitanceComparison, CheckError, EnergyComparison,
                               LeakageComparison, LeakageState, MeanComparison, ScreenComparison)

ROOT    = Path(__file__).resolve().parent.parent
FRESH   = ROOT / "libraries" / "sample" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
LIBRARY = "sg13g2_stdcell_typ_1p20V_25C_fresh"
CORNER  = kit.DEFAULT_CORNER
INV     = "sg13g2_inv_1"
NAND    = "sg13g2_nand2_1"
BUF     = "sg13g2_buf_8"


def edited(tmp_path: Path, old: str, new: str, name: str = "edited.lib") -> Path:
    text = FRESH.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def inverter_value(pattern: str) -> str:
    """First match of a pattern inside sg13g2_inv_1 of the committed library."""
    text = FRESH.read_text()
    match = re.compile(pattern).search(text, text.index(f"cell ({INV})"))
    assert match is not None, pattern
    return match.group(1)


def inverter_block(text: str, opening: str) -> tuple:
    """Start and end of the first group that opens with this line inside sg13g2_inv_1."""
    start = text.index(opening, text.index(f"cell ({INV})"))
    indent = text[text.rindex("\n", 0, start) + 1:start]
    end = text.index(f"\n{indent}}}\n", start) + len(indent) + 3
    return start - len(indent), end


# -- Energy -------------------------------------------------------------------

def energy(cell: str, written: float, direct: float = 5e-3) -> EnergyComparison:
    return EnergyComparison(LIBRARY, "fresh", cell, "A->Y", "rise_power", (0.1, 0.01),
                            written, direct)


def test_standard_energy_bound_just_past():
    assert energy(INV, 5e-3 + 0.49e-3).passed
    assert energy(INV, 5e-3 - 0.49e-3).passed
    assert not energy(INV, 5e-3 + 0.51e-3).passed
    assert not energy(INV, 5e-3 - 0.51e-3).passed


def test_high_energy_bound_just_past():
    assert energy(BUF, 5e-3 + 2.9e-3).passed
    assert energy(BUF, 5e-3 - 2.9e-3).passed
    assert not energy(BUF, 5e-3 + 3.1e-3).passed
    assert not energy(BUF, 5e-3 - 3.1e-3).passed


def test_energy_bound_follows_drive():
    assert energy(BUF, 6e-3).passed
    assert not energy(INV, 6e-3).passed


def test_worst_energy_per_class_in_both_orders():
    small_inv, large_inv = energy(INV, 5.1e-3), energy(INV, 5.3e-3)
    small_buf, large_buf = energy(BUF, 6e-3), energy(BUF, 7e-3)
    for items in ([small_inv, large_inv, small_buf, large_buf],
                  [large_buf, small_buf, large_inv, small_inv]):
        worst = checks.worst_by_class(items)
        assert list(worst) == ["standard", "high"]
        assert worst["standard"] is large_inv
        assert worst["high"] is large_buf


def test_group_line_shows_the_worst_point_in_both_orders():
    small, large = energy(INV, 5.1e-3), energy(INV, 5.3e-3)
    for items in ([small, large], [large, small]):
        lines = checks.group_lines(items)
        assert len(lines) == 1
        assert "error +0.3000 fJ" in lines[0] and lines[0].endswith("worst of 2 points")


# -- Capacitance --------------------------------------------------------------

def capacitance(written: float, direct: float = 3.7e-3) -> CapacitanceComparison:
    return CapacitanceComparison(LIBRARY, "fresh", INV, "A", "rise", (0.2, 0.001), written, direct)


def test_capacitance_bound_just_past_both_signs():
    assert capacitance(3.7e-3 * 1.049).passed
    assert capacitance(3.7e-3 * 0.951).passed
    assert not capacitance(3.7e-3 * 1.051).passed
    assert not capacitance(3.7e-3 * 0.949).passed


def test_worst_capacitance_in_both_orders():
    small, large = capacitance(3.7e-3 * 1.01), capacitance(3.7e-3 * 0.97)
    assert checks.worst([small, large]) is large
    assert checks.worst([large, small]) is large
    with pytest.raises(CheckError, match="no comparison was made"):
        checks.worst([])


def test_capacitance_point_lies_off_the_grid():
    slews = [0.0186, 0.04239, 0.0695, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    slew, load = checks.capacitance_point(slews + [1.885, 0.0186], [0.001, 0.001])
    assert slew == pytest.approx(0.174 + 0.37 * (0.3294 - 0.174))
    assert slew != pytest.approx(0.5 * (0.174 + 0.3294))
    assert load == 0.001


def test_capacitance_point_takes_the_smallest_load_in_both_orders():
    slews = [0.02, 0.1, 0.5]
    assert checks.capacitance_point(slews, [0.001, 0.002])[1] == 0.001
    assert checks.capacitance_point(slews, [0.002, 0.001])[1] == 0.001


def test_capacitance_point_needs_two_slews():
    with pytest.raises(CheckError, match="needs two slew indexes and a load index"):
        checks.capacitance_point([0.1], [0.001])


# -- AC screen ----------------------------------------------------------------

def screen(ratio: float) -> ScreenComparison:
    return ScreenComparison(LIBRARY, "fresh", INV, "A", (), 3.7e-3, 3.7e-3 * ratio)


def test_screen_bounds_just_past():
    assert not screen(0.59).passed
    assert screen(0.61).passed
    assert screen(1.39).passed
    assert not screen(1.41).passed


def test_screen_ratio_range_in_both_orders():
    low, high = screen(0.7), screen(0.9)
    assert checks.ratio_range([low, high]) == (low, high)
    assert checks.ratio_range([high, low]) == (low, high)


def test_first_sensitising_state():
    nand2 = kit.kit_cell(CORNER, "sg13g2_nand2_1")
    nor3 = kit.kit_cell(CORNER, "sg13g2_nor3_1")
    assert checks.first_sensitising(nand2, "A", "Y") == (("B", 1),)
    assert checks.first_sensitising(nor3, "B", "Y") == (("A", 0), ("C", 0))


def test_ac_sign_on_a_plain_capacitor(tmp_path):
    include = netlist.write_netlist(tmp_path / f"{INV}.sp", netlist.fresh_copy(INV),
                                    f"{INV} fresh, included but not placed")
    deck = checks.screen_deck(kit.corner(CORNER), str(include), "A", (), "CPIN A 0 5f",
                              "plain 5 fF capacitor")
    values = spice.run_deck(spice.prepare_folder(tmp_path / "run"), "plain_capacitor", deck,
                            checks.SCREEN_NAMES)
    assert checks.ac_capacitance(values["current_imag"], checks.SCREEN_HZ) == \
        pytest.approx(5e-15, rel=0.01)


# -- Leakage ------------------------------------------------------------------

def leakage(written: float, direct_pw: float = 80.0) -> LeakageComparison:
    return LeakageComparison(LIBRARY, "fresh", INV, "A", written, 1e-12, direct_pw * 1e-12)


def test_leakage_bound_just_past_both_signs():
    assert leakage(80.0 * 1.049).passed
    assert leakage(80.0 * 0.951).passed
    assert not leakage(80.0 * 1.051).passed
    assert not leakage(80.0 * 0.949).passed


def test_leakage_in_the_library_unit():
    assert LeakageComparison(LIBRARY, "fresh", INV, "A", 0.08, 1e-9, 80e-12).passed
    assert not LeakageComparison(LIBRARY, "fresh", INV, "A", 80.0, 1e-9, 80e-12).passed


def mean(written: float) -> MeanComparison:
    return MeanComparison(LIBRARY, "fresh", INV, written, 60.0, 2, 1e-12)


def test_cell_leakage_mean_bound_just_past_both_signs():
    assert mean(60.0 * 1.0009).passed
    assert mean(60.0 * 0.9991).passed
    assert not mean(60.0 * 1.0011).passed
    assert not mean(60.0 * 0.9989).passed


def test_leakage_states_complete_and_once():
    inputs = ["A", "B"]
    states = [LeakageState(when, power.parse_when(when, inputs), 1.0)
              for when in ("!A&!B", "!A&B", "A&!B", "A&B")]
    checks.state_inventory(NAND, states, inputs)
    checks.state_inventory(NAND, list(reversed(states)), inputs)
    with pytest.raises(CheckError, match=r"A&B given twice; A&!B missing; the states must be the "
                                         r"4 input vectors, each once"):
        checks.state_inventory(NAND, states[:2] + [states[3], states[3]], inputs)
    with pytest.raises(CheckError, match=r"states: !A&!B missing"):
        checks.state_inventory(NAND, states[1:], inputs)


# -- Reading libraries --------------------------------------------------------

def test_committed_library_read():
    library = checks.read_library(FRESH)
    assert (library.corner, library.state, library.unit_watts) == (CORNER, "fresh", 1e-12)
    assert list(library.cells) == [INV, "sg13g2_nand2_1", "sg13g2_nor3_1", BUF]
    inverter = library.cells[INV]
    assert [table.name for table in inverter.power] == ["rise_power", "fall_power"]
    capacitance = inverter_value(r"\n      capacitance : ([^;]+);")
    assert inverter.pins["A"].capacitance == pytest.approx(float(capacitance))
    leakage = {when: float(inverter_value(rf'value : ([^;]+);\n\s+when : "{re.escape(when)}";'))
               for when in ("!A", "A")}
    assert {state.when: state.value for state in inverter.leakage} == leakage
    assert leakage["!A"] != leakage["A"]


def test_missing_library_refused(tmp_path):
    with pytest.raises(CheckError, match=r"library .*none\.lib is missing"):
        checks.read_library(tmp_path / "none.lib")


def test_cell_without_internal_power_refused(tmp_path):
    text = FRESH.read_text()
    start, end = inverter_block(text, "internal_power () {")
    path = tmp_path / "no_power.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CheckError, match=f"{LIBRARY} {INV} has no internal_power group"):
        checks.read_library(path)


def test_cell_without_leakage_refused(tmp_path):
    text = FRESH.read_text()
    for _ in range(2):
        start, end = inverter_block(text, "leakage_power () {")
        text = text[:start] + text[end:]
    path = tmp_path / "no_leakage.lib"
    path.write_text(text)
    with pytest.raises(CheckError, match=f"{LIBRARY} {INV} has no leakage_power group"):
        checks.read_library(path)


def test_garbled_leakage_value_refused(tmp_path):
    path = edited(tmp_path, "value : 40.6588;", "value : 4o.6588;")
    with pytest.raises(CheckError, match=r"sg13g2_inv_1 leakage_power value at !A '4o\.6588' "
                                         r"is not a number"):
        checks.read_library(path)


def test_garbled_capacitance_refused(tmp_path):
    value = inverter_value(r"\n      capacitance : ([^;]+);")
    garbled = value[:4] + "x" + value[4:]
    path = edited(tmp_path, f"capacitance : {value};", f"capacitance : {garbled};")
    with pytest.raises(CheckError, match=rf"sg13g2_inv_1 pin A capacitance '{re.escape(garbled)}' "
                                         r"is not a number"):
        checks.read_library(path)


def test_garbled_power_table_refused(tmp_path):
    row = inverter_value(r'rise_power \(\S+\) \{\s*index_1 \("[^"]*"\);\s*'
                         r'index_2 \("[^"]*"\);\s*values \( \\\s*"([^,]+, [^,]+),')
    first, second = row.split(", ")
    path = edited(tmp_path, f'"{first}, {second},', f'"{first}, {second[:3]}x{second[3:]},')
    with pytest.raises(CheckError, match=r"sg13g2_inv_1 A->Y rise_power cannot be read"):
        checks.read_library(path)


def test_garbled_when_refused(tmp_path):
    path = edited(tmp_path, 'when : "A";', 'when : "A&&";')
    with pytest.raises(CheckError, match=r"sg13g2_inv_1 leakage_power: when 'A&&' is not a "
                                         r"product of input levels"):
        checks.read_library(path)


def test_when_naming_a_stranger_refused(tmp_path):
    path = edited(tmp_path, 'when : "A";', 'when : "Q";')
    with pytest.raises(CheckError, match=r"names Q, which is not an input"):
        checks.read_library(path)


def test_unparsable_library_refused(tmp_path):
    path = edited(tmp_path, f"cell ({INV}) {{", f"cell ({INV}) {{ {{")
    with pytest.raises(CheckError, match=r"edited\.lib cannot be parsed"):
        checks.read_library(path)


def test_wrong_kit_library_refused(tmp_path):
    path = edited(tmp_path, f"library ({LIBRARY})", "library (nokit_stdcell_typ_1p20V_25C_fresh)")
    with pytest.raises(CheckError, match="library name nokit_stdcell_typ_1p20V_25C_fresh names "
                                         "no kit corner"):
        checks.read_library(path)


def test_wrong_time_unit_refused(tmp_path):
    path = edited(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(CheckError, match="the checks need 1ns, 1pf and 1V"):
        checks.read_library(path)


def test_garbled_leakage_unit_refused(tmp_path):
    path = edited(tmp_path, 'leakage_power_unit : "1pW";', 'leakage_power_unit : "3pW";')
    with pytest.raises(CheckError, match=r"leakage_power_unit '3pW' is not 1, 10 or 100"):
        checks.read_library(path)


# -- Failures in a check run --------------------------------------------------

def test_unknown_check_refused(tmp_path):
    with pytest.raises(CheckError, match=r"unknown checks \['timing'\]"):
        checks.check_libraries([FRESH], tmp_path, tmp_path, 1, kinds=["timing"])


def test_no_jobs_refused(tmp_path):
    with pytest.raises(CheckError, match="jobs must be at least 1"):
        checks.check_libraries([FRESH], tmp_path, tmp_path, 0)


def test_missing_library_fails_every_check(tmp_path):
    report = checks.check_libraries([tmp_path / "none.lib"], tmp_path, tmp_path, 1)
    assert not report.passed
    assert not any(report.check_passed(kind) for kind in checks.CHECKS)
    assert any("none.lib is missing" in line for line in report.lines())


def test_missing_netlist_fails(tmp_path):
    report = checks.check_libraries([FRESH], tmp_path / "netlists", tmp_path, 1, cells=[INV])
    assert not report.passed
    assert report.comparisons == {kind: [] for kind in checks.CHECKS}
    assert any(f"{INV}.sp of {LIBRARY} {INV} is missing" in line for line in report.lines())


def test_cell_absent_from_library_fails(tmp_path):
    report = checks.check_libraries([FRESH], tmp_path, tmp_path, 1, cells=["sg13g2_xor2_1"])
    assert not report.passed
    assert f"FAIL inputs: library {LIBRARY} lacks sg13g2_xor2_1" in report.lines()


def test_failed_ngspice_run_fails(tmp_path):
    broken = tmp_path / "netlists" / LIBRARY / f"{INV}.sp"
    broken.parent.mkdir(parents=True)
    broken.write_text("* a netlist without its subcircuit\n")
    report = checks.check_libraries([FRESH], tmp_path / "netlists", tmp_path / "out", 1,
                                    cells=[INV], kinds=["screen"])
    assert not report.passed and not report.comparisons["screen"]
    failures = [line for line in report.lines() if line.startswith("FAIL screen")]
    assert len(failures) == 1 and "ngspice" in failures[0]


def test_cli_exits_one_and_writes_report(tmp_path, capsys):
    code = cli.main(["check", "--lib", str(tmp_path / "none.lib"), "--netlists",
                     str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1"])
    assert code == 1
    assert "CHECKS FAIL" in capsys.readouterr().out
    data = json.loads((tmp_path / "out" / "report" / "checks.json").read_text())
    assert data["passed"] is False and "none.lib is missing" in data["inputs"][0]["message"]
    assert "CHECKS FAIL" in (tmp_path / "out" / "report" / "checks.txt").read_text()


# -- Power groups and leakage states -----------------------------------------

def cell_block(text: str, cell: str, opening: str, contains: str = "") -> tuple:
    """Start and end of the first group of a cell that opens with this line and holds a text."""
    at = text.index(f"cell ({cell})")
    while True:
        start = text.index(opening, at)
        indent = text[text.rindex("\n", 0, start) + 1:start]
        end = text.index(f"\n{indent}}}\n", start) + len(indent) + 3
        if contains in text[start:end]:
            return start - len(indent), end
        at = end


def library_without(path: Path, cell: str, opening: str, contains: str = "") -> Path:
    text = FRESH.read_text()
    start, end = cell_block(text, cell, opening, contains)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:start] + text[end:])
    return path


def planned(path: Path, tmp_path: Path, cell: str, kind: str) -> list:
    root = tmp_path / "netlists"
    library = checks.read_library(path)
    target = build.netlist_path(library.name, cell, root)
    if not target.is_file():
        netlist.write_netlist(target, netlist.fresh_copy(cell), f"{cell} fresh, kit subcircuit")
    return checks.PLANNERS[kind](checks.bench(library, library.cells[cell], root))


def test_committed_power_groups_match_the_kit(tmp_path):
    for cell in (INV, NAND, "sg13g2_nor3_1", BUF):
        planned_tables = [(group.table.group.key, group.table.name)
                          for group in planned(FRESH, tmp_path, cell, "energy")]
        kit_tables = [(group.key, name) for group in kit.kit_cell(CORNER, cell).power
                      for name in group.tables if name in ("rise_power", "fall_power")]
        assert sorted(planned_tables) == sorted(kit_tables)


def test_missing_power_group_fails(tmp_path):
    path = library_without(tmp_path / "no_b.lib", NAND, "internal_power () {",
                           'related_pin : "B";')
    netlist.write_netlist(build.netlist_path(LIBRARY, NAND, tmp_path / "netlists"),
                          netlist.fresh_copy(NAND), f"{NAND} fresh, kit subcircuit")
    report = checks.check_libraries([path], tmp_path / "netlists", tmp_path / "out", 1,
                                    cells=[NAND], kinds=["energy"])
    assert not report.passed
    assert (f"FAIL energy: {LIBRARY} {NAND}: {LIBRARY} {NAND} internal_power: "
            f"power:B->Y:default is missing") in report.lines()
    assert "ENERGY FAIL: 0 comparisons, 0 misses, 1 failures" in report.lines()


def test_missing_power_table_fails(tmp_path):
    path = library_without(tmp_path / "no_fall.lib", INV, "fall_power (", "values")
    with pytest.raises(CheckError, match=r"sg13g2_inv_1 internal_power: power:A->Y:default lacks "
                                         r"fall_power$"):
        planned(path, tmp_path, INV, "energy")


def test_repeated_and_foreign_power_groups_fail(tmp_path):
    text = FRESH.read_text()
    start, end = cell_block(text, INV, "internal_power () {")
    group = text[start:end]
    foreign = group.replace('related_pin : "A";', 'related_pin : "A";\n        when : "B";')
    for name, added, message in (
            ("twice.lib", group, r"power:A->Y:default rise_power given twice; power:A->Y:default "
                                 r"fall_power given twice$"),
            ("foreign.lib", foreign, r"power:A->Y:B is not a group of the kit cell$")):
        path = tmp_path / name
        path.write_text(text[:end] + added + text[end:])
        with pytest.raises(CheckError, match=message):
            planned(path, tmp_path, INV, "energy")


def test_power_group_left_out_by_the_build_is_excused(tmp_path):
    path = library_without(tmp_path / "build" / "lib" / f"{LIBRARY}.lib", NAND,
                           "internal_power () {", 'related_pin : "B";')
    record = build.record_path(tmp_path / "build", LIBRARY, NAND)
    record.parent.mkdir(parents=True)

    # Record lists another group
    record.write_text(json.dumps({"power_left_out": [{"group": "power:A->Y:default",
                                                      "reason": "missed"}]}))
    with pytest.raises(CheckError, match=r"power:B->Y:default is missing"):
        planned(path, tmp_path, NAND, "energy")

    # Record lists this group
    record.write_text(json.dumps({"power_left_out": [{"group": "power:B->Y:default",
                                                      "reason": "missed"}]}))
    groups = planned(path, tmp_path, NAND, "energy")
    assert {group.table.related_pin for group in groups} == {"A"}

    # Garbled record
    record.write_text("{ power_left_out")
    with pytest.raises(CheckError, match=r"stored record .*sg13g2_nand2_1\.json cannot be read"):
        planned(path, tmp_path, NAND, "energy")


def test_wrong_leakage_state_fails(tmp_path):
    path = edited(tmp_path, 'when : "A&!B";', 'when : "A&B";')
    netlist.write_netlist(build.netlist_path(LIBRARY, NAND, tmp_path / "netlists"),
                          netlist.fresh_copy(NAND), f"{NAND} fresh, kit subcircuit")
    report = checks.check_libraries([path], tmp_path / "netlists", tmp_path / "out", 1,
                                    cells=[NAND], kinds=["leakage"])
    assert not report.passed
    assert (f"FAIL leakage: {LIBRARY} {NAND}: {LIBRARY} {NAND} leakage_power states: A&B given "
            f"twice; A&!B missing; the states must be the 4 input vectors, each once"
            ) in report.lines()


def test_missing_leakage_state_fails(tmp_path):
    path = library_without(tmp_path / "no_state.lib", NAND, "leakage_power () {", '"!A&B"')
    with pytest.raises(CheckError, match=r"leakage_power states: !A&B missing"):
        planned(path, tmp_path, NAND, "leakage")


def test_every_leakage_state_compared(tmp_path):
    netlist.write_netlist(build.netlist_path(LIBRARY, NAND, tmp_path / "netlists"),
                          netlist.fresh_copy(NAND), f"{NAND} fresh, kit subcircuit")
    report = checks.check_libraries([FRESH], tmp_path / "netlists", tmp_path / "out", 1,
                                    cells=[NAND], kinds=["leakage"])
    assert report.check_passed("leakage"), "\n".join(report.lines())
    states = [item for item in report.comparisons["leakage"] if isinstance(item, LeakageComparison)]
    assert [item.when for item in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert len({round(item.direct * 1e15) for item in states}) == 4


# -- Runs on sg13g2_inv_1 -----------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("netlists")
    netlist.write_netlist(root / LIBRARY / f"{INV}.sp", netlist.fresh_copy(INV),
                          f"{INV} fresh, unchanged kit subcircuit")
    return root


def inverter_report(netlists: Path, tmp_path: Path, kind: str):
    report = checks.check_libraries([FRESH], netlists, tmp_path, 2, cells=[INV], kinds=[kind])
    print("\n".join(report.lines()))
    assert report.check_passed(kind), "\n".join(report.lines())
    return report.comparisons[kind]


def test_inverter_energy(netlists, tmp_path):
    comparisons = inverter_report(netlists, tmp_path, "energy")
    assert [item.table for item in comparisons] == ["rise_power"] * 3 + ["fall_power"] * 3
    assert all(item.drive == "standard" for item in comparisons)
    assert 2.5 > comparisons[2].point[0] > 1.263


def test_inverter_capacitance(netlists, tmp_path):
    comparisons = inverter_report(netlists, tmp_path, "capacitance")
    assert [item.edge for item in comparisons] == ["rise", "fall"]
    for item in comparisons:
        assert item.direct == pytest.approx(3.749e-3, rel=0.01)


def test_nand_capacitance_runs_the_held_state_and_blends(tmp_path):
    netlist.write_netlist(build.netlist_path(LIBRARY, NAND, tmp_path / "netlists"),
                          netlist.fresh_copy(NAND), f"{NAND} fresh, kit subcircuit")
    library = checks.read_library(FRESH)
    bench = checks.bench(library, library.cells[NAND], tmp_path / "netlists")
    groups = checks.capacitance_groups(bench)
    assert [len(group.held) for group in groups] == [2, 2]
    assert all(task.points == [group.point[0]] for group in groups for task in group.held)

    report = checks.check_libraries([FRESH], tmp_path / "netlists", tmp_path / "out", 2,
                                    cells=[NAND], kinds=["capacitance"])
    print("\n".join(report.lines()))
    assert report.check_passed("capacitance"), "\n".join(report.lines())
    assert len(report.comparisons["capacitance"]) == 4


@pytest.mark.parametrize("switching, held", [((-4.8e-15, 4.4e-15), (-2.4e-15, 2.8e-15)),
                                             ((-2.4e-15, 2.8e-15), (-4.8e-15, 4.4e-15))])
def test_capacitance_group_blends_each_edge(tmp_path, switching, held):
    netlist.write_netlist(build.netlist_path(LIBRARY, NAND, tmp_path / "netlists"),
                          netlist.fresh_copy(NAND), f"{NAND} fresh, kit subcircuit")
    library = checks.read_library(FRESH)
    group = checks.capacitance_groups(checks.bench(library, library.cells[NAND],
                                                   tmp_path / "netlists"))[0]
    results = {}
    for task in group.switching:
        charge = switching[0] if task.side.in_edge == "rise" else switching[1]
        results[task.name] = {group.point: {"charge": charge}}
    for task in group.held:
        charge = held[0] if task.side.in_edge == "rise" else held[1]
        results[task.name] = {group.point[0]: {"charge": charge}}
    direct = {item.edge: item.direct for item in group.evaluate(results)}

    # Charge over 1.2 V in pF, blended 0.43 of the way to the held figure
    def blend(first: float, second: float) -> float:
        return (abs(first) - 0.43 * (abs(first) - abs(second))) / 1.2 * 1e12

    assert direct["rise"] == pytest.approx(blend(switching[0], held[0]))
    assert direct["fall"] == pytest.approx(blend(switching[1], held[1]))


def test_inverter_screen(netlists, tmp_path):
    comparisons = inverter_report(netlists, tmp_path, "screen")
    assert len(comparisons) == 1
    assert comparisons[0].ac == pytest.approx(2.755e-3, rel=0.01)


def test_inverter_leakage(netlists, tmp_path):
    low, high, mean_check = inverter_report(netlists, tmp_path, "leakage")
    assert (low.when, high.when) == ("!A", "A")
    assert math.isclose(high.direct, 79.53e-12, rel_tol=0.01)
    assert high.direct > 1.5 * low.direct
    assert mean_check.states == 2


def test_two_corners_of_one_state_keep_their_own_runs(netlists, tmp_path):
    # Task names carry the library, so the fresh runs of two corners cannot mix
    slow = FRESH.parent / "sg13g2_stdcell_slow_1p08V_125C_fresh.lib"
    slow_name = "sg13g2_stdcell_slow_1p08V_125C_fresh"
    netlist.write_netlist(netlists / slow_name / f"{INV}.sp", netlist.fresh_copy(INV),
                          f"{INV} fresh, unchanged kit subcircuit")
    report = checks.check_libraries([FRESH, slow], netlists, tmp_path, 2, cells=[INV],
                                    kinds=["leakage"])
    assert report.check_passed("leakage"), "\n".join(report.lines())
    states = [item for item in report.comparisons["leakage"]
              if isinstance(item, checks.LeakageComparison) and item.when == "A"]
    assert sorted(item.library for item in states) == sorted([LIBRARY, slow_name])
    assert states[0].direct != pytest.approx(states[1].direct, rel=0.05)
