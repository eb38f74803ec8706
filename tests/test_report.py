# -----------------------------------------------------------------------------
# test_report.py
# Per-corner report, kit error and ageing summary
# -----------------------------------------------------------------------------

import datetime
import json
import shutil
from pathlib import Path

import pytest

from hence_aged import cli, netlist, report
from hence_aged.report import (ReportError, ageing_summary, build_options, error_medians,
                               kit_errors, library_command, paper_arrangement, plot_kit_error,
                               position_shifts, read_stress, stress_positions, supply_positions,
                               tracked_changes)

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "report"
BUILD     = CASES / "hand_build"
SIGNOFF   = CASES / "hand_signoff"
KIT_ERROR = CASES / "kit_error"
FRESH     = "sg13g2_stdcell_typ_1p20V_25C_fresh"
UNIFORM   = "sg13g2_stdcell_typ_1p20V_25C_aged_10y_uniform"
REFERENCE = SIGNOFF / "models" / f"reference.{FRESH}.csv"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SECTIONS      = ["## 1 Build", "## 2 Kit median error", "## 3 Ageing", "## 4 Stress",
                 "## 5 Caveats"]

SLEWS = [0.0186, 0.0966]
LOADS = [0.001, 0.008181]


def table(values, slews=SLEWS, loads=LOADS) -> tuple:
    return list(slews), list(loads), [list(row) for row in values]


def copied(tmp_path, source: Path) -> Path:
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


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
    rows, unmatched = ageing_summary(fresh, aged, excused={"sg13g2_nor3_1"})
    assert unmatched == [lost]
    assert [row.cell for row in rows] == ["sg13g2_inv_1"]


def test_ageing_summary_refuses_zero_fresh_entry():
    key = ("sg13g2_inv_1", "A", "Y", "B", "cell_fall")
    with pytest.raises(ReportError, match="when B cell_fall: fresh entry 0 is not positive"):
        ageing_summary({key: table([[1, 0], [3, 4]])}, {key: table([[1, 2], [3, 4]])})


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
