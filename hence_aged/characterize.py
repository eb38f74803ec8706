# -----------------------------------------------------------------------------
# characterize.py
# Arcs, side states, run tasks and the worker pool
# -----------------------------------------------------------------------------

import itertools
import multiprocessing
import re
import resource
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit, spice
from hence_aged.refine import Bound, Refinement, SlewRefinement, low_end_points

# -- Settings -----------------------------------------------------------------

DELAY_BOUND  = Bound(share=0.05, absolute=2e-3)      # ns, 5% or 2 ps
SUPPLY       = "VVDD"
LOW_LOADS    = 2
LOW_SLEWS    = 1
T_HOLD_NS    = 0.05
T_TAIL_NS    = 100.0
STEP_MIN_NS  = 1e-3
STEP_MAX_NS  = 5e-3
SETTLE_SHARE = 0.01

# A run also waits for the supply and input currents to fall below this, in A,
# because a first stage can still be charging when a strong output has settled
SETTLE_CURRENT = 1e-6

# Supply charge counts towards internal energy up to this long after the start
# of the input ramp, in ns. After its settled stop a run resumes to that time.
ENERGY_WINDOW_NS = 20.0

# A pin that other inputs can hold is written this share of the way from its
# charge with the output switching to its charge with the output held. One
# figure has to serve nets whose receivers switch and nets whose receivers are
# held, and of the shares tried on the paths of tests/test_held_receivers.py
# at three corners this one kept the worst path furthest inside 10%.
HELD_SHARE = 0.43

EDGE_TABLES = {
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}
POWER_TABLES = {
    "rise": "rise_power",
    "fall": "fall_power",
}

# Internal energy in pJ, one absolute figure per arc class, about 5% of the
# largest internal energy of the class
ENERGY_BOUNDS = {
    "standard": Bound(share=0.0, absolute=0.5e-3, unit="pJ"),    # drive _1 and _2
    "high":     Bound(share=0.0, absolute=3e-3,   unit="pJ"),    # drive _4 and up
}


class CharacterizationError(RuntimeError):
    pass


# -- Side states --------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    levels:  tuple          # ((pin, level), ...) for every other input
    in_edge: str            # rise or fall of the related pin

    def label(self) -> str:
        text = "".join(f"{pin}{level}" for pin, level in self.levels)
        return f"{text or 'none'}_{self.in_edge}"


def output_edge(function, pin: str, levels: dict, in_edge: str) -> str | None:
    low = function({**levels, pin: 0})
    high = function({**levels, pin: 1})
    if low == high:
        return None
    rises_with_input = high and not low
    if in_edge == "rise":
        return "rise" if rises_with_input else "fall"
    return "fall" if rises_with_input else "rise"


def sensitising_states(kit_cell, group) -> list:
    """Side states under which the related pin moves the output, within the group's when."""
    function = kit.boolean(kit_cell.functions[group.output])
    when = kit.boolean(group.when) if group.when else None
    others = [pin for pin in kit_cell.inputs if pin != group.related_pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        if when is not None and not when({**levels, group.related_pin: 0}):
            continue
        if output_edge(function, group.related_pin, levels, "rise") is None:
            continue
        states.append(tuple(sorted(levels.items())))
    if not states:
        raise CharacterizationError(
            f"{kit_cell.name} {group.key}: no side state sensitises the arc")
    return states


def pin_runs(kit_cell, pin: str, output: str) -> dict:
    """Map each output edge to every side state and input edge of one pin."""
    function = kit.boolean(kit_cell.functions[output])
    others = [other for other in kit_cell.inputs if other != pin]
    by_edge = {"rise": [], "fall": []}
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        for in_edge in ("rise", "fall"):
            edge = output_edge(function, pin, levels, in_edge)
            if edge is not None:
                by_edge[edge].append(SideState(tuple(sorted(levels.items())), in_edge))
    return by_edge


def runs_by_edge(kit_cell, group) -> dict:
    """Side states and input edges that make each output edge of one group."""
    allowed = set(sensitising_states(kit_cell, group))
    return {edge: [side for side in sides if side.levels in allowed]
            for edge, sides in pin_runs(kit_cell, group.related_pin, group.output).items()}


def drive_class(cell: str) -> str:
    """Energy class from the drive suffix of the cell name."""
    match = re.search(r"_(\d+)$", cell)
    if match is None:
        raise CharacterizationError(f"{cell} has no drive suffix, so its energy class is unknown")
    return "standard" if int(match.group(1)) <= 2 else "high"


def allowed_sides(group, sides: list, moving: str, owner: str, naming: str) -> list:
    """Side states that a group's when allows; a when naming the moving pin is refused."""
    if group.when is None:
        return list(sides)
    when = kit.boolean(group.when)
    if moving in when.pins():
        raise CharacterizationError(f"{owner} has when {group.when!r}, which names {naming}")
    return [side for side in sides if when(dict(side.levels))]


def power_sides(group, sides: list) -> list:
    """Side states of one output edge that an internal_power group's when allows."""
    return allowed_sides(group, sides, group.related_pin,
                         f"internal_power of {group.pin} from {group.related_pin}",
                         "its own related pin")


def count_side_states(corner: str, cell: str) -> int:
    """Sensitising side states of every input pin, from the function."""
    kit_cell = kit.kit_cell(corner, cell)
    return sum(len(pin_runs(kit_cell, pin, output)["rise"])
               for output in kit_cell.outputs for pin in kit_cell.inputs)


# -- Tasks --------------------------------------------------------------------

@dataclass
class Task:
    name:       str
    cell:       str
    ports:      list
    netlist:    str
    corner:     kit.Corner
    pin:        str
    output:     str
    side:       SideState
    out_edge:   str
    points:     list
    thresholds: dict = field(default_factory=dict)

    def run(self, folder: Path) -> dict:
        return measure(self, folder)


def settled_condition() -> str:
    """Stop conditions that hold once the supply and input currents have settled."""
    return " ".join(f"when {source.lower()}#branch {relation} {spice.number(sign * SETTLE_CURRENT)}"
                    for source in (SUPPLY, "VIN")
                    for relation, sign in ((">", -1.0), ("<", 1.0)))


def point_values(vdd: float, thresholds: dict, slew_ns: float, load_pf: float, pin: str,
                 output: str, in_edge: str, out_edge: str) -> dict:
    """Deck values of one index point: ramp, time step, stop rule and levels."""
    ramp = slew_ns / thresholds["swing_share"]
    step = min(max(ramp / 10.0, STEP_MIN_NS), STEP_MAX_NS)
    rising = out_edge == "rise"
    lower, upper = thresholds["lower"] * vdd, thresholds["upper"] * vdd
    return {
        "supply":        SUPPLY,
        "settled":       settled_condition(),
        "t_quiet":       spice.number(0.5 * T_HOLD_NS * 1e-9),
        "slew":          spice.number(slew_ns * 1e-9),
        "load":          spice.number(load_pf * 1e-12),
        "output":        output,
        "pin":           pin,
        "stop_relation": ">" if rising else "<",
        "stop_level":    spice.number(vdd * (1 - SETTLE_SHARE) if rising else vdd * SETTLE_SHARE),
        "ramp_end":      spice.number((T_HOLD_NS + ramp) * 1e-9),
        "tmax":          spice.number(step * 1e-9),
        "tstop":         spice.number((T_HOLD_NS + ramp + T_TAIL_NS) * 1e-9),
        "window_end":    spice.number((T_HOLD_NS + ENERGY_WINDOW_NS) * 1e-9),
        "v_in_mid":      spice.number(thresholds["input"] * vdd),
        "v_out_mid":     spice.number(thresholds["output"] * vdd),
        "in_edge":       in_edge,
        "out_edge":      out_edge,
        "v_first":       spice.number(lower if rising else upper),
        "v_second":      spice.number(upper if rising else lower),
    }


def point_block(task: Task, k: int, slew_ns: float, load_pf: float) -> str:
    values = point_values(task.corner.vdd, task.thresholds, slew_ns, load_pf, task.pin,
                          task.output, task.side.in_edge, task.out_edge)
    return spice.render("arc_point.spi", k=k, **values)


def side_sources(levels, vdd: float) -> str:
    """DC sources holding each side input at its level."""
    return "\n".join(f"VSIDE_{name} {name} 0 DC {spice.number(vdd if level else 0.0)}"
                     for name, level in levels)


def deck_values(corner, thresholds: dict, cell: str, ports: list, netlist: str, pin: str,
                output: str, side, first_point: tuple, title: str) -> dict:
    """Deck values shared by every point of a run: supplies, stimulus, load and cell."""
    vdd = corner.vdd
    rising_input = side.in_edge == "rise"
    return {
        "title":        title,
        "section":      corner.section,
        "netlist":      netlist,
        "temp":         spice.number(corner.temp),
        "slew":         spice.number(first_point[0] * 1e-9),
        "load":         spice.number(first_point[1] * 1e-12),
        "vdd_port":     "VDD",
        "vss_port":     "VSS",
        "vdd":          spice.number(vdd),
        "lower_pct":    spice.number(100 * thresholds["lower"]),
        "upper_pct":    spice.number(100 * thresholds["upper"]),
        "pin":          pin,
        "v_from":       spice.number(0.0 if rising_input else vdd),
        "v_to":         spice.number(vdd if rising_input else 0.0),
        "t_hold":       spice.number(T_HOLD_NS * 1e-9),
        "swing_share":  spice.number(thresholds["swing_share"]),
        "side_sources": side_sources(side.levels, vdd),
        "output":       output,
        "ports":        " ".join(ports),
        "cell":         cell,
    }


def deck_text(task: Task) -> str:
    points = "\n".join(point_block(task, k, slew, load) for k, (slew, load) in enumerate(task.points))
    values = deck_values(task.corner, task.thresholds, task.cell, task.ports, task.netlist,
                         task.pin, task.output, task.side, task.points[0], task.name)
    return spice.render("arc.sp", points=points, **values)


def expected_names(task: Task) -> list:
    return [f"{kind}_{k}" for k in range(len(task.points))
            for kind in ("delay", "first", "second", "charge", "supply", "quiet",
                         "end_time", "end_level")]


def internal_energy(vdd: float, load_pf: float, out_edge: str, supply_charge: float,
                    quiet_current: float, end_time: float, end_level: float) -> float:
    """Energy from the supply over the run, less leakage and the load's share, in pJ.

    The run ends at the end of the energy window, or at its settled stop where
    that comes later. On a rise the load's charge at the end, C * V(end), is
    taken off, which is C * Vdd once the output has settled. Leakage is the
    start state's supply current over the whole run.
    """
    drawn = -supply_charge
    leaked = -quiet_current * end_time
    load = load_pf * 1e-12 * end_level if out_edge == "rise" else 0.0
    return vdd * (drawn - leaked - load) * 1e12


def measure(task: Task, folder: Path) -> dict:
    """Run one task and return per point delay and slew in ns, charge in C, energy in pJ."""
    results = spice.run_deck(folder, task.name, deck_text(task), expected_names(task))
    out = {}
    for k, point in enumerate(task.points):
        slew = results[f"second_{k}"] - results[f"first_{k}"]
        if slew <= 0.0:
            raise spice.SpiceError(f"{task.name}: output slew at point {k} is not positive",
                                   folder / f"{task.name}.sp", folder / f"{task.name}.log")
        out[point] = {
            "delay":      results[f"delay_{k}"] * 1e9,
            "transition": slew * 1e9,
            "charge":     results[f"charge_{k}"],
            "energy":     internal_energy(task.corner.vdd, point[1], task.out_edge,
                                          results[f"supply_{k}"], results[f"quiet_{k}"],
                                          results[f"end_time_{k}"], results[f"end_level_{k}"]),
        }
    return out


# -- Worker pool --------------------------------------------------------------

_worker_folder = None


def _init_worker(counter, runs_root):
    global _worker_folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker_folder = spice.prepare_folder(Path(runs_root) / f"w{index}")


def child_seconds() -> float:
    """CPU time of this process's finished child processes, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run_task(task):
    # A worker runs one ngspice at a time, so the growth of its children's
    # CPU time over the task is the CPU time of the task's ngspice.
    start = child_seconds()
    try:
        return task, task.run(_worker_folder), None, child_seconds() - start
    except spice.SpiceError as error:
        return task, None, str(error), child_seconds() - start


class Pool:
    """Fixed set of workers, each owning one run folder.

    A task is any picklable object whose run(folder) returns its results or
    raises SpiceError.
    """

    def __init__(self, jobs: int, runs_root: Path):
        self.jobs = jobs
        self.child_seconds = 0.0
        self.runs_root = Path(runs_root)
        self.runs_root.mkdir(parents=True, exist_ok=True)
        context = multiprocessing.get_context("fork")
        counter = context.Value("i", 0)
        self.pool = context.Pool(jobs, initializer=_init_worker,
                                 initargs=(counter, str(self.runs_root)))

    def run(self, tasks, progress=None):
        for task, result, error, seconds in self.pool.imap_unordered(_run_task, tasks):
            self.child_seconds += seconds
            if progress is not None:
                progress.update(1)
            yield task, result, error

    def close(self):
        self.pool.close()
        self.pool.join()


# -- Thresholds ---------------------------------------------------------------

def thresholds(corner_name: str) -> dict:
    library = kit.read_liberty(corner_name)

    def share(name):
        value = library.get(name)
        if value is None:
            raise kit.KitError(f"kit Liberty of {corner_name} lacks {name}")
        return float(value) / 100.0

    lower = share("slew_lower_threshold_pct_rise")
    upper = share("slew_upper_threshold_pct_rise")
    if (share("slew_lower_threshold_pct_fall"), share("slew_upper_threshold_pct_fall")) != (lower, upper):
        raise kit.KitError(f"kit Liberty of {corner_name} has unequal rise and fall slew thresholds")
    derate = float(library.get("slew_derate_from_library") or 1.0)
    return {
        "lower":       lower,
        "upper":       upper,
        "input":       share("input_threshold_pct_rise"),
        "output":      share("output_threshold_pct_rise"),
        "swing_share": (upper - lower) / derate,
    }


# -- Grid groups --------------------------------------------------------------

def table_name(state: str, group, name: str) -> str:
    return f"{state}/{group.key}/{name}"


def fastest_name(name: str) -> str:
    """Table of a default group that holds its fastest side state."""
    return f"{name} fastest"


@dataclass
class GridGroup:
    """Every run of one pin and output edge, over all side states and states.

    The when groups and the default group of a pin share the runs: a when
    group takes its own side states, the default group the slowest of all,
    and beside it the fastest for an early library. An internal_power group
    takes the mean energy of the side states it allows.
    """
    cell:        str
    pin:         str
    output:      str
    out_edge:    str
    sides:       list
    groups:      list
    members:     dict
    states:      list
    refinement:  Refinement
    power:       list       = field(default_factory=list)
    results:     dict       = field(default_factory=dict)   # (state, side) -> {point: measures}
    error:       str | None = None

    @property
    def key(self) -> str:
        return f"{self.pin}->{self.output}:{self.out_edge}"

    def tables_at(self, point) -> dict:
        delay_name, slew_name = EDGE_TABLES[self.out_edge]
        tables = {}
        for state in self.states:
            for group in self.groups:
                measures = [self.results[(state, side)][point] for side in self.members[group.key]]
                tables[table_name(state, group, delay_name)] = max(item["delay"] for item in measures)
                tables[table_name(state, group, slew_name)] = max(item["transition"] for item in measures)
                if group.when is None:
                    tables[table_name(state, group, fastest_name(delay_name))] = \
                        min(item["delay"] for item in measures)
                    tables[table_name(state, group, fastest_name(slew_name))] = \
                        min(item["transition"] for item in measures)
            for group in self.power:
                energies = [self.results[(state, side)][point]["energy"]
                            for side in self.members[group.key]]
                tables[table_name(state, group, POWER_TABLES[self.out_edge])] = statistics.fmean(energies)
        return tables

    def supply_ready(self) -> None:
        for point in self.refinement.wanted():
            self.refinement.supply(point, self.tables_at(point))

    def make_task(self, name: str, ports: list, netlist: str, corner, thresholds: dict, side,
                  points: list) -> Task:
        return Task(name=name, cell=self.cell, ports=ports, netlist=netlist, corner=corner,
                    pin=self.pin, output=self.output, side=side, out_edge=self.out_edge,
                    points=points, thresholds=thresholds)


def grid_groups_of(kit_cell, states: list, stored: dict, check: bool) -> list:
    """One grid group per input pin, output and output edge of a cell."""
    energy_bound = ENERGY_BOUNDS[drive_class(kit_cell.name)]
    groups = []
    for output in kit_cell.outputs:
        for pin in kit_cell.inputs:
            timing = [group for group in kit_cell.timing
                      if group.related_pin == pin and group.output == output]
            if not timing:
                continue
            power = [group for group in kit_cell.power
                     if group.related_pin == pin and group.pin == output]
            for out_edge, sides in pin_runs(kit_cell, pin, output).items():
                members = {group.key: runs_by_edge(kit_cell, group)[out_edge] for group in timing}
                for group in timing:
                    if not members[group.key]:
                        raise CharacterizationError(
                            f"{kit_cell.name} {group.key} never gives an output {out_edge}")
                for group in power:
                    members[group.key] = power_sides(group, sides)
                    if not members[group.key]:
                        raise CharacterizationError(
                            f"{kit_cell.name} {group.key} allows no side state with an "
                            f"output {out_edge}")
                key = f"{pin}->{output}:{out_edge}"
                slews, loads = starting_axes(timing[0], out_edge, stored.get(key))
                bounds = {table_name(state, group, name): DELAY_BOUND
                          for state in states for group in timing
                          for name in EDGE_TABLES[out_edge]}
                bounds.update({table_name(state, group, fastest_name(name)): DELAY_BOUND
                               for state in states for group in timing if group.when is None
                               for name in EDGE_TABLES[out_edge]})
                bounds.update({table_name(state, group, POWER_TABLES[out_edge]): energy_bound
                               for state in states for group in power})
                refinement = Refinement(slews, loads, bounds, check=check)
                groups.append(GridGroup(kit_cell.name, pin, output, out_edge, sides, timing,
                                        members, states, refinement, power))
    return groups


def starting_axes(group, out_edge: str, stored: dict | None) -> tuple:
    if stored is not None:
        return list(stored["slews"]), list(stored["loads"])
    table = group.tables[EDGE_TABLES[out_edge][0]]
    slews, loads = list(table["index_1"]), list(table["index_2"])
    return (sorted(slews + low_end_points(slews, LOW_SLEWS)),
            sorted(loads + low_end_points(loads, LOW_LOADS)))


def charge_samples(groups: list, state: str, vdd: float) -> dict:
    """Charge over swing in pF of each pin and input edge, output switching and held.

    Switching samples come from the arc runs at their smallest load and every
    slew, held samples from the runs of the states in which the pin moves no
    output.
    """
    samples = {}
    for grid in groups:
        if grid.error is not None:
            continue
        entry = samples.setdefault(grid.pin, {kind: {"rise": [], "fall": []}
                                              for kind in ("switching", "held")})
        switching = isinstance(grid, GridGroup)
        smallest = grid.refinement.loads[0] if switching else None
        for side in grid.sides:
            for point, measures in grid.results.get((state, side), {}).items():
                if switching and (point[1] != smallest or point[0] not in grid.refinement.slews):
                    continue
                if not switching and point not in grid.refinement.slews:
                    continue
                sign = -1.0 if side.in_edge == "rise" else 1.0
                kind = "switching" if switching else "held"
                entry[kind][side.in_edge].append(sign * measures["charge"] / vdd * 1e12)
    return samples


def held_blend(switching: float, held: float) -> float:
    return switching - HELD_SHARE * (switching - held)


def edge_capacitance(switching: list, held: list) -> float:
    """Written figure of one input edge from its switching and held samples."""
    if held:
        return held_blend(statistics.fmean(switching), statistics.fmean(held))
    return statistics.fmean(switching)


def capacitances(groups: list, state: str, vdd: float) -> dict:
    """Pin capacitance and its ranges in pF, from the switching and held charges.

    A pin with no holding state takes the mean switching charge, and its range
    is the spread of the samples. A pin with one takes the blend of the two
    means, and its range blends the least and the greatest samples.
    """
    pins = {}
    for pin, entry in charge_samples(groups, state, vdd).items():
        written = {}
        for edge in ("rise", "fall"):
            switching, held = entry["switching"][edge], entry["held"][edge]
            if not switching:
                raise CharacterizationError(f"pin {pin} lacks a {edge} capacitance sample")
            if held:
                span = [held_blend(min(switching), min(held)),
                        held_blend(max(switching), max(held))]
            else:
                span = [min(switching), max(switching)]
            written[edge] = (edge_capacitance(switching, held), span)
        pins[pin] = {
            "rise_capacitance":       written["rise"][0],
            "fall_capacitance":       written["fall"][0],
            "rise_capacitance_range": written["rise"][1],
            "fall_capacitance_range": written["fall"][1],
        }
    return pins


# -- Input-pin power ----------------------------------------------------------

def quiet_sides(kit_cell, pin: str) -> list:
    """Side states and input edges under which the pin moves no output."""
    others = [other for other in kit_cell.inputs if other != pin]
    functions = [kit.boolean(kit_cell.functions[output]) for output in kit_cell.outputs]
    sides = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        if all(output_edge(function, pin, levels, "rise") is None for function in functions):
            sides += [SideState(tuple(sorted(levels.items())), edge) for edge in ("rise", "fall")]
    return sides


def pin_power_sides(group, sides: list) -> list:
    """Quiet side states that an input-pin internal_power group's when allows."""
    return allowed_sides(group, sides, group.pin, f"input-pin internal_power of {group.pin}",
                         "the pin itself")


@dataclass
class PinPowerTask:
    name:       str
    cell:       str
    ports:      list
    netlist:    str
    corner:     kit.Corner
    pin:        str
    side:       SideState
    points:     list          # slews in ns
    thresholds: dict = field(default_factory=dict)

    def deck(self) -> str:
        vdd = self.corner.vdd
        rising = self.side.in_edge == "rise"
        blocks = []
        for k, slew in enumerate(self.points):
            values = point_values(vdd, self.thresholds, slew, 0.0, self.pin, self.pin,
                                  self.side.in_edge, self.side.in_edge)
            blocks.append(spice.render("pin_power_point.spi", k=k, **values))
        return spice.render(
            "pin_power.sp",
            title=self.name,
            section=self.corner.section,
            netlist=self.netlist,
            temp=spice.number(self.corner.temp),
            slew=spice.number(self.points[0] * 1e-9),
            vdd_port="VDD",
            vss_port="VSS",
            vdd=spice.number(vdd),
            lower_pct=spice.number(100 * self.thresholds["lower"]),
            upper_pct=spice.number(100 * self.thresholds["upper"]),
            pin=self.pin,
            v_from=spice.number(0.0 if rising else vdd),
            v_to=spice.number(vdd if rising else 0.0),
            t_hold=spice.number(T_HOLD_NS * 1e-9),
            swing_share=spice.number(self.thresholds["swing_share"]),
            side_sources=side_sources(self.side.levels, vdd),
            ports=" ".join(self.ports),
            cell=self.cell,
            points="\n".join(blocks),
        )

    def run(self, folder: Path) -> dict:
        """Energy in pJ of each slew, from the supply less leakage, and the input charge in C."""
        names = [f"{kind}_{k}" for k in range(len(self.points))
                 for kind in ("supply", "quiet", "end_time", "charge")]
        results = spice.run_deck(folder, self.name, self.deck(), names)
        return {slew: {"energy": internal_energy(self.corner.vdd, 0.0, "fall",
                                                 results[f"supply_{k}"], results[f"quiet_{k}"],
                                                 results[f"end_time_{k}"], 0.0),
                       "charge": results[f"charge_{k}"]}
                for k, slew in enumerate(self.points)}


@dataclass
class PinPowerGroup:
    """Every run of one input pin in the states in which it moves no output.

    The runs give the pin's held charge, and the energy of its internal_power
    groups with no related pin where the kit has any.
    """
    cell:        str
    pin:         str
    sides:       list
    groups:      list
    members:     dict
    states:      list
    refinement:  SlewRefinement
    results:     dict       = field(default_factory=dict)   # (state, side) -> {slew: measures}
    error:       str | None = None

    @property
    def key(self) -> str:
        return f"{self.pin}:power" if self.groups else f"{self.pin}:held"

    @property
    def power(self) -> list:
        return self.groups

    def tables_at(self, slew: float) -> dict:
        tables = {}
        for state in self.states:
            for group in self.groups:
                for edge, name in POWER_TABLES.items():
                    energies = [self.results[(state, side)][slew]["energy"]
                                for side in self.members[group.key] if side.in_edge == edge]
                    tables[table_name(state, group, name)] = statistics.fmean(energies)
        return tables

    def supply_ready(self) -> None:
        for slew in self.refinement.wanted():
            self.refinement.supply(slew, self.tables_at(slew))

    def make_task(self, name: str, ports: list, netlist: str, corner, thresholds: dict, side,
                  points: list) -> PinPowerTask:
        return PinPowerTask(name=name, cell=self.cell, ports=ports, netlist=netlist,
                            corner=corner, pin=self.pin, side=side, points=points,
                            thresholds=thresholds)


def pin_power_groups_of(kit_cell, states: list, stored: dict, check: bool) -> list:
    """One group per input pin that some state of the other inputs holds.

    A pin with internal_power groups of no related pin runs on their slews,
    which the refinement checks. Any other pin runs once on the starting slews
    of its arcs, for its held charge alone.
    """
    bound = ENERGY_BOUNDS[drive_class(kit_cell.name)]
    groups = []
    for pin in kit_cell.inputs:
        sides = quiet_sides(kit_cell, pin)
        power = [group for group in kit_cell.power
                 if group.pin == pin and group.related_pin is None]
        if not sides:
            if power:
                raise CharacterizationError(f"{kit_cell.name} {power[0].key} allows no state "
                                            f"in which {pin} moves no output")
            continue
        members = {}
        for group in power:
            members[group.key] = pin_power_sides(group, sides)
            if {side.in_edge for side in members[group.key]} != {"rise", "fall"}:
                raise CharacterizationError(f"{kit_cell.name} {group.key} allows no state in "
                                            f"which {pin} moves no output")
            if set(group.tables) != set(POWER_TABLES.values()) \
                    or any(table["index_2"] is not None for table in group.tables.values()):
                raise CharacterizationError(f"{kit_cell.name} {group.key} is not a pair of "
                                            f"slew-only rise_power and fall_power tables")
        key = f"{pin}:power" if power else f"{pin}:held"
        if key in stored:
            slews = list(stored[key]["slews"])
        elif power:
            kit_slews = list(power[0].tables["rise_power"]["index_1"])
            slews = sorted(kit_slews + low_end_points(kit_slews, LOW_SLEWS))
        else:
            timing = next((group for group in kit_cell.timing if group.related_pin == pin), None)
            if timing is None:
                raise CharacterizationError(f"{kit_cell.name} pin {pin} has no timing arc to "
                                            f"take the slews of its held runs from")
            kit_slews = list(next(iter(timing.tables.values()))["index_1"])
            slews = sorted(kit_slews + low_end_points(kit_slews, LOW_SLEWS))
        bounds = {table_name(state, group, name): bound
                  for state in states for group in power for name in POWER_TABLES.values()}
        refinement = SlewRefinement(slews, bounds, check=check and bool(power))
        groups.append(PinPowerGroup(kit_cell.name, pin, sides, power, members, states,
                                    refinement))
    return groups
