# -----------------------------------------------------------------------------
# test_peer.py
# CharLib configuration, function reading and comparison
# -----------------------------------------------------------------------------

import argparse
import itertools
import json
import re
import subprocess
from pathlib import Path

import pytest

from hence_aged import kit, libread, peer
from hence_aged.characterize import SideState
from hence_aged.peer import PeerError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "peer"
CORNER = "typ_1p20V_25C"
MUX2   = "sg13g2_mux2_1"

# mux2_1 as a plain translation of the kit function writes it, ! left unbracketed
MUX2_PLAIN = "(!S&A0)|(S&A1)"


def hand_cells():
    project = libread.read_liberty(CASES / "project_hand.lib").cells["sg13g2_nand2_1"]
    charlib = libread.read_liberty(CASES / "charlib_hand.lib").cells["SG13G2_NAND2_1"]
    return project, charlib


HARNESSES = [
    {"pin": "A", "output": "Y", "in_edge": "fall", "out_edge": "rise", "side": {"B": 1},
     "vector": "A=10 B=1 Y=01"},
    {"pin": "A", "output": "Y", "in_edge": "rise", "out_edge": "fall", "side": {"B": 1},
     "vector": "A=01 B=1 Y=10"},
]


def hand_comparison():
    project, charlib = hand_cells()
    return peer.compare_cell("sg13g2_nand2_1", charlib, project, 0.6, HARNESSES,
                             {("A", "Y", "rise"): 1, ("A", "Y", "fall"): 1})


def by_name(comparison) -> dict:
    return {arc.name: arc for arc in comparison.arcs}


# -- Configuration ------------------------------------------------------------

def test_inv_1_configuration_against_hand_expectation(tmp_path):
    paths = {"netlist": tmp_path / "sg13g2_inv_1.sp", "models": tmp_path / "models_mos_tt.spi",
             "results": tmp_path / "results"}
    written = peer.configuration(CORNER, "sg13g2_inv_1", paths["netlist"], paths["models"],
                                 paths["results"])
    text = (CASES / "inv_1_charlib.json").read_text()
    for name, path in paths.items():
        text = text.replace(f"{{{name}}}", str(path))
    expected = json.loads(text)

    assert_same(written, expected, "configuration")


def assert_same(got, wanted, where: str) -> None:
    """Equal structure and text, numbers within pytest's default tolerance."""
    if isinstance(wanted, dict):
        assert isinstance(got, dict) and got.keys() == wanted.keys(), where
        for key in wanted:
            assert_same(got[key], wanted[key], f"{where}.{key}")
    elif isinstance(wanted, list):
        assert isinstance(got, list) and len(got) == len(wanted), where
        for index, (item, other) in enumerate(zip(got, wanted)):
            assert_same(item, other, f"{where}[{index}]")
    elif isinstance(wanted, (int, float)) and not isinstance(wanted, bool):
        assert got == pytest.approx(wanted), where
    else:
        assert got == wanted, where


def test_slews_are_full_ramps_of_the_kit_index():
    slews, loads = peer.kit_grid(CORNER, "sg13g2_inv_1")
    written = peer.configuration(CORNER, "sg13g2_inv_1", Path("n.sp"), Path("m.spi"),
                                 Path("r"))["cells"]["sg13g2_inv_1"]
    assert [ramp * 0.6 for ramp in written["slews"]] == pytest.approx(slews)
    assert written["loads"] == loads
    assert written["slews"][0] == pytest.approx(0.031)


def test_units_follow_the_kit_header():
    units = peer.charlib_units(CORNER)
    assert units["time"] == "ns"
    assert units["capacitive_load"] == "pF"
    assert units["voltage"] == "V"


def test_osdi_set_up_loads_both_models_and_one_thread():
    lines = [line for line in peer.osdi_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".control"
    assert lines[1].startswith("osdi ") and lines[1].endswith("psp103.osdi")
    assert lines[2].startswith("osdi ") and lines[2].endswith("psp103_nqs.osdi")
    assert lines[3:] == ["set num_threads=1", ".endc"]


MODELS = CASES / "models"


def test_flat_section_of_the_corner_with_its_include_made_absolute():
    text = peer.section_text(CORNER, MODELS / "corner_hand.lib")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    assert lines[0].startswith("* Section mos_tt of ")
    assert lines[1:] == [".param hand_nmos_vfbo = 1.0",
                         f".include {(MODELS / 'hand_mod.lib').resolve()}"]
    slow = peer.section_text("slow_1p08V_125C", MODELS / "corner_hand.lib")
    assert ".param hand_nmos_vfbo = 0.9" in slow


def test_flat_section_of_the_kit_holds_no_lib_call():
    text = peer.section_text(CORNER)
    includes = [line.split()[1] for line in text.splitlines() if line.strip().startswith(".include")]
    assert includes == [str((kit.models_path().parent / "sg13g2_moslv_mod.lib").resolve())]
    assert not any(line.strip().lower().startswith((".lib", ".endl")) for line in text.splitlines())


def edited_library(tmp_path, old: str, new: str) -> Path:
    text = (MODELS / "corner_hand.lib").read_text()
    assert old in text
    (tmp_path / "hand_mod.lib").write_text((MODELS / "hand_mod.lib").read_text())
    path = tmp_path / "corner_hand.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".LIB mos_tt", ".LIB mos_tx", "has no closed section mos_tt"),
    (".ENDL mos_tt\n\n.LIB mos_ss\n  .param hand_nmos_vfbo = 0.9\n  .include hand_mod.lib\n"
     ".ENDL mos_ss\n", "", "has no closed section mos_tt"),
    (".ENDL mos_tt", "", "calls .LIB mos_ss"),
    (".ENDL mos_tt", ".ENDL mos_ss", "closes no section mos_tt"),
    ("  .include hand_mod.lib\n.ENDL mos_tt", "  .lib other.lib mos_tt\n.ENDL mos_tt",
     "which the flat copy does not follow"),
    ("  .include hand_mod.lib\n.ENDL mos_tt", "  .include gone.lib\n.ENDL mos_tt",
     "gone.lib is missing"),
])
def test_broken_model_library_is_refused(tmp_path, old, new, message):
    with pytest.raises(PeerError, match=message):
        peer.section_text(CORNER, edited_library(tmp_path, old, new))


def test_missing_model_library_is_refused(tmp_path):
    with pytest.raises(PeerError, match="cornerMOSlv.lib is missing"):
        peer.section_text(CORNER, tmp_path / "cornerMOSlv.lib")


# -- Functions ----------------------------------------------------------------

def test_mux2_function_bracketed_for_charlib():
    function = kit.kit_cell(CORNER, MUX2).functions["X"]
    assert peer.charlib_function(function) == "((!S)&A0)|(S&A1)"


def test_mux2_bracketed_form_matches_kit_on_all_eight_rows():
    kit_cell = kit.kit_cell(CORNER, MUX2)
    expression = peer.charlib_function(kit_cell.functions["X"])
    reference = kit.boolean(kit_cell.functions["X"])
    rows = list(itertools.product((0, 1), repeat=3))
    assert len(rows) == 8
    for bits in rows:
        levels = dict(zip(kit_cell.inputs, bits))
        assert peer.charlib_value(expression, levels) == int(reference(levels)), levels
    assert peer.function_faults(kit_cell.functions["X"], expression, kit_cell.inputs) == []


def test_mux2_plain_form_fails_in_three_rows():
    kit_cell = kit.kit_cell(CORNER, MUX2)
    faults = peer.function_faults(kit_cell.functions["X"], MUX2_PLAIN, kit_cell.inputs)
    rows = {fault.split(":")[0] for fault in faults}
    assert rows == {"A0=0 A1=0 S=0", "A0=0 A1=1 S=0", "A0=0 A1=0 S=1"}


def test_every_mission_cell_reads_the_same_in_charlib():
    for cell in kit.DEFAULT_CELLS:
        kit_cell = kit.kit_cell(CORNER, cell)
        for output, function in kit_cell.functions.items():
            expression = peer.charlib_function(function)
            assert peer.function_faults(function, expression, kit_cell.inputs) == [], cell


def charlib_checks(tmp_path, expressions: list) -> list:
    """CharLib's own function check of mux2_1, run under the peer environment."""
    peer.check_peer_python(peer.PEER_PYTHON)
    expected = tmp_path / "expected.json"
    expected.write_text(json.dumps(peer.expected_functions(CORNER, [MUX2])))
    script = (
        "import json, sys\n"
        f"sys.path.insert(0, {str(peer.runner_path().parent)!r})\n"
        "from run_charlib import check_function\n"
        "from charlib.characterizer.functions.functions import Function\n"
        "expected = json.load(open(sys.argv[1]))['SG13G2_MUX2_1']['X']\n"
        "print(json.dumps([check_function('SG13G2_MUX2_1', 'X', Function(text), expected)\n"
        "                  for text in sys.argv[2:]]))\n")
    completed = subprocess.run([str(peer.PEER_PYTHON), "-c", script, str(expected), *expressions],
                               capture_output=True, text=True, env=peer.peer_environment())
    assert completed.returncode == 0, completed.stderr
    return json.loads(completed.stdout.splitlines()[-1])


def test_charlib_reads_mux2_as_the_kit_only_when_bracketed(tmp_path):
    bracketed, plain = charlib_checks(tmp_path, ["((!S)&A0)|(S&A1)", MUX2_PLAIN])
    assert bracketed == []
    assert len([fault for fault in plain if "CharLib gives" in fault]) == 3
    assert any("never moves A0" in fault and "S=0" in fault for fault in plain)


# -- Comparison ---------------------------------------------------------------

def test_ten_percent_listing_just_inside_and_just_outside():
    arcs = by_name(hand_comparison())
    outside = arcs["sg13g2_nand2_1 A->Y cell_rise"]
    inside = arcs["sg13g2_nand2_1 A->Y cell_fall"]
    assert outside.median == pytest.approx(0.101)
    assert inside.median == pytest.approx(0.099)
    assert outside.listed and not inside.listed


def test_differences_of_both_signs():
    arcs = by_name(hand_comparison())
    mixed = arcs["sg13g2_nand2_1 A->Y rise_transition"]
    assert sorted(round(entry.difference, 6) for entry in mixed.entries) == \
        [-0.12, -0.11, 0.03, 0.2]
    assert mixed.median == pytest.approx(0.115)
    assert mixed.signed_median == pytest.approx(-0.04)
    assert mixed.worst.difference == pytest.approx(0.2)
    assert (mixed.worst.slew, mixed.worst.load) == (0.0966, 0.0234)
    assert mixed.listed

    below = arcs["sg13g2_nand2_1 A->Y fall_transition"]
    assert below.signed_median == pytest.approx(-0.101)
    assert below.listed

    capacitance = arcs["sg13g2_nand2_1 A capacitance"]
    assert capacitance.worst.difference == pytest.approx(0.0027 / 0.0037 - 1)
    assert capacitance.listed


def test_entries_taken_at_kit_points_of_the_refined_grid():
    arcs = by_name(hand_comparison())
    points = [(entry.slew, entry.load) for entry in arcs["sg13g2_nand2_1 A->Y cell_rise"].entries]
    assert points == [(0.0186, 0.001), (0.0186, 0.0234), (0.0966, 0.001), (0.0966, 0.0234)]


def test_when_group_is_not_compared_and_side_states_are_kept():
    comparison = hand_comparison()
    cell_rise = by_name(comparison)["sg13g2_nand2_1 A->Y cell_rise"]
    assert max(entry.project for entry in cell_rise.entries) == 0.05
    assert cell_rise.charlib_side["vector"] == "A=10 B=1 Y=01"
    assert peer.project_side(cell_rise) == "slowest of 1 side state"


def test_arcs_present_in_one_library_only():
    comparison = hand_comparison()
    assert comparison.only_project == ["sg13g2_nand2_1 B->Y cell_rise"]
    assert comparison.only_charlib == ["sg13g2_nand2_1 B capacitance"]
    assert "sg13g2_nand2_1 B->Y cell_rise" not in by_name(comparison)


def test_slew_off_the_project_grid_is_refused():
    project, charlib = hand_cells()
    arc = next(arc for arc in charlib.timing if arc.related_pin == "A")
    table = arc.tables["cell_rise"]
    table.index_1 = [0.031, 0.17]
    with pytest.raises(PeerError, match="0.102 is not in the project's table"):
        peer.compare_cell("sg13g2_nand2_1", charlib, project, 0.6)


def test_worst_entry_by_magnitude_in_both_orders():
    entries = [peer.Entry(0.1, 0.01, 1.3, 1.0), peer.Entry(0.2, 0.02, 0.6, 1.0)]
    for ordered in (entries, entries[::-1]):
        arc = peer.ArcComparison("sg13g2_nand2_1", "A", "Y", "cell_rise", list(ordered))
        assert arc.worst.difference == pytest.approx(-0.4)
        assert arc.worst.slew == 0.2


def test_wide_arc_within_the_median_with_a_worst_entry_beyond():
    entries = [peer.Entry(0.1, 0.01, 1.0, 1.0), peer.Entry(0.1, 0.02, 1.0, 1.0),
               peer.Entry(0.2, 0.01, 1.0, 1.0), peer.Entry(0.2, 0.02, 1.101, 1.0)]
    wide = peer.ArcComparison("sg13g2_nand2_1", "A", "Y", "cell_rise", entries)
    narrow = peer.ArcComparison("sg13g2_nand2_1", "A", "Y", "cell_fall", entries[:3]
                                + [peer.Entry(0.2, 0.02, 1.099, 1.0)])
    comparison = peer.Comparison(arcs=[wide, narrow])
    assert comparison.listed == []
    assert comparison.wide == [wide]


SIDE_LOW  = SideState((("B", 0),), "fall")
SIDE_HIGH = SideState((("B", 1),), "fall")


def verdict_for(low: float, high: float, charlib: float, project: float) -> peer.Verdict:
    arc = peer.ArcComparison("sg13g2_xnor2_1", "A", "Y", "cell_rise",
                             [peer.Entry(0.1, 0.01, charlib, project)],
                             charlib_side={"side": {"B": 0}, "in_edge": "fall"})
    names = [(SIDE_LOW, "low"), (SIDE_HIGH, "high")]
    results = {"low": {(0.1, 0.01): {"delay": low}}, "high": {(0.1, 0.01): {"delay": high}}}
    return peer._verdict(arc, names, results, 1.2)


def test_direct_run_takes_the_slowest_project_state_in_both_orders():
    first = verdict_for(1.0, 1.2, 1.0, 1.2)
    assert (first.charlib_netlist, first.project_netlist) == (1.0, 1.2)
    assert first.project_side == "B=1, input fall" and first.right == "both"
    assert first.note == "side states differ"

    second = verdict_for(1.2, 1.0, 1.0, 1.2)
    assert (second.charlib_netlist, second.project_netlist) == (1.2, 1.2)
    assert second.project_side == "B=0, input fall"
    assert second.right == "project" and second.note == "same side state"


def test_direct_run_agreement_just_inside_and_just_outside():
    assert verdict_for(1.0, 0.5, 1.0499, 1.0).charlib_agrees
    assert not verdict_for(1.0, 0.5, 1.0501, 1.0).charlib_agrees
    assert verdict_for(0.02, 0.01, 0.0219, 0.02).charlib_agrees
    assert not verdict_for(0.02, 0.01, 0.0221, 0.02).charlib_agrees


def test_project_capacitance_verdict_blends_the_held_runs():
    # nand2_1 A switches with B high and is held with B low: 4.8 fC and 2.4 fC over 1.2 V
    # give 4.0 fF and 2.0 fF, and 0.43 of the way between them is 3.14 fF
    arc = peer.ArcComparison("sg13g2_nand2_1", "A", None, "capacitance",
                             [peer.Entry(None, None, 0.0030, 0.00314)])
    names = [(SideState((("B", 1),), edge), f"switching_{edge}") for edge in ("rise", "fall")]
    names += [(SideState((("B", 0),), edge), f"peer_held_{edge}") for edge in ("rise", "fall")]
    results = {"peer_sg13g2_nand2_1_A_ac": 3.0e-15,
               "switching_rise": {(0.1, 0.001): {"charge": -4.8e-15}},
               "switching_fall": {(0.1, 0.001): {"charge": 4.8e-15}},
               "peer_held_rise": {0.1: {"charge": -2.4e-15}},
               "peer_held_fall": {0.1: {"charge": 2.4e-15}}}
    verdict = peer._verdict(arc, names, results, 1.2)
    assert verdict.project_netlist == pytest.approx(0.00314)
    assert verdict.project_agrees


def test_charlib_side_that_does_not_move_the_output_is_refused():
    arc = peer.ArcComparison("sg13g2_xnor2_1", "A", "Y", "cell_rise",
                             [peer.Entry(0.1, 0.01, 1.0, 1.0)],
                             charlib_side={"side": {"B": 1}, "in_edge": "rise"})
    results = {"low": {(0.1, 0.01): {"delay": 1.0}}}
    with pytest.raises(PeerError, match="does not move the output rise"):
        peer._verdict(arc, [(SIDE_LOW, "low")], results, 1.2)


def test_library_of_another_corner_is_refused(tmp_path):
    with pytest.raises(PeerError, match="not a library of typ_1p20V_25C"):
        peer.run_peer(CORNER, ["sg13g2_nand2_1"], CASES / "project_hand.lib", tmp_path, 1,
                      tmp_path)


# -- CharLib output -----------------------------------------------------------

def output_run(tmp_path, library: Path) -> peer.CellRun:
    return peer.CellRun("sg13g2_inv_1", tmp_path, {"transients": []}, library,
                        tmp_path / "charlib.log")


def test_missing_charlib_output_names_the_file(tmp_path):
    missing = tmp_path / "results" / "charlib_sg13g2_inv_1.lib"
    with pytest.raises(PeerError, match=str(missing)):
        peer.read_charlib(output_run(tmp_path, missing))


def test_garbled_charlib_output_names_the_file(tmp_path):
    garbled = CASES / "garbled.lib"
    with pytest.raises(PeerError, match=str(garbled)):
        peer.read_charlib(output_run(tmp_path, garbled))


def run_fake_runner(tmp_path, script: str) -> Path:
    """run_cell with a shell script in place of the peer Python; returns the cell folder."""
    fake = tmp_path / "python"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    folder = tmp_path / "sg13g2_inv_1"
    folder.mkdir()
    peer.run_cell(fake, "sg13g2_inv_1", folder, tmp_path / "osdi.spi",
                  tmp_path / "expected.json")
    return folder


def test_garbled_record_names_the_file(tmp_path):
    record = tmp_path / "sg13g2_inv_1" / "record.json"
    with pytest.raises(PeerError, match=str(record)):
        run_fake_runner(tmp_path, "echo 'not json' > \"$5\"")


def test_missing_record_names_the_file_and_log(tmp_path):
    with pytest.raises(PeerError, match="exited with code 4 and wrote no record"):
        run_fake_runner(tmp_path, "exit 4")


def test_missing_peer_python_fails(tmp_path):
    with pytest.raises(PeerError, match="make peer"):
        peer.check_peer_python(tmp_path / "bin" / "python")


# -- Speed --------------------------------------------------------------------

def test_project_speed_from_a_build_report(tmp_path):
    stages = [{"name": "stress", "tasks": 1, "transients": 4, "seconds": 1.0, "cpu_seconds": 0.9},
              {"name": "grid step 0", "tasks": 4, "transients": 400, "seconds": 10.0,
               "cpu_seconds": 72.0},
              {"name": "records and Liberty", "tasks": 0, "transients": 0, "seconds": 0.5,
               "cpu_seconds": 0.0}]
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / f"{CORNER}_aged_10y_skewed.json").write_text(
        json.dumps({"jobs": 8, "seconds": 12.0, "stages": stages}))
    speed = peer.project_speed(tmp_path, CORNER)
    assert speed.whole == 12.0
    assert speed.transients == 404
    assert speed.wall_each == pytest.approx((1.0 + 80.0) / 404)
    assert speed.cpu_each == pytest.approx(72.9 / 404)


def test_project_speed_without_the_build_seconds_fails(tmp_path):
    stages = [{"name": "grid step 0", "tasks": 4, "transients": 400, "seconds": 10.0,
               "cpu_seconds": 72.0}]
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / f"{CORNER}_aged_10y_skewed.json").write_text(
        json.dumps({"jobs": 8, "stages": stages}))
    with pytest.raises(PeerError, match="build seconds is None"):
        peer.project_speed(tmp_path, CORNER)


def test_charlib_growth_from_first_and_last_transients(tmp_path):
    transients = [{"wall": 1.0, "cpu": 0.5}] * 49 + [{"wall": 1.0, "cpu": 1.0}] * 10 \
        + [{"wall": 3.0, "cpu": 2.0}] * 49
    run = peer.CellRun("sg13g2_mux2_1", tmp_path, {"transients": transients, "wall": 200.0},
                       tmp_path / "x.lib", tmp_path / "charlib.log")
    short = peer.CellRun("sg13g2_inv_1", tmp_path, {"transients": transients[:60], "wall": 9.0},
                         tmp_path / "y.lib", tmp_path / "charlib.log")
    rows = peer.charlib_growth({"sg13g2_mux2_1": run, "sg13g2_inv_1": short})
    assert rows == [("sg13g2_mux2_1", 108, 0.5, 2.0, 200.0)]


def test_project_speed_without_a_build_report_fails(tmp_path):
    with pytest.raises(PeerError, match="holds 0 build reports"):
        peer.project_speed(tmp_path, CORNER)


# -- Report -------------------------------------------------------------------

def hand_result() -> peer.PeerResult:
    comparison = hand_comparison()
    speeds = [peer.Speed("CharLib", 8, 4.0, 3.9, "one PySpice transient"),
              peer.Speed("project", 400, 40.0, 36.0, "one index point")]
    slews, loads = peer.kit_grid(CORNER, "sg13g2_nand2_1")
    setup = {"thresholds": {"lower": 0.2, "upper": 0.8, "input": 0.5, "output": 0.5,
                            "swing_share": 0.6},
             "sg13g2_nand2_1": {"slews": slews, "loads": loads}}
    return peer.PeerResult(CORNER, ["sg13g2_nand2_1"], CASES / "project_hand.lib",
                           Path("build/sample"), setup, {}, 12.0, comparison,
                           {"sg13g2_xnor2_1": "RuntimeError: no delay"}, [], speeds,
                           {"charlib": "1.0.0", "PySpice": "1.5"}, 8)


def test_printed_comparison_lists_the_arcs():
    lines = peer.peer_lines(hand_result())
    text = "\n".join(lines)
    assert "sg13g2_nand2_1 A->Y cell_rise: median 10.10%" in text
    assert "A->Y cell_fall:" not in text
    assert "only in the project's library: sg13g2_nand2_1 B->Y cell_rise" in text
    assert "could not characterise sg13g2_xnor2_1: RuntimeError: no delay" in text


def test_report_sections_and_figure(tmp_path):
    paths = peer.write_report(hand_result(), tmp_path, "hence-aged peer --corner typ_1p20V_25C")
    text = paths[0].read_text()
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## 1 Set-up", "## 2 Differences by arc type", "## 3 Disagreeing arcs",
                        "## 4 Direct runs", "## 5 Arcs not compared", "## 6 Speed"]
    assert re.search(r"sg13g2_xnor2_1\s*\|\s*not characterised by CharLib\s*\|\s*"
                     r"RuntimeError: no delay", text)
    assert paths[1].is_file() and paths[1].stat().st_size > 0
    assert f"]({paths[1].name})" in text


def peer_arguments(tmp_path) -> argparse.Namespace:
    (tmp_path / "peer" / CORNER).mkdir(parents=True)
    return argparse.Namespace(corner=CORNER, cells=["nand2_1"], lib="lib", build="build",
                              out=str(tmp_path), report=None, jobs=1)


def test_a_cell_charlib_could_not_characterise_fails_the_command(tmp_path, monkeypatch,
                                                                 capsys):
    monkeypatch.setattr(peer, "run_peer", lambda *args: hand_result())
    assert peer.run_command(peer_arguments(tmp_path)) == 1
    assert "CharLib did not characterise sg13g2_xnor2_1" in capsys.readouterr().err


def test_every_cell_characterised_passes_the_command(tmp_path, monkeypatch):
    result = hand_result()
    result.failures = {}
    monkeypatch.setattr(peer, "run_peer", lambda *args: result)
    assert peer.run_command(peer_arguments(tmp_path)) == 0
    assert (tmp_path / "peer" / CORNER / "speed.json").is_file()


# -- CharLib run --------------------------------------------------------------

def test_charlib_runs_inv_1_on_two_by_two(tmp_path):
    peer.check_peer_python(peer.PEER_PYTHON)
    setup = tmp_path / "osdi.spi"
    setup.write_text(peer.osdi_text())
    models = tmp_path / "models_mos_tt.spi"
    models.write_text(peer.section_text(CORNER))
    expected = tmp_path / "expected.json"
    expected.write_text(json.dumps(peer.expected_functions(CORNER, ["sg13g2_inv_1"])))
    folder = peer.prepare_cell(CORNER, "sg13g2_inv_1", tmp_path, models)

    # Two slews and two loads keep the run to eight transients
    config_file = folder / "charlib.yml"
    config = json.loads(config_file.read_text())
    entry = config["cells"]["sg13g2_inv_1"]
    entry["slews"], entry["loads"] = [entry["slews"][0], entry["slews"][3]], [0.001, 0.0648]
    config_file.write_text(json.dumps(config))

    run = peer.run_cell(peer.PEER_PYTHON, "sg13g2_inv_1", folder, setup, expected)
    assert run.error is None, (run.error, run.log.read_text()[-2000:])
    assert len(run.transients) == 8
    assert {item["vector"] for item in run.record["harnesses"]} == {"A=01 Y=10", "A=10 Y=01"}
    cell = peer.read_charlib(run)
    arc = cell.timing[0]
    assert arc.tables["cell_rise"].index_1 == pytest.approx([0.031, 0.549])
    assert all(value > 0 for row in arc.tables["cell_fall"].values for value in row)
    assert 0.001 < cell.pins["A"].capacitance < 0.01
