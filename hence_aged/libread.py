# -----------------------------------------------------------------------------
# libread.py
# Written Liberty read into tables
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from hence_aged import kit
from hence_aged.table import SlewTable, Table, TableError

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")


class LibertyReadError(ValueError):
    pass


# -- Library contents ---------------------------------------------------------

@dataclass
class TimingArc:
    output:       str
    related_pin:  str
    when:         str | None
    timing_sense: str | None
    timing_type:  str | None
    tables:       dict

    @property
    def key(self) -> str:
        return f"{self.related_pin}->{self.output}:{self.when or 'default'}"


@dataclass
class PowerGroup:
    pin:         str
    related_pin: str | None
    when:        str | None
    tables:      dict

    @property
    def key(self) -> str:
        return f"power:{self.related_pin or 'none'}->{self.pin}:{self.when or 'default'}"


@dataclass
class Pin:
    name:                   str
    direction:              str
    function:               str | None
    capacitance:            float | None
    rise_capacitance:       float | None
    fall_capacitance:       float | None
    rise_capacitance_range: tuple | None
    fall_capacitance_range: tuple | None


@dataclass
class Cell:
    name:               str
    area:               float | None
    pins:               dict
    timing:             list
    power:              list
    leakage:            list
    cell_leakage_power: float | None


@dataclass
class Liberty:
    path:       Path
    name:       str
    attributes: dict
    group:      object
    cells:      dict


# -- Values -------------------------------------------------------------------

def _single(group, name: str, what: str):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyReadError(f"{what} gives {name} {len(values)} times")
    return values[0] if values else None


def _text(group, name: str, what: str) -> str | None:
    value = _single(group, name, what)
    return None if value is None else kit.unquote(value)


def number(value, what: str) -> float:
    text = kit.unquote(value)
    try:
        parsed = float(text)
    except ValueError:
        raise LibertyReadError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(parsed):
        raise LibertyReadError(f"{what} {text!r} is not finite")
    return parsed


def _optional(group, name: str, what: str) -> float | None:
    value = _single(group, name, what)
    return None if value is None else number(value, f"{what} {name}")


def _range(group, name: str, what: str) -> tuple | None:
    value = _single(group, name, what)
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 2:
        items = value if isinstance(value, list) else [value]
        text = ", ".join(kit.unquote(item) for item in items)
        raise LibertyReadError(f"{what} {name} {text!r} is not two numbers")
    return tuple(number(item, f"{what} {name}") for item in value)


def _name(group, what: str) -> str:
    if len(group.args) != 1:
        raise LibertyReadError(f"{what} {group.group_name} group has {len(group.args)} names, "
                               f"not one")
    return kit.unquote(group.args[0])


# -- Tables -------------------------------------------------------------------

def _rows(group, name: str) -> list | None:
    """Numbers of a table attribute, one row for each quoted string."""
    values = group.get_attributes(name)
    if not values:
        return None
    if len(values) > 1:
        raise TableError(f"{name} is given {len(values)} times")
    items = values[0] if isinstance(values[0], list) else [values[0]]
    rows = []
    for item in items:
        row = []
        for entry in kit.unquote(item).replace("\\\n", "").split(","):
            try:
                parsed = float(entry)
            except ValueError:
                raise TableError(f"{name} entry {entry.strip()!r} is not a number") from None
            if not math.isfinite(parsed):
                raise TableError(f"{name} entry {entry.strip()!r} is not finite")
            row.append(parsed)
        rows.append(row)
    return rows


def _arrays(group) -> tuple:
    """index_1, index_2 (None where absent) and values, held to the shape of the indexes."""
    index_1, index_2, values = (_rows(group, name) for name in ("index_1", "index_2", "values"))
    if index_1 is None or values is None:
        raise TableError("index_1 or values is missing")
    index_1 = [value for row in index_1 for value in row]
    if index_2 is None:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise TableError(f"values are not one row of {len(index_1)}, as index_1 gives")
        return index_1, None, values[0]
    index_2 = [value for row in index_2 for value in row]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"values are not {len(index_1)} rows of {len(index_2)}, as index_1 "
                         f"and index_2 give")
    return index_1, index_2, values


def _table(group, what: str, grid: bool, slew_only: bool):
    try:
        index_1, index_2, values = _arrays(group)
        if index_2 is None and not slew_only:
            raise TableError("index_2 is missing")
        if not grid:
            return index_1, index_2, values
        if index_2 is None:
            return SlewTable(index_1, values)
        return Table(index_1, index_2, values)
    except TableError as error:
        raise LibertyReadError(f"{what} cannot be read: {error}") from None


# -- Cells --------------------------------------------------------------------

def _pin(group, name: str, what: str) -> Pin:
    what = f"{what} pin {name}"
    direction = _text(group, "direction", what)
    if direction is None:
        raise LibertyReadError(f"{what} has no direction")
    return Pin(
        name=name,
        direction=direction,
        function=_text(group, "function", what),
        capacitance=_optional(group, "capacitance", what),
        rise_capacitance=_optional(group, "rise_capacitance", what),
        fall_capacitance=_optional(group, "fall_capacitance", what),
        rise_capacitance_range=_range(group, "rise_capacitance_range", what),
        fall_capacitance_range=_range(group, "fall_capacitance_range", what),
    )


def _timing(group, pin: str, what: str, grid: bool) -> TimingArc:
    related = _text(group, "related_pin", f"{what} pin {pin} timing")
    if related is None:
        raise LibertyReadError(f"{what} pin {pin} has a timing group without related_pin")
    tables = {table.group_name: _table(table, f"{what} {related}->{pin} {table.group_name}",
                                       grid, slew_only=False)
              for table in group.groups if table.group_name in TIMING_TABLES}
    return TimingArc(pin, related, _text(group, "when", what),
                     _text(group, "timing_sense", what), _text(group, "timing_type", what), tables)


def _power(group, pin: str, what: str, grid: bool) -> PowerGroup:
    related = _text(group, "related_pin", f"{what} pin {pin} internal_power")
    source = f"{pin} input pin" if related is None else f"{related}->{pin}"
    tables = {table.group_name: _table(table, f"{what} {source} {table.group_name}", grid,
                                       slew_only=True)
              for table in group.groups if table.group_name in POWER_TABLES}
    return PowerGroup(pin, related, _text(group, "when", what), tables)


def _leakage(group, what: str) -> tuple:
    when = _text(group, "when", f"{what} leakage_power")
    label = f"{what} leakage_power value" + (f" at {when}" if when is not None else "")
    value = _single(group, "value", label)
    if value is None:
        raise LibertyReadError(f"{label} is missing")
    return when, number(value, label)


def _cell(group, path: Path, grid: bool) -> Cell:
    name = _name(group, f"library {path}")
    what = f"library {path} {name}"
    pins, timing, power = {}, [], []
    for entry in group.get_groups("pin"):
        pin = _name(entry, what)
        if pin in pins:
            raise LibertyReadError(f"{what} holds pin {pin} twice")
        pins[pin] = _pin(entry, pin, what)
        timing += [_timing(arc, pin, what, grid) for arc in entry.get_groups("timing")]
        power += [_power(internal, pin, what, grid)
                  for internal in entry.get_groups("internal_power")]
    return Cell(
        name=name,
        area=_optional(group, "area", what),
        pins=pins,
        timing=timing,
        power=power,
        leakage=[_leakage(entry, what) for entry in group.get_groups("leakage_power")],
        cell_leakage_power=_optional(group, "cell_leakage_power", what),
    )


# -- Library ------------------------------------------------------------------

def _read(path, grid: bool) -> Liberty:
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"library {path} is missing")
    try:
        group = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyReadError(f"library {path} cannot be read: {error}") from None
    except LibertyParserError as error:
        raise LibertyReadError(f"library {path} cannot be parsed: {error}") from None
    if group.group_name != "library":
        raise LibertyReadError(f"library {path} cannot be parsed: its top group is "
                               f"{group.group_name}, not library")
    name = _name(group, f"library {path}")

    # Header simple attributes
    attributes = {}
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            continue
        if attribute.name in attributes:
            raise LibertyReadError(f"library {path} gives {attribute.name} twice")
        attributes[attribute.name] = kit.unquote(attribute.value)

    cells = {}
    for entry in group.get_groups("cell"):
        cell = _cell(entry, path, grid)
        if cell.name in cells:
            raise LibertyReadError(f"library {path} holds {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise LibertyReadError(f"library {path} holds no cell")
    return Liberty(path, name, attributes, group, cells)


def read_liberty(path) -> Liberty:
    """Pins, timing and power tables and leakage of every cell of a written library."""
    return _read(path, grid=True)


def read_arrays(path) -> Liberty:
    """As read_liberty, with each table left as its (index_1, index_2, values) lists.

    The tables are held to their shape alone, not to the two points a side
    that interpolation needs, so a kit-style table of a single load reads here
    where read_liberty refuses it.
    """
    return _read(path, grid=False)
