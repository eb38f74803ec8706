# -----------------------------------------------------------------------------
# test_reference.py
# Aged library against the delvto testbench
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hence_aged import reference
from hence_aged.reference import (Comparison, ReferenceError, hand_duty, hand_profile, hand_shift,
                                  off_grid_points, read_tables, worst)

ROOT    = Path(__file__).resolve().parent.parent
SAMPLE  = ROOT / "build" / "sample"
SKEWED  = ROOT / "profiles" / "10y_skewed.toml"
LIBRARY = SAMPLE / "lib" / "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.lib"


def sample_library() -> Path:
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: build the CI sample first (make sample)")
    return LIBRARY


# -- Hand calculation ---------------------------------------------------------

def test_nor3_hand_duty():
    _, p0 = hand_profile(SKEWED)
    duty = hand_duty("sg13g2_nor3_1", p0)
    assert duty["XP0"] == pytest.approx(0.900, abs=1e-3)
    assert duty["XP1"] == pytest.approx(0.099, abs=1e-3)
    assert duty["XP2"] == pytest.approx(0.009, abs=1e-3)


def test_hand_shift():
    assert hand_shift(0.5, 10) * 1e3 == pytest.approx(79.94, abs=0.01)


def test_unknown_cell_refused():
    _, p0 = hand_profile(SKEWED)
    with pytest.raises(ReferenceError, match="no hand calculation of the stress duty of sg13g2_a221oi_1"):
        hand_duty("sg13g2_a221oi_1", p0)


def test_profile_without_lifetime_refused():
    with pytest.raises(ReferenceError, match=r"profile_missing_lifetime\.toml has no lifetime_years"):
        hand_profile(ROOT / "tests" / "cases" / "profile_missing_lifetime.toml")


# -- Comparison ---------------------------------------------------------------

def comparison(library, reference_ns):
    return Comparison("sg13g2_inv_1", "A", "Y", "cell_rise", (0.1, 0.01), library, reference_ns)


def test_share_limit_just_past():
    assert comparison(1.0499, 1.0).passed
    assert not comparison(1.0501, 1.0).passed
    assert not comparison(0.9499, 1.0).passed


def test_absolute_limit_just_past():
    assert comparison(0.0119, 0.010).passed
    assert not comparison(0.0121, 0.010).passed


# 1.25 and its 5% share, and 0.010 and 2 ps, are taken so that the ratio comes out
# at exactly 1.0 in binary floating point
@pytest.mark.parametrize("reference_ns, at_limit, past_limit", [
    (1.25, 1.3125, 1.31251),
    (1.25, 1.1875, 1.18749),
    (0.010, 0.012, 0.01201),
    (0.010, 0.008, 0.00799),
], ids=["share above", "share below", "absolute above", "absolute below"])
def test_comparison_at_the_limit_passes(reference_ns, at_limit, past_limit):
    at = comparison(at_limit, reference_ns)
    assert at.ratio == 1.0
    assert at.passed
    assert at.describe().startswith("PASS ")
    past = comparison(past_limit, reference_ns)
    assert past.ratio > 1.0
    assert not past.passed
    assert past.describe().startswith("MISS ")


def test_worst_in_both_orders():
    small, large = comparison(1.01, 1.0), comparison(1.04, 1.0)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(ReferenceError, match="no comparison was made"):
        worst([])


def test_points_lie_off_the_grid():
    slews, loads = [0.02, 0.1, 0.5, 2.5], [0.001, 0.01, 0.3]
    points = off_grid_points(slews, loads)
    assert all(slew not in slews and load not in loads for slew, load in points)
    assert 0.5 < points[-1][0] < 2.5 and 0.01 < points[-1][1] < 0.3


def test_missing_library_refused(tmp_path):
    with pytest.raises(ReferenceError, match=r"none\.lib is missing"):
        read_tables(tmp_path / "none.lib")


# -- Runs on the CI sample ----------------------------------------------------

def test_sample_aged_library_meets_reference(tmp_path):
    comparisons, mismatches = reference.check_library(sample_library(), SKEWED, "typ_1p20V_25C",
                                                      tmp_path)
    lines, passed = reference.report(comparisons, mismatches)
    print("\n".join(lines))
    assert passed, "\n".join(line for line in lines if not line.startswith("PASS"))
    assert {item.cell for item in comparisons} == {"sg13g2_inv_1", "sg13g2_nand2_1",
                                                   "sg13g2_nor3_1", "sg13g2_buf_8"}


def test_reference_without_second_alter_fails(tmp_path):
    copy = tmp_path / "copy"
    (tmp_path / "out" / "lib").mkdir(parents=True)
    shutil.copy(sample_library(), tmp_path / "out" / "lib")
    shutil.copytree(ROOT / "hence_aged", copy / "hence_aged",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "no_second_alter.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
    completed = subprocess.run(
        [sys.executable, "-m", "hence_aged", "reference", "--profile", str(SKEWED),
         "--out", str(tmp_path / "out"), "--cells", "sg13g2_nor3_1"],
        cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert completed.returncode != 0
    assert "DELVTO sg13g2_nor3_1" in completed.stdout


# -- Printed delvto and side states -------------------------------------------

def test_delvto_just_past_tolerance():
    shifts = {"XP0": 0.08}
    assert reference.delvto_mismatches("sg13g2_inv_1", {"delvto_xp0_0": 0.08 + 0.9e-6}, shifts, 1) == []
    assert reference.delvto_mismatches("sg13g2_inv_1", {"delvto_xp0_0": 0.08 + 1.1e-6}, shifts, 1)
    assert reference.delvto_mismatches("sg13g2_inv_1", {"delvto_xp0_0": 0.0}, shifts, 1)


def test_slowest_side_state_in_both_orders():
    fast = [(0.10, 0.30), (0.50, 0.90)]
    slow = [(0.12, 0.25), (0.40, 0.95)]
    expected = [(0.12, 0.30), (0.50, 0.95)]
    assert reference.slowest([fast, slow]) == expected
    assert reference.slowest([slow, fast]) == expected
    with pytest.raises(ReferenceError, match="no side state was simulated"):
        reference.slowest([])


# -- Refused inputs -----------------------------------------------------------

def without(text: str, opening: str, closing: str, after: str = "") -> str:
    start = text.index(opening, text.index(after))
    end = text.index(closing, start) + len(closing)
    return text[:start] + text[end:]


def test_library_lacking_a_table_refused(tmp_path):
    text = sample_library().read_text()
    garbled = tmp_path / LIBRARY.name
    garbled.write_text(without(text, "        cell_rise (", "\n        }\n",
                               after="  cell (sg13g2_inv_1) {"))
    assert ("sg13g2_inv_1", "A", "Y", None, "cell_rise") not in read_tables(garbled)
    with pytest.raises(ReferenceError, match="lacks sg13g2_inv_1 A->Y:default cell_rise"):
        reference.check_library(garbled, SKEWED, "typ_1p20V_25C", tmp_path,
                                cells=["sg13g2_inv_1"])


def test_library_lacking_a_cell_refused(tmp_path):
    text = sample_library().read_text()
    garbled = tmp_path / LIBRARY.name
    garbled.write_text(without(text, "  cell (sg13g2_inv_1) {", "\n  }\n"))
    assert "sg13g2_inv_1" not in {key[0] for key in read_tables(garbled)}
    with pytest.raises(ReferenceError, match=r"lacks \['sg13g2_inv_1'\]"):
        reference.check_library(garbled, SKEWED, "typ_1p20V_25C", tmp_path,
                                cells=["sg13g2_inv_1"])


def test_garbled_profile_refused(tmp_path):
    garbled = ROOT / "tests" / "cases" / "profile_garbled.toml"
    with pytest.raises(ReferenceError, match="cannot read profile .*profile_garbled.toml"):
        reference.check_library(sample_library(), garbled, "typ_1p20V_25C", tmp_path,
                                cells=["sg13g2_inv_1"])
