# -----------------------------------------------------------------------------
# kit.py
# Kit paths, corners, shipped Liberty and cell netlists
# -----------------------------------------------------------------------------

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KIT_NAME = "ihp-sg13g2"
LIBRARY_PREFIX = "sg13g2_stdcell"


class KitError(RuntimeError):
    pass


# -- Corners ------------------------------------------------------------------

CORNER_SECTIONS = {
    "typ_1p20V_25C":   "mos_tt",
    "slow_1p08V_125C": "mos_ss",
    "fast_1p32V_m40C": "mos_ff",
    "typ_1p50V_25C":   "mos_tt",
    "slow_1p35V_125C": "mos_ss",
    "fast_1p65V_m40C": "mos_ff",
}

DEFAULT_CORNER = "typ_1p20V_25C"

MISSION_CELLS = [
    "sg13g2_a221oi_1",
    "sg13g2_nor3_1",
    "sg13g2_mux2_1",
    "sg13g2_xnor2_1",
    "sg13g2_nand4_1",
    "sg13g2_buf_8",
]
MAPPING_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
DEFAULT_CELLS = MISSION_CELLS + MAPPING_CELLS


@dataclass(frozen=True)
class Corner:
    name:    str
    section: str
    vdd:     float
    temp:    float


# -- Paths --------------------------------------------------------------------

def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    root = Path(pdk_root) / KIT_NAME
    if not root.is_dir():
        raise KitError(f"kit folder {root} is missing")
    return root


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} {path} is missing")
    return path


def liberty_path(corner: str) -> Path:
    check_corner(corner)
    return _existing(kit_root() / "libs.ref" / LIBRARY_PREFIX / "lib"
                     / f"{LIBRARY_PREFIX}_{corner}.lib", "kit Liberty")


def spice_path() -> Path:
    return _existing(kit_root() / "libs.ref" / LIBRARY_PREFIX / "spice"
                     / f"{LIBRARY_PREFIX}.spice", "kit cell netlist")


def spiceinit_path() -> Path:
    return _existing(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", "kit .spiceinit")


def models_path() -> Path:
    return _existing(kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
                     "kit MOS corner library")


def check_corner(corner: str) -> None:
    if corner not in CORNER_SECTIONS:
        known = ", ".join(CORNER_SECTIONS)
        raise KitError(f"unknown corner {corner!r}; the kit ships {known}")


# -- Liberty ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def read_liberty(corner: str):
    path = liberty_path(corner)
    return parse_liberty(path.read_text())


def corner(name: str) -> Corner:
    check_corner(name)
    library = read_liberty(name)
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"kit Liberty of {name} has no operating_conditions")
    voltage = conditions[0].get("voltage")
    temperature = conditions[0].get("temperature")
    if voltage is None or temperature is None:
        raise KitError(f"kit Liberty of {name} lacks voltage or temperature")
    return Corner(name, CORNER_SECTIONS[name], float(voltage), float(temperature))


def unquote(value) -> str:
    text = str(value).strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def parse_index(value) -> list[float]:
    text = unquote(value[0] if isinstance(value, list) else value)
    return [float(item) for item in text.replace('"', "").split(",")]


@dataclass
class TimingGroup:
    output:        str
    related_pin:   str
    timing_sense:  str
    timing_type:   str
    when:          str | None
    sdf_cond:      str | None
    tables:        dict = field(default_factory=dict)

    @property
    def key(self) -> str:
        condition = self.when if self.when else "default"
        return f"{self.related_pin}->{self.output}:{condition}"


@dataclass
class InternalPowerGroup:
    pin:         str
    related_pin: str | None
    when:        str | None
    tables:      dict = field(default_factory=dict)

    @property
    def key(self) -> str:
        condition = self.when if self.when else "default"
        return f"power:{self.related_pin or 'none'}->{self.pin}:{condition}"


@dataclass
class KitCell:
    name:      str
    group:     object
    inputs:    list
    outputs:   list
    functions: dict
    timing:    list
    power:     list

    def pin_group(self, pin: str):
        for candidate in self.group.get_groups("pin"):
            if candidate.args[0] == pin:
                return candidate
        raise KitError(f"{self.name} has no pin {pin}")


def _table_axes(group) -> dict:
    tables = {}
    for table in group.groups:
        index_1 = table.get("index_1")
        index_2 = table.get("index_2")
        if index_1 is None:
            continue
        tables[table.group_name] = {
            "template": table.args[0] if table.args else None,
            "index_1":  parse_index(index_1),
            "index_2":  parse_index(index_2) if index_2 is not None else None,
        }
    return tables


@functools.lru_cache(maxsize=None)
def kit_cell(corner: str, cell: str) -> KitCell:
    library = read_liberty(corner)
    group = None
    for candidate in library.get_groups("cell"):
        if candidate.args[0] == cell:
            group = candidate
            break
    if group is None:
        raise KitError(f"unknown cell {cell!r}: not in the kit Liberty of {corner}")

    inputs, outputs, functions, timing, power = [], [], {}, [], []
    for pin in group.get_groups("pin"):
        name = pin.args[0]
        direction = unquote(pin.get("direction"))
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
            functions[name] = unquote(pin.get("function"))
        else:
            raise KitError(f"{cell} pin {name} has direction {direction}, which is not supported")
        for arc in pin.get_groups("timing"):
            when = arc.get("when")
            sdf_cond = arc.get("sdf_cond")
            timing.append(TimingGroup(
                output=name,
                related_pin=unquote(arc.get("related_pin")),
                timing_sense=unquote(arc.get("timing_sense")),
                timing_type=unquote(arc.get("timing_type") or "combinational"),
                when=unquote(when) if when is not None else None,
                sdf_cond=unquote(sdf_cond) if sdf_cond is not None else None,
                tables=_table_axes(arc),
            ))
        for entry in pin.get_groups("internal_power"):
            related = entry.get("related_pin")
            when = entry.get("when")
            power.append(InternalPowerGroup(
                pin=name,
                related_pin=unquote(related) if related is not None else None,
                when=unquote(when) if when is not None else None,
                tables=_table_axes(entry),
            ))
    return KitCell(cell, group, inputs, outputs, functions, timing, power)


# -- IO library ---------------------------------------------------------------

IO_PREFIX = "sg13g2_io"

# Model sections of each IO corner: MOS (cornerMOSlv and cornerMOShv), resistor
# and diode. The slow corner takes the worst-case resistors, the fast the best.
IO_CORNER_SECTIONS = {
    "typ_1p2V_3p3V_25C":    ("mos_tt", "res_typ", "dio_tt"),
    "typ_1p5V_3p3V_25C":    ("mos_tt", "res_typ", "dio_tt"),
    "slow_1p08V_3p0V_125C": ("mos_ss", "res_wcs", "dio_ss"),
    "slow_1p35V_3p0V_125C": ("mos_ss", "res_wcs", "dio_ss"),
    "fast_1p32V_3p6V_m40C": ("mos_ff", "res_bcs", "dio_ff"),
    "fast_1p65V_3p6V_m40C": ("mos_ff", "res_bcs", "dio_ff"),
}

DEFAULT_IO_CORNER = "typ_1p2V_3p3V_25C"
IO_SUPPLIES       = ("vdd", "iovdd")
IO_GROUNDS        = ("vss", "iovss")
IO_PAD_PIN        = "pad"


@dataclass(frozen=True)
class IOCorner:
    name:        str
    mos_section: str
    res_section: str
    dio_section: str
    vdd:         float
    iovdd:       float
    temp:        float

    def supply(self, net: str) -> float:
        if net == "vdd":
            return self.vdd
        if net == "iovdd":
            return self.iovdd
        if net in IO_GROUNDS:
            return 0.0
        raise KitError(f"{net} is not a supply or ground of the IO library")


@dataclass
class IOPin:
    name:        str
    direction:   str
    power:       str | None
    ground:      str | None
    three_state: str | None


@dataclass
class IOLeakage:
    when:    str | None
    pg_pin:  str
    value:   float


@dataclass
class IOCell:
    name:    str
    pins:    list
    pg_pins: list
    leakage: list

    def pin(self, name: str) -> IOPin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"{self.name} has no pin {name}")


def check_io_corner(corner: str) -> None:
    if corner not in IO_CORNER_SECTIONS:
        known = ", ".join(IO_CORNER_SECTIONS)
        raise KitError(f"unknown IO corner {corner!r}; the kit ships {known}")


def io_liberty_path(corner: str) -> Path:
    check_io_corner(corner)
    return _existing(kit_root() / "libs.ref" / IO_PREFIX / "lib" / f"{IO_PREFIX}_{corner}.lib",
                     "kit IO Liberty")


def io_spice_path() -> Path:
    return _existing(kit_root() / "libs.ref" / IO_PREFIX / "spice" / f"{IO_PREFIX}.spi",
                     "kit IO netlist")


@functools.lru_cache(maxsize=None)
def read_io_liberty(corner: str):
    return parse_liberty(io_liberty_path(corner).read_text())


def io_corner(name: str) -> IOCorner:
    check_io_corner(name)
    library = read_io_liberty(name)
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise KitError(f"kit IO Liberty of {name} has voltage_map {entry!r}")
        voltages[str(entry[0])] = float(entry[1])
    missing = [net for net in IO_SUPPLIES if net not in voltages]
    if missing:
        raise KitError(f"kit IO Liberty of {name} has no voltage_map for {', '.join(missing)}")
    conditions = library.get_groups("operating_conditions")
    if not conditions or conditions[0].get("temperature") is None:
        raise KitError(f"kit IO Liberty of {name} has no operating temperature")
    mos, res, dio = IO_CORNER_SECTIONS[name]
    return IOCorner(name, mos, res, dio, voltages["vdd"], voltages["iovdd"],
                    float(conditions[0].get("temperature")))


def io_cells(corner: str = DEFAULT_IO_CORNER) -> list:
    return [group.args[0] for group in read_io_liberty(corner).get_groups("cell")]


@functools.lru_cache(maxsize=None)
def io_cell(corner: str, cell: str) -> IOCell:
    group = next((candidate for candidate in read_io_liberty(corner).get_groups("cell")
                  if candidate.args[0] == cell), None)
    if group is None:
        raise KitError(f"unknown cell {cell!r}: not in the kit IO Liberty of {corner}")

    pins = []
    for pin in group.get_groups("pin"):
        direction = unquote(pin.get("direction"))
        if direction not in ("input", "output", "inout"):
            raise KitError(f"{cell} pin {pin.args[0]} has direction {direction}")
        power, ground, three_state = (pin.get(key) for key in
                                      ("related_power_pin", "related_ground_pin", "three_state"))
        pins.append(IOPin(pin.args[0], direction,
                          unquote(power) if power is not None else None,
                          unquote(ground) if ground is not None else None,
                          unquote(three_state) if three_state is not None else None))

    leakage = []
    for entry in group.get_groups("leakage_power"):
        pg_pin, value, when = entry.get("related_pg_pin"), entry.get("value"), entry.get("when")
        if pg_pin is None or value is None:
            raise KitError(f"{cell} has a leakage_power group without related_pg_pin or value")
        leakage.append(IOLeakage(unquote(when) if when is not None else None,
                                 unquote(pg_pin), float(value)))
    return IOCell(cell, pins, [pg.args[0] for pg in group.get_groups("pg_pin")], leakage)


# -- Netlists -----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def subcircuit_text(cell: str) -> str:
    text = spice_path().read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?",
                      text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise KitError(f"unknown cell {cell!r}: no subcircuit in {spice_path()}")
    body = match.group(0)
    return body if body.endswith("\n") else body + "\n"


# -- Boolean functions --------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:(\()|(\))|(!)|(')|([&*])|([|+])|(\^)|([A-Za-z_][A-Za-z0-9_]*)|([01]))")


class _Expression:
    """Liberty function or when string, evaluated on a dict of pin levels."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = self._tokenize(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise KitError(f"cannot parse Boolean expression {text!r}")

    @staticmethod
    def _tokenize(text):
        tokens, position = [], 0
        text = text.strip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if match is None or match.end() == position:
                raise KitError(f"cannot parse Boolean expression {text!r}")
            position = match.end()
            kinds = ["(", ")", "!", "'", "&", "|", "^", "name", "const"]
            for kind, value in zip(kinds, match.groups()):
                if value is not None:
                    tokens.append((kind, value))
                    break
        return tokens

    def _peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def _take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() == "|":
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while self._peek() in ("&", "(", "!", "name", "const"):
            if self._peek() == "&":
                self._take()
            node = ("and", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind = self._peek()
        if kind == "(":
            self._take()
            node = self._or()
            if self._peek() != ")":
                raise KitError(f"unbalanced parentheses in {self.text!r}")
            self._take()
            return node
        if kind == "name":
            return ("pin", self._take()[1])
        if kind == "const":
            return ("const", self._take()[1] == "1")
        raise KitError(f"cannot parse Boolean expression {self.text!r}")

    def pins(self, node=None) -> set:
        node = self.tree if node is None else node
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def __call__(self, levels: dict, node=None) -> bool:
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise KitError(f"{self.text!r} needs pin {node[1]}")
            return bool(levels[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self(levels, node[1])
        left, right = self(levels, node[1]), self(levels, node[2])
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right


def boolean(text: str) -> _Expression:
    return _Expression(text)
