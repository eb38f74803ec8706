# -----------------------------------------------------------------------------
# netlist.py
# Subcircuit parsing and the aged netlist copy
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit

PMOS_MODELS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NMOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos"}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    line:   str

    @property
    def is_pmos(self) -> bool:
        return self.model in PMOS_MODELS

    @property
    def is_nmos(self) -> bool:
        return self.model in NMOS_MODELS

    @property
    def nodes(self) -> list:
        return [self.drain, self.gate, self.source, self.bulk]


class DeviceSet:
    """Lookups shared by a kit subcircuit and a flat IO cell, each with name, ports and devices."""

    missing_error = NetlistError

    def device(self, name: str):
        for device in self.devices:
            if device.name == name:
                return device
        raise self.missing_error(f"{self.name} has no device {name}")

    @property
    def pmos(self) -> list:
        return [device for device in self.devices if device.is_pmos]

    @property
    def nets(self) -> set:
        nets = set(self.ports)
        for device in self.devices:
            nets.update(device.nodes)
        return nets


@dataclass
class Subcircuit(DeviceSet):
    name:    str
    ports:   list
    devices: list = field(default_factory=list)
    text:    str  = ""


# -- Parsing ------------------------------------------------------------------

def _joined_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_subcircuit(text: str) -> Subcircuit:
    lines = _joined_lines(text)
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise NetlistError("no .subckt line in netlist text")
    fields = header.split()
    if len(fields) < 3:
        raise NetlistError(f"subcircuit line {header!r} has no ports")
    ports = [token for token in fields[2:] if "=" not in token]
    subcircuit = Subcircuit(fields[1], ports, text=text)

    for line in lines:
        if not line or line[0] in "*.+$":
            continue
        tokens = line.split()
        if tokens[0][0].upper() != "X":
            raise NetlistError(f"{subcircuit.name}: device line {line!r} is not a subcircuit call")
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) != 5:
            raise NetlistError(f"{subcircuit.name}: device line {line!r} is not a four-terminal MOS")
        drain, gate, source, bulk, model = positional
        if model not in PMOS_MODELS | NMOS_MODELS:
            raise NetlistError(f"{subcircuit.name}: {tokens[0]} uses model {model}, "
                               f"which is not a kit MOS device")
        subcircuit.devices.append(Device(tokens[0], drain, gate, source, bulk, model, line))
    if not subcircuit.devices:
        raise NetlistError(f"{subcircuit.name} has no devices")
    return subcircuit


def kit_subcircuit(cell: str) -> Subcircuit:
    return parse_subcircuit(kit.subcircuit_text(cell))


# -- Copies -------------------------------------------------------------------

def fresh_copy(cell: str) -> str:
    return kit.subcircuit_text(cell)


def shifted_gate(device: str) -> str:
    return f"nbti_{device}"


def aged_copy(cell: str, shifts: dict) -> str:
    """Copy of the kit subcircuit with a series gate source on each stressed PMOS.

    shifts maps a PMOS name to (alpha, shift in volts). A device with alpha 0
    keeps its gate. A shift on a device that is not a PMOS is refused.
    """
    subcircuit = kit_subcircuit(cell)
    for name in shifts:
        if not subcircuit.device(name).is_pmos:
            raise NetlistError(f"{cell}: {name} is not a PMOS, and NBTI shifts only PMOS")

    out, sources = [], []
    taken = subcircuit.nets
    for line in subcircuit.text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in shifts and shifts[tokens[0]][0] > 0.0:
            device = subcircuit.device(tokens[0])
            node = shifted_gate(device.name)
            if node in taken:
                raise NetlistError(f"{cell}: net {node} already exists")
            tokens[2] = node
            line = " ".join(tokens)
            alpha, shift = shifts[device.name]
            sources.append(f"* {device.name} alpha {alpha:.6f} dVth {shift * 1e3:.3f} mV")
            sources.append(f"VNBTI_{device.name} {node} {device.gate} DC {shift:.9g}")
        if line.lower().startswith(".ends"):
            out.extend(sources)
        out.append(line)
    return "\n".join(out) + "\n"


def write_netlist(path: Path, text: str, note: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {note}\n{text}")
    return path


def subcircuit_block(text: str) -> str:
    match = re.search(r"^\.subckt\b.*?^\.ends\b[^\n]*\n?", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise NetlistError("no .subckt ... .ends block")
    return match.group(0)
