# -----------------------------------------------------------------------------
# test_sta_design.py
# Path checks and their report
# -----------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from hence_aged import libread
from hence_aged.sta import design, opensta, report, transistor
from hence_aged.sta.design import PathCheck, PathsError, Setting
from hence_aged.sta.report import PathsReportError
from hence_aged.sta.reported import (CLOCK_PERIOD_NS, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF, Stage,
                                     TimedPath)

ROOT    = Path(__file__).resolve().parent.parent
EIGHT   = ROOT / "libraries" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
CASES   = ROOT / "tests" / "cases" / "path"
FASTEST = CASES / "fastest"
CORNER  = "typ_1p20V_25C"
MUX     = "sg13g2_mux2_1"
NAMES   = {"fresh": "sg13g2_stdcell_typ_1p20V_25C_fresh",
           "aged":  "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed"}


def stage(cell: str, input_pin: str, output_pin: str, index: int = 0) -> Stage:
    return Stage(f"u{index}", cell, input_pin, output_pin, f"n{index}", f"n{index + 1}", "rise",
                 "fall", 0.05, 0.01, 0.1, 0.1 * (index + 1))


# -- Timing group of a side state ---------------------------------------------

def test_stage_group_follows_the_side_state():
    library = libread.read_liberty(EIGHT)
    xnor = library.cells["sg13g2_xnor2_1"]
    assert design.stage_group(xnor, stage("sg13g2_xnor2_1", "B", "Y"), {"A": 0}) == ("B", "Y", "!A")
    assert design.stage_group(xnor, stage("sg13g2_xnor2_1", "B", "Y"), {"A": 1}) == ("B", "Y", "A")
    assert design.stage_group(xnor, stage("sg13g2_xnor2_1", "A", "Y"), {"B": 1}) == ("A", "Y", "B")
    nand = library.cells["sg13g2_nand2_1"]
    assert design.stage_group(nand, stage("sg13g2_nand2_1", "A", "Y"), {"B": 1}) == ("A", "Y", None)
    with pytest.raises(PathsError, match="sg13g2_nand2_1 has no timing group from C to Y"):
        design.stage_group(nand, stage("sg13g2_nand2_1", "C", "Y"), {"A": 1, "B": 1})


# -- Bound --------------------------------------------------------------------

def check(path_ns: float, reference_ns: float = 1.0, design_ns: float = 1.2) -> PathCheck:
    return PathCheck("fresh", "longest", "a", "y", "rise", 3, design_ns, path_ns,
                     {"fresh": reference_ns}, reference_ns)


def test_path_bound_just_inside_and_outside_both_signs():
    assert check(1.0999).passed and check(0.9001).passed
    assert not check(1.1001).passed and not check(0.8999).passed
    assert check(1.05).error == pytest.approx(0.05)
    assert check(0.95).error == pytest.approx(-0.05)
    assert check(1.05).pessimism_ns == pytest.approx(0.15)
    assert "MISS path fresh longest" in check(1.2).describe()


# -- References of the late and early paths -----------------------------------

class Run:
    def __init__(self, total_ns: float, stage_delays_ns=None):
        self.total_ns = total_ns
        self.stage_delays_ns = stage_delays_ns or [total_ns]


class Arrival:
    def __init__(self, arrival_ns: float = 0.5, stage_delays_ns=None):
        self.arrival_ns = arrival_ns
        self.stage_delays_ns = stage_delays_ns or [arrival_ns]


class Unconnected:
    """Design netlist in which no path net has a fanout cell or an output port."""

    def fanouts(self, net: str) -> list:
        return []

    def output_ports(self, net: str) -> list:
        return []


@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("order", [(0.40, 0.60), (0.60, 0.40)])
def test_late_and_early_references_in_both_orders(monkeypatch, tmp_path, kind, order):
    totals = dict(zip(("fresh", "aged_10y_skewed"), order))
    sides = {"fresh": [{"B": 1}], "aged_10y_skewed": [{"B": 0}]}
    monkeypatch.setattr(design.transistor, "choose_sides",
                        lambda timed, corner, directory, analysis, folder, jobs: sides[directory])
    monkeypatch.setattr(design.transistor, "simulate_path",
                        lambda timed, netlist, corner, directory, chosen, folder, name:
                        Run(totals[directory]))
    kept = {}

    def group(cell, item, levels):
        kept["levels"] = levels
        return "A", "Y", None

    monkeypatch.setattr(design, "stage_group", group)
    monkeypatch.setattr(design.sensitised, "path_library", lambda *args, **kwargs: tmp_path / "c.lib")
    monkeypatch.setattr(design.sensitised, "path_netlist", lambda *args, **kwargs: tmp_path / "c.v")
    monkeypatch.setattr(design.sensitised, "path_arrival", lambda *args, **kwargs: Arrival())

    timed = TimedPath(kind, "a", "y", "rise", 0.5, [stage("sg13g2_nand2_1", "A", "Y")])
    setting = Setting("typ_1p20V_25C", Unconnected(), {}, tmp_path, 1)
    result = design.check_path(setting, "late" if kind == "max" else "early", timed, EIGHT,
                              {state: state for state in totals})
    expected = max(order) if kind == "max" else min(order)
    assert result.reference_ns == expected
    reference = next(state for state, total in totals.items() if total == expected)
    assert kept["levels"] == sides[reference][0]
    assert result.spice_ns == totals


# -- Primary output in the middle of a path -----------------------------------

def three_path() -> TimedPath:
    """Path a -> u1 -> u2 -> u3 -> u5 -> z[2] of three.v, whose net y is also an output."""
    stages = [Stage("u1", "sg13g2_inv_1", "A", "Y", "a", "n1", "rise", "fall", 0, 0, 0, 0),
              Stage("u2", "sg13g2_nand2_1", "A", "Y", "n1", "n2", "fall", "rise", 0, 0, 0, 0),
              Stage("u3", "sg13g2_inv_1", "A", "Y", "n2", "y", "rise", "fall", 0, 0, 0, 0),
              Stage("u5", "sg13g2_xnor2_1", "B", "Y", "y", "z[2]", "fall", "rise", 0, 0, 0, 0)]
    return TimedPath("max", "a", "z[2]", "rise", 0.25, stages)


THREE_SIDES = [{}, {"B": 1}, {}, {"A": 0}]


def design_stage_delays(folder: Path) -> dict:
    """Stage delays in ns of three.v timed whole in OpenSTA, as the design run constrains it.

    OpenSTA keeps the slew of the B arc of u2 on its output although B is
    held by case analysis, so that arc is disabled as well, which leaves the
    circuit that the path rebuild carries.
    """
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "three.tcl"
    script.write_text(f"""read_liberty {EIGHT}
read_verilog {CASES / "three.v"}
link_design three
create_clock -name vclk -period {CLOCK_PERIOD_NS}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {INPUT_TRANSITION_NS} [all_inputs]
set_load {OUTPUT_LOAD_PF} [all_outputs]
set_case_analysis 1 [get_ports {{b[1]}}]
set_case_analysis 0 [get_ports {{b[0]}}]
set_disable_timing -from B -to Y [get_cells u2]
set ends [find_timing_paths -path_delay max -rise_from [get_ports a] \\
  -through [get_pins u3/Y] -to [get_ports {{z[2]}}]]
puts "three paths [llength $ends]"
foreach point [get_property [lindex $ends 0] points] {{
  puts "three point [get_full_name [$point pin]] [$point arrival]"
}}
""")
    output = subprocess.run([opensta.STA, *opensta.STA_OPTIONS, str(script)],
                            capture_output=True, text=True, timeout=60).stdout
    assert "three paths 1" in output.splitlines(), output
    times = {}
    for line in output.splitlines():
        if line.startswith("three point "):
            _, _, pin, seconds = line.split()
            times[pin] = float(seconds) * 1e9
    return {instance: times[f"{instance}/Y"] - times[f"{instance}/{pin}"]
            for instance, pin in (("u1", "A"), ("u2", "A"), ("u3", "A"))}


def three_setting(monkeypatch, tmp_path) -> Setting:
    """three.v with its ngspice side stood in, so only the OpenSTA copy runs."""
    monkeypatch.setattr(design.transistor, "choose_sides",
                        lambda timed, corner, directory, analysis, folder, jobs: THREE_SIDES)
    monkeypatch.setattr(design.transistor, "simulate_path",
                        lambda timed, netlist, corner, directory, chosen, folder, name:
                        Run(0.25, [0.04, 0.04, 0.06, 0.11]))
    netlist = transistor.read_netlist(CASES / "three.v", "three")
    return Setting(CORNER, netlist, {}, tmp_path / "paths", 1)


def test_primary_output_in_the_middle_is_loaded(monkeypatch, tmp_path):
    setting = three_setting(monkeypatch, tmp_path)
    check = design.check_path(setting, "fresh", three_path(), EIGHT, {"fresh": "fresh"})
    whole = design_stage_delays(tmp_path / "whole")
    path = {row.instance: row.sta_ns for row in check.rows}
    print(f"\nu3 driving y: path-based {path['u3'] * 1e3:.2f} ps, design {whole['u3'] * 1e3:.2f} "
          f"ps; arrival at z[2] {check.path_ns * 1e3:.2f} ps")

    for instance in ("u1", "u2", "u3"):
        assert path[instance] == pytest.approx(whole[instance], abs=1e-6)
    text = (tmp_path / "paths" / "fresh_max" / "path.v").read_text()
    assert "  assign out2_0 = net2;" in text


def test_output_ports_of_the_wrong_path_are_refused(monkeypatch, tmp_path):
    setting = three_setting(monkeypatch, tmp_path)
    monkeypatch.setattr(design, "stage_outputs", lambda timed, netlist: [[], [], ["y"]])
    with pytest.raises(design.PathError, match="3 output port lists for 4 stages"):
        design.check_path(setting, "fresh", three_path(), EIGHT, {"fresh": "fresh"})


# -- Fastest side state tables ------------------------------------------------

def mux_path(kind: str) -> TimedPath:
    """mux2_1 A0 to X on a default group, then S to X on the when group (!A0*A1)."""
    stages = [Stage("u0", MUX, "A0", "X", "a", "n0", "rise", "rise", 0.05, 0.004, 0.1, 0.1),
              Stage("u1", MUX, "S", "X", "n0", "y", "rise", "rise", 0.06, 0.01, 0.2, 0.3)]
    return TimedPath(kind, "a", "y", "rise", 0.3, stages)


MUX_SIDES = [{"A1": 1, "S": 0}, {"A0": 0, "A1": 1}]


def case_build(tmp_path: Path) -> Path:
    build = tmp_path / "build"
    shutil.copytree(FASTEST, build, ignore=shutil.ignore_patterns("*.py"))
    return build


def case_record(build: Path, state: str) -> Path:
    return build / "data" / NAMES[state] / f"{MUX}.json"


def copy_of_check(monkeypatch, tmp_path: Path, label: str, kind: str, library: Path):
    """The library copy that check_path writes, with ngspice and OpenSTA stood in for."""
    monkeypatch.setattr(design.transistor, "choose_sides",
                        lambda timed, corner, directory, analysis, folder, jobs: MUX_SIDES)
    monkeypatch.setattr(design.transistor, "simulate_path",
                        lambda timed, netlist, corner, directory, chosen, folder, name:
                        Run(0.3, [0.1, 0.2]))
    monkeypatch.setattr(design.sensitised, "path_netlist", lambda *args, **kwargs: tmp_path / "c.v")
    monkeypatch.setattr(design.sensitised, "path_arrival",
                        lambda *args, **kwargs: Arrival(0.3, [0.1, 0.2]))
    setting = Setting(CORNER, Unconnected(), {}, tmp_path / "paths", 1)
    check = design.check_path(setting, label, mux_path(kind), library, {"fresh": "fresh"})
    copy = libread.read_liberty(tmp_path / "paths" / f"{label}_{kind}" / "path_copy.lib")
    return copy, check


def copied_tables(copy, index: int) -> dict:
    (arc,) = copy.cells[f"{MUX}_stage{index}"].timing
    return {name: table.values for name, table in arc.tables.items()}


@pytest.mark.parametrize("label, state", [("fresh", "fresh"), ("aged", "aged")])
def test_shortest_path_copy_takes_the_fastest_tables(monkeypatch, tmp_path, label, state):
    build = case_build(tmp_path)
    library = build / "lib" / f"{NAMES[state]}.lib"
    record = json.loads(case_record(build, state).read_text())
    fastest = {name: table["values"] for name, table in record["arcs"][0]["fastest"].items()}
    written = libread.read_liberty(library).cells[MUX].timing
    slowest = {name: table.values for name, table in written[0].tables.items()}
    select = {name: table.values for name, table in written[1].tables.items()}
    assert all(fast != slow for name in fastest
               for fast_row, slow_row in zip(fastest[name], slowest[name])
               for fast, slow in zip(fast_row, slow_row))

    early, check = copy_of_check(monkeypatch, tmp_path / "min", label, "min", library)
    assert copied_tables(early, 0) == fastest
    assert copied_tables(early, 1) == select
    assert [row.group for row in check.rows] == ["default, fastest state", "(!A0*A1)"]

    late, check = copy_of_check(monkeypatch, tmp_path / "max", label, "max", library)
    assert copied_tables(late, 0) == slowest
    assert copied_tables(late, 1) == select
    assert [row.group for row in check.rows] == ["default", "(!A0*A1)"]


@pytest.mark.parametrize("label, kind", [("late", "max"), ("early", "min")])
def test_merged_libraries_keep_their_written_groups(monkeypatch, tmp_path, label, kind):
    library = tmp_path / f"{label}.lib"
    shutil.copy(FASTEST / "lib" / f"{NAMES['fresh']}.lib", library)
    slowest = {name: table.values
               for name, table in libread.read_liberty(library).cells[MUX].timing[0].tables.items()}
    copy, check = copy_of_check(monkeypatch, tmp_path, label, kind, library)
    assert copied_tables(copy, 0) == slowest
    assert check.rows[0].group == "default"


@pytest.mark.parametrize("label, kind", [("late", "min"), ("early", "max"), ("typical", "max")])
def test_library_of_the_other_path_kind_is_refused(monkeypatch, tmp_path, label, kind):
    library = FASTEST / "lib" / f"{NAMES['fresh']}.lib"
    with pytest.raises(PathsError, match=f"the {label} library does not time a {kind} path"):
        copy_of_check(monkeypatch, tmp_path, label, kind, library)


def drop_record(record: Path) -> None:
    record.unlink()


def drop_fastest(record: Path) -> None:
    data = json.loads(record.read_text())
    del data["arcs"][0]["fastest"]
    record.write_text(json.dumps(data))


def drop_arc(record: Path) -> None:
    data = json.loads(record.read_text())
    del data["arcs"][0]
    record.write_text(json.dumps(data))


def garble_record(record: Path) -> None:
    record.write_text(record.read_text()[:200])


def list_record(record: Path) -> None:
    record.write_text("[]\n")


def aged_record(record: Path) -> None:
    shutil.copy(record.parents[1] / NAMES["aged"] / record.name, record)


def bent_fastest(record: Path) -> None:
    data = json.loads(record.read_text())
    data["arcs"][0]["fastest"]["cell_rise"]["index_2"] = [0.001, 0.02]
    record.write_text(json.dumps(data))


STAGE = r"fresh library, stage 1 \(u0\) sg13g2_mux2_1 A0->X:default"


@pytest.mark.parametrize("change, message", [
    (drop_record,   STAGE + r": stored record .*sg13g2_mux2_1\.json is missing"),
    (drop_fastest,  STAGE + r" on the shortest path: .* holds no fastest side state tables"),
    (drop_arc,      STAGE + r" on the shortest path: .* is written but not in the stored record"),
    (garble_record, STAGE + r" on the shortest path: stored record .* cannot be read"),
    (list_record,   STAGE + r": stored record .* holds no record of a cell"),
    (aged_record,   STAGE + r": stored record .* does not hold the written default group"),
    (bent_fastest,  STAGE + r" on the shortest path: .* cell_rise of the record and the library "
                            r"has another grid"),
])
def test_bad_record_fails_with_cell_and_arc(monkeypatch, tmp_path, change, message):
    build = case_build(tmp_path)
    change(case_record(build, "fresh"))
    library = build / "lib" / f"{NAMES['fresh']}.lib"
    with pytest.raises(PathsError, match=message):
        copy_of_check(monkeypatch, tmp_path, "fresh", "min", library)


def test_library_outside_a_build_is_refused(monkeypatch, tmp_path):
    library = tmp_path / f"{NAMES['fresh']}.lib"
    shutil.copy(FASTEST / "lib" / library.name, library)
    with pytest.raises(PathsError, match="is not in the lib folder of a build"):
        copy_of_check(monkeypatch, tmp_path, "fresh", "min", library)


# -- Report -------------------------------------------------------------------

def hand_summary() -> dict:
    checks = []
    for library, kind in (("fresh", "longest"), ("fresh", "shortest"), ("aged", "longest"),
                          ("aged", "shortest"), ("late", "longest"), ("early", "shortest")):
        item = check(0.52, 0.5, 0.53)
        item.library, item.path = library, kind
        item.rows = [design.StageRow("u0", "sg13g2_inv_1", "A rise -> Y fall", "none", "default",
                                    0.53, 0.52, 0.5)]
        checks.append(item.to_json())
    return {"corner": "typ_1p20V_25C", "design": "compare4", "profile": "aged_10y_skewed",
            "command": "hence-aged sta --design compare4",
            "libraries": {"fresh": "build/sample/lib/sg13g2_stdcell_typ_1p20V_25C_fresh.lib"},
            "sta": {run: {"longest": 0.6, "shortest": 0.1, "longest_path": "a -> y", "stages": 3}
                    for run in design.RUNS},
            "sdf": {run: {"lines": ["0.6 -> 0.6 ns"], "passed": True} for run in design.RUNS},
            "checks": checks, "aged_over_fresh": 1.0973,
            "merge_pessimism_ns": {"late": 0.0064, "early": -0.0002}, "passed": True}


def write(folder: Path, data) -> Path:
    path = folder / "report" / "paths_typ_1p20V_25C_compare4_10y_skewed.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_report_of_a_hand_summary(tmp_path):
    path = write(tmp_path, hand_summary())
    text = report.document(report.summaries([tmp_path]), "hence-aged paths-report",
                                 "0000000", False, "2026-12-20")
    assert "| fresh   | longest  | a rise to y" in text
    assert "+4.00" in text and "met" in text
    assert "1.0973" in text and "8.9% and 10.8%" in text
    assert "6.4" in text and "-0.2" in text
    assert f"read from `{path}`" in text


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("checks"),                          "lacks checks"),
    (lambda data: data["checks"].pop(),                        "checks .* not"),
    (lambda data: data["sta"].pop("aged"),                     "has timing runs"),
    (lambda data: data["checks"][0].update(path_ns=None),      "fresh longest path_ns is None"),
    (lambda data: data.update(aged_over_fresh=float("inf")),   "aged_over_fresh is inf"),
    (lambda data: data["checks"][0].pop("rows"),               "a check without rows"),
])
def test_garbled_summary_refused(tmp_path, change, message):
    data = hand_summary()
    change(data)
    write(tmp_path, data)
    with pytest.raises(PathsReportError, match=message):
        report.summaries([tmp_path])


def test_missing_and_unreadable_summaries_refused(tmp_path):
    with pytest.raises(PathsReportError, match="holds no path summary; run hence-aged sta"):
        report.summaries([tmp_path])
    write(tmp_path, "{ not json")
    with pytest.raises(PathsReportError, match="is not JSON"):
        report.summaries([tmp_path])


# -- Report of stored verdicts ------------------------------------------------

FIGURES = ("library", "path", "startpoint", "endpoint", "start_edge", "stages", "design_ns",
           "path_ns", "spice_ns", "reference_ns")
STATES  = ("fresh", "aged_10y_skewed")


def restate(check: dict, **figures) -> dict:
    """New figures of a check, with the error, pessimism and verdict that the writer gives them."""
    check.update(figures)
    item = PathCheck(**{key: check[key] for key in FIGURES})
    check.update(error=item.error, pessimism_ns=item.pessimism_ns, passed=item.passed)
    return check


def two_run_summary(late_runs=(0.50, 0.52), early_runs=(0.50, 0.48)) -> dict:
    data = hand_summary()
    for check, runs in zip(data["checks"][4:], (late_runs, early_runs)):
        pick = max if check["path"] == "longest" else min
        restate(check, spice_ns=dict(zip(STATES, runs)), reference_ns=pick(runs))
    return data


def refused(tmp_path: Path, data: dict, message: str) -> None:
    write(tmp_path, data)
    with pytest.raises(PathsReportError, match=message):
        report.summaries([tmp_path])


@pytest.mark.parametrize("change, message", [
    (lambda data: data["checks"][0].update(error=0.0),
     r"compare4_10y_skewed\.json fresh longest error is 0\.0, not 0\.04"),
    (lambda data: data["checks"][0].update(path_ns=0.2, spice_ns={"fresh": 0.1},
                                           reference_ns=0.1, error=0.0, pessimism_ns=0.53 - 0.2,
                                           passed=True),
     r"fresh longest error is 0\.0, not 1\.0"),
    (lambda data: data["checks"][3].update(pessimism_ns=0.0),
     r"aged shortest pessimism_ns is 0\.0, not 0\.01"),
    (lambda data: restate(data["checks"][0], path_ns=0.6).update(passed=True),
     r"fresh longest passed is True, but path-based 0\.6 ns against ngspice 0\.5 ns is "
     r"\+20\.00%, outside the 10% bound"),
    (lambda data: data["checks"][1].update(passed=False),
     r"fresh shortest passed is False, but .* is \+4\.00%, within the 10% bound"),
    (lambda data: data["checks"][2].update(passed="yes"),
     r"aged longest passed is 'yes'"),
    (lambda data: data.update(passed=False),
     r"compare4_10y_skewed\.json passed is False, but its path checks and SDF runs give True"),
    (lambda data: restate(data["checks"][0], path_ns=0.6),
     r"passed is True, but its path checks and SDF runs give False"),
    (lambda data: data["sdf"]["aged"].update(passed=False),
     r"passed is True, but its path checks and SDF runs give False"),
    (lambda data: data["sdf"]["aged"].pop("passed"),
     r"sdf aged is .*, not its lines and a passed flag"),
    (lambda data: restate(data["checks"][0], reference_ns=0.51),
     r"fresh longest reference_ns is 0\.51 ns, not the one ngspice run 0\.5 ns"),
    (lambda data: data["checks"][4].update(spice_ns={}),
     r"late longest spice_ns is \{\}, not one or two ngspice runs"),
    (lambda data: data["checks"][4].update(spice_ns={"fresh": 0.5, "aged": 0.5, "other": 0.5}),
     r"late longest spice_ns is .*, not one or two ngspice runs"),
    (lambda data: data["checks"][5]["spice_ns"].update(fresh=None),
     r"early shortest spice_ns fresh is None, not a finite number"),
    (lambda data: data["checks"][0].update(spice_ns={"fresh": 0.0}, reference_ns=0.0),
     r"fresh longest reference_ns: ngspice path delay 0 ns is not positive"),
], ids=["error", "error of a miss", "pessimism", "passed on a miss", "missed on a pass",
        "passed not a flag", "summary missed", "summary passed on a miss",
        "summary passed on an SDF miss", "SDF without flag", "one run", "no run", "three runs",
        "run not a number", "zero run"])
def test_report_refuses_stored_figures_that_do_not_follow(tmp_path, change, message):
    data = two_run_summary()
    change(data)
    refused(tmp_path, data, message)


@pytest.mark.parametrize("order", [(0.50, 0.55), (0.55, 0.50)], ids=["aged larger",
                                                                   "fresh larger"])
def test_report_refuses_a_late_reference_not_the_larger_run(tmp_path, order):
    data = two_run_summary(late_runs=order)
    restate(data["checks"][4], reference_ns=0.50)
    refused(tmp_path, data, r"late longest reference_ns is 0\.5 ns, not the larger ngspice run "
                            r"0\.55 ns")


@pytest.mark.parametrize("order", [(0.50, 0.45), (0.45, 0.50)], ids=["aged smaller",
                                                                   "fresh smaller"])
def test_report_refuses_an_early_reference_not_the_smaller_run(tmp_path, order):
    data = two_run_summary(early_runs=order)
    restate(data["checks"][5], reference_ns=0.50)
    refused(tmp_path, data, r"early shortest reference_ns is 0\.5 ns, not the smaller ngspice "
                            r"run 0\.45 ns")


@pytest.mark.parametrize("path_ns, shown", [(0.5501, "+10.02"), (0.4499, "-10.02")],
                         ids=["above", "below"])
def test_report_recomputes_a_path_just_past_the_bound_as_missed(tmp_path, path_ns, shown):
    data = two_run_summary()
    data["checks"][0].update(path_ns=path_ns, error=(path_ns - 0.5) / 0.5,
                             pessimism_ns=0.53 - path_ns, passed=True)
    refused(tmp_path, data, r"fresh longest passed is True, but .* outside the 10% bound")

    data["checks"][0]["passed"] = False
    refused(tmp_path, data, r"passed is True, but its path checks and SDF runs give False")

    data["passed"] = False
    write(tmp_path, data)
    text = report.document(report.summaries([tmp_path]), "hence-aged paths-report", "0000000",
                           False, "2026-12-20")
    row = next(line for line in text.splitlines() if line.startswith("| fresh   | longest "))
    assert shown in row and "missed" in row


@pytest.mark.parametrize("late_runs, early_runs", [((0.50, 0.52), (0.50, 0.48)),
                                                   ((0.52, 0.50), (0.48, 0.50))],
                         ids=["aged worse", "fresh worse"])
def test_report_accepts_a_sound_summary_in_both_orders(tmp_path, late_runs, early_runs):
    data = two_run_summary(late_runs, early_runs)
    restate(data["checks"][1], path_ns=0.5499)
    write(tmp_path, data)
    (_, read), = report.summaries([tmp_path])
    assert read == data
    assert [check["passed"] for check in read["checks"]] == [True] * 6
    text = report.document([(tmp_path, read)], "hence-aged paths-report", "0000000", False,
                           "2026-12-20")
    late = next(line for line in text.splitlines() if line.startswith("| late "))
    assert f"fresh {1e3 * late_runs[0]:.1f}, aged_10y_skewed {1e3 * late_runs[1]:.1f}" in late
    assert "missed" not in text
