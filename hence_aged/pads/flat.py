# -----------------------------------------------------------------------------
# flat.py
# Flat fresh and aged netlists of the IO cells
# -----------------------------------------------------------------------------

import functools
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit
from hence_aged.netlist import NMOS_MODELS, PMOS_MODELS, DeviceSet

SEPARATOR      = "."
SUBSTRATE_NET  = "sub!"
SUBSTRATE_TIE  = "iovss"
PRIMITIVES     = {"rppd": 3, "dantenna": 2, "dpantenna": 2}
DIODES         = ("dantenna", "dpantenna")


class FlatError(ValueError):
    pass


@dataclass
class Element:
    name:       str
    nodes:      list
    target:     str
    parameters: list


@dataclass
class Definition:
    name:     str
    ports:    list
    elements: list = field(default_factory=list)


@dataclass
class FlatDevice:
    name:       str
    nodes:      list
    model:      str
    parameters: list

    @property
    def is_mos(self) -> bool:
        return self.model in PMOS_MODELS | NMOS_MODELS

    @property
    def is_pmos(self) -> bool:
        return self.model in PMOS_MODELS

    @property
    def drain(self) -> str:
        return self.nodes[0]

    @property
    def gate(self) -> str:
        return self.nodes[1]

    @property
    def source(self) -> str:
        return self.nodes[2]

    @property
    def bulk(self) -> str:
        return self.nodes[3]


@dataclass
class FlatCell(DeviceSet):
    name:    str
    ports:   list
    devices: list

    missing_error = FlatError


# -- Library parsing ----------------------------------------------------------

def _logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise FlatError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_library(text: str) -> dict:
    """Subcircuit definitions by name, each with its calls in order."""
    definitions, current = {}, None
    for line in _logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped[0] in "*$":
            continue
        tokens = stripped.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FlatError(f"subcircuit {current.name} opens {tokens[1]} before .ends")
            if len(tokens) < 2:
                raise FlatError(f"subcircuit line {stripped!r} has no name")
            current = Definition(tokens[1], [token for token in tokens[2:] if "=" not in token])
            continue
        if keyword == ".ends":
            if current is None:
                raise FlatError(f".ends without .subckt: {stripped!r}")
            if current.name in definitions:
                raise FlatError(f"subcircuit {current.name} is defined twice")
            definitions[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            continue
        if current is None:
            raise FlatError(f"card {stripped!r} lies outside any subcircuit")
        if keyword[0] != "x":
            raise FlatError(f"{current.name}: card {stripped!r} is not a subcircuit call")
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional:
            raise FlatError(f"{current.name}: call {tokens[0]} names no subcircuit")
        current.elements.append(Element(tokens[0], positional[:-1], positional[-1],
                                        [token for token in tokens[1:] if "=" in token]))
    if current is not None:
        raise FlatError(f"subcircuit {current.name} has no .ends")
    return definitions


@functools.lru_cache(maxsize=None)
def kit_library() -> dict:
    return parse_library(kit.io_spice_path().read_text())


# -- Flattening ---------------------------------------------------------------

def _expand(definitions, definition, prefix, mapping, devices, trail):
    for element in definition.elements:
        name = prefix + element.name
        nodes = []
        for node in element.nodes:
            if node in mapping:
                nodes.append(mapping[node])
            elif node == SUBSTRATE_NET:
                nodes.append(SUBSTRATE_NET)
            else:
                nodes.append(prefix + node)

        if element.target in PMOS_MODELS | NMOS_MODELS or element.target in PRIMITIVES:
            expected = PRIMITIVES.get(element.target, 4)
            if len(nodes) != expected:
                raise FlatError(f"{definition.name}: {element.name} gives {element.target} "
                                f"{len(nodes)} nodes, not {expected}")
            devices.append(FlatDevice(name, nodes, element.target, element.parameters))
            continue

        child = definitions.get(element.target)
        if child is None:
            raise FlatError(f"{definition.name}: {element.name} calls {element.target}, which is "
                            f"neither a kit device nor a subcircuit of the IO netlist")
        if element.target in trail:
            raise FlatError(f"{element.target} calls itself through {' '.join(trail)}")
        if element.parameters:
            raise FlatError(f"{definition.name}: {element.name} passes parameters to "
                            f"{element.target}, which flattening does not carry")
        if len(nodes) != len(child.ports):
            raise FlatError(f"{definition.name}: {element.name} gives {element.target} "
                            f"{len(nodes)} nodes for {len(child.ports)} ports")
        _expand(definitions, child, name + SEPARATOR, dict(zip(child.ports, nodes)), devices,
                trail + [element.target])


def flatten(cell: str, definitions: dict | None = None) -> FlatCell:
    """Every device of the cell named by its instance path, with sub! tied to iovss.

    The rppd resistors' third terminal sub! is local to the protection and
    clamp subcircuits. Left floating it makes the operating point singular, so
    each one is tied to the pad ring ground, where the P guard rings beside the
    resistors are tapped.
    """
    definitions = kit_library() if definitions is None else definitions
    top = definitions.get(cell)
    if top is None:
        raise FlatError(f"unknown cell {cell!r}: no subcircuit in the kit IO netlist")
    if SUBSTRATE_TIE not in top.ports:
        raise FlatError(f"{cell} has no port {SUBSTRATE_TIE} to tie {SUBSTRATE_NET} to")

    devices = []
    _expand(definitions, top, "", {port: port for port in top.ports}, devices, [cell])
    for device in devices:
        device.nodes = [SUBSTRATE_TIE if node == SUBSTRATE_NET else node for node in device.nodes]

    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FlatError(f"{cell}: instance paths {' '.join(repeated)} repeat")
    return FlatCell(cell, list(top.ports), devices)


# -- Copies -------------------------------------------------------------------

def shifted_gate(device: str) -> str:
    return f"nbti{SEPARATOR}{device}"


def _card(device: FlatDevice, nodes=None) -> str:
    return " ".join([device.name, *(nodes or device.nodes), device.model, *device.parameters])


def netlist_text(flat: FlatCell, shifts: dict | None = None, dropped=()) -> str:
    """Flat subcircuit text, with a series gate source on each shifted PMOS.

    shifts maps a device path to (alpha, shift in volts). A device with alpha 0
    keeps its gate, and a shift on anything but a PMOS is refused. Devices of
    the dropped models are left out, which serves diagnosis runs only.
    """
    shifts = shifts or {}
    unknown = [model for model in dropped if model not in PRIMITIVES]
    if unknown:
        raise FlatError(f"only protection devices may be dropped, not {' '.join(unknown)}")
    for name in shifts:
        if not flat.device(name).is_pmos:
            raise FlatError(f"{flat.name}: {name} is not a PMOS, and NBTI shifts only PMOS")

    lines = [f".subckt {flat.name} {' '.join(flat.ports)}"]
    sources, taken = [], flat.nets
    for device in flat.devices:
        if device.model in dropped:
            continue
        alpha, shift = shifts.get(device.name, (0.0, 0.0))
        if alpha <= 0.0:
            lines.append(_card(device))
            continue
        node = shifted_gate(device.name)
        if node in taken:
            raise FlatError(f"{flat.name}: net {node} already exists")
        nodes = list(device.nodes)
        nodes[1] = node
        lines.append(_card(device, nodes))
        sources.append(f"* {device.name} alpha {alpha:.6f} dVth {shift * 1e3:.3f} mV")
        sources.append(f"VNBTI{SEPARATOR}{device.name} {node} {device.gate} DC {shift:.9g}")
    lines.extend(sources)
    lines.append(f".ends {flat.name}")
    return "\n".join(lines) + "\n"


def write_netlist(path, flat: FlatCell, note: str, shifts: dict | None = None,
                  dropped=()) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {note}\n{netlist_text(flat, shifts, dropped)}")
    return path


def device_count(flat: FlatCell) -> dict:
    counts = {}
    for device in flat.devices:
        counts[device.model] = counts.get(device.model, 0) + 1
    return counts

