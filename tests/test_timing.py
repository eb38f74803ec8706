# -----------------------------------------------------------------------------
# test_timing.py
# Yosys and OpenSTA read of late and early libraries
# -----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from hence_aged import mapping, timing
from hence_aged.timing import TimingError

ROOT   = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "libraries" / "sample"
CORNER = "typ_1p20V_25C"
LATE   = SAMPLE / f"sg13g2_stdcell_{CORNER}_fresh.lib"
EARLY  = SAMPLE / f"sg13g2_stdcell_{CORNER}_aged_10y_skewed.lib"


def wrapper(folder: Path, body: str) -> str:
    """Executable standing in for OpenSTA, which runs the real one inside the body."""
    real = shutil.which(timing.STA)
    assert real is not None, f"{timing.STA} is not on PATH"
    path = folder / "fake_sta"
    path.write_text("#!/bin/sh\n" + body.replace("STA", real) + "\n")
    path.chmod(0o755)
    return str(path)


def without_cell(source: Path, cell: str, path: Path) -> Path:
    text = source.read_text()
    start = text.index(f"  cell ({cell})")
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
        index += 1
    path.write_text(text[:start] + text[index + 1:])
    return path


# -- Sample pair --------------------------------------------------------------

def test_sample_pair_is_read(tmp_path):
    result = timing.read_check(LATE, EARLY, tmp_path / "read")
    assert result.corner == CORNER
    assert result.late_library == f"sg13g2_stdcell_{CORNER}_fresh"
    assert result.early_library == f"sg13g2_stdcell_{CORNER}_aged_10y_skewed"
    assert result.instances == result.mapped_cells == sum(result.mapped.values()) > 20
    assert set(result.mapped) <= mapping.library_cells(LATE)
    assert result.log.is_file() and result.netlist.is_file()
    assert (tmp_path / "read" / timing.SCRIPT).is_file()
    assert result.describe() == (
        f"READ PASS {CORNER}: late sg13g2_stdcell_{CORNER}_fresh "
        f"(Yosys {result.mapped_cells} cells), early sg13g2_stdcell_{CORNER}_aged_10y_skewed, "
        f"OpenSTA linked {result.instances} instances")


def test_relative_folder_is_read(tmp_path, monkeypatch):
    # Yosys runs inside the folder, so a relative log path would be taken from there
    monkeypatch.chdir(tmp_path)
    lines = timing.read_all([(LATE, EARLY)], Path("runs") / "readers")
    assert lines[-1] == "READERS PASS: 2 libraries"


def test_read_all_passes(tmp_path):
    lines = timing.read_all([(LATE, EARLY)], tmp_path)
    assert lines[0].startswith(f"READ PASS {CORNER}: ")
    assert lines[-1] == "READERS PASS: 2 libraries"
    assert (tmp_path / timing.SUMMARY).read_text().splitlines() == lines


# -- OpenSTA warnings ---------------------------------------------------------

def test_same_library_twice_fails(tmp_path):
    with pytest.raises(TimingError) as error:
        timing.read_check(LATE, LATE, tmp_path)
    assert re.search(rf"Warning 1140: {re.escape(str(LATE))} line 8, library "
                     rf"sg13g2_stdcell_{CORNER}_fresh already exists\.", str(error.value))


def test_bad_unit_fails(tmp_path):
    early = tmp_path / "bad_unit.lib"
    early.write_text(EARLY.read_text().replace('time_unit : "1ns";', 'time_unit : "1nz";'))
    with pytest.raises(TimingError, match=r"Warning 1152: .*bad_unit\.lib line \d+, "
                                          r"unknown unit suffix z"):
        timing.read_check(LATE, early, tmp_path / "read")


def test_early_library_lacking_a_cell_fails(tmp_path):
    early = without_cell(EARLY, "sg13g2_nor3_1", tmp_path / "no_nor3.lib")
    with pytest.raises(TimingError, match=f"sg13g2_stdcell_{CORNER}_aged_10y_skewed "
                                          "lacks sg13g2_nor3_1"):
        timing.read_check(LATE, early, tmp_path / "read")


def test_problem_lines():
    output = "\n".join([
        "read_libraries library lib_a /tmp/test_error_case/a.lib",
        "Warning 1140: a.lib line 8, library lib_a already exists.",
        "Error: 1398 nosuch is not a verilog module.",
        "read_libraries instances 47",
    ])
    assert timing.problem_lines(output) == [
        "Warning 1140: a.lib line 8, library lib_a already exists.",
        "Error: 1398 nosuch is not a verilog module.",
    ]


# -- Missing inputs -----------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(TimingError, match=r"late Liberty .*none\.lib is missing"):
        timing.read_check(tmp_path / "none.lib", EARLY, tmp_path / "read")
    with pytest.raises(TimingError, match=r"early Liberty .*none\.lib is missing"):
        timing.read_check(LATE, tmp_path / "none.lib", tmp_path / "read")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "STA", "nokit-sta")
    with pytest.raises(TimingError, match="nokit-sta is not on PATH"):
        timing.read_check(LATE, EARLY, tmp_path)


def test_unquotable_path_fails(tmp_path):
    late = tmp_path / "brace{.lib"
    shutil.copy(LATE, late)
    with pytest.raises(TimingError, match="cannot be quoted in a Tcl script"):
        timing.read_check(late, EARLY, tmp_path / "read")


def test_read_all_without_pairs_fails(tmp_path):
    with pytest.raises(TimingError, match="READERS FAIL: no late and early library pair"):
        timing.read_all([], tmp_path)


def test_read_all_reads_every_pair_before_failing(tmp_path):
    with pytest.raises(TimingError) as error:
        timing.read_all([(LATE, LATE), (LATE, EARLY)], tmp_path)
    lines = error.value.lines
    assert lines[0].startswith(f"READ FAIL {CORNER}: OpenSTA reported errors or warnings")
    assert "Warning 1140" in lines[1]
    assert lines[2].startswith(f"READ PASS {CORNER}: ")
    assert lines[-1] == f"READERS FAIL: 1 of 2 runs failed ({CORNER})"
    assert (tmp_path / timing.SUMMARY).read_text().splitlines() == lines


# -- Garbled OpenSTA runs -----------------------------------------------------

def test_missing_closing_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "STA", wrapper(tmp_path, 'STA "$@" | sed "/instances/d"'))
    with pytest.raises(TimingError, match="no closing instance count line"):
        timing.read_check(LATE, EARLY, tmp_path / "read")


def test_unexpected_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "STA", wrapper(tmp_path, 'echo "garbled 47"\nSTA "$@"'))
    with pytest.raises(TimingError, match="does not expect.*\ngarbled 47"):
        timing.read_check(LATE, EARLY, tmp_path / "read")


def test_instance_count_differing_from_yosys_fails(tmp_path, monkeypatch):
    body = 'STA "$@" | sed "s/instances [0-9]*/instances 3/"'
    monkeypatch.setattr(timing, "STA", wrapper(tmp_path, body))
    with pytest.raises(TimingError, match=r"linked 3 instances but Yosys mapped \d+ cells"):
        timing.read_check(LATE, EARLY, tmp_path / "read")


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "STA", wrapper(tmp_path, 'STA "$@"\nexit 3'))
    with pytest.raises(TimingError, match="exit 3"):
        timing.read_check(LATE, EARLY, tmp_path / "read")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "STA", wrapper(tmp_path, "exec sleep 10"))
    monkeypatch.setattr(timing, "STA_TIMEOUT", 0.5)
    with pytest.raises(TimingError, match="did not finish"):
        timing.read_check(LATE, EARLY, tmp_path / "read")
