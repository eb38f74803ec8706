# -----------------------------------------------------------------------------
# profile.py
# Mission profile reading and validation
# -----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit

JULIAN_YEAR_S = 365.25 * 86400.0
TOP_KEYS      = {"name", "lifetime_years", "default_p0", "cells"}


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name:        str
    path:        str
    lifetime_s:  float
    default_p0:  float
    pins:        dict = field(default_factory=dict)

    @property
    def state(self) -> str:
        return f"aged_{self.name}"

    def p0(self, cell: str, pin: str) -> float:
        return self.pins.get(cell, {}).get(pin, self.default_p0)


def _kit_inputs(cell: str) -> list:
    """Pins that a profile may hold: a standard cell's inputs, or an IO cell's held pins."""
    if cell in kit.io_cells():
        return [pin.name for pin in kit.io_cell(kit.DEFAULT_IO_CORNER, cell).pins
                if pin.direction == "input" or pin.name == kit.IO_PAD_PIN]
    return kit.kit_cell(kit.DEFAULT_CORNER, cell).inputs


def _probability(path, key, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProfileError(f"{path}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or not 0.0 <= value <= 1.0:
        raise ProfileError(f"{path}: {key} = {value!r} lies outside [0, 1]")
    return float(value)


def load_profile(path, inputs_of=_kit_inputs) -> Profile:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ProfileError(f"{path}: profile file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: not valid TOML ({error})") from None

    for key in data:
        if key not in TOP_KEYS:
            raise ProfileError(f"{path}: unknown key {key} = {data[key]!r}")

    name = data.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise ProfileError(f"{path}: name = {name!r} must be letters, digits and underscores")

    if "lifetime_years" not in data:
        raise ProfileError(f"{path}: lifetime_years is missing")
    years = data["lifetime_years"]
    if isinstance(years, bool) or not isinstance(years, (int, float)) or not math.isfinite(years):
        raise ProfileError(f"{path}: lifetime_years = {years!r} is not a number")
    if years < 0:
        raise ProfileError(f"{path}: lifetime_years = {years!r} is negative")

    default_p0 = _probability(path, "default_p0", data.get("default_p0", 0.5))

    cells = data.get("cells", {})
    if not isinstance(cells, dict):
        raise ProfileError(f"{path}: cells = {cells!r} must be a table")
    pins = {}
    for cell, levels in cells.items():
        if not isinstance(levels, dict):
            raise ProfileError(f"{path}: cells.{cell} = {levels!r} must be a table")
        try:
            known = inputs_of(cell)
        except kit.KitError as error:
            raise ProfileError(f"{path}: cells.{cell}: {error}") from None
        pins[cell] = {}
        for pin, value in levels.items():
            key = f"cells.{cell}.{pin}"
            if pin not in known:
                raise ProfileError(f"{path}: {key} = {value!r} names a pin that {cell} does not have")
            pins[cell][pin] = _probability(path, key, value)

    return Profile(name=name, path=str(path), lifetime_s=float(years) * JULIAN_YEAR_S,
                   default_p0=default_p0, pins=pins)
