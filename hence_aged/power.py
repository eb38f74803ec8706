# -----------------------------------------------------------------------------
# power.py
# Leakage states and the kit's power units
# -----------------------------------------------------------------------------

import math
import re

from hence_aged import spice, stress
from hence_aged.characterize import SUPPLY

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_UNIT = re.compile(r"^\s*\"?\s*(1|10|100)\s*([munpf]?)W\s*\"?\s*$")
_TERM = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")


class PowerError(ValueError):
    pass


# -- Units --------------------------------------------------------------------

def unit_watts(text) -> float:
    """Watts in one leakage_power_unit, such as "1pW"."""
    match = _UNIT.match(str(text))
    if match is None:
        raise PowerError(f"leakage_power_unit {text!r} is not 1, 10 or 100 of W, mW, uW, nW, "
                         f"pW or fW")
    return float(match.group(1)) * PREFIXES[match.group(2)]


# -- When strings -------------------------------------------------------------

def when_text(vector: dict) -> str:
    """Input vector in the kit's form, such as A&!B&!C."""
    if not vector:
        raise PowerError("an input vector needs at least one pin")
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


def parse_when(text: str, inputs: list) -> dict:
    """Input vector of a when string that names every input once, joined by & or *."""
    vector = {}
    for term in re.split(r"[&*]", str(text).replace(" ", "")):
        match = _TERM.match(term)
        if match is None:
            raise PowerError(f"when {text!r} is not a product of input levels")
        pin = match.group(2)
        if pin not in inputs:
            raise PowerError(f"when {text!r} names {pin}, which is not an input of {inputs}")
        if pin in vector:
            raise PowerError(f"when {text!r} names {pin} twice")
        vector[pin] = 0 if match.group(1) else 1
    missing = [pin for pin in inputs if pin not in vector]
    if missing:
        raise PowerError(f"when {text!r} leaves {', '.join(missing)} open")
    return {pin: vector[pin] for pin in inputs}


# -- Leakage ------------------------------------------------------------------

def leakage_watts(vdd: float, vector: dict, currents: dict) -> float:
    """Power delivered by the supply and by every input held high, in W.

    An input held high feeds the gate current of the cell's own devices, which
    the cell dissipates, so its source counts with the supply. ngspice gives a
    source's current negative while the source delivers it.
    """
    watts = -vdd * currents[SUPPLY]
    for pin, level in vector.items():
        watts -= (vdd if level else 0.0) * currents[f"VIN_{pin}"]
    return watts


def leakage_states(cell: str, corner, folder, netlist_path, name: str) -> list:
    """Leakage of every input vector, in W, with the vector's when string."""
    return leakage_of(cell, corner.vdd, stress.vector_runs(cell, corner, folder, netlist_path, name))


def leakage_of(cell: str, vdd: float, runs: list) -> list:
    """Leakage states from the (vector, volts, currents) operating points of one netlist."""
    states = []
    for vector, _, currents in runs:
        watts = leakage_watts(vdd, vector, currents)
        if not math.isfinite(watts) or watts <= 0.0:
            raise spice.SpiceError(f"{cell} at {stress.vector_text(vector)} draws {watts:g} W "
                                   f"from its supply and inputs, and leakage must be positive")
        states.append({"when": when_text(vector), "watts": watts})
    return states
