# -----------------------------------------------------------------------------
# test_sta_opensta.py
# OpenSTA library reads, path timing and SDF
# -----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hence_aged import libread, mapping
from hence_aged.sta import opensta
from hence_aged.sta.reported import INPUT_TRANSITION_NS, OUTPUT_LOAD_PF, Stage, TimedPath
from hence_aged.sta.opensta import TimingError
from liberty_cases import without_cell

ROOT   = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "libraries" / "sample"
CASES  = ROOT / "tests" / "cases" / "timing"
CORNER = "typ_1p20V_25C"
LATE   = SAMPLE / f"sg13g2_stdcell_{CORNER}_fresh.lib"
EARLY  = SAMPLE / f"sg13g2_stdcell_{CORNER}_aged_10y_skewed.lib"

FRESH      = SAMPLE / f"sg13g2_stdcell_{CORNER}_fresh.lib"
LATE_10Y   = SAMPLE / f"sg13g2_stdcell_{CORNER}_late_10y_skewed.lib"
EARLY_10Y  = SAMPLE / f"sg13g2_stdcell_{CORNER}_early_10y_skewed.lib"
EIGHT      = ROOT / "libraries" / f"sg13g2_stdcell_{CORNER}_fresh.lib"
EIGHT_AGED = ROOT / "libraries" / f"sg13g2_stdcell_{CORNER}_aged_10y_skewed.lib"
CHAIN      = ROOT / "designs" / "xnor_chain8.v"
PAIR       = CASES / "inverter_pair.v"
XNOR       = CASES / "xnor_path.v"
EDGE_PAIR  = CASES / "edge_pair"
HAND_NS    = 0.5e-3     # 0.5 ps


def wrapper(folder: Path, body: str) -> str:
    """Executable standing in for OpenSTA, which runs the real one inside the body."""
    real = shutil.which(opensta.STA)
    assert real is not None, f"{opensta.STA} is not on PATH"
    path = folder / "fake_sta"
    path.write_text("#!/bin/sh\n" + body.replace("STA", real) + "\n")
    path.chmod(0o755)
    return str(path)


# -- Sample pair --------------------------------------------------------------

def test_sample_pair_is_read(tmp_path):
    result = opensta.read_check(LATE, EARLY, tmp_path / "read")
    assert result.corner == CORNER
    assert result.late_library == f"sg13g2_stdcell_{CORNER}_fresh"
    assert result.early_library == f"sg13g2_stdcell_{CORNER}_aged_10y_skewed"
    assert result.instances == result.mapped_cells == sum(result.mapped.values()) > 20
    assert set(result.mapped) <= mapping.library_cells(LATE)
    assert result.log.is_file() and result.netlist.is_file()
    assert (tmp_path / "read" / opensta.SCRIPT).is_file()
    assert result.describe() == (
        f"READ PASS {CORNER}: late sg13g2_stdcell_{CORNER}_fresh "
        f"(Yosys {result.mapped_cells} cells), early sg13g2_stdcell_{CORNER}_aged_10y_skewed, "
        f"OpenSTA linked {result.instances} instances")


def test_relative_folder_is_read(tmp_path, monkeypatch):
    # Yosys runs inside the folder, so a relative log path would be taken from there
    monkeypatch.chdir(tmp_path)
    lines = opensta.read_all([(LATE, EARLY)], Path("runs") / "readers")
    assert lines[-1] == "READERS PASS: 2 libraries"


def test_read_all_passes(tmp_path):
    lines = opensta.read_all([(LATE, EARLY)], tmp_path)
    assert lines[0].startswith(f"READ PASS {CORNER}: ")
    assert lines[-1] == "READERS PASS: 2 libraries"
    assert (tmp_path / opensta.SUMMARY).read_text().splitlines() == lines


# -- OpenSTA warnings ---------------------------------------------------------

def test_same_library_twice_fails(tmp_path):
    with pytest.raises(TimingError) as error:
        opensta.read_check(LATE, LATE, tmp_path)
    assert re.search(rf"Warning 1140: {re.escape(str(LATE))} line 8, library "
                     rf"sg13g2_stdcell_{CORNER}_fresh already exists\.", str(error.value))


def test_bad_unit_fails(tmp_path):
    early = tmp_path / "bad_unit.lib"
    early.write_text(EARLY.read_text().replace('time_unit : "1ns";', 'time_unit : "1nz";'))
    with pytest.raises(TimingError, match=r"Warning 1152: .*bad_unit\.lib line \d+, "
                                          r"unknown unit suffix z"):
        opensta.read_check(LATE, early, tmp_path / "read")


def test_early_library_lacking_a_cell_fails(tmp_path):
    early = without_cell(EARLY, "sg13g2_nor3_1", tmp_path / "no_nor3.lib")
    with pytest.raises(TimingError, match=f"sg13g2_stdcell_{CORNER}_aged_10y_skewed "
                                          "lacks sg13g2_nor3_1"):
        opensta.read_check(LATE, early, tmp_path / "read")


def test_problem_lines():
    output = "\n".join([
        "read_libraries library lib_a /tmp/test_error_case/a.lib",
        "Warning 1140: a.lib line 8, library lib_a already exists.",
        "Error: 1398 nosuch is not a verilog module.",
        "read_libraries instances 47",
    ])
    assert opensta.problem_lines(output) == [
        "Warning 1140: a.lib line 8, library lib_a already exists.",
        "Error: 1398 nosuch is not a verilog module.",
    ]


# -- Missing inputs -----------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(TimingError, match=r"late Liberty .*none\.lib is missing"):
        opensta.read_check(tmp_path / "none.lib", EARLY, tmp_path / "read")
    with pytest.raises(TimingError, match=r"early Liberty .*none\.lib is missing"):
        opensta.read_check(LATE, tmp_path / "none.lib", tmp_path / "read")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", "nokit-sta")
    with pytest.raises(TimingError, match="nokit-sta is not on PATH"):
        opensta.read_check(LATE, EARLY, tmp_path)


def test_unquotable_path_fails(tmp_path):
    late = tmp_path / "brace{.lib"
    shutil.copy(LATE, late)
    with pytest.raises(TimingError, match="cannot be quoted in a Tcl script"):
        opensta.read_check(late, EARLY, tmp_path / "read")


def test_read_all_without_pairs_fails(tmp_path):
    with pytest.raises(TimingError, match="READERS FAIL: no late and early library pair"):
        opensta.read_all([], tmp_path)


def test_read_all_reads_every_pair_before_failing(tmp_path):
    with pytest.raises(TimingError) as error:
        opensta.read_all([(LATE, LATE), (LATE, EARLY)], tmp_path)
    lines = error.value.lines
    assert lines[0].startswith(f"READ FAIL {CORNER}: OpenSTA reported errors or warnings")
    assert "Warning 1140" in lines[1]
    assert lines[2].startswith(f"READ PASS {CORNER}: ")
    assert lines[-1] == f"READERS FAIL: 1 of 2 runs failed ({CORNER})"
    assert (tmp_path / opensta.SUMMARY).read_text().splitlines() == lines


# -- Garbled OpenSTA runs -----------------------------------------------------

def test_missing_closing_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, 'STA "$@" | sed "/instances/d"'))
    with pytest.raises(TimingError, match="no closing instance count line"):
        opensta.read_check(LATE, EARLY, tmp_path / "read")


def test_unexpected_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, 'echo "garbled 47"\nSTA "$@"'))
    with pytest.raises(TimingError, match="does not expect.*\ngarbled 47"):
        opensta.read_check(LATE, EARLY, tmp_path / "read")


def test_instance_count_differing_from_yosys_fails(tmp_path, monkeypatch):
    body = 'STA "$@" | sed "s/instances [0-9]*/instances 3/"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"linked 3 instances but Yosys mapped \d+ cells"):
        opensta.read_check(LATE, EARLY, tmp_path / "read")


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, 'STA "$@"\nexit 3'))
    with pytest.raises(TimingError, match="exit 3"):
        opensta.read_check(LATE, EARLY, tmp_path / "read")


# -- Path timing of compare4 --------------------------------------------------

@pytest.fixture(scope="module")
def compare4(tmp_path_factory):
    """Timing and SDF round trip of compare4 mapped onto the fresh sample."""
    return opensta.run_sta(mapping.DESIGN, mapping.TOP, {"both": FRESH},
                          tmp_path_factory.mktemp("compare4"))


@pytest.fixture(scope="module")
def compare4_eight(tmp_path_factory):
    """The same on the eight-cell library, which maps the larger operand onto mux2_1."""
    return opensta.run_sta(mapping.DESIGN, mapping.TOP, {"both": EIGHT},
                          tmp_path_factory.mktemp("compare4_eight"))


def test_compare4_paths(compare4):
    result, _ = compare4
    netlist = result.netlist.read_text()
    ports = re.findall(r"^\s*(input|output) (?:\[(\d+):0\] )?(\w+);", netlist, re.MULTILINE)
    names = {direction: {f"{name}[{bit}]" if width else name
                         for kind, width, name in ports if kind == direction
                         for bit in range(int(width or 0) + 1)}
             for direction in ("input", "output")}

    assert result.longest.kind == "max" and result.shortest.kind == "min"
    assert result.longest.arrival_ns > result.shortest.arrival_ns
    assert len(result.longest.stages) > 2
    for path in (result.longest, result.shortest):
        assert path.startpoint in names["input"] and path.endpoint in names["output"]
        assert path.stages[0].input_net == path.startpoint
        assert path.stages[0].input_slew_ns == INPUT_TRANSITION_NS
        assert path.stages[-1].load_pf >= OUTPUT_LOAD_PF
        assert path.arrival_ns == path.stages[-1].arrival_ns
        arrival = 0.0
        for stage, following in zip(path.stages, path.stages[1:] + [None]):
            assert stage.delay_ns > 0 and stage.arrival_ns > arrival
            assert stage.arrival_ns == pytest.approx(arrival + stage.delay_ns, abs=1.5e-6)
            assert f"{stage.cell} {stage.instance} (" in netlist
            assert stage.load_pf > 0 and stage.input_slew_ns > 0
            if following is not None:
                assert following.input_net == stage.output_net
                assert following.in_edge == stage.out_edge
            arrival = stage.arrival_ns
    assert result.non_unate == {"max": [], "min": []}
    assert result.instances == len(re.findall(r"^\s*sg13g2_\w+ \S+ \(", netlist, re.MULTILINE))
    assert re.fullmatch(
        rf"STA PASS {CORNER} fresh: longest \d\.\d{{6}} ns \S+ (rise|fall) -> \S+ "
        rf"\({len(result.longest.stages)} stages\), shortest \d\.\d{{6}} ns \S+ (rise|fall) "
        rf"-> \S+ \({len(result.shortest.stages)} stages\)", result.describe())


def test_late_and_early_libraries_bound_the_fresh_paths(compare4, tmp_path):
    fresh, _ = compare4
    bounded = opensta.time_design(fresh.netlist, mapping.TOP,
                                 {"max": LATE_10Y, "min": EARLY_10Y}, tmp_path)
    assert bounded.libraries == {"max": LATE_10Y, "min": EARLY_10Y}
    assert bounded.label == f"{CORNER} late_10y_skewed (max) early_10y_skewed (min)"
    assert bounded.longest.arrival_ns >= fresh.longest.arrival_ns
    assert bounded.shortest.arrival_ns <= fresh.shortest.arrival_ns
    script = (tmp_path / opensta.TIME_SCRIPT).read_text()
    assert f"max {{{LATE_10Y}}} min {{{EARLY_10Y}}}" in script


# -- Hand calculation of two inverters ----------------------------------------

def interval(index: list, value: float) -> int:
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{value} lies outside {index[0]} to {index[-1]}")
    return next(position for position in range(len(index) - 1) if value <= index[position + 1])


def bilinear(index_1: list, index_2: list, values, first: float, second: float) -> float:
    row, column = interval(index_1, first), interval(index_2, second)
    along = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    across = (second - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - along) * (1 - across) * values[row][column]
            + along * (1 - across) * values[row + 1][column]
            + (1 - along) * across * values[row][column + 1]
            + along * across * values[row + 1][column + 1])


def test_bilinear_off_the_grid():
    index_1, index_2 = [0.1, 0.2, 0.4], [1.0, 2.0, 4.0]
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 20.0]]

    # Last interval of both axes, three quarters and one quarter in
    assert bilinear(index_1, index_2, values, 0.35, 2.5) == pytest.approx(
        0.25 * 0.75 * 5 + 0.75 * 0.75 * 11 + 0.25 * 0.25 * 9 + 0.75 * 0.25 * 20)
    assert bilinear(index_1, index_2, values, 0.15, 1.75) == pytest.approx(
        0.5 * 0.25 * 1 + 0.5 * 0.25 * 3 + 0.5 * 0.75 * 2 + 0.5 * 0.75 * 5)
    assert bilinear(index_1, index_2, values, 0.2, 2.0) == 5.0
    assert bilinear(index_1, index_2, values, 0.4, 4.0) == 20.0
    for first, second in ((0.41, 2.0), (0.2, 0.99)):
        with pytest.raises(ValueError, match="lies outside"):
            bilinear(index_1, index_2, values, first, second)


def table(timing_group, name: str) -> tuple:
    group = timing_group.get_group(name)
    index_1 = [float(number) for number in group.get_array("index_1")[0]]
    index_2 = [float(number) for number in group.get_array("index_2")[0]]
    return index_1, index_2, group.get_array("values")


def by_hand(library, analysis: str, start_edge: str, slew: float, load: float) -> dict:
    """Both inverter stages from the tables, stage 1 loaded by stage 2's pin range."""
    cell = library.get_group("cell", "sg13g2_inv_1")
    pin, arc = cell.get_group("pin", "A"), cell.get_group("pin", "Y").get_groups("timing")[0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        template = library.get_group("lu_table_template", arc.get_group(name).args[0])
        assert template["variable_1"] == "input_net_transition"
        assert template["variable_2"] == "total_output_net_capacitance"

    middle = {"rise": "fall", "fall": "rise"}[start_edge]
    bound = {"min": 0, "max": 1}[analysis]
    first_load = pin.get_attributes(f"{middle}_capacitance_range")[0][bound]
    first_delay = bilinear(*table(arc, f"cell_{middle}"), slew, first_load)
    first_slew = bilinear(*table(arc, f"{middle}_transition"), slew, first_load)
    second_delay = bilinear(*table(arc, f"cell_{start_edge}"), first_slew, load)
    return {"load": first_load, "plain": pin[f"{middle}_capacitance"],
            "first": first_delay, "slew": first_slew, "second": second_delay,
            "arrival": first_delay + second_delay}


@pytest.mark.parametrize("slew, load", [
    (INPUT_TRANSITION_NS, OUTPUT_LOAD_PF),
    (2.0, 0.25),        # stage 1 in the last slew interval, stage 2 in the last load interval
])
def test_inverter_pair_against_the_tables(tmp_path, monkeypatch, slew, load):
    monkeypatch.setattr(opensta, "INPUT_TRANSITION_NS", slew)
    monkeypatch.setattr(opensta, "OUTPUT_LOAD_PF", load)
    library = parse_liberty(FRESH.read_text())
    result = opensta.time_design(PAIR, "inverter_pair", {"both": FRESH}, tmp_path)

    for path, analysis, pick in ((result.longest, "max", max), (result.shortest, "min", min)):
        hand = {edge: by_hand(library, analysis, edge, slew, load) for edge in ("rise", "fall")}
        arrivals = {edge: figures["arrival"] for edge, figures in hand.items()}
        assert abs(arrivals["rise"] - arrivals["fall"]) > 2 * HAND_NS
        edge = pick(arrivals, key=arrivals.get)
        figures = hand[edge]

        # OpenSTA loads stage 1 with the range bound of its analysis, not the plain figure
        assert path.start_edge == edge
        assert [stage.instance for stage in path.stages] == ["first", "second"]
        first, second = path.stages
        assert first.load_pf == pytest.approx(figures["load"], abs=0.5e-6)
        assert abs(figures["plain"] - figures["load"]) > 1e-6
        assert second.load_pf == load
        assert second.input_slew_ns == pytest.approx(figures["slew"], abs=HAND_NS)
        assert first.delay_ns == pytest.approx(figures["first"], abs=HAND_NS)
        assert second.delay_ns == pytest.approx(figures["second"], abs=HAND_NS)
        assert path.arrival_ns == pytest.approx(figures["arrival"], abs=HAND_NS)


# -- SDF round trip -----------------------------------------------------------

def test_sdf_round_trip_keeps_unate_paths(compare4):
    result, sdf = compare4
    assert sdf.before is result
    assert sdf.sdf.read_text().startswith("(DELAYFILE")
    assert sdf.sdf == result.sdf == sdf.after.sdf
    total, annotated = sdf.after.annotation["cell arcs"]
    assert total == annotated == sum(
        1 for line in sdf.sdf.read_text().splitlines() if "(IOPATH" in line) > 0
    assert all(total == annotated for total, annotated in sdf.after.annotation.values())
    for check, before, after in ((sdf.longest, result.longest, sdf.after.longest),
                                 (sdf.shortest, result.shortest, sdf.after.shortest)):
        assert check.non_unate == [] and check.passed
        assert check.tolerance_ns == pytest.approx(1e-6 + 0.5e-6 * len(before.stages))
        assert abs(after.arrival_ns - before.arrival_ns) <= check.tolerance_ns
        assert (after.startpoint, after.endpoint) == (before.startpoint, before.endpoint)
    assert sdf.overwritten == [] and sdf.paired == 0
    assert sdf.describe() == (
        f"SDF PASS {CORNER} fresh: {total} of {total} cell arcs annotated, "
        f"longest {result.longest.arrival_ns:.6f} -> {sdf.after.longest.arrival_ns:.6f} ns "
        f"(unate, within {sdf.longest.tolerance_ns:.1e} ns), "
        f"shortest {result.shortest.arrival_ns:.6f} -> {sdf.after.shortest.arrival_ns:.6f} ns "
        f"(unate, within {sdf.shortest.tolerance_ns:.1e} ns)")


def test_sdf_round_trip_through_a_mux_select(compare4_eight):
    result, sdf = compare4_eight
    select = [stage for stage in result.longest.stages
              if stage.cell == "sg13g2_mux2_1" and stage.input_pin == "S"]
    assert len(select) == 1
    assert result.non_unate["max"] == [f"sg13g2_mux2_1 S->X at {select[0].instance}"]
    check = sdf.longest
    assert check.passed and check.non_unate == result.non_unate["max"]
    assert check.tolerance_ns == pytest.approx(1e-6 + 0.5e-6 * check.stages)
    assert check.lower_ns == pytest.approx(check.before_ns - check.tolerance_ns)
    assert check.upper_ns == pytest.approx(check.before_ns + check.tolerance_ns)
    assert check.reason == (f"non-unate through {check.non_unate[0]}, within "
                            f"{check.tolerance_ns:.1e} ns")
    assert check.reason in sdf.describe()
    default = re.compile(r"^    \(IOPATH S X ", re.MULTILINE)
    written = (sdf.sdf.parent / "compare4.written.sdf").read_text()
    paired = sdf.sdf.read_text()
    muxes = re.findall(r"^\s*sg13g2_mux2_1\s", result.netlist.read_text(), re.MULTILINE)
    assert sdf.paired == len(muxes) > 0
    assert default.search(written) and not default.search(paired)
    assert "(IOPATH (posedge S) X " in paired and "(IOPATH (negedge S) X " in paired


def test_sdf_round_trip_through_an_xnor(tmp_path):
    sdf = opensta.sdf_round_trip(XNOR, "xnor_path", {"both": EIGHT}, tmp_path)
    assert sdf.longest.passed and sdf.shortest.passed and sdf.overwritten == []
    assert sdf.longest.non_unate and sdf.shortest.non_unate
    assert abs(sdf.shortest.after_ns - sdf.shortest.before_ns) <= sdf.shortest.tolerance_ns
    assert sdf.paired == 2


def test_sdf_as_written_loses_the_conditional_delays(tmp_path):
    # The SDF as OpenSTA wrote it, read back without reordering, sets the
    # conditional arcs of xnor2_1 to the default arc's values and moves the
    # shortest path by 12.8%. This is why the round trip reorders the IOPATHs.
    sdf = opensta.sdf_round_trip(XNOR, "xnor_path", {"both": EIGHT}, tmp_path / "trip")
    written = tmp_path / "trip" / "xnor_path.written.sdf"
    assert opensta.overwritten_iopaths(written) == ["compare A->Y", "compare B->Y"]
    raw = opensta.time_design(XNOR, "xnor_path", {"both": EIGHT}, tmp_path / "raw",
                             read_sdf=written)
    check = opensta.arrival_check("shortest", sdf.before.shortest, raw.shortest,
                                 sdf.shortest.non_unate)
    assert not check.passed
    assert raw.shortest.arrival_ns / sdf.before.shortest.arrival_ns == pytest.approx(1.1276,
                                                                                     abs=1e-3)


def test_order_iopaths_puts_the_default_first(tmp_path):
    path = tmp_path / "order.sdf"
    for first, second in ((SDF_COND, SDF_DEFAULT), (SDF_DEFAULT, SDF_COND)):
        path.write_text(SDF_CELL.format(first=first, second=second))
        moved = opensta.order_iopaths(path)
        assert moved == (2 if first == SDF_COND else 0)
        text = path.read_text()
        assert text.index(SDF_DEFAULT) < text.index(SDF_COND)
        assert opensta.overwritten_iopaths(path) == []
    path.write_text("(DELAYFILE (CELL (DELAY (ABSOLUTE (IOPATH A Y (0.1::0.2))")
    with pytest.raises(TimingError, match="unclosed ABSOLUTE block"):
        opensta.order_iopaths(path)


def timed(arrival: float, stages: int) -> TimedPath:
    return TimedPath("max", "a", "y", "rise", arrival, [
        Stage(f"u{index}", "sg13g2_inv_1", "A", "Y", "n", "m", "rise", "fall", 0.05, 0.01,
              arrival / stages, arrival * (index + 1) / stages)
        for index in range(stages)])


def test_arrival_check_limits():
    before = timed(0.5, 4)
    tolerance = 1e-6 + 4 * 0.5e-6
    cases = [
        (0.5 + tolerance - 1e-9,  True),
        (0.5 + tolerance + 1e-9,  False),
        (0.5 - tolerance + 1e-9,  True),
        (0.5 - tolerance - 1e-9,  False),
    ]
    for after, passed in cases:
        check = opensta.arrival_check("longest", before, timed(after, 4), [])
        assert check.passed is passed, after
    failed = opensta.arrival_check("longest", before, timed(0.52, 4), [])
    assert failed.failure() == ("longest path arrival moves from 0.500000 to 0.520000 ns "
                                "(+0.020000 ns, +4.00%), outside 0.499997 to 0.500003 ns "
                                "(unate, within 3.0e-06 ns)")

    # Tolerance from the longer path, in either order
    for first, second in ((3, 7), (7, 3)):
        check = opensta.arrival_check("shortest", timed(0.2, first), timed(0.2, second), [])
        assert check.stages == 7 and check.tolerance_ns == pytest.approx(1e-6 + 7 * 0.5e-6)


def test_arrival_check_holds_non_unate_paths_to_the_printed_precision():
    before = timed(0.5, 4)
    tolerance = 1e-6 + 4 * 0.5e-6
    cases = [
        (0.5 + tolerance,         True),
        (0.5 + tolerance + 1e-9,  False),
        (0.5 - tolerance,         True),
        (0.5 - tolerance - 1e-9,  False),
        (0.5 * 1.01,              False),
    ]
    for after, passed in cases:
        check = opensta.arrival_check("longest", before, timed(after, 4), ["x at u1"])
        assert check.passed is passed, after
        assert check.upper_ns - check.lower_ns == pytest.approx(2 * tolerance)
    failed = opensta.arrival_check("longest", before, timed(0.505, 4), ["x at u1"])
    assert failed.failure() == ("longest path arrival moves from 0.500000 to 0.505000 ns "
                                "(+0.005000 ns, +1.00%), outside 0.499997 to 0.500003 ns "
                                "(non-unate through x at u1, within 3.0e-06 ns)")


def arc(related: str, sense, kind="combinational") -> libread.TimingArc:
    return libread.TimingArc("Y", related, None, sense, kind, {})


def test_arc_sense():
    library = libread.read_liberty(EIGHT)
    assert opensta.arc_sense(library.cells["sg13g2_xnor2_1"], "A", "Y") == "non_unate"
    assert opensta.arc_sense(library.cells["sg13g2_mux2_1"], "S", "X") == "non_unate"
    assert opensta.arc_sense(library.cells["sg13g2_mux2_1"], "A0", "X") == "unate"
    assert opensta.arc_sense(library.cells["sg13g2_inv_1"], "A", "Y") == "unate"

    # A non-unate group decides the arc wherever it stands
    for senses in (("non_unate", "positive_unate"), ("positive_unate", "non_unate")):
        cell = libread.Cell("nokit_cell", None, {}, [arc("A", sense) for sense in senses],
                            [], [], None)
        assert opensta.arc_sense(cell, "A", "Y") == "non_unate"

    refusals = [
        ([arc("B", "positive_unate")],                 "has no timing arc from A to Y"),
        ([arc("A", None)],                             "gives timing_sense None"),
        ([arc("A", "positive_unate", "rising_edge")],  "is a rising_edge arc, not a "
                                                       "combinational one"),
    ]
    for arcs, message in refusals:
        cell = libread.Cell("nokit_cell", None, {}, arcs, [], [], None)
        with pytest.raises(TimingError, match=message):
            opensta.arc_sense(cell, "A", "Y")


SDF_CELL = """(DELAYFILE
 (CELL (CELLTYPE "nokit_xnor") (INSTANCE u1)
  (DELAY (ABSOLUTE
   {first}
   {second}
  ))
 )
)
"""
SDF_DEFAULT = "(IOPATH A Y (0.1::0.2) (0.3::0.4))"
SDF_COND    = "(COND (B == 1'b1) (IOPATH A Y (0.1::0.2) (0.3::0.4)))"


def test_overwritten_iopaths(tmp_path):
    path = tmp_path / "order.sdf"
    path.write_text(SDF_CELL.format(first=SDF_DEFAULT, second=SDF_COND))
    assert opensta.overwritten_iopaths(path) == []
    path.write_text(SDF_CELL.format(first=SDF_COND, second=SDF_DEFAULT))
    assert opensta.overwritten_iopaths(path) == ["u1 A->Y"]

    for text, message in (("(DELAYFILE (CELL", "not one closed DELAYFILE group"),
                          ("(DELAYFILE))", "closes a group it never opened"),
                          ('(DELAYFILE (DESIGN "x))', "unclosed quote")):
        path.write_text(text)
        with pytest.raises(TimingError, match=message):
            opensta.overwritten_iopaths(path)


# -- Refused timing runs ------------------------------------------------------

def time_pair(folder: Path, **options) -> opensta.StaResult:
    return opensta.time_design(PAIR, "inverter_pair", {"both": FRESH}, folder, **options)


def test_truncated_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, 'STA "$@" | head -n 40'))
    with pytest.raises(TimingError, match="no closing line, so the script stopped early"):
        time_pair(tmp_path / "run")


def test_garbled_stage_line_fails(tmp_path, monkeypatch):
    body = r'STA "$@" | sed "s|first/Y (sg13g2_inv_1)|first/Y sg13g2_inv_1|"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"OpenSTA max path report has an unparsed line where "
                                          r"its cell output pin line belongs .*\n.* v first/Y "
                                          r"sg13g2_inv_1$"):
        time_pair(tmp_path / "run")


def test_missing_net_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, r'STA "$@" | sed "/^ *middle (net)/d"'))
    with pytest.raises(TimingError, match=r"has an unparsed line where its cell output net "
                                          r"line belongs .*\n.* second/A \(sg13g2_inv_1\)$"):
        time_pair(tmp_path / "run")


def test_stage_arrival_off_its_delay_fails(tmp_path, monkeypatch):
    # Input arrival 0.037566 plus delay 0.046320 is 0.083886, and 0.083888 lies
    # past the rounding of the three printed figures
    body = r'STA "$@" | sed "s|0.083886 ^ second/Y|0.083888 ^ second/Y|"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"gives second arrival 0\.083888 ns, not its input "
                                          r"arrival 0\.037566 ns plus its delay 0\.046320 ns"):
        time_pair(tmp_path / "run")


def test_missing_path_section_fails(tmp_path, monkeypatch):
    body = 'STA "$@" | sed "/time_design begin path min/,/time_design end path min/d"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match="OpenSTA output has no path min section"):
        time_pair(tmp_path / "run")


def test_warning_line_fails(tmp_path, monkeypatch):
    body = 'STA "$@"\necho "Warning 9: nokit.lib line 3, unused attribute."'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"errors or warnings \(exit 0, log .*\):\n"
                                          r"Warning 9: nokit\.lib line 3"):
        time_pair(tmp_path / "run")


def test_missing_sta_fails_the_timing(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", "nokit-sta")
    with pytest.raises(TimingError, match="OpenSTA binary nokit-sta is not on PATH"):
        time_pair(tmp_path)


def test_applied_wire_load_fails(tmp_path, monkeypatch):
    text = FRESH.read_text()
    start = text.index("  lu_table_template")
    library = tmp_path / "wire_load.lib"
    library.write_text(text[:start] + "  wire_load (nokit_small) {\n    capacitance : 0.1;\n"
                       "    resistance : 0;\n    slope : 0.01;\n    fanout_length (1, 0.02);\n"
                       "  }\n" + text[start:])
    body = "sed -i '/^time_design_wires$/i set_wire_load_model -name nokit_small' \"$4\"\n" \
           'STA "$@"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"wire capacitance up to 0\.002000 pF on the 3 "
                                          r"nets, but the timing takes no wire load model"):
        opensta.time_design(PAIR, "inverter_pair", {"both": library}, tmp_path / "run")


def test_unwritten_sdf_fails(tmp_path, monkeypatch):
    body = "sed -i '/^time_design_write_sdf /d' \"$4\"\n" 'STA "$@"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"OpenSTA wrote no SDF .*inverter_pair\.sdf"):
        time_pair(tmp_path / "run", write_sdf=tmp_path / "inverter_pair.sdf")


def test_unannotated_arc_fails(tmp_path):
    sdf = tmp_path / "inverter_pair.sdf"
    time_pair(tmp_path / "write", write_sdf=sdf)
    text = sdf.read_text()
    start = text.index("(IOPATH", text.index("(INSTANCE second)"))
    sdf.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(TimingError, match=r"SDF leaves 1 of 5 arcs unannotated .*\n"
                                          r"delay\s+second/A -> second/Y$"):
        time_pair(tmp_path / "read", read_sdf=sdf)


def test_garbled_sdf_fails(tmp_path):
    sdf = tmp_path / "inverter_pair.sdf"
    time_pair(tmp_path / "write", write_sdf=sdf)
    sdf.write_text(sdf.read_text().replace("(IOPATH A Y", "(IOPATH A", 1))
    with pytest.raises(TimingError, match=r"errors or warnings .*\n.*inverter_pair\.sdf"):
        time_pair(tmp_path / "read", read_sdf=sdf)


@pytest.mark.parametrize("libraries, message", [
    ({"max": FRESH},                            r"libraries under max are neither one"),
    ({"both": FRESH, "max": FRESH},             r"libraries under both, max are neither"),
    ({},                                        r"libraries under no key are neither"),
    ([FRESH],                                   r"libraries come as a list, not as a dict"),
    ({"both": CASES / "none.lib"},              r"both Liberty .*none\.lib is missing"),
    ({"max": FRESH, "min": CASES / "none.lib"}, r"min Liberty .*none\.lib is missing"),
])
def test_bad_libraries_fail(tmp_path, libraries, message):
    with pytest.raises(TimingError, match=message):
        opensta.time_design(PAIR, "inverter_pair", libraries, tmp_path)


def test_missing_netlist_and_sdf_fail(tmp_path):
    with pytest.raises(TimingError, match=r"netlist .*none\.v is missing"):
        opensta.time_design(CASES / "none.v", "none", {"both": FRESH}, tmp_path)
    with pytest.raises(TimingError, match=r"SDF .*none\.sdf is missing"):
        time_pair(tmp_path, read_sdf=tmp_path / "none.sdf")


def test_unknown_top_fails(tmp_path):
    with pytest.raises(TimingError, match="errors or warnings"):
        opensta.time_design(PAIR, "nokit_top", {"both": FRESH}, tmp_path)


@pytest.mark.parametrize("library", [EIGHT, EIGHT_AGED], ids=["fresh", "aged"])
def test_sdf_round_trip_through_eight_xnor_stages(tmp_path, library):
    sdf = opensta.sdf_round_trip(CHAIN, "xnor_chain8", {"both": library}, tmp_path)
    assert sdf.passed and sdf.paired == 16 and sdf.overwritten == []
    assert sdf.after.annotation["cell arcs"] == (48, 48)
    check = sdf.longest
    assert check.stages == 8 and len(check.non_unate) == 8
    assert abs(check.after_ns - check.before_ns) <= check.tolerance_ns == pytest.approx(5e-6)
    assert sdf.describe().startswith(f"SDF PASS {CORNER} ")


def test_loose_round_trip_returns_its_miss(tmp_path, monkeypatch):
    # Left as OpenSTA wrote them, the IOPATHs of the chain hold one value per
    # output edge and the longest path reads back about 7% slow
    monkeypatch.setattr(opensta, "pair_iopaths", lambda path, arc_sets: 0)
    loose = opensta.sdf_round_trip(CHAIN, "xnor_chain8", {"both": EIGHT}, tmp_path / "loose",
                                  strict=False)
    assert not loose.passed and not loose.longest.passed
    assert loose.longest.after_ns > loose.longest.upper_ns
    assert loose.longest.after_ns / loose.longest.before_ns == pytest.approx(1.0704, abs=1e-3)
    assert loose.describe().startswith("SDF MISS ")
    with pytest.raises(TimingError, match=r"SDF FAIL .* longest path arrival moves from "
                                          r"0\.864946 to 0\.925860 ns"):
        opensta.sdf_round_trip(CHAIN, "xnor_chain8", {"both": EIGHT}, tmp_path / "strict")


# -- Edge pairs ---------------------------------------------------------------

def edge_pair_case(folder: Path, sdf_edit=None, arcs_edit=None) -> tuple:
    """The small SDF case in the folder, and its arc dump parsed, each edited first."""
    sdf = folder / "edge_pair.sdf"
    text = EDGE_PAIR.with_suffix(".sdf").read_text()
    sdf.write_text(sdf_edit(text) if sdf_edit else text)
    lines = EDGE_PAIR.with_suffix(".arcs").read_text()
    lines = (arcs_edit(lines) if arcs_edit else lines).splitlines()
    return sdf, opensta.parse_arcs(lines, folder / "sta.log")


def test_pair_iopaths_splits_non_unate_sets(tmp_path):
    sdf, arc_sets = edge_pair_case(tmp_path)
    assert [(arc_set.name, arc_set.sense, arc_set.default) for arc_set in arc_sets] == [
        ("compare A->Y", "negative_unate", False),
        ("compare A->Y", "non_unate",      True),
        ("compare A->Y", "positive_unate", False),
        ("last A->Y",    "negative_unate", True),
    ]
    assert opensta.pair_iopaths(sdf, arc_sets) == 1
    assert opensta.order_iopaths(sdf) == 3
    assert sdf.read_text() == Path(f"{EDGE_PAIR}.paired.sdf").read_text()
    assert opensta.overwritten_iopaths(sdf) == []


@pytest.mark.parametrize("sdf_edit, arcs_edit, message", [
    pytest.param(None, lambda text: text.replace("8.8e-11 9.6e-11", "8.8e-11 9.7e-11"),
                 r"gives compare A->Y rise \(0\.088000::0\.096000\), which is none of the "
                 r"dumped arcs into rise \(input edge and value: fall \(0\.088000::0\.097000\), "
                 r"rise \(0\.085000::0\.105000\)\)", id="value_off"),
    pytest.param(None, lambda text: text.replace("arc fall rise 8.8e-11 9.6e-11\n", ""),
                 r"non_unate arc set compare A->Y gives 3 of its 4 arcs", id="three_arcs"),
    pytest.param(None, lambda text: text.replace("non_unate default", "non_unate when"),
                 r"compare A->Y is a non_unate arc set with a when", id="non_unate_when"),
    pytest.param(None, lambda text: text[:text.index("set last")],
                 r"gives IOPATH A Y without COND at last, where the arc dump", id="set_missing"),
    pytest.param(None, lambda text: text.replace("positive_unate when", "positive_unate default"),
                 r"the arc dump gives compare A->Y twice without a when", id="default_twice"),
    pytest.param(None, lambda text: text.replace("set compare A Y negative_unate when\n"
                                                 "arc rise fall 7.5e-11 7.9e-11\n"
                                                 "arc fall rise 8.9e-11 9.5e-11\n", ""),
                 r"differ in the arc sets with a when at compare A->Y \(1 dumped, 2 written\)",
                 id="when_count"),
    pytest.param(lambda text: text.replace("(INSTANCE last)", "(INSTANCE first)"), None,
                 r"gives IOPATH A Y without COND at first", id="other_instance"),
    pytest.param(lambda text: text.replace("    (IOPATH A Y (0.030000::0.031000) "
                                           "(0.020000::0.021000))\n", ""), None,
                 r"gives no IOPATH without COND for last A->Y", id="iopath_missing"),
    pytest.param(lambda text: text.replace("(IOPATH A Y (0.030000",
                                           "(IOPATH (posedge A) Y (0.030000"), None,
                 r"has an IOPATH at last that the round trip does not parse", id="edge_written"),
    pytest.param(lambda text: text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), None,
                 r"gives no TIMESCALE of 1ns", id="timescale"),
    pytest.param(lambda text: text[:-3], None, r"is not one closed DELAYFILE group",
                 id="unclosed"),
])
def test_pair_iopaths_refuses_a_mismatch(tmp_path, sdf_edit, arcs_edit, message):
    sdf, arc_sets = edge_pair_case(tmp_path, sdf_edit, arcs_edit)
    before = sdf.read_text()
    with pytest.raises(TimingError, match=message):
        opensta.pair_iopaths(sdf, arc_sets)
    assert sdf.read_text() == before


@pytest.mark.parametrize("arcs_edit, message", [
    pytest.param(lambda text: text.replace("9.6e-11", "garbled"),
                 r"has an unparsed line .*\narc fall rise 8\.8e-11 garbled$", id="word"),
    pytest.param(lambda text: text.replace("9.6e-11", "nan"),
                 r"has an unparsed line .*\narc fall rise 8\.8e-11 nan$", id="nan"),
    pytest.param(lambda text: text.replace(" 9.6e-11", ""),
                 r"has an unparsed line .*\narc fall rise 8\.8e-11$", id="value_missing"),
    pytest.param(lambda text: text.replace("positive_unate", "unate"),
                 r"has an unparsed line .*\nset compare A Y unate when$", id="sense"),
    pytest.param(lambda text: text[text.index("arc "):],
                 r"gives an arc before any arc set", id="arc_first"),
    pytest.param(lambda text: text.replace("arc fall fall", "arc rise rise"),
                 r"gives arc rise -> rise of compare A->Y twice", id="arc_twice"),
    pytest.param(lambda text: text[:text.index("arc rise fall 2e-11")],
                 r"gives no arc for last A->Y", id="set_without_arcs"),
    pytest.param(lambda text: "", r"lists no arc set", id="empty"),
])
def test_garbled_arc_dump_fails(tmp_path, arcs_edit, message):
    with pytest.raises(TimingError, match=f"OpenSTA arc dump {message}"):
        edge_pair_case(tmp_path, arcs_edit=arcs_edit)


def test_garbled_arc_dump_fails_the_round_trip(tmp_path, monkeypatch):
    body = r'STA "$@" | sed "s/^\(arc rise fall [^ ]*\) .*/\1 garbled/"'
    monkeypatch.setattr(opensta, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"OpenSTA arc dump has an unparsed line .*\n"
                                          r"arc rise fall \S+ garbled$"):
        opensta.sdf_round_trip(PAIR, "inverter_pair", {"both": FRESH}, tmp_path / "trip")
