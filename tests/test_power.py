# -----------------------------------------------------------------------------
# test_power.py
# Power units, when strings and leakage sums
# -----------------------------------------------------------------------------

import re

import pytest

from hence_aged import kit, power, spice, stress
from hence_aged.power import PowerError

CORNER = "typ_1p20V_25C"


# -- Units --------------------------------------------------------------------

@pytest.mark.parametrize("text, watts", [
    ("1pW",     1e-12),
    ("1nW",     1e-9),
    ("100uW",   1e-4),
    ("10mW",    1e-2),
    ('"1pW"',   1e-12),
])
def test_unit_watts(text, watts):
    assert power.unit_watts(text) == pytest.approx(watts, rel=1e-12)


@pytest.mark.parametrize("text", ["1pJ", "2pW", "", "pW", "1000pW", "1 kW"])
def test_unit_that_is_not_a_power_fails(text):
    with pytest.raises(PowerError, match=re.escape(
            f"leakage_power_unit {text!r} is not 1, 10 or 100 of W")):
        power.unit_watts(text)


# -- When strings -------------------------------------------------------------

def test_when_text_keeps_the_pin_order():
    assert power.when_text({"A": 1, "B": 0, "C": 0}) == "A&!B&!C"
    assert power.when_text({"C": 0, "B": 0, "A": 1}) == "!C&!B&A"
    assert power.when_text({"A": 0}) == "!A"


def test_when_text_without_pins_fails():
    with pytest.raises(PowerError, match="an input vector needs at least one pin"):
        power.when_text({})


@pytest.mark.parametrize("inputs", [
    ["A"], ["A", "B"], ["B", "A"], ["A", "B", "C"], ["C", "B", "A"],
])
def test_when_round_trip(inputs):
    vectors = stress.vectors(inputs)
    texts = [power.when_text(vector) for vector in vectors]
    assert len(set(texts)) == 2 ** len(inputs)
    for vector, text in zip(vectors, texts):
        assert power.parse_when(text, inputs) == vector
        assert list(power.parse_when(text, inputs)) == inputs

        # Read against the other pin order, the vector keeps its levels
        others = list(reversed(inputs))
        assert power.parse_when(text, others) == {pin: vector[pin] for pin in others}
        assert list(power.parse_when(text, others)) == others


def test_parse_when_takes_the_kit_form():
    assert power.parse_when("A*!B", ["A", "B"]) == {"A": 1, "B": 0}
    assert power.parse_when("!A & B", ["A", "B"]) == {"A": 0, "B": 1}


@pytest.mark.parametrize("text, inputs, message", [
    ("A",       ["A", "B"],      "when 'A' leaves B open"),
    ("A&!B",    ["A", "B", "C"], "when 'A&!B' leaves C open"),
    ("A&!A&B",  ["A", "B"],      "when 'A&!A&B' names A twice"),
    ("A&B&D",   ["A", "B"],      "when 'A&B&D' names D, which is not an input"),
    ("A+B",     ["A", "B"],      "when 'A+B' is not a product of input levels"),
    ("!!A",     ["A"],           "when '!!A' is not a product of input levels"),
    ("A&&B",    ["A", "B"],      "when 'A&&B' is not a product of input levels"),
    ("(A&B)",   ["A", "B"],      "when '(A&B)' is not a product of input levels"),
])
def test_garbled_when_fails(text, inputs, message):
    with pytest.raises(PowerError, match=re.escape(message)):
        power.parse_when(text, inputs)


# -- Leakage ------------------------------------------------------------------

CURRENTS = {"VVDD": -5e-11, "VIN_A": -2e-11}


def test_leakage_counts_an_input_held_high():
    assert power.leakage_watts(1.2, {"A": 1}, CURRENTS) == pytest.approx(8.4e-11, rel=1e-12)


def test_leakage_leaves_out_an_input_held_low():
    assert power.leakage_watts(1.2, {"A": 0}, CURRENTS) == pytest.approx(6.0e-11, rel=1e-12)


def test_leakage_counts_only_the_high_inputs():
    currents = {"VVDD": -5e-11, "VIN_A": -2e-11, "VIN_B": -3e-11}
    assert power.leakage_watts(1.2, {"A": 1, "B": 0}, currents) == \
        pytest.approx(8.4e-11, rel=1e-12)
    assert power.leakage_watts(1.2, {"A": 0, "B": 1}, currents) == \
        pytest.approx(9.6e-11, rel=1e-12)


@pytest.mark.parametrize("vector, currents, key", [
    ({"A": 1}, {"VIN_A": -2e-11}, "VVDD"),
    ({"A": 1}, {"VVDD": -5e-11}, "VIN_A"),
    ({"A": 0}, {"VVDD": -5e-11}, "VIN_A"),
])
def test_leakage_with_a_current_missing_fails(vector, currents, key):
    with pytest.raises(KeyError, match=key):
        power.leakage_watts(1.2, vector, currents)


# -- Leakage states -----------------------------------------------------------

def fake_runs(monkeypatch, supply: dict) -> None:
    def runs(cell, corner, folder, netlist_path=None, name=None):
        return [(vector, {}, {"VVDD": supply[power.when_text(vector)], "VIN_A": -2e-11})
                for vector in stress.vectors(["A"])]

    monkeypatch.setattr(stress, "vector_runs", runs)


def test_leakage_states_name_each_vector(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"!A": -5e-11, "A": -1e-11})
    states = power.leakage_states("sg13g2_inv_1", kit.corner(CORNER), tmp_path, None, "leak")
    assert [state["when"] for state in states] == ["!A", "A"]
    assert [state["watts"] for state in states] == [pytest.approx(6.0e-11, rel=1e-12),
                                                    pytest.approx(3.6e-11, rel=1e-12)]


def test_leakage_state_just_above_zero_is_kept(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"!A": -5e-11, "A": 2e-11 - 1e-18})
    states = power.leakage_states("sg13g2_inv_1", kit.corner(CORNER), tmp_path, None, "leak")
    assert states[1]["watts"] == pytest.approx(1.2e-18, rel=1e-3)


@pytest.mark.parametrize("supply", [
    {"!A": -5e-11, "A": 2e-11},
    {"!A": 1e-11, "A": -5e-11},
    {"!A": float("nan"), "A": -5e-11},
])
def test_leakage_state_that_is_not_positive_fails(monkeypatch, tmp_path, supply):
    fake_runs(monkeypatch, supply)
    with pytest.raises(spice.SpiceError, match="sg13g2_inv_1 at A=[01] draws .* W from its "
                                               "supply and inputs, and leakage must be positive"):
        power.leakage_states("sg13g2_inv_1", kit.corner(CORNER), tmp_path, None, "leak")
