# -----------------------------------------------------------------------------
# test_report.py
# Per-corner report, kit error and ageing summary
# -----------------------------------------------------------------------------

import datetime
import json
import math
import re
import shutil
import statistics
from pathlib import Path

import pytest

from hence_aged import cli, netlist, reference, report
from hence_aged.report import (AgeingRow, LeftOut, ReportError, StressRow, ageing_ranges,
                               ageing_summary, build_options, error_medians, footer_lines,
                               kit_errors, kit_tables, left_out, left_out_item, library_command,
                               paper_arrangement, plot_kit_error, position_shifts, read_stress,
                               smallest_margin, stress_positions, supply_positions,
                               tracked_changes, written_kit_errors)

ROOT        = Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases" / "report"
BUILD       = CASES / "hand_build"
SIGNOFF     = CASES / "hand_signoff"
KIT_ERROR   = CASES / "kit_error"
TWO_BUILD   = CASES / "two_corners"
TWO_SIGNOFF = CASES / "two_signoff"
HAND_KIT    = CASES / "kit_compare" / "hand_kit.lib"
TYP         = "typ_1p20V_25C"
FAST        = "fast_1p65V_m40C"
FRESH       = "sg13g2_stdcell_typ_1p20V_25C_fresh"
UNIFORM     = "sg13g2_stdcell_typ_1p20V_25C_aged_10y_uniform"
FAST_FRESH  = "sg13g2_stdcell_fast_1p65V_m40C_fresh"
FAST_AGED   = "sg13g2_stdcell_fast_1p65V_m40C_aged_10y_uniform"
REFERENCE   = SIGNOFF / "models" / f"reference.{FRESH}.csv"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SECTIONS      = ["## 1 Build", "## 2 Kit median error", "## 3 Ageing",
                 "## 4 Late and early libraries", "## 5 Stress", "## 6 Sign-off", "## 7 Caveats"]

SLEWS = [0.0186, 0.0966]
LOADS = [0.001, 0.008181]


def table(values, slews=SLEWS, loads=LOADS) -> tuple:
    return list(slews), list(loads), [list(row) for row in values]


def copied(tmp_path, source: Path) -> Path:
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


def table_rows(text: str) -> list:
    return [" ".join(line.replace("|", " ").split()) for line in text.splitlines()
            if line.startswith("|")]


def hand_kit_tables(corner: str, cells: list) -> dict:
    return {key: value for key, value in reference.read_tables(HAND_KIT).items()
            if key[0] in cells}


# The hand libraries hold 2x2 grids that miss most kit points, so every report
# in this file compares the aged state with the hand kit instead of the kit
@pytest.fixture(autouse=True)
def hand_kit(monkeypatch):
    monkeypatch.setattr(report, "kit_tables", hand_kit_tables)


# -- Kit error ----------------------------------------------------------------

def test_error_medians_by_hand():
    medians = {row.table: row for row in error_medians(kit_errors(REFERENCE))}

    # cell_rise errors +10, -5, +2: magnitudes 10, 5, 2
    assert medians["cell_rise"].entries == 3
    assert medians["cell_rise"].magnitude_pct == pytest.approx(5.0)
    assert medians["cell_rise"].signed_pct == pytest.approx(2.0)

    # cell_fall errors -10, +4
    assert medians["cell_fall"].entries == 2
    assert medians["cell_fall"].magnitude_pct == pytest.approx(7.0)
    assert medians["cell_fall"].signed_pct == pytest.approx(-3.0)

    assert medians["rise_transition"].entries == 1
    assert medians["rise_transition"].magnitude_pct == pytest.approx(25.0)
    assert medians["rise_transition"].signed_pct == pytest.approx(25.0)

    # fall_transition errors -25, +10, 0, -5
    assert medians["fall_transition"].entries == 4
    assert medians["fall_transition"].magnitude_pct == pytest.approx(7.5)
    assert medians["fall_transition"].signed_pct == pytest.approx(-2.5)

    # All ten: magnitudes 0 2 4 5 5 10 10 10 25 25, signed -25 -10 -5 -5 0 2 4 10 10 25
    assert medians["all"].entries == 10
    assert medians["all"].magnitude_pct == pytest.approx(7.5)
    assert medians["all"].signed_pct == pytest.approx(1.0)


def test_error_medians_refuse_type_without_entries():
    frame = kit_errors(KIT_ERROR / "hand_no_fall_transition.csv")
    with pytest.raises(ReportError, match="reference CSV has no fall_transition entries"):
        error_medians(frame)


def test_kit_errors_refuse_garbled_own():
    with pytest.raises(ReportError, match=r"line 3: own_ps '9o5' is not a number"):
        kit_errors(KIT_ERROR / "hand_garbled_own.csv")


def test_kit_errors_refuse_missing_column():
    with pytest.raises(ReportError, match="has no column kit_ps"):
        kit_errors(KIT_ERROR / "hand_no_kit_column.csv")


def test_kit_errors_refuse_missing_file(tmp_path):
    with pytest.raises(ReportError, match="reference CSV .*absent.csv is missing"):
        kit_errors(tmp_path / "absent.csv")


def test_kit_errors_refuse_unknown_table(tmp_path):
    path = tmp_path / "unknown.csv"
    path.write_text(REFERENCE.read_text().replace("cell_fall,0 1", "cell_fal,0 1"))
    with pytest.raises(ReportError, match="line 6: table 'cell_fal' is not a delay or slew table"):
        kit_errors(path)


def test_kit_error_figure_is_png(tmp_path):
    path = plot_kit_error(kit_errors(REFERENCE), tmp_path / "figure" / "kit_error.png", "hand")
    assert path.read_bytes().startswith(PNG_SIGNATURE)


# -- Ageing -------------------------------------------------------------------

def ageing_cases() -> list:
    # cell_rise ratios 1.2 0.9 1.1 1.1 on arc A and 1.5 1 1 1 on arc B
    rise_a = ([[10, 20], [30, 40]], [[12, 18], [33, 44]])
    rise_b = ([[10, 10], [10, 10]], [[15, 10], [10, 10]])
    return [(rise_a, rise_b), (tuple(reversed_table(part) for part in rise_b),
                               tuple(reversed_table(part) for part in rise_a))]


def reversed_table(values) -> list:
    return [list(reversed(row)) for row in reversed(values)]


@pytest.mark.parametrize("first, second", ageing_cases(), ids=["least first", "least last"])
def test_ageing_summary_by_hand(first, second):
    fresh, aged = {}, {}
    for pin, (fresh_values, aged_values) in (("A", first), ("B", second)):
        key = ("sg13g2_nand2_1", pin, "Y", None, "cell_rise")
        fresh[key], aged[key] = table(fresh_values), table(aged_values)
    fall = ("sg13g2_nand2_1", "A", "Y", None, "cell_fall")
    fresh[fall], aged[fall] = table([[20, 40], [50, 80]]), table([[19, 40], [50, 84]])
    slew = ("sg13g2_nand2_1", "A", "Y", None, "rise_transition")
    fresh[slew], aged[slew] = table([[1, 2], [3, 4]]), table([[9, 9], [9, 9]])

    rows, unmatched = ageing_summary(fresh, aged)
    assert unmatched == []
    assert [(row.cell, row.table) for row in rows] == [("sg13g2_nand2_1", "cell_rise"),
                                                       ("sg13g2_nand2_1", "cell_fall")]
    rise, fall = rows
    assert rise.entries == 8
    assert rise.least == pytest.approx(0.9)
    assert rise.greatest == pytest.approx(1.5)
    assert rise.mean == pytest.approx(8.8 / 8)
    assert rise.aged_faster == 1
    assert rise.change_pct == pytest.approx(10.0)

    # cell_fall ratios 0.95 1 1 1.05
    assert fall.entries == 4
    assert fall.least == pytest.approx(0.95)
    assert fall.greatest == pytest.approx(1.05)
    assert fall.mean == pytest.approx(1.0)
    assert fall.aged_faster == 1


def test_ageing_summary_refuses_unequal_grid():
    key = ("sg13g2_inv_1", "A", "Y", None, "cell_rise")
    fresh = {key: table([[1, 2], [3, 4]])}
    aged = {key: table([[1, 2], [3, 4]], loads=[0.001, 0.0234])}
    with pytest.raises(ReportError, match="sg13g2_inv_1 A->Y cell_rise: the aged grid differs"):
        ageing_summary(fresh, aged)


def test_ageing_summary_refuses_unequal_grid_of_slew_table():
    key = ("sg13g2_inv_1", "A", "Y", None, "fall_transition")
    fresh = {key: table([[1, 2], [3, 4]])}
    aged = {key: table([[1, 2], [3, 4]], slews=[0.0186, 0.174])}
    with pytest.raises(ReportError, match="fall_transition: the aged grid differs"):
        ageing_summary(fresh, aged)


def test_ageing_summary_refuses_table_of_one_library():
    kept = ("sg13g2_inv_1", "A", "Y", None, "cell_rise")
    lost = ("sg13g2_nor3_1", "C", "Y", None, "cell_rise")
    fresh = {kept: table([[1, 2], [3, 4]]), lost: table([[1, 2], [3, 4]])}
    aged = {kept: table([[1, 2], [3, 4]])}
    with pytest.raises(ReportError, match="sg13g2_nor3_1 C->Y cell_rise is written only in the "
                                          "fresh library"):
        ageing_summary(fresh, aged)
    rows, unmatched = ageing_summary(fresh, aged, LeftOut(cells=frozenset({"sg13g2_nor3_1"})))
    assert unmatched == [lost]
    assert [row.cell for row in rows] == ["sg13g2_inv_1"]


def test_ageing_summary_counts_entries_at_or_below_zero_without_a_ratio():
    key = ("sg13g2_inv_1", "A", "Y", "B", "cell_fall")
    rows, _ = ageing_summary({key: table([[1, 0], [3, -0.5]])}, {key: table([[2, 2], [3, -0.6]])})
    row = rows[0]
    assert (row.entries, row.no_ratio, row.aged_faster) == (4, 2, 1)
    assert (row.least, row.greatest) == (pytest.approx(1.0), pytest.approx(2.0))


def test_ageing_summary_refuses_a_table_with_no_entry_above_zero():
    key = ("sg13g2_inv_1", "A", "Y", "B", "cell_fall")
    with pytest.raises(ReportError, match="sg13g2_inv_1 cell_fall: no fresh entry is above zero"):
        ageing_summary({key: table([[0, -1], [-2, -3]])}, {key: table([[1, 2], [3, 4]])})


# -- Left out by the build ----------------------------------------------------

MISS_CELLS = ["sg13g2_nor3_1", "sg13g2_mux2_1", "sg13g2_inv_16"]
NOR3_B     = ("sg13g2_nor3_1", "B", "Y", None, "cell_rise")
NOR3_C     = ("sg13g2_nor3_1", "C", "Y", None, "cell_rise")


@pytest.mark.parametrize("text, expected", [
    ("sg13g2_nor3_1: left out, every arc missed its bound", ("cell", "sg13g2_nor3_1")),
    ("sg13g2_nor3_1 C->Y:default: left out, bound missed",
     ("timing", ("sg13g2_nor3_1", "C", "Y", None))),
    ("sg13g2_mux2_1 S->X:(!A0 * A1): left out, bound missed",
     ("timing", ("sg13g2_mux2_1", "S", "X", "(!A0 * A1)"))),
    ("sg13g2_nor3_1 power:C->Y:default: left out, bound missed",
     ("power", ("sg13g2_nor3_1", "power:C->Y:default"))),
    ("sg13g2_mux2_1 power:none->S:(A0 * A1): left out, input-pin internal power is not built",
     ("power", ("sg13g2_mux2_1", "power:none->S:(A0 * A1)"))),
])
def test_left_out_item_of_each_kind(text, expected):
    assert left_out_item(text, MISS_CELLS) == expected


@pytest.mark.parametrize("text, message", [
    ("sg13g2_inv_1: left out, no cell is left", "names no cell of the build"),
    ("sg13g2_inv_16 A->Y:default: skipped", "does not say what is left out"),
    ("sg13g2_nor3_1 C to Y: left out, bound missed",
     "names neither a timing group nor a power group of sg13g2_nor3_1"),
])
def test_left_out_item_refuses_garbled_miss(text, message):
    with pytest.raises(ReportError, match=message):
        left_out_item(text, MISS_CELLS)


def test_left_out_keeps_each_library_apart():
    misses = {FRESH: ["sg13g2_nor3_1 C->Y:default: left out, bound missed"],
              UNIFORM: ["sg13g2_nor3_1 power:A->Y:default: left out, bound missed",
                        "sg13g2_mux2_1: left out, ngspice ended with code 1"]}
    excused = left_out(misses, MISS_CELLS, [FRESH, UNIFORM])
    assert excused[FRESH] == LeftOut(timing=frozenset({("sg13g2_nor3_1", "C", "Y", None)}))
    assert excused[UNIFORM] == LeftOut(cells=frozenset({"sg13g2_mux2_1"}),
                                       power=frozenset({("sg13g2_nor3_1",
                                                         "power:A->Y:default")}))
    both = excused[FRESH] | excused[UNIFORM]
    assert both.excuses(NOR3_C) and not both.excuses(NOR3_B)
    assert both.excuses(("sg13g2_mux2_1", "A0", "X", None, "cell_fall"))


def test_left_out_refuses_misses_of_another_library():
    with pytest.raises(ReportError, match=f"misses are listed for {FAST_FRESH}, which is no "
                                          f"library of the build"):
        left_out({FAST_FRESH: []}, MISS_CELLS, [FRESH, UNIFORM])


def test_left_out_refuses_misses_that_are_not_texts():
    with pytest.raises(ReportError, match=f"misses of {FRESH} are not a list of texts"):
        left_out({FRESH: "sg13g2_nor3_1: left out, bound missed"}, MISS_CELLS, [FRESH])
    with pytest.raises(ReportError, match=f"misses of {UNIFORM} are not a list of texts"):
        left_out({UNIFORM: [None]}, MISS_CELLS, [UNIFORM])


def nor3_tables() -> tuple:
    fresh = {key: table([[1, 2], [3, 4]]) for key in (NOR3_B, NOR3_C)}
    return fresh, {}


def test_power_group_miss_excuses_no_timing_table():
    fresh, aged = nor3_tables()
    excused = LeftOut(power=frozenset({("sg13g2_nor3_1", "power:C->Y:default")}))
    with pytest.raises(ReportError, match="sg13g2_nor3_1 B->Y cell_rise is written only in the "
                                          "fresh library"):
        ageing_summary(fresh, aged, excused)
    with pytest.raises(ReportError, match="sg13g2_nor3_1 B->Y cell_rise is in the kit Liberty "
                                          "but not written in the library"):
        written_kit_errors(aged, fresh, excused)


@pytest.mark.parametrize("named, refused", [(NOR3_C, NOR3_B), (NOR3_B, NOR3_C)],
                         ids=["C named", "B named"])
def test_timing_group_miss_excuses_its_own_tables_only(named, refused):
    fresh, aged = nor3_tables()
    excused = LeftOut(timing=frozenset({named[:4]}))
    arc = f"{refused[1]}->Y cell_rise"
    with pytest.raises(ReportError, match=f"sg13g2_nor3_1 {arc} is written only in the fresh"):
        ageing_summary(fresh, aged, excused)
    with pytest.raises(ReportError, match=f"sg13g2_nor3_1 {arc} is in the kit Liberty"):
        written_kit_errors(aged, fresh, excused)

    both = LeftOut(timing=frozenset({NOR3_B[:4], NOR3_C[:4]}))
    assert ageing_summary(fresh, aged, both) == ([], [NOR3_B, NOR3_C])


MISS_POWER  = "sg13g2_inv_1 power:A->Y:default: left out, input-pin internal power is not built"
MISS_TIMING = "sg13g2_a221oi_1 A1->Y:default: left out, every run missed its bound"
MISS_OTHER  = "sg13g2_a221oi_1 B1->Y:default: left out, every run missed its bound"
MISS_CELL   = "sg13g2_a221oi_1: left out, ngspice ended with code 1"


def with_misses(tmp_path, misses: dict) -> Path:
    build = copied(tmp_path, BUILD)
    path = build / "report" / "typ_1p20V_25C_aged_10y_uniform.json"
    data = json.loads(path.read_text())
    data["misses"] = {library: misses.get(library, []) for library in (FRESH, UNIFORM)}
    path.write_text(json.dumps(data))
    return build


def without_table(build: Path, library: str, cell: str, name: str) -> None:
    path = build / "lib" / f"{library}.lib"
    text = path.read_text()
    start = text.index(f"        {name} (", text.index(f"  cell ({cell}) {{"))
    end = text.index("\n        }\n", start) + len("\n        }\n")
    path.write_text(text[:start] + text[end:])


def test_report_lists_a_power_group_miss_and_excuses_its_absence(tmp_path):
    build = with_misses(tmp_path, {FRESH: [MISS_POWER], UNIFORM: [MISS_POWER]})
    markdown, _ = report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command",
                                      folder=ROOT)
    text = markdown.read_text()
    assert f"{UNIFORM} {MISS_POWER}" in table_rows(text)
    assert "No arc or cell was left out" not in text
    assert "written in only one of the two libraries" not in text


def test_report_refuses_aged_table_missing_beside_a_power_group_miss(tmp_path):
    build = with_misses(tmp_path, {FRESH: [MISS_POWER], UNIFORM: [MISS_POWER]})
    without_table(build, UNIFORM, "sg13g2_inv_1", "cell_rise")
    with pytest.raises(ReportError, match=f"{UNIFORM} against the kit: sg13g2_inv_1 A->Y "
                                          f"cell_rise is in the kit Liberty but not written in "
                                          f"the library"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_fresh_table_missing_beside_a_power_group_miss(tmp_path):
    build = with_misses(tmp_path, {FRESH: [MISS_POWER], UNIFORM: [MISS_POWER]})
    without_table(build, FRESH, "sg13g2_inv_1", "cell_fall")
    with pytest.raises(ReportError, match="sg13g2_inv_1 A->Y cell_fall is written only in the "
                                          "aged library"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


@pytest.mark.parametrize("miss", [MISS_TIMING, MISS_CELL], ids=["timing group", "whole cell"])
def test_report_excuses_the_tables_a_miss_names(tmp_path, miss):
    build = with_misses(tmp_path, {FRESH: [miss], UNIFORM: [miss]})
    without_table(build, UNIFORM, "sg13g2_a221oi_1", "cell_rise")
    markdown, _ = report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command",
                                      folder=ROOT)
    text = markdown.read_text()
    assert ("because the build left out their arc or their cell, and are not compared: "
            "sg13g2_a221oi_1 A1->Y cell_rise.") in text

    # The a221oi_1 cell_rise errors 10 and 8 drop out, leaving a median of (10 + 15) / 2
    assert "aged_10y_uniform this report kit grid 14 12.50" in table_rows(text)


def test_report_refuses_a_table_of_an_arc_no_miss_names(tmp_path):
    build = with_misses(tmp_path, {FRESH: [MISS_OTHER], UNIFORM: [MISS_OTHER]})
    without_table(build, UNIFORM, "sg13g2_a221oi_1", "cell_rise")
    with pytest.raises(ReportError, match=f"{UNIFORM} against the kit: sg13g2_a221oi_1 A1->Y "
                                          f"cell_rise is in the kit Liberty but not written"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_an_aged_table_missed_only_in_the_fresh_library(tmp_path):
    build = with_misses(tmp_path, {FRESH: [MISS_TIMING]})
    without_table(build, UNIFORM, "sg13g2_a221oi_1", "cell_rise")
    with pytest.raises(ReportError, match=f"{UNIFORM} against the kit: sg13g2_a221oi_1 A1->Y "
                                          f"cell_rise is in the kit Liberty but not written"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_a_miss_of_no_listed_cell(tmp_path):
    miss = "sg13g2_nand2_1: left out, ngspice ended with code 1"
    build = with_misses(tmp_path, {UNIFORM: [miss]})
    with pytest.raises(ReportError, match=f"build report .*typ_1p20V_25C_aged_10y_uniform.json: "
                                          f"miss '{miss}' names no cell of the build"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


# -- Late and early libraries -------------------------------------------------

HAND_CELLS    = ["sg13g2_inv_1", "sg13g2_a221oi_1"]
MERGE_SUMMARY = BUILD / "report" / f"merge_{TYP}_10y_uniform.json"
MERGE_COMMAND = (f"hence-aged merge --build tests/cases/report/hand_build --corner {TYP} "
                 f"--profile profiles/10y_uniform.toml")
LATE          = f"sg13g2_stdcell_{TYP}_late_10y_uniform"
EARLY         = f"sg13g2_stdcell_{TYP}_early_10y_uniform"
NOR3_WHERE    = "sg13g2_nor3_1 A->Y:default cell_rise at slew 2.5074 ns load 0.3 pF"


def hand_summary(state: str = "aged_10y_uniform") -> dict:
    data = json.loads(MERGE_SUMMARY.read_text())
    profile = state.removeprefix("aged_")
    data["profile"] = state
    data["inputs"]["aged"] = f"lib/sg13g2_stdcell_{TYP}_{state}.lib"
    data["libraries"] = {kind: f"lib/sg13g2_stdcell_{TYP}_{kind}_{profile}.lib"
                         for kind in ("late", "early")}
    return data


def summary_file(tmp_path, data, state: str = "aged_10y_uniform") -> Path:
    path = tmp_path / f"merge_{TYP}_{state.removeprefix('aged_')}.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def read_hand_summary(tmp_path, data, state: str = "aged_10y_uniform"):
    return report.read_merge_summary(summary_file(tmp_path, data, state), TYP, state, HAND_CELLS)


def test_merge_section_by_hand(tmp_path):
    data = hand_summary()
    data["tables"]["cell_rise"] = {"entries": 548, "late_fresh": 16, "late_equal": 0,
                                   "early_aged": 491, "early_equal": 3,
                                   "largest_gap": 0.6068310000000001, "where": NOR3_WHERE}
    summary = read_hand_summary(tmp_path, data)
    rise = summary.tables[0]

    # 16 / 548 = 2.92 % and 491 / 548 = 89.60 %
    assert rise.late_fresh_pct == pytest.approx(2.9197, abs=1e-4)
    assert rise.early_aged_pct == pytest.approx(89.5985, abs=1e-4)
    lines = report.merge_section({"aged_10y_uniform": summary})
    text = "\n".join(lines)
    assert lines[0] == "## 4 Late and early libraries"
    assert "### 4.1 aged_10y_uniform" in lines
    assert f"Merge run `{MERGE_COMMAND}` made them" in text
    assert f"the late library `{LATE}.lib` and the early library `{EARLY}.lib`" in text
    rows = table_rows(text)
    assert rows[0] == ("Arc type Entries Late from fresh, % Late equal Early from aged, % "
                       "Early equal Largest gap, ps Where")
    assert f"cell_rise 548 2.9 0 89.6 3 606.83 {NOR3_WHERE}" in rows
    assert ("cell_fall 8 25.0 6 25.0 6 8.90 sg13g2_a221oi_1 A1->Y:default cell_fall at slew "
            "0.0966 ns load 0.008181 pF") in rows
    assert "The merge left no cell or group out of the merged libraries." in text


@pytest.mark.parametrize("late_fresh, early_aged, late_pct, early_pct", [
    (0, 8, "0.0", "100.0"),
    (8, 0, "100.0", "0.0"),
], ids=["none from fresh", "all from fresh"])
def test_merge_shares_at_none_and_all(tmp_path, late_fresh, early_aged, late_pct, early_pct):
    data = hand_summary()
    data["tables"]["cell_fall"].update(late_fresh=late_fresh, late_equal=0,
                                       early_aged=early_aged, early_equal=0)
    summary = read_hand_summary(tmp_path, data)
    rows = table_rows("\n".join(report.merge_section({"aged_10y_uniform": summary})))
    assert any(row.startswith(f"cell_fall 8 {late_pct} 0 {early_pct} 0 8.90 ") for row in rows)


def test_merge_section_has_a_table_for_each_aged_state(tmp_path):
    summaries = {}
    for state in ("aged_10y_uniform", "aged_10y_skewed"):
        folder = tmp_path / state
        folder.mkdir()
        summaries[state] = read_hand_summary(folder, hand_summary(state), state)
    lines = report.merge_section(summaries)
    assert "### 4.1 aged_10y_uniform" in lines
    assert "### 4.2 aged_10y_skewed" in lines
    text = "\n".join(lines)
    assert f"`sg13g2_stdcell_{TYP}_early_10y_skewed.lib`" in text
    assert len([row for row in table_rows(text) if row.startswith("Arc type ")]) == 2


@pytest.mark.parametrize("counts", [
    {"late_fresh": 5, "late_equal": 3},
    {"early_aged": 3, "early_equal": 5},
    {"late_fresh": 8, "late_equal": 0, "early_aged": 0, "early_equal": 8},
], ids=["late at entries", "early at entries", "single counts at entries"])
def test_merge_counts_up_to_entries_are_read(tmp_path, counts):
    data = hand_summary()
    data["tables"]["cell_fall"].update(counts)
    summary = read_hand_summary(tmp_path, data)
    for name, value in counts.items():
        assert getattr(summary.tables[1], name) == value


@pytest.mark.parametrize("counts, message", [
    ({"late_fresh": 9, "late_equal": 0}, "tables.cell_fall.late_fresh 9, above the 8 entries"),
    ({"late_fresh": 0, "late_equal": 9}, "tables.cell_fall.late_equal 9, above the 8 entries"),
    ({"early_aged": 9, "early_equal": 0}, "tables.cell_fall.early_aged 9, above the 8 entries"),
    ({"early_aged": 0, "early_equal": 9}, "tables.cell_fall.early_equal 9, above the 8 entries"),
    ({"late_fresh": 5, "late_equal": 4},
     "tables.cell_fall.late_fresh 5 and tables.cell_fall.late_equal 4, together above the "
     "8 entries"),
    ({"early_aged": 4, "early_equal": 5},
     "tables.cell_fall.early_aged 4 and tables.cell_fall.early_equal 5, together above the "
     "8 entries"),
], ids=["late_fresh", "late_equal", "early_aged", "early_equal", "late pair", "early pair"])
def test_merge_counts_just_above_entries_are_refused(tmp_path, counts, message):
    data = hand_summary()
    data["tables"]["cell_fall"].update(counts)
    with pytest.raises(ReportError, match=rf"merge summary .*merge_{TYP}_10y_uniform.json "
                                          rf"gives {message}"):
        read_hand_summary(tmp_path, data)


def set_in(keys: tuple, value):
    def garble(data):
        *path, last = keys
        place = data
        for key in path:
            place = place[key]
        place[last] = value
        return data
    return garble


def drop(keys: tuple):
    def garble(data):
        *path, last = keys
        place = data
        for key in path:
            place = place[key]
        del place[last]
        return data
    return garble


@pytest.mark.parametrize("garble, message", [
    (lambda data: '{"corner": "typ_1p20V_25C",', "is not valid JSON"),
    (lambda data: json.dumps([data]), "holds list, not a table"),
    (drop(("command",)), "has no command"),
    (drop(("left_out",)), "has no left_out"),
    (drop(("tables", "fall_transition")), "has no tables.fall_transition"),
    (drop(("tables", "cell_fall", "early_equal")), "has no tables.cell_fall.early_equal"),
    (drop(("tables", "cell_rise", "where")), "has no tables.cell_rise.where"),
    (drop(("libraries", "early")), "has no libraries.early"),
    (set_in(("tables", "cell_rise", "late_fresh"), "16"),
     "gives tables.cell_rise.late_fresh '16', not a whole number of entries"),
    (set_in(("tables", "cell_rise", "early_aged"), 1.5),
     "gives tables.cell_rise.early_aged 1.5, not a whole number of entries"),
    (set_in(("tables", "cell_rise", "late_equal"), True),
     "gives tables.cell_rise.late_equal True, not a whole number of entries"),
    (set_in(("tables", "cell_rise", "early_equal"), -1),
     "gives tables.cell_rise.early_equal -1, not a whole number of entries"),
    (set_in(("tables", "rise_transition", "entries"), 0),
     "gives tables.rise_transition.entries 0, so no share can be taken"),
    (set_in(("tables", "cell_rise", "largest_gap"), "n/a"),
     "gives tables.cell_rise.largest_gap 'n/a', not a number"),
    (set_in(("tables", "cell_rise", "largest_gap"), math.nan),
     "gives tables.cell_rise.largest_gap nan, not a number"),
    (set_in(("tables", "cell_rise", "largest_gap"), -0.001),
     "gives tables.cell_rise.largest_gap -0.001, below zero"),
    (set_in(("tables", "cell_fall", "where"), ""),
     "gives tables.cell_fall.where '', not the place of the gap"),
    (set_in(("tables", "cell_fall"), [8, 2]), "gives tables.cell_fall as list, not a table"),
    (set_in(("tables", "cell_rse"), {}), "gives tables.cell_rse, which is no arc type"),
    (set_in(("tables",), []), "gives tables as list, not a table"),
    (set_in(("corner",), FAST), f"gives corner '{FAST}', not {TYP} of the build"),
    (set_in(("profile",), "aged_10y_skewed"),
     "gives profile 'aged_10y_skewed', not aged_10y_uniform of the build"),
    (set_in(("command",), "hence-aged build --corner typ_1p20V_25C"),
     "gives command 'hence-aged build --corner typ_1p20V_25C', not a hence-aged merge command"),
    (set_in(("inputs", "aged"), "lib/sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.lib"),
     "gives inputs.aged lib/sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.lib, not "
     "sg13g2_stdcell_typ_1p20V_25C_aged_10y_uniform.lib of this build"),
    (set_in(("libraries", "late"), f"lib/{EARLY}.lib"),
     f"gives libraries.late lib/{EARLY}.lib, not {LATE}.lib of this build"),
    (set_in(("left_out",), "sg13g2_inv_1: left out, bound missed"),
     "gives left_out as 'sg13g2_inv_1: left out, bound missed', not a list of texts"),
    (set_in(("left_out",), ["sg13g2_nand2_1: left out, bound missed"]),
     "left_out: miss 'sg13g2_nand2_1: left out, bound missed' names no cell of the build"),
    (set_in(("left_out",), ["sg13g2_inv_1 A->Y:default: skipped"]),
     "left_out: miss 'sg13g2_inv_1 A->Y:default: skipped' does not say what is left out"),
], ids=["not JSON", "not a table", "no command", "no left_out", "no table", "no count",
        "no where", "no early library", "count as text", "count as fraction", "count as true",
        "negative count", "no entries", "gap as text", "gap not a number", "negative gap",
        "empty where", "table as list", "unknown table", "tables as list", "other corner",
        "other profile", "other command", "other aged input", "other late library",
        "left_out as text", "left out of no cell", "left out without reason"])
def test_garbled_merge_summary_is_refused(tmp_path, garble, message):
    with pytest.raises(ReportError, match=rf"merge summary .*merge_{TYP}_10y_uniform.json:? "
                                          rf"{re.escape(message)}"):
        read_hand_summary(tmp_path, garble(hand_summary()))


def test_merge_left_out_is_listed_with_its_reason(tmp_path):
    data = hand_summary()
    data["left_out"] = ["sg13g2_a221oi_1: left out, aged_10y_uniform: ngspice ended with code 1",
                        "sg13g2_inv_1 A->Y:default: left out, not in the fresh library",
                        "sg13g2_inv_1 power:A->Y:default: left out, aged_10y_uniform: bound "
                        "missed"]
    build = copied(tmp_path, BUILD)
    (build / "report" / MERGE_SUMMARY.name).write_text(json.dumps(data))
    markdown, _ = report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command",
                                      folder=ROOT)
    section = markdown.read_text().split("## 4 Late")[1].split("## 5 Stress")[0]
    assert "The report lists them with the merge's reason and goes on." in section
    assert "Their entries are in neither share nor the largest gap." in section
    assert "left no cell or group out" not in section
    rows = table_rows(section)
    assert rows[rows.index("Left out Reason") + 2:] == [
        "sg13g2_a221oi_1 aged_10y_uniform: ngspice ended with code 1",
        "sg13g2_inv_1 A->Y:default not in the fresh library",
        "sg13g2_inv_1 power:A->Y:default aged_10y_uniform: bound missed"]


def test_report_refuses_missing_merge_summary(tmp_path):
    build = copied(tmp_path, BUILD)
    (build / "report" / MERGE_SUMMARY.name).unlink()
    with pytest.raises(ReportError, match=rf"merge summary .*{MERGE_SUMMARY.name} is missing, "
                                          rf"so run `hence-aged merge --build .*hand_build "
                                          rf"--corner {TYP} --profile "
                                          rf"profiles/10y_uniform.toml` first"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)
    assert not (tmp_path / "reports" / f"{TYP}.md").exists()


def test_report_refuses_garbled_merge_summary(tmp_path):
    build = copied(tmp_path, BUILD)
    data = hand_summary()
    del data["tables"]["rise_transition"]["late_equal"]
    (build / "report" / MERGE_SUMMARY.name).write_text(json.dumps(data))
    with pytest.raises(ReportError, match=rf"merge summary .*{MERGE_SUMMARY.name} has no "
                                          rf"tables.rise_transition.late_equal"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_missing_merged_library(tmp_path):
    build = copied(tmp_path, BUILD)
    (build / "lib" / f"{EARLY}.lib").unlink()
    with pytest.raises(ReportError, match=rf"library .*{EARLY}.lib is missing"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_merged_library_of_another_merge_run(tmp_path):
    build = copied(tmp_path, BUILD)
    path = build / "lib" / f"{LATE}.lib"
    other = MERGE_COMMAND.replace("10y_uniform", "10y_skewed")
    path.write_text(path.read_text().replace(MERGE_COMMAND, other))
    with pytest.raises(ReportError, match=rf"late library .*{LATE}.lib was written by "
                                          rf"`{re.escape(other)}`, not by "
                                          rf"`{re.escape(MERGE_COMMAND)}` of merge summary"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


# -- Supply positions ---------------------------------------------------------

def test_supply_positions_nor3():
    positions = supply_positions(netlist.kit_subcircuit("sg13g2_nor3_1"))
    assert positions == {"XP0": True, "XP1": False, "XP2": False}


def test_supply_positions_a221oi():
    positions = supply_positions(netlist.kit_subcircuit("sg13g2_a221oi_1"))
    assert positions == {"XP0": True, "XP1": False, "XP2": False, "XP3": True, "XP4": False}
    assert paper_arrangement(sum(positions.values())) == "a"


def test_paper_arrangement_by_count():
    assert paper_arrangement(2) == "a"
    assert paper_arrangement(1) == "b"
    assert paper_arrangement(3) is None


# -- Stress -------------------------------------------------------------------

def test_stress_positions_in_device_order():
    rows = read_stress(BUILD / "stress" / f"{UNIFORM}.csv")
    placed = stress_positions(rows)
    a221oi = [(row.device, supply) for row, supply in placed if row.cell == "sg13g2_a221oi_1"]
    assert a221oi == [("XP0", True), ("XP1", False), ("XP2", False), ("XP3", True),
                      ("XP4", False)]
    at_supply, inside = position_shifts(placed, "sg13g2_a221oi_1")
    assert at_supply == pytest.approx(79.939)
    assert inside == pytest.approx((72.908 + 2 * 76.342) / 3)


def test_position_shifts_need_both_positions():
    rows = read_stress(BUILD / "stress" / f"{UNIFORM}.csv")
    with pytest.raises(ReportError, match="sg13g2_inv_1 needs PMOS both at VDD and inside"):
        position_shifts(stress_positions(rows), "sg13g2_inv_1")


def test_stress_positions_refuse_missing_pmos(tmp_path):
    path = tmp_path / "stress.csv"
    lines = (BUILD / "stress" / f"{UNIFORM}.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if ",XP4," not in line) + "\n")
    with pytest.raises(ReportError, match="stress rows of sg13g2_a221oi_1 lack PMOS XP4"):
        stress_positions(read_stress(path))


def test_read_stress_refuses_garbled_shift(tmp_path):
    path = tmp_path / "stress.csv"
    path.write_text((BUILD / "stress" / f"{UNIFORM}.csv").read_text().replace("72.908", "72,908"))
    with pytest.raises(ReportError, match="line 3 has 7 fields, not 6"):
        read_stress(path)
    path.write_text((BUILD / "stress" / f"{UNIFORM}.csv").read_text().replace("72.908", "n/a"))
    with pytest.raises(ReportError, match="line 3: dvth_mv 'n/a' is not a number"):
        read_stress(path)


# -- Profiles and paper ordering ---------------------------------------------

def test_pins_set_apart_of_each_profile():
    profiles = report.build_profiles({"profile": ["profiles/10y_uniform.toml",
                                                  "profiles/10y_skewed.toml"]})
    assert report.pins_text(profiles["aged_10y_uniform"]) == "none"
    assert report.pins_text(profiles["aged_10y_skewed"]) == "sg13g2_nor3_1 A 0.9, B 0.1, C 0.1"


A221OI_AT_VDD = ("XP0", "XP3")


def with_shifts(tmp_path, at_vdd: float, inside: float) -> Path:
    build = copied(tmp_path, BUILD)
    path = build / "stress" / f"{UNIFORM}.csv"
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == "sg13g2_a221oi_1":
            fields[4] = f"{at_vdd if fields[1] in A221OI_AT_VDD else inside:.3f}"
            lines[number] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return build


@pytest.mark.parametrize("at_vdd, inside, order", [
    (79.939, 72.908, "agrees"),
    (76.342, 76.342, "does not agree"),
    (72.908, 79.939, "does not agree"),
], ids=["VDD greater", "equal", "stack greater"])
def test_paper_ordering_by_mean_shift(tmp_path, at_vdd, inside, order):
    build = with_shifts(tmp_path, at_vdd, inside)
    markdown, _ = report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command",
                                      folder=ROOT)
    assert (f"the PMOS of sg13g2_a221oi_1 at VDD shift by {at_vdd:.1f} mV on average and "
            f"those inside the stack by {inside:.1f} mV, which {order} with the paper's "
            f"ordering") in markdown.read_text()


# -- Run header ---------------------------------------------------------------

def test_library_command_from_header():
    command = library_command(BUILD / "lib" / f"{FRESH}.lib")
    options = build_options(command)
    assert options["corner"] == ["typ_1p20V_25C"]
    assert options["profile"] == ["profiles/10y_uniform.toml"]
    assert options["cells"] == ["sg13g2_inv_1", "sg13g2_a221oi_1"]


def test_library_command_refuses_header_without_command(tmp_path):
    path = tmp_path / "plain.lib"
    path.write_text("/*\n * plain\n */\nlibrary (plain) {\n}\n")
    with pytest.raises(ReportError, match="names no build command in its header"):
        library_command(path)


def test_build_options_refuse_other_command():
    with pytest.raises(ReportError, match="does not start with hence-aged build"):
        build_options("hence-aged chain --out build")
    with pytest.raises(ReportError, match="gives no --cells"):
        build_options("hence-aged build --corner typ_1p20V_25C --profile p.toml --out build")


def test_tracked_changes_ignore_untracked_files():
    assert not tracked_changes("")
    assert not tracked_changes("?? reports/\n?? notes.txt\n")
    assert tracked_changes("?? reports/\n M hence_aged/cli.py\n")
    assert tracked_changes("R  a.lib -> b.lib\n")


def test_rewritten_reports_do_not_count_as_changes():
    porcelain = " M reports/typ_1p20V_25C.md\n M reports/typ_1p20V_25C_kit_error.png\n"
    assert not tracked_changes(porcelain, "reports")
    assert tracked_changes(porcelain + " M doc/datasheet.rst\n", "reports")
    assert tracked_changes(" M reportsx/a.md\n", "reports")
    assert tracked_changes(porcelain, None)


# -- Report -------------------------------------------------------------------

def test_report_of_hand_build(tmp_path):
    markdown, figure = report.write_report(BUILD, SIGNOFF, tmp_path / "reports", "hand command",
                                           folder=ROOT, day=datetime.date(2000, 1, 2))
    assert markdown == tmp_path / "reports" / "typ_1p20V_25C.md"
    assert figure == tmp_path / "reports" / "typ_1p20V_25C_kit_error.png"
    assert figure.read_bytes().startswith(PNG_SIGNATURE)

    text = markdown.read_text()
    positions = [text.index(title) for title in SECTIONS]
    assert positions == sorted(positions)
    assert "generated by `hence-aged report" not in text
    assert "generated by `hand command`" in text
    assert "`signoff run signoff/hand.toml`" in text
    assert "| Report date | 2000-01-02" in text
    assert "> 7.5000 % (at most 25), the median of 10 entries" in text
    assert "![Kit error per arc type](typ_1p20V_25C_kit_error.png)" in text
    assert "No arc or cell was left out of any library." in text

    rows = [" ".join(line.replace("|", " ").split()) for line in text.splitlines()
            if line.startswith("|")]
    assert "sg13g2_a221oi_1 1 2 21" in rows
    assert "sg13g2_inv_1 1 2 1" in rows
    assert "all 10 7.50 +1.00" in rows
    assert "sg13g2_a221oi_1 cell_rise 4 1.0600 1.0800 1.1000 0" in rows
    assert "sg13g2_inv_1 cell_fall 4 0.9500 0.9875 1.0000 1" in rows
    assert "sg13g2_a221oi_1 XP3 A2 yes 0.500000 79.939 600.0" in rows
    assert "sg13g2_a221oi_1 XP2 C1 no 0.281250 72.908 -210.4" in rows
    assert "sg13g2_a221oi_1, aged_10y_uniform, mean of 4 entries 2 +8.00" in rows
    assert "Paper, AOI221 arrangement (a) 2 +8.66" in rows
    assert "Paper, AOI221 arrangement (b) 1 +8.17" in rows
    assert "which matches arrangement (a)" in text
    assert "which agrees with the paper's ordering" in text
    assert "aged_10y_uniform `profiles/10y_uniform.toml` 10 0.5 none" in rows

    # cell_fall of inv_1 and a221oi_1 is fresh-larger at 2 of 8 entries and equal at 6
    assert ("cell_fall 8 25.0 6 25.0 6 8.90 sg13g2_a221oi_1 A1->Y:default cell_fall at slew "
            "0.0966 ns load 0.008181 pF") in rows
    assert ("rise_transition 8 0.0 8 0.0 8 6.10 sg13g2_a221oi_1 A1->Y:default rise_transition "
            "at slew 0.0966 ns load 0.008181 pF") in rows
    assert (f"Merge run `{MERGE_COMMAND}` made them together with the late library "
            f"`{BUILD / 'lib' / LATE}.lib` and the early library "
            f"`{BUILD / 'lib' / EARLY}.lib`.") in text
    assert "The merge left no cell or group out of the merged libraries." in text


def test_report_refuses_missing_signoff_report(tmp_path):
    signoff = copied(tmp_path, SIGNOFF)
    (signoff / "report.json").unlink()
    with pytest.raises(ReportError, match="signoff report .*report.json is missing"):
        report.write_report(BUILD, signoff, tmp_path / "reports", "hand command", folder=ROOT)
    assert not (tmp_path / "reports" / "typ_1p20V_25C.md").exists()


def test_report_refuses_signoff_without_reference_check(tmp_path):
    signoff = copied(tmp_path, SIGNOFF)
    data = json.loads((signoff / "report.json").read_text())
    data["checks"] = {"lock": data["checks"]["reference"]}
    (signoff / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match="has no reference check"):
        report.write_report(BUILD, signoff, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_signoff_of_other_library(tmp_path):
    signoff = copied(tmp_path, SIGNOFF)
    text = (signoff / "report.json").read_text().replace(f"{FRESH}/plain", f"{UNIFORM}/plain")
    (signoff / "report.json").write_text(text)
    with pytest.raises(ReportError, match=f"the reference check has no item of {FRESH}"):
        report.write_report(BUILD, signoff, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_missing_reference_csv(tmp_path):
    signoff = copied(tmp_path, SIGNOFF)
    (signoff / "models" / f"reference.{FRESH}.csv").unlink()
    with pytest.raises(ReportError, match=f"reference CSV .*reference.{FRESH}.csv is missing"):
        report.write_report(BUILD, signoff, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_missing_stress_csv(tmp_path):
    build = copied(tmp_path, BUILD)
    (build / "stress" / f"{UNIFORM}.csv").unlink()
    with pytest.raises(ReportError, match=f"stress CSV .*{UNIFORM}.csv is missing"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_missing_build_report(tmp_path):
    build = copied(tmp_path, BUILD)
    (build / "report" / "typ_1p20V_25C_aged_10y_uniform.json").unlink()
    with pytest.raises(ReportError, match="build report .*typ_1p20V_25C_aged_10y_uniform.json "
                                          "is missing"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_unequal_aged_grid(tmp_path):
    build = copied(tmp_path, BUILD)
    path = build / "lib" / f"{UNIFORM}.lib"
    path.write_text(path.read_text().replace('index_2 ("0.001, 0.008181");',
                                             'index_2 ("0.001, 0.0234");', 1))
    with pytest.raises(ReportError, match="sg13g2_inv_1 A->Y cell_rise: the aged grid differs"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_folder_outside_git(tmp_path):
    with pytest.raises(ReportError, match="git rev-parse HEAD failed"):
        report.write_report(BUILD, SIGNOFF, tmp_path / "reports", "hand command",
                            folder=tmp_path)


def test_cli_report_names_refusal(tmp_path, capsys):
    status = cli.main(["report", "--build", str(tmp_path / "nobuild"), "--signoff", str(SIGNOFF),
                       "--out", str(tmp_path / "reports")])
    assert status == 1
    assert "holds no fresh library in lib/" in capsys.readouterr().err


def test_cli_report_writes_both_files(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = cli.main(["report", "--build", str(BUILD), "--signoff", str(SIGNOFF),
                       "--out", str(tmp_path / "reports")])
    assert status == 0
    printed = capsys.readouterr().out
    assert f"wrote {tmp_path / 'reports' / 'typ_1p20V_25C.md'}" in printed
    assert f"wrote {tmp_path / 'reports' / 'typ_1p20V_25C_kit_error.png'}" in printed


# -- Aged against the kit -----------------------------------------------------

def hand_aged_tables() -> dict:
    return reference.read_tables(BUILD / "lib" / f"{UNIFORM}.lib")


def test_written_kit_errors_by_hand():
    errors = written_kit_errors(hand_aged_tables(), hand_kit_tables(TYP, ["sg13g2_inv_1",
                                                                      "sg13g2_a221oi_1"]))

    # inv_1 20 15, 10 0, 5 0, 20 20 and a221oi_1 10 8, 25 20, 0 0, 25 0, by table
    assert sorted(errors) == pytest.approx([0, 0, 0, 0, 0, 5, 8, 10, 10, 15, 20, 20, 20, 20,
                                            25, 25])
    assert statistics.median(errors) == pytest.approx(10.0)


def test_written_kit_errors_read_kit_points_only():
    # A kit load of 0.008181 moves the comparison to the second column of the written grid
    key = ("sg13g2_inv_1", "A", "Y", None, "cell_rise")
    shipped = {key: ([0.0186, 0.0966], [0.008181], [[0.040], [0.050]])}
    errors = written_kit_errors(hand_aged_tables(), shipped)
    assert errors == pytest.approx([15.0, 10.0])


def test_written_kit_errors_refuse_kit_point_off_the_written_grid():
    key = ("sg13g2_inv_1", "A", "Y", None, "cell_fall")
    shipped = {key: ([0.0186, 0.0966], [0.001, 0.0234], [[0.02, 0.03], [0.04, 0.05]])}
    with pytest.raises(ReportError, match=r"sg13g2_inv_1 A->Y cell_fall: kit point slew 0.0186 "
                                          r"load 0.0234 is not on the written grid"):
        written_kit_errors(hand_aged_tables(), shipped)


def test_written_kit_errors_refuse_table_missing_from_library():
    key = ("sg13g2_nor3_1", "C", "Y", None, "cell_rise")
    shipped = {key: ([0.0186], [0.001], [[0.02]])}
    with pytest.raises(ReportError, match="sg13g2_nor3_1 C->Y cell_rise is in the kit Liberty "
                                          "but not written in the library"):
        written_kit_errors(hand_aged_tables(), shipped)
    with pytest.raises(ReportError, match="the kit Liberty has no table of the library's cells"):
        written_kit_errors(hand_aged_tables(), shipped,
                           LeftOut(cells=frozenset({"sg13g2_nor3_1"})))


def test_written_kit_errors_refuse_zero_kit_entry():
    key = ("sg13g2_inv_1", "A", "Y", None, "rise_transition")
    shipped = {key: ([0.0186], [0.001], [[0.0]])}
    with pytest.raises(ReportError, match="kit entry 0 at slew 0.0186 load 0.001 is not positive"):
        written_kit_errors(hand_aged_tables(), shipped)


def test_kit_tables_take_index_and_values_from_kit():
    tables = kit_tables(TYP, ["sg13g2_inv_1"])
    assert sorted(key[4] for key in tables) == sorted(report.ARC_TYPES)
    slews, loads, values = tables[("sg13g2_inv_1", "A", "Y", None, "cell_rise")]
    assert (len(slews), len(loads)) == (len(values), len(values[0]))
    assert slews[0] == pytest.approx(0.0186)
    assert loads[0] == pytest.approx(0.001)
    assert values[0][0] > 0.0


# -- Ranges and margins -------------------------------------------------------

def range_rows() -> list:
    rows = []
    for cell, least, greatest, faster in (("sg13g2_inv_1", 0.95, 1.20, 1),
                                          ("sg13g2_a221oi_1", 0.90, 1.10, 3)):
        for table in report.ARC_TYPES:
            rows.append(AgeingRow(cell, table, 4, least, 1.0, greatest, faster))
    return rows


@pytest.mark.parametrize("order", [1, -1], ids=["least last", "least first"])
def test_ageing_ranges_over_cells(order):
    ranges = ageing_ranges(range_rows()[::order])
    assert [row.table for row in ranges] == list(report.ARC_TYPES)
    for row in ranges:
        assert row.entries == 8
        assert row.least == pytest.approx(0.90)
        assert row.greatest == pytest.approx(1.20)
        assert row.aged_faster == 4


def test_ageing_ranges_refuse_missing_arc_type():
    rows = [row for row in range_rows() if row.table != "rise_transition"]
    with pytest.raises(ReportError, match="no cell has rise_transition entries in both"):
        ageing_ranges(rows)


def margin_rows(margins: dict) -> list:
    return [StressRow("sg13g2_a221oi_1", device, "A1", 0.5, 79.9, margin)
            for device, margin in margins.items()]


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_smallest_margin_of_unequal_margins(order):
    rows = margin_rows({"XP2": -120.0, "XP1": 150.0, "XP0": 600.0})[::order]
    least, devices = smallest_margin(rows)
    assert least == pytest.approx(120.0)
    assert [(row.device, row.margin_mv) for row in devices] == [("XP2", -120.0)]


@pytest.mark.parametrize("order", [1, -1], ids=["negative first", "negative last"])
def test_smallest_margin_names_every_device_that_has_it(order):
    rows = margin_rows({"XP2": -98.6, "XP1": 240.7, "XP4": 98.6})[::order]
    least, devices = smallest_margin(rows + rows)
    assert least == pytest.approx(98.6)
    assert sorted(row.device for row in devices) == ["XP2", "XP4"]


def test_smallest_margin_refuses_no_rows():
    with pytest.raises(ReportError, match="no stress rows to take the smallest margin of"):
        smallest_margin([])


# -- Corners ------------------------------------------------------------------

def test_report_refuses_several_corners_without_corner(tmp_path):
    with pytest.raises(ReportError, match=f"holds corners {TYP}, {FAST}, so name one with "
                                          f"--corner or give --corner all"):
        report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path / "reports", "hand command",
                             folder=ROOT)
    assert not (tmp_path / "reports").exists()


def test_cli_report_refuses_several_corners_without_corner(tmp_path, capsys):
    status = cli.main(["report", "--build", str(TWO_BUILD), "--signoff", str(TWO_SIGNOFF),
                       "--out", str(tmp_path / "reports")])
    assert status == 1
    assert "so name one with --corner or give --corner all" in capsys.readouterr().err


def test_report_refuses_corner_not_in_folder(tmp_path):
    with pytest.raises(ReportError, match=f"holds no corner nokit, only {TYP}, {FAST}"):
        report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path / "reports", "hand command",
                             corner="nokit", folder=ROOT)


def test_write_report_refuses_several_corners(tmp_path):
    with pytest.raises(ReportError, match=f"one corner at a time, but all names {TYP}, {FAST}"):
        report.write_report(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command", corner="all",
                            folder=ROOT)

def test_cli_report_all_corners_writes_both(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "reports"
    status = cli.main(["report", "--build", str(TWO_BUILD), "--signoff", str(TWO_SIGNOFF),
                       "--out", str(out), "--corner", "all"])
    assert status == 0
    printed = capsys.readouterr().out
    for corner in (TYP, FAST):
        assert f"wrote {out / f'{corner}.md'}" in printed
        assert (out / f"{corner}_kit_error.png").read_bytes().startswith(PNG_SIGNATURE)
        text = (out / f"{corner}.md").read_text()
        assert text.startswith(f"# IHP SG13G2 cells at {corner} in states fresh and "
                               f"aged_10y_uniform\n")
        assert f"`hence-aged build --corner {corner} --profile" in text
        assert f"--corner all`" in text
        assert f"![Kit error per arc type]({corner}_kit_error.png)" in text
        assert (f"Merge run `hence-aged merge --build tests/cases/report/two_corners --corner "
                f"{corner} --profile profiles/10y_uniform.toml`") in text
        assert f"`{TWO_BUILD / 'lib'}/sg13g2_stdcell_{corner}_late_10y_uniform.lib`" in text


def test_report_of_one_named_corner(tmp_path):
    written = report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command",
                                   corner=FAST, folder=ROOT)
    assert [item.corner for item in written] == [FAST]
    assert written[0].paths == [tmp_path / f"{FAST}.md", tmp_path / f"{FAST}_kit_error.png"]
    assert not (tmp_path / f"{TYP}.md").exists()


def test_report_aged_kit_median_by_hand(tmp_path):
    markdown, _ = report.write_report(BUILD, SIGNOFF, tmp_path, "hand command", folder=ROOT)
    text = markdown.read_text()
    rows = table_rows(text)
    assert "fresh signoff every written entry 10 7.50" in rows
    assert "aged_10y_uniform this report kit grid 16 10.00" in rows
    assert "It does not compare the aged states, which are unlike the kit by design" in text
    assert "They show how far ageing moves the tables from the kit's." in text


def test_report_takes_the_fresh_kit_figure_from_signoff_alone(tmp_path, monkeypatch):
    compared = []

    def spy(written, shipped, excused=None):
        compared.append(written)
        return written_kit_errors(written, shipped, excused)
    monkeypatch.setattr(report, "written_kit_errors", spy)
    markdown, _ = report.write_report(BUILD, SIGNOFF, tmp_path, "hand command", folder=ROOT)
    section = markdown.read_text().split("### 2.1")[1].split("### 2.2")[0]
    rows = table_rows(section)
    assert [row for row in rows if row.startswith("fresh ")] == [
        "fresh signoff every written entry 10 7.50"]
    assert compared == [hand_aged_tables()]


def test_report_refuses_kit_point_missing_from_written_grid(tmp_path, monkeypatch):
    def tables(corner, cells):
        shipped = hand_kit_tables(corner, cells)
        key = ("sg13g2_a221oi_1", "A1", "Y", None, "fall_transition")
        shipped[key] = ([0.0186, 0.174], [0.001], [[0.008], [0.03]])
        return shipped
    monkeypatch.setattr(report, "kit_tables", tables)
    with pytest.raises(ReportError, match=f"{UNIFORM} against the kit: sg13g2_a221oi_1 A1->Y "
                                          f"fall_transition: kit point slew 0.174 load 0.001 is "
                                          f"not on the written grid"):
        report.write_report(BUILD, SIGNOFF, tmp_path, "hand command", folder=ROOT)


def test_report_ranges_stages_and_caveat(tmp_path):
    markdown, _ = report.write_report(BUILD, SIGNOFF, tmp_path, "hand command", folder=ROOT)
    text = markdown.read_text()
    rows = table_rows(text)
    assert "cell_rise 8 1.0600 1.2000 0" in rows
    assert "cell_fall 8 0.9500 1.0000 2" in rows
    assert "rise_transition 8 1.0000 1.0000 0" in rows
    assert "Stage Runs Transients Wall time, s" in rows
    assert "grid step 0 8 32 4.0" in rows
    assert "CPU time" not in text
    assert "worker processes" not in text
    assert "same shift is applied at 125 C and at -40 C" in text
    assert "temperature dependence of NBTI is not modelled" in text


def test_report_shows_cpu_time_and_jobs_when_present(tmp_path):
    [written] = report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command",
                                     corner=FAST, folder=ROOT)
    text = written.paths[0].read_text()
    rows = table_rows(text)
    assert "Stage Runs Transients Wall time, s CPU time, s" in rows
    assert "grid step 0 8 32 3.0 11.0" in rows
    assert "records and Liberty 0 0 0.2 not recorded" in rows
    assert "The build ran 4 worker processes." in text


def test_report_smallest_margin_of_each_corner(tmp_path):
    written = report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command",
                                   corner="all", folder=ROOT)
    typ, fast = (item.paths[0].read_text() for item in written)
    assert "the least |margin| over every PMOS of every cell, is 152.3 mV" in typ
    assert "sg13g2_a221oi_1 XP1 B1 152.3" in table_rows(typ)
    assert "sg13g2_a221oi_1 XP4 B2 152.3" in table_rows(typ)
    assert "the least |margin| over every PMOS of every cell, is 98.6 mV" in fast
    assert "sg13g2_a221oi_1 XP2 C1 -98.6" in table_rows(fast)
    assert "sg13g2_a221oi_1 XP4 B2 98.6" in table_rows(fast)
    assert "sg13g2_a221oi_1 XP1 B1 240.7" not in table_rows(fast.split("Smallest margin")[1])


def test_report_verdict_lines(tmp_path):
    written = report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command",
                                   corner="all", folder=ROOT)
    for item in written:
        text = item.paths[0].read_text()
        assert (f"Sign-off run corners gives the verdict FAIL. The verdict covers every corner "
                f"of the sign-off configuration, not corner {item.corner} alone.") in text
        section = text.split("## 6 Sign-off")[1].split("## 7 Caveats")[0]
        rows = table_rows(section)
        assert rows[0] == "Check Status"
        assert rows[2:] == ["lock pass", "arcs fail", "reference pass", "spec n/a"]


def test_report_refuses_signoff_without_kit_median(tmp_path):
    signoff = copied(tmp_path, SIGNOFF)
    data = json.loads((signoff / "report.json").read_text())
    del data["checks"]["reference"]["figures"]
    (signoff / "report.json").write_text(json.dumps(data))
    with pytest.raises(ReportError, match=f"the reference check has no figure "
                                          f"kit_median_error_{FRESH}_plain_pct"):
        report.write_report(BUILD, signoff, tmp_path / "reports", "hand command", folder=ROOT)


def test_report_refuses_garbled_stage(tmp_path):
    build = copied(tmp_path, BUILD)
    path = build / "report" / "typ_1p20V_25C_aged_10y_uniform.json"
    data = json.loads(path.read_text())
    data["stages"][1]["cpu_seconds"] = "n/a"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="stage grid step 0 gives cpu_seconds 'n/a', "
                                          "not a number"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)
    data["stages"] = []
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="lists no stages"):
        report.write_report(build, SIGNOFF, tmp_path / "reports", "hand command", folder=ROOT)


def test_footer_names_run_without_code_marks():
    run = [("Build", "`hence-aged build --corner typ_1p20V_25C " + "--cells x " * 40 + "`"),
           ("Commit", "`abc`")]
    lines = footer_lines(run)
    assert lines[0].startswith("Build: hence-aged build --corner typ_1p20V_25C")
    assert lines[-1] == "Commit: abc"
    assert len(lines) > 2
    assert all(len(line) <= report.FOOTER_WIDTH and "`" not in line for line in lines)


# -- Failed corner ------------------------------------------------------------

CORNER_ERROR = "CharacterizationError: sg13g2_stdcell_fast_1p65V_m40C_fresh: no cell is left"


def failed_fast(tmp_path, keep_libraries: bool) -> Path:
    build = copied(tmp_path, TWO_BUILD)
    path = build / "report" / f"{FAST}_aged_10y_uniform.json"
    if keep_libraries:
        data = json.loads(path.read_text())
        data["failures"] = {"corner": CORNER_ERROR, "sg13g2_inv_1": "ngspice ended with code 1"}
    else:
        for library in (FAST_FRESH, FAST_AGED):
            (build / "lib" / f"{library}.lib").unlink()
        data = {"corner": FAST, "failures": {"corner": CORNER_ERROR}}
    path.write_text(json.dumps(data))
    return build


@pytest.mark.parametrize("keep_libraries", [True, False], ids=["with libraries", "without"])
def test_cli_report_all_corners_states_failed_corner(tmp_path, capsys, monkeypatch,
                                                    keep_libraries):
    monkeypatch.chdir(ROOT)
    build = failed_fast(tmp_path, keep_libraries)
    out = tmp_path / "reports"
    out.mkdir()
    (out / f"{FAST}_kit_error.png").write_bytes(PNG_SIGNATURE)
    status = cli.main(["report", "--build", str(build), "--signoff", str(TWO_SIGNOFF),
                       "--out", str(out), "--corner", "all"])
    assert status == 1
    captured = capsys.readouterr()
    assert f"wrote {out / f'{TYP}.md'}" in captured.out
    assert f"wrote {out / f'{FAST}.md'}" in captured.out
    assert f"the build of corner {FAST} failed" in captured.err
    assert (out / f"{TYP}_kit_error.png").is_file()
    assert not (out / f"{FAST}_kit_error.png").exists()

    text = (out / f"{FAST}.md").read_text()
    assert text.startswith(f"# IHP SG13G2 cells at {FAST}, build failed\n")
    assert f"> {CORNER_ERROR}" in text
    assert "## 2" not in text
    if keep_libraries:
        assert "`hence-aged build --corner fast_1p65V_m40C" in text
        assert "sg13g2_inv_1 ngspice ended with code 1" in table_rows(text)
    else:
        assert "not recorded, the corner wrote no fresh library" in text


def test_report_of_failed_corner_alone(tmp_path):
    build = failed_fast(tmp_path, keep_libraries=False)
    [written] = report.write_reports(build, TWO_SIGNOFF, tmp_path / "reports", "hand command",
                                     corner=FAST, folder=ROOT)
    assert written.failure == CORNER_ERROR
    assert written.paths == [tmp_path / "reports" / f"{FAST}.md"]


def test_report_refuses_missing_library_without_failure(tmp_path):
    build = copied(tmp_path, TWO_BUILD)
    (build / "lib" / f"{FAST_FRESH}.lib").unlink()
    with pytest.raises(ReportError, match=f"{FAST_FRESH}.lib is missing, yet build report "
                                          f".* records no failure of the corner"):
        report.write_reports(build, TWO_SIGNOFF, tmp_path / "reports", "hand command",
                             corner=FAST, folder=ROOT)


# -- Name ---------------------------------------------------------------------

def test_cli_report_name_replaces_corner_stem(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "reports"
    status = cli.main(["report", "--build", str(BUILD), "--signoff", str(SIGNOFF),
                       "--out", str(out), "--name", "typ_1p20V_25C_profiles"])
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "typ_1p20V_25C_profiles.md", "typ_1p20V_25C_profiles_kit_error.png"]
    text = (out / "typ_1p20V_25C_profiles.md").read_text()
    assert text.startswith("# IHP SG13G2 cells at typ_1p20V_25C in states fresh and "
                           "aged_10y_uniform\n")
    assert "--name typ_1p20V_25C_profiles`" in text
    assert "![Kit error per arc type](typ_1p20V_25C_profiles_kit_error.png)" in text


def test_report_refuses_name_for_several_corners(tmp_path):
    with pytest.raises(ReportError, match="--name gives one file stem, but 2 corners are "
                                          "reported"):
        report.write_reports(TWO_BUILD, TWO_SIGNOFF, tmp_path, "hand command", corner="all",
                             name="corners", folder=ROOT)


def test_report_refuses_name_with_folder(tmp_path):
    with pytest.raises(ReportError, match="--name 'sub/typ' is not a plain file stem"):
        report.write_reports(BUILD, SIGNOFF, tmp_path, "hand command", name="sub/typ",
                             folder=ROOT)

