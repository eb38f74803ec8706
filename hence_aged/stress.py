# -----------------------------------------------------------------------------
# stress.py
# Input vectors, operating points and duty cycles
# -----------------------------------------------------------------------------

import csv
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit, nbti, netlist, spice

DECK           = "operating_point.sp"
POWER_PORTS    = ("VDD", "VPWR")
GROUND_PORTS   = ("VSS", "VGND")
REPORT_COLUMNS = ["cell", "device", "gate_net", "alpha", "dvth_mv", "margin_mv"]
TIE_V          = 1e-3


class StressError(ValueError):
    pass


@dataclass
class DeviceStress:
    """Stress duty of one PMOS.

    margin_v is the source-to-gate voltage less half the supply, taken at the
    vector that lies closest to that threshold. It is positive when that
    vector stresses the device and negative when it does not.
    """
    device:           str
    gate_net:         str
    alpha:            float
    shift_v:          float
    margin_v:         float
    stressed_vectors: list = field(default_factory=list)


# -- Input vectors ------------------------------------------------------------

def vectors(inputs) -> list[dict]:
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def vector_probability(profile, cell: str, vector: dict) -> float:
    probability = 1.0
    for pin, level in vector.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise StressError(f"{cell} pin {pin} has level {level!r}; a vector holds 0 or 1")
        p0 = profile.p0(cell, pin)
        probability *= p0 if level == 0 else 1.0 - p0
    return probability


def vector_text(vector: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in vector.items())


# -- Stress rule --------------------------------------------------------------

def bias_margin(drain_v: float, gate_v: float, source_v: float, vdd: float) -> float:
    """Source-to-gate voltage less half the supply; positive means under stress."""
    source = max(drain_v, source_v)
    return (source - gate_v) - vdd / 2.0


def closest(margins) -> float:
    # Margins within TIE_V of the nearest one count as a tie, which goes to the
    # stressed side. Devices whose nets sit on the rails differ by leakage
    # microvolts between vectors and would otherwise flip sign from corner to corner.
    nearest = min(abs(margin) for margin in margins)
    tied = [margin for margin in margins if abs(margin) <= nearest + TIE_V]
    return min(tied, key=lambda margin: (margin <= 0.0, abs(margin)))


def classify(pmos, vdd: float, points, lifetime_s: float) -> list[DeviceStress]:
    """Duty cycles from (vector, probability, net voltages) operating points."""
    rows = []
    for device in pmos:
        margins, stressed, weights = [], [], []
        for vector, probability, volts in points:
            margin = bias_margin(volts[device.drain], volts[device.gate], volts[device.source], vdd)
            margins.append(margin)
            if margin > 0.0:
                stressed.append(vector)
                weights.append(probability)

        # Rounding can carry a sum over every vector a few ulp past 1.
        alpha = min(math.fsum(weights), 1.0)
        rows.append(DeviceStress(
            device=device.name,
            gate_net=device.gate,
            alpha=alpha,
            shift_v=nbti.threshold_shift(alpha, lifetime_s),
            margin_v=closest(margins),
            stressed_vectors=stressed,
        ))
    return rows


# -- Operating point deck -----------------------------------------------------

def supply_ports(subcircuit, pins) -> tuple[str, str]:
    others = [port for port in subcircuit.ports if port not in pins]
    power = [port for port in others if port in POWER_PORTS]
    ground = [port for port in others if port in GROUND_PORTS]
    if len(power) != 1 or len(ground) != 1 or len(others) != 2:
        raise StressError(f"{subcircuit.name}: ports {' '.join(others)} are not one supply "
                          f"and one ground")
    return power[0], ground[0]


def _probe_name(index: int, net: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_]+", net):
        raise StressError(f"net {net!r} cannot be named in an ngspice vector")
    return f"op{index}_{net.lower()}"


def _current_name(index: int, source: str) -> str:
    return f"ip{index}_{source.lower()}"


def _vector_block(index, vector, vdd, probes, ports, supply) -> list[str]:
    lines = [f"* vector {index}: {vector_text(vector)}"]
    for pin, level in vector.items():
        lines.append(f"alter VIN_{pin} dc = {spice.number(vdd if level else 0.0)}")
    lines.append("op")
    names = []
    for net in probes:
        name = _probe_name(index, net)
        node = net if net in ports else f"xdut.{net}"
        lines.append(f"let {name} = v({node})")
        names.append(name)
    for source in [supply] + [f"VIN_{pin}" for pin in vector]:
        lines.append(f"let {_current_name(index, source)} = i({source})")
        names.append(_current_name(index, source))
    lines.append("print " + " ".join(names))
    return lines


def vector_runs(cell: str, corner, folder, netlist_path=None,
                name: str | None = None) -> list[tuple[dict, dict, dict]]:
    """One ngspice run over every input vector: PMOS net voltages and source currents.

    Currents are keyed by source name, the supply and each input's VIN_<pin>,
    and are negative while the source delivers them.
    """
    folder = spice.prepare_folder(Path(folder))
    subcircuit = netlist.kit_subcircuit(cell)
    kit_cell = kit.kit_cell(corner.name, cell)
    pins = kit_cell.inputs + kit_cell.outputs
    vdd_port, vss_port = supply_ports(subcircuit, pins)

    # fresh netlist beside the deck
    if netlist_path is None:
        netlist_path = netlist.write_netlist(folder / f"{cell}.sp", netlist.fresh_copy(cell),
                                             f"{cell} fresh, kit subcircuit")
    netlist_path = Path(netlist_path)
    if netlist_path.resolve().parent == folder.resolve():
        include = netlist_path.name
    else:
        include = str(netlist_path.resolve())

    # nets that the classification reads
    probes = []
    for device in subcircuit.pmos:
        for net in (device.drain, device.gate, device.source):
            if net not in probes:
                probes.append(net)

    enumerated = vectors(kit_cell.inputs)
    sources = [f"V{vdd_port}"] + [f"VIN_{pin}" for pin in kit_cell.inputs]
    blocks, expected = [], []
    for index, vector in enumerate(enumerated):
        blocks.extend(_vector_block(index, vector, corner.vdd, probes, subcircuit.ports,
                                    f"V{vdd_port}"))
        expected.extend(_probe_name(index, net) for net in probes)
        expected.extend(_current_name(index, source) for source in sources)

    deck = spice.render(
        DECK,
        cell=cell,
        corner=corner.name,
        section=corner.section,
        netlist=include,
        temp=spice.number(corner.temp),
        vdd_port=vdd_port,
        vss_port=vss_port,
        vdd=spice.number(corner.vdd),
        inputs="\n".join(f"VIN_{pin} {pin} 0 DC 0" for pin in kit_cell.inputs),
        ports=" ".join(subcircuit.ports),
        vectors="\n".join(blocks),
    )
    values = spice.run_deck(folder, name or f"op_{cell}_{corner.name}", deck, expected)

    return [(vector, {net: values[_probe_name(index, net)] for net in probes},
             {source: values[_current_name(index, source)] for source in sources})
            for index, vector in enumerate(enumerated)]


def operating_points(cell: str, corner, folder, netlist_path=None) -> list[tuple[dict, dict]]:
    """Voltage of each PMOS net at every input vector."""
    return [(vector, volts) for vector, volts, _ in vector_runs(cell, corner, folder, netlist_path)]


# -- Duty cycles --------------------------------------------------------------

def profile_duty_cycles(cell: str, vdd: float, profile, points) -> list[DeviceStress]:
    """Duty cycles under one profile from (vector, net voltages) operating points."""
    weighted = [(vector, vector_probability(profile, cell, vector), volts)
                for vector, volts in points]
    return classify(netlist.kit_subcircuit(cell).pmos, vdd, weighted, profile.lifetime_s)


def duty_cycles(cell: str, corner, profile, folder, netlist_path=None) -> list[DeviceStress]:
    return profile_duty_cycles(cell, corner.vdd, profile,
                               operating_points(cell, corner, folder, netlist_path))


# -- Stress report ------------------------------------------------------------

def write_table(path, columns: list, rows) -> Path:
    """CSV with a header row, refused when it would hold no row."""
    rows = list(rows)
    if not rows:
        raise StressError(f"stress report {path} has no rows")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def write_stress_report(path, rows) -> Path:
    """CSV of (cell, DeviceStress) rows."""
    return write_table(path, REPORT_COLUMNS, [
        [cell, stress.device, stress.gate_net, f"{stress.alpha:.6f}",
         f"{stress.shift_v * 1e3:.3f}", f"{stress.margin_v * 1e3:.1f}"]
        for cell, stress in rows])
