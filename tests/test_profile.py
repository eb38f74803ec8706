# -----------------------------------------------------------------------------
# test_profile.py
# Mission profile reading and refusal
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from hence_aged.profile import JULIAN_YEAR_S, ProfileError, load_profile

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

BAD_PROFILES = [
    ("profile_bad_probability.toml",   "cells.sg13g2_nor3_1.A",
     r"cells\.sg13g2_nor3_1\.A = 1\.0001 lies outside \[0, 1\]"),
    ("profile_unknown_pin.toml",       "cells.sg13g2_nor3_1.D",
     r"cells\.sg13g2_nor3_1\.D = 0\.5 names a pin that sg13g2_nor3_1 does not have"),
    ("profile_garbled.toml",           "not valid TOML",
     r"not valid TOML"),
    ("profile_negative_lifetime.toml", "lifetime_years",
     r"lifetime_years = -1 is negative"),
    ("profile_missing_lifetime.toml",  "lifetime_years is missing",
     r"lifetime_years is missing"),
    ("profile_unknown_key.toml",       "temperature",
     r"unknown key temperature = 125"),
    ("profile_unknown_cell.toml",      "sg13g2_nokit_1",
     r"cells\.sg13g2_nokit_1: unknown cell 'sg13g2_nokit_1'"),
]


def test_default_profile():
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    assert profile.name == "10y_uniform"
    assert profile.state == "aged_10y_uniform"
    assert profile.lifetime_s == pytest.approx(10 * 3.15576e7)
    assert profile.p0("sg13g2_nor3_1", "A") == 0.5


def test_skewed_profile():
    profile = load_profile(ROOT / "profiles" / "10y_skewed.toml")
    assert profile.lifetime_s == 10 * JULIAN_YEAR_S
    assert [profile.p0("sg13g2_nor3_1", pin) for pin in "ABC"] == [0.9, 0.1, 0.1]
    assert profile.p0("sg13g2_nand2_1", "A") == 0.5


@pytest.mark.parametrize("name, named, refusal", BAD_PROFILES)
def test_bad_profile_refused_naming_file_and_key(name, named, refusal):
    with pytest.raises(ProfileError, match=refusal) as caught:
        load_profile(CASES / name)
    assert name in str(caught.value)
    assert named in str(caught.value)


def test_missing_file_refused(tmp_path):
    with pytest.raises(ProfileError, match=r"none\.toml: profile file is missing"):
        load_profile(tmp_path / "none.toml")


@pytest.mark.parametrize("name", ["profile_bad_probability.toml", "profile_unknown_pin.toml",
                                  "profile_garbled.toml"])
def test_build_writes_nothing_on_bad_profile(tmp_path, name):
    out = tmp_path / "build"
    completed = subprocess.run(
        [sys.executable, "-m", "hence_aged", "build", "--profile", str(CASES / name),
         "--cells", "sg13g2_inv_1", "--out", str(out), "--jobs", "1"],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert completed.returncode != 0
    assert name in completed.stderr
    assert not out.exists()
