# -----------------------------------------------------------------------------
# stress.py
# IO cell states, stress duty and leakage per supply
# -----------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit, nbti, spice
from hence_aged import stress as cell_stress
from hence_aged.pads import flat

DECK           = "pad_operating_point.sp"
PAD_PIN        = kit.IO_PAD_PIN
PAD_RAIL       = "iovdd"
SUPPLY_SOURCES = {"vdd": "Vvdd", "iovdd": "Viovdd"}

# ngspice falls back to gmin and source stepping when Newton fails on the
# plain operating point, and then to a transient ramp. Its result after any of
# these is not the circuit's own solution, so each counts as a failed run.
FALLBACK = re.compile(r"singular matrix|gmin stepping|source stepping|Transient op",
                      re.IGNORECASE)

REPORT_COLUMNS = ["cell", "device", "model", "supply", "gate_net", "alpha", "dvth_mv",
                  "margin_mv"]


class PadError(ValueError):
    pass


@dataclass
class State:
    held:        dict
    probability: float

    @property
    def text(self) -> str:
        return " ".join(f"{pin}={level}" for pin, level in self.held.items())


@dataclass
class StatePoint:
    state:    State
    volts:    dict
    currents: dict


@dataclass
class PadStress:
    device:          str
    model:           str
    supply:          str
    gate_net:        str
    alpha:           float
    shift_v:         float
    margin_v:        float
    stressed_states: list = field(default_factory=list)


# -- States -------------------------------------------------------------------

def driver_off(pin: kit.IOPin, levels: dict) -> bool:
    if pin.three_state is None:
        return True
    return kit.boolean(pin.three_state)(levels)


def held_pins(cell: kit.IOCell) -> tuple[list, list]:
    """Core inputs, and pad pins that are held while their driver is off."""
    inputs = [pin for pin in cell.pins if pin.direction == "input" and pin.name != PAD_PIN]
    pads = [pin for pin in cell.pins if pin.name == PAD_PIN and
            (pin.direction in ("input", "inout") or pin.three_state is not None)]
    return inputs, pads


def pin_level_volts(corner: kit.IOCorner, pin: kit.IOPin) -> float:
    """Held level of a pin: the pad at the IO supply, a core pin at its related supply."""
    if pin.name == PAD_PIN:
        return corner.supply(PAD_RAIL)
    if pin.power not in kit.IO_SUPPLIES:
        raise PadError(f"pin {pin.name} has related_power_pin {pin.power!r}, "
                       f"not one of {', '.join(kit.IO_SUPPLIES)}")
    return corner.supply(pin.power)


def states(cell: kit.IOCell, profile) -> list:
    """Every held state with its probability under the profile."""
    inputs, pads = held_pins(cell)
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        core = dict(zip((pin.name for pin in inputs), levels))
        free = [pin for pin in pads if driver_off(pin, core)]
        for pad_levels in itertools.product((0, 1), repeat=len(free)):
            held = dict(core)
            held.update(zip((pin.name for pin in free), pad_levels))
            probability = 1.0
            for pin, level in held.items():
                p0 = profile.p0(cell.name, pin)
                probability *= p0 if level == 0 else 1.0 - p0
            found.append(State(held, probability))
    total = math.fsum(state.probability for state in found)
    if abs(total - 1.0) > 1e-9:
        raise PadError(f"{cell.name}: state probabilities sum to {total!r}, not 1")
    return found


# -- Stress rule --------------------------------------------------------------

def device_supply(device: flat.FlatDevice) -> str:
    """Supply net that the PMOS bulk ties to, whose half is its stress threshold."""
    if device.bulk not in kit.IO_SUPPLIES:
        raise PadError(f"{device.name} has its bulk on {device.bulk}, not on "
                       f"{' or '.join(kit.IO_SUPPLIES)}")
    return device.bulk


def classify(pmos, corner: kit.IOCorner, points, lifetime_s: float) -> list:
    """Duty cycles from (state, probability, net voltages), each PMOS against its own supply."""
    rows = []
    for device in pmos:
        supply = device_supply(device)
        supply_v = corner.supply(supply)
        margins, stressed, weights = [], [], []
        for state, probability, volts in points:
            for net in (device.drain, device.gate, device.source):
                if net not in volts:
                    raise PadError(f"{device.name}: no voltage for net {net} at {state}")
            margin = cell_stress.bias_margin(volts[device.drain], volts[device.gate],
                                             volts[device.source], supply_v)
            margins.append(margin)
            if margin > 0.0:
                stressed.append(state)
                weights.append(probability)
        alpha = min(math.fsum(weights), 1.0)
        rows.append(PadStress(device.name, device.model, supply, device.gate, alpha,
                              nbti.threshold_shift(alpha, lifetime_s),
                              cell_stress.closest(margins), stressed))
    return rows


# -- Operating points ---------------------------------------------------------

def _vector_name(prefix: str, index: int, net: str) -> str:
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", net.lower())
    return f"{prefix}{index}_{cleaned}"


def _node(net: str, ports) -> str:
    return net if net in ports else f"xdut.{net}"


def _group_deck(cell, corner, include, flat_cell, held, block_states, probes, outputs):
    sources = [f"VIN_{pin} {pin} 0 DC 0" for pin in held]
    blocks, expected = [], []
    for index, state in block_states:
        blocks.append(f"* state {index}: {state.text}")
        for pin, level in state.held.items():
            volts = pin_level_volts(corner, cell.pin(pin)) * level
            blocks.append(f"alter VIN_{pin} dc = {spice.number(volts)}")
        blocks.append("op")
        names = []
        for net in probes + outputs:
            name = _vector_name("v", index, net)
            blocks.append(f"let {name} = v({_node(net, flat_cell.ports)})")
            names.append(name)
        for source in list(SUPPLY_SOURCES.values()) + [f"VIN_{pin}" for pin in held]:
            name = _vector_name("i", index, source)
            blocks.append(f"let {name} = i({source})")
            names.append(name)
        blocks.append("print " + " ".join(names))
        expected.extend(names)
    repeated = sorted({name for name in expected if expected.count(name) > 1})
    if repeated:
        raise PadError(f"{cell.name}: nets share the vector names {' '.join(repeated[:4])}")
    deck = spice.render(
        DECK,
        cell=cell.name,
        corner=corner.name,
        mos_section=corner.mos_section,
        res_section=corner.res_section,
        dio_section=corner.dio_section,
        netlist=include,
        temp=spice.number(corner.temp),
        vdd=spice.number(corner.vdd),
        iovdd=spice.number(corner.iovdd),
        inputs="\n".join(sources) if sources else "* none",
        ports=" ".join(flat_cell.ports),
        states="\n".join(blocks),
    )
    return deck, expected


def check_no_fallback(folder: Path, name: str) -> None:
    deck, log, errors = (folder / f"{name}{suffix}" for suffix in (".sp", ".log", ".err"))
    if not errors.is_file() or not log.is_file():
        raise spice.SpiceError("ngspice left no log or error file", deck, log)
    for line in (log.read_text(errors="replace") + "\n"
                 + errors.read_text(errors="replace")).splitlines():
        if FALLBACK.search(line):
            raise spice.SpiceError(f"operating point needed ngspice's fallback: {line.strip()!r}",
                                   deck, log)


def state_runs(cell: kit.IOCell, corner: kit.IOCorner, profile, folder, netlist_path,
               flat_cell: flat.FlatCell, name: str, failures: list | None = None) -> list:
    """Net voltages and source currents of every state, one deck per set of held pins.

    With a failures list, a deck that fails leaves None for its states and its
    error in the list, which only diagnosis runs ask for.
    """
    folder = spice.prepare_folder(Path(folder))
    netlist_path = Path(netlist_path)
    include = (netlist_path.name if netlist_path.resolve().parent == folder.resolve()
               else str(netlist_path.resolve()))

    probes = []
    for device in flat_cell.pmos:
        for net in (device.drain, device.gate, device.source):
            if net not in probes:
                probes.append(net)
    outputs = [pin.name for pin in cell.pins if pin.name not in probes]

    enumerated = list(enumerate(states(cell, profile)))
    groups = {}
    for index, state in enumerated:
        groups.setdefault(tuple(state.held), []).append((index, state))

    points = {}
    for number, (held, members) in enumerate(groups.items()):
        deck, expected = _group_deck(cell, corner, include, flat_cell, held, members,
                                     probes, outputs)
        run_name = f"{name}_{number}"
        try:
            values = spice.run_deck(folder, run_name, deck, expected)
            check_no_fallback(folder, run_name)
        except spice.SpiceError as error:
            if failures is None:
                raise
            failures.append(str(error))
            for index, _ in members:
                points[index] = None
            continue
        for index, state in members:
            volts = {net: values[_vector_name("v", index, net)] for net in probes + outputs}
            currents = {source: values[_vector_name("i", index, source)]
                        for source in list(SUPPLY_SOURCES.values())
                        + [f"VIN_{pin}" for pin in held]}
            points[index] = StatePoint(state, volts, currents)
    return [points[index] for index, _ in enumerated]


# -- Leakage ------------------------------------------------------------------

def leakage_groups(cell: kit.IOCell, corner: kit.IOCorner, point: StatePoint) -> dict:
    """Power drawn per related_pg_pin, and at the pad, in W.

    A core input held high is fed by core logic on its related supply, so its
    source counts in that supply's group. The pad is driven from off the chip
    and counts in a group of its own. ngspice gives a source's current
    negative while the source delivers it.
    """
    groups = {supply: -corner.supply(supply) * point.currents[source]
              for supply, source in SUPPLY_SOURCES.items()}
    groups[PAD_PIN] = 0.0
    for pin_name, level in point.state.held.items():
        pin = cell.pin(pin_name)
        volts = pin_level_volts(corner, pin) * level
        watts = -volts * point.currents[f"VIN_{pin_name}"]
        if pin_name == PAD_PIN:
            groups[PAD_PIN] += watts
        else:
            groups[pin.power] += watts
    for group, watts in groups.items():
        if not math.isfinite(watts):
            raise PadError(f"{cell.name} at {point.state.text}: {group} leakage is {watts!r}")
    return groups


def output_levels(cell: kit.IOCell, corner: kit.IOCorner, point: StatePoint) -> dict:
    """Logic level of each pin that the state does not hold, by half its supply."""
    levels = {}
    for pin in cell.pins:
        if pin.name in point.state.held:
            continue
        if pin.direction == "input":
            raise PadError(f"{cell.name}: input {pin.name} is not held at {point.state.text}")
        if pin.three_state is not None and driver_off(pin, point.state.held):
            continue
        half = 0.5 * pin_level_volts(corner, pin)
        levels[pin.name] = 1 if point.volts[pin.name] > half else 0
    return levels


def when_literals(text: str) -> dict:
    literals = {}
    for term in text.replace(" ", "").split("&"):
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if match is None:
            raise PadError(f"when {text!r} is not a product of pin levels")
        if match.group(2) in literals:
            raise PadError(f"when {text!r} names {match.group(2)} twice")
        literals[match.group(2)] = 0 if match.group(1) else 1
    return literals


def kit_leakage(cell: kit.IOCell, levels: dict, pg_pin: str):
    """The kit's figure of a state, in the library's unit: the most specific when that holds."""
    fitting = []
    for entry in cell.leakage:
        if entry.pg_pin != pg_pin or entry.when is None:
            continue
        literals = when_literals(entry.when)
        if all(levels.get(pin) == level for pin, level in literals.items()):
            fitting.append((len(literals), entry))
    if not fitting:
        return None
    widest = max(size for size, _ in fitting)
    values = {entry.value for size, entry in fitting if size == widest}
    if len(values) > 1:
        raise PadError(f"{cell.name}: kit entries for {pg_pin} at {levels} disagree: "
                       f"{sorted(values)}")
    return values.pop()


def kit_default_leakage(cell: kit.IOCell, pg_pin: str):
    values = [entry.value for entry in cell.leakage if entry.pg_pin == pg_pin and entry.when is None]
    if len(values) > 1:
        raise PadError(f"{cell.name} has {len(values)} default leakage groups for {pg_pin}")
    return values[0] if values else None


# -- Stress report ------------------------------------------------------------

def write_stress_report(path, rows) -> Path:
    """CSV of (cell, PadStress) rows."""
    return cell_stress.write_table(path, REPORT_COLUMNS, [
        [cell, stress.device, stress.model, stress.supply, stress.gate_net,
         f"{stress.alpha:.6f}", f"{stress.shift_v * 1e3:.3f}", f"{stress.margin_v * 1e3:.1f}"]
        for cell, stress in rows])


# -- One cell -----------------------------------------------------------------

def state_record(cell: kit.IOCell, corner: kit.IOCorner, point: StatePoint) -> dict:
    levels = dict(point.state.held)
    levels.update(output_levels(cell, corner, point))
    groups = leakage_groups(cell, corner, point)
    return {
        "held":        point.state.held,
        "levels":      levels,
        "probability": point.state.probability,
        "watts":       groups,
    }


def cell_record(cell_name: str, corner: kit.IOCorner, profile, folder) -> dict:
    """Stress and fresh and aged leakage of one IO cell under one profile."""
    folder = Path(folder)
    cell = kit.io_cell(corner.name, cell_name)
    flat_cell = flat.flatten(cell_name)

    fresh_path = flat.write_netlist(folder / f"{cell_name}_fresh.sp", flat_cell,
                                    f"{cell_name} fresh, flat, sub! tied to "
                                    f"{flat.SUBSTRATE_TIE}")
    fresh = state_runs(cell, corner, profile, folder, fresh_path, flat_cell,
                       f"op_{cell_name}_fresh")
    points = [(point.state.text, point.state.probability, point.volts) for point in fresh]
    stress = classify(flat_cell.pmos, corner, points, profile.lifetime_s)

    shifts = {row.device: (row.alpha, row.shift_v) for row in stress}
    aged_path = flat.write_netlist(folder / f"{cell_name}_{profile.state}.sp", flat_cell,
                                   f"{cell_name} {profile.state}, flat, sub! tied to "
                                   f"{flat.SUBSTRATE_TIE}", shifts)
    aged = state_runs(cell, corner, profile, folder, aged_path, flat_cell,
                      f"op_{cell_name}_{profile.state}")

    # Diagnosis only, never a written library: how much of each supply's
    # leakage the protection diodes draw.
    bare_path = flat.write_netlist(folder / f"{cell_name}_no_diodes.sp", flat_cell,
                                   f"{cell_name} fresh without its protection diodes, "
                                   f"diagnosis only", dropped=flat.DIODES)
    bare_failures = []
    bare = state_runs(cell, corner, profile, folder, bare_path, flat_cell,
                      f"op_{cell_name}_no_diodes", bare_failures)

    return {
        "cell":    cell_name,
        "corner":  corner.name,
        "profile": profile.name,
        "devices": flat.device_count(flat_cell),
        "stress":  [{"device": row.device, "model": row.model, "supply": row.supply,
                     "gate_net": row.gate_net, "alpha": row.alpha, "shift_v": row.shift_v,
                     "margin_v": row.margin_v, "stressed_states": row.stressed_states}
                    for row in stress],
        "fresh":   [state_record(cell, corner, point) for point in fresh],
        "aged":    [state_record(cell, corner, point) for point in aged],
        "no_diodes": [None if point is None else state_record(cell, corner, point)
                      for point in bare],
        "no_diodes_failures": bare_failures,
    }
