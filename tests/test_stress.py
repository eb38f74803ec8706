# -----------------------------------------------------------------------------
# test_stress.py
# Stress classification and duty cycles from ngspice
# -----------------------------------------------------------------------------

import csv
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hence_aged import kit, nbti, netlist, spice, stress
from hence_aged.profile import JULIAN_YEAR_S, Profile, load_profile

CASES         = Path(__file__).parent / "cases"
STRESSED_SETS = CASES / "stressed_sets.toml"
NOR3          = "sg13g2_nor3_1"
TYPICAL       = "typ_1p20V_25C"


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

# Least |margin_v| of each corner over every PMOS of the eight cells, in mV,
# and every device within MARGIN_TOLERANCE_MV of it, measured with
#   PYTHONPATH=. .venv/bin/python -m pytest -q tests/test_stress.py -k every_corner -s
# from its "least" lines. The mirror pair XP1 and XP4 of a221oi_1 ties to the
# microvolt, and nor3_1 XP1 comes within 0.6 mV of it at typ_1p50V_25C.
# A negative least is an unstressed vector where net1 follows the low output
# through XP2 and stops 0.24 V to 0.29 V above it. A positive least is the
# floating net1 of A1 = A2 = C1 = 1, which settles lowest at the fast corners.
MARGIN_TOLERANCE_MV = 1.0
A221OI_B_PAIR       = {"sg13g2_a221oi_1 XP1", "sg13g2_a221oi_1 XP4"}
SMALLEST_MARGINS_MV = {
    "typ_1p20V_25C":   (-364.89, A221OI_B_PAIR),
    "slow_1p08V_125C": (-284.01, A221OI_B_PAIR),
    "fast_1p32V_m40C": (+155.55, A221OI_B_PAIR),
    "typ_1p50V_25C":   (+475.03, A221OI_B_PAIR | {"sg13g2_nor3_1 XP1"}),
    "slow_1p35V_125C": (-381.54, A221OI_B_PAIR),
    "fast_1p65V_m40C": ( +68.51, A221OI_B_PAIR),
}


def stressed_sets() -> dict:
    data = tomllib.loads(STRESSED_SETS.read_text())
    return {cell: {device: kit.boolean(text) for device, text in devices.items()}
            for cell, devices in data.items()}


def test_stressed_sets_cover_every_pmos():
    hand = stressed_sets()
    assert set(hand) == set(kit.DEFAULT_CELLS)
    for cell in kit.DEFAULT_CELLS:
        inputs = set(kit.kit_cell(TYPICAL, cell).inputs)
        pmos = {device.name for device in netlist.kit_subcircuit(cell).pmos}
        assert set(hand[cell]) == pmos, f"{STRESSED_SETS.name} [{cell}] against the kit netlist"
        for device, expression in hand[cell].items():
            assert expression.pins() <= inputs, f"{cell} {device}: {expression.text}"


def test_classification_same_at_every_corner(tmp_path):
    profile = load_profile(CASES / "profile_half.toml")
    hand = stressed_sets()
    corners = [kit.corner(name) for name in kit.CORNER_SECTIONS]
    jobs = [(cell, corner) for cell in kit.DEFAULT_CELLS for corner in corners]

    def run(job):
        cell, corner = job
        return stress.duty_cycles(cell, corner, profile, tmp_path / f"{cell}_{corner.name}")

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))

    # classification against the hand sets
    mismatches, smallest = [], {}
    for corner in corners:
        margins = {}
        for cell in kit.DEFAULT_CELLS:
            every = stress.vectors(kit.kit_cell(corner.name, cell).inputs)
            for row in results[cell, corner]:
                print(f"{cell:16} {row.device:4} {corner.name:16} {row.margin_v * 1e3:+8.1f} mV")
                margins[f"{cell} {row.device}"] = row.margin_v * 1e3
                expression = hand[cell][row.device]
                expected = [stress.vector_text(vector) for vector in every if expression(vector)]
                found = [stress.vector_text(vector) for vector in row.stressed_vectors]
                if sorted(found) != sorted(expected):
                    mismatches.append(f"{corner.name} {cell} {row.device} ({expression.text}): "
                                      f"stressed [{', '.join(found)}], "
                                      f"hand set [{', '.join(expected)}]")

        least = min(margins.values(), key=abs)
        holders = {name for name, margin in margins.items()
                   if abs(margin) - abs(least) <= MARGIN_TOLERANCE_MV}
        smallest[corner.name] = (least, holders)
        print(f"{corner.name:16} least {least:+8.2f} mV  {', '.join(sorted(holders))}")

    assert not mismatches, "\n".join(mismatches)

    # least margin of each corner
    assert set(smallest) == set(SMALLEST_MARGINS_MV)
    for name, (least, holders) in smallest.items():
        expected, expected_holders = SMALLEST_MARGINS_MV[name]
        assert least == pytest.approx(expected, abs=MARGIN_TOLERANCE_MV), \
            f"{name} least margin {least:+.2f} mV, measured before as {expected:+.2f} mV"
        assert holders == expected_holders, f"{name} least margin held by {sorted(holders)}"
