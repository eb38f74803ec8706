# -----------------------------------------------------------------------------
# test_stress.py
# Stress classification and duty cycles from ngspice
# -----------------------------------------------------------------------------

import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hence_aged import kit, nbti, spice, stress
from hence_aged.profile import JULIAN_YEAR_S, Profile, load_profile

CASES   = Path(__file__).parent / "cases"
NOR3    = "sg13g2_nor3_1"
TYPICAL = "typ_1p20V_25C"


def by_device(rows) -> dict:
    return {row.device: row for row in rows}


def levels(rows) -> set:
    return {tuple(vector.values()) for vector in rows}


# -- Vectors and probabilities ------------------------------------------------

def test_vectors_cover_every_level():
    enumerated = stress.vectors(["A", "B", "C"])
    assert len(enumerated) == 8
    assert len({tuple(vector.items()) for vector in enumerated}) == 8


def test_vector_probability_unequal_pins():
    profile = Profile("unequal", "inline", JULIAN_YEAR_S, 0.5,
                      {"sg13g2_nand2_1": {"A": 0.2, "B": 0.7}})
    cell = "sg13g2_nand2_1"
    assert stress.vector_probability(profile, cell, {"A": 0, "B": 1}) == pytest.approx(0.2 * 0.3)
    assert stress.vector_probability(profile, cell, {"A": 1, "B": 0}) == pytest.approx(0.8 * 0.7)
    total = sum(stress.vector_probability(profile, cell, vector)
                for vector in stress.vectors(["A", "B"]))
    assert total == pytest.approx(1.0)


@pytest.mark.parametrize("level", [2, -1, "1", True])
def test_vector_probability_refuses_garbled_level(level):
    profile = Profile("half", "inline", JULIAN_YEAR_S, 0.5)
    with pytest.raises(stress.StressError, match="level"):
        stress.vector_probability(profile, "sg13g2_inv_1", {"A": level})


# -- Stress rule --------------------------------------------------------------

def test_bias_margin_just_past_half_supply():
    assert stress.bias_margin(1.2, 0.6 - 1e-6, 1.2, 1.2) > 0.0
    assert stress.bias_margin(1.2, 0.6 + 1e-6, 1.2, 1.2) < 0.0
    assert stress.bias_margin(1.2, 0.6, 1.2, 1.2) == pytest.approx(0.0)


def test_bias_margin_takes_higher_channel_terminal():
    assert stress.bias_margin(1.1, 0.0, 0.2, 1.2) == pytest.approx(0.5)
    assert stress.bias_margin(0.2, 0.0, 1.1, 1.2) == pytest.approx(0.5)


def test_closest_margin_both_orders():
    assert stress.closest([0.3, -0.1]) == -0.1
    assert stress.closest([-0.1, 0.3]) == -0.1
    assert stress.closest([-0.3, 0.1]) == 0.1
    assert stress.closest([0.1, -0.3]) == 0.1


def test_closest_margin_tie_goes_to_stressed_side():
    assert stress.closest([-0.6000001, 0.6]) == 0.6
    assert stress.closest([0.6, -0.6000001]) == 0.6
    assert stress.closest([-0.5995, 0.6]) == 0.6
    assert stress.closest([-0.5985, 0.6]) == -0.5985
    assert stress.closest([0.6, -0.5985]) == -0.5985


# -- Duty cycles from operating points ----------------------------------------

def test_nor3_skewed_matches_stack_formulas(tmp_path):
    profile = load_profile(CASES / "profile_nor3_skewed.toml")
    a, b, c = (profile.p0(NOR3, pin) for pin in "ABC")
    expected = {
        "XP0": a,
        "XP1": b * (a + (1 - a) * (1 - c)),
        "XP2": a * b * c,
    }
    assert [expected[name] for name in ("XP0", "XP1", "XP2")] == pytest.approx([0.900, 0.099, 0.009])

    rows = by_device(stress.duty_cycles(NOR3, kit.corner(TYPICAL), profile, tmp_path))
    assert set(rows) == set(expected)
    for name, alpha in expected.items():
        assert rows[name].alpha == pytest.approx(alpha, abs=0.001)
        assert rows[name].shift_v == pytest.approx(nbti.threshold_shift(rows[name].alpha,
                                                                        profile.lifetime_s))
    assert {"A": 1, "B": 0, "C": 1} in rows["XP1"].stressed_vectors
    assert rows["XP2"].gate_net == "C"


def test_half_profile_inverter_and_buffer(tmp_path):
    profile = load_profile(CASES / "profile_half.toml")
    corner = kit.corner(TYPICAL)
    inverter = by_device(stress.duty_cycles("sg13g2_inv_1", corner, profile, tmp_path))
    buffer = by_device(stress.duty_cycles("sg13g2_buf_8", corner, profile, tmp_path))
    assert set(inverter) == {"XP0"}
    assert set(buffer) == {"XP0", "XP1"}
    assert inverter["XP0"].alpha == pytest.approx(0.5, abs=0.001)
    assert buffer["XP0"].alpha == pytest.approx(0.5, abs=0.001)
    assert buffer["XP1"].alpha == pytest.approx(0.5, abs=0.001)
    assert levels(buffer["XP0"].stressed_vectors) == {(0,)}
    assert levels(buffer["XP1"].stressed_vectors) == {(1,)}


def test_missing_netlist_names_deck_and_log(tmp_path):
    profile = load_profile(CASES / "profile_half.toml")
    with pytest.raises(spice.SpiceError) as caught:
        stress.duty_cycles(NOR3, kit.corner(TYPICAL), profile, tmp_path,
                           netlist_path=tmp_path / "absent.sp")
    message = str(caught.value)
    assert str(caught.value.deck) in message and caught.value.deck.is_file()
    assert str(caught.value.log) in message and caught.value.log.is_file()


# -- Stress report ------------------------------------------------------------

def test_stress_report_row(tmp_path):
    row = stress.DeviceStress("XP1", "B", 0.099, 0.0616912, 0.0741, [{"A": 1, "B": 0, "C": 1}])
    path = stress.write_stress_report(tmp_path / "stress.csv", [(NOR3, row)])
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        assert reader.fieldnames == stress.REPORT_COLUMNS
        written = list(reader)
    assert written == [{"cell": NOR3, "device": "XP1", "gate_net": "B", "alpha": "0.099000",
                        "dvth_mv": "61.691", "margin_mv": "74.1"}]


def test_stress_report_refuses_empty(tmp_path):
    with pytest.raises(stress.StressError, match="no rows"):
        stress.write_stress_report(tmp_path / "stress.csv", [])
    assert not (tmp_path / "stress.csv").exists()


# -- Classification over corners ----------------------------------------------

def test_classification_same_at_every_corner(tmp_path):
    profile = load_profile(CASES / "profile_half.toml")
    corners = [kit.corner(name) for name in kit.CORNER_SECTIONS]
    jobs = [(cell, corner) for cell in kit.DEFAULT_CELLS for corner in corners]

    def run(job):
        cell, corner = job
        return stress.duty_cycles(cell, corner, profile, tmp_path / f"{cell}_{corner.name}")

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))

    for cell in kit.DEFAULT_CELLS:
        reference = {row.device: levels(row.stressed_vectors) for row in results[cell, corners[0]]}
        for corner in corners:
            rows = results[cell, corner]
            for row in rows:
                print(f"{cell:16} {row.device:4} {corner.name:16} {row.margin_v * 1e3:+8.1f} mV")
            assert {row.device: levels(row.stressed_vectors) for row in rows} == reference, \
                f"{cell} classification at {corner.name} differs from {corners[0].name}"
