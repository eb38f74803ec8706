# -----------------------------------------------------------------------------
# sizing.py
# PMOS width factor that offsets NBTI ageing
# -----------------------------------------------------------------------------

import datetime
import json
import math
import re
import shlex
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import kit, netlist, power, report, spice, stress
from hence_aged.characterize import (Pool, SideState, Task, child_seconds, deck_values, pin_runs,
                                     point_values, thresholds)
from hence_aged.nbti import ShiftError
from hence_aged.profile import load_profile
from hence_aged.reference import LIMIT_NS, LIMIT_SHARE, limit_ns
from hence_aged.report import markdown_table

# -- Settings -----------------------------------------------------------------

FACTOR_LOW  = 1.0
FACTOR_HIGH = 3.0          # largest factor tried
TOLERANCE   = 0.005        # on the factor
MAX_STEPS   = 8            # bisection steps after the two ends

JUNCTION  = ("ad", "as", "pd", "ps")
SCALED    = ("w",) + JUNCTION
TERMINALS = {"drain": ("ad", "pd"), "source": ("as", "ps")}

# Diffusion lengths z1 and z2 of the kit's pre-layout MOS subcircuits
END_LENGTH     = 0.34e-6   # outer diffusion of a finger row
SHARED_LENGTH  = 0.38e-6   # diffusion between two fingers
JUNCTION_SHARE = 1e-3      # kit junction figure against the rule

PARAMETER_SHARE    = 1e-6  # printed instance value against the written one
DELVTO_TOLERANCE_V = 1e-6
VERDICT_SHARE      = 1e-9  # stored check figure against the one recomputed

# Grid points by (slew index, load index), "middle" being the fourth of seven
POINTS = {
    "centre":            ("middle", "middle"),
    "slew_min_load_min": (0, 0),
    "slew_min_load_max": (0, -1),
    "slew_max_load_min": (-1, 0),
    "slew_max_load_max": (-1, -1),
}
POINT_NAMES = {
    "centre":            "centre",
    "slew_min_load_min": "least slew, least load",
    "slew_min_load_max": "least slew, greatest load",
    "slew_max_load_min": "greatest slew, least load",
    "slew_max_load_max": "greatest slew, greatest load",
}

SUMMARY_KEYS = ("cell", "corner", "profile", "profile_path", "command", "bracket", "tolerance",
                "shifts", "grid", "points", "factor", "sized", "cost", "check", "passed",
                "runs", "transients", "seconds")
FAILURE_KEYS = ("cell", "corner", "profile", "profile_path", "command", "failed", "passed")
REPORT_NAME = "sizing.md"


class SizingError(RuntimeError):
    pass


RUN_ERRORS = (spice.SpiceError, stress.StressError, netlist.NetlistError, power.PowerError,
              ShiftError, OSError)


# -- Sized netlist ------------------------------------------------------------

_VALUE  = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$",
                     re.IGNORECASE)
_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
           "g": 1e9, "t": 1e12}


def spice_value(text: str) -> float:
    """Number of a SPICE parameter such as 1.12u or 3.808e-13."""
    match = _VALUE.match(text.strip())
    if match is None:
        raise SizingError(f"{text!r} is not a SPICE number")
    scale = _SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device_parameters(line: str) -> dict:
    """Width and junction figures of one device line, in m and m^2."""
    name = line.split()[0]
    found = {}
    for token in line.split()[1:]:
        if "=" not in token:
            continue
        key, value = token.split("=", 1)
        if key.lower() in SCALED:
            if key.lower() in found:
                raise SizingError(f"{name} gives {key} twice")
            found[key.lower()] = spice_value(value)
    missing = [key for key in SCALED if key not in found]
    if missing:
        raise SizingError(f"{name} lacks {', '.join(missing)}, so its junctions cannot be scaled")
    for key, value in found.items():
        if not math.isfinite(value) or value <= 0.0:
            raise SizingError(f"{name} has {key} = {value:g}, which is not positive")
    return found


def check_factor(factor: float) -> float:
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) \
            or not math.isfinite(factor) or factor <= 0.0:
        raise SizingError(f"width factor {factor!r} is not a positive number")
    return float(factor)


def finger_count(line: str) -> int:
    name = line.split()[0]
    given = [token.split("=", 1)[1] for token in line.split()[1:]
             if token.lower().startswith("ng=")]
    if not given:
        raise SizingError(f"{name} gives no ng, so its junctions cannot be scaled")
    if len(given) > 1:
        raise SizingError(f"{name} gives ng twice")
    if not given[0].isdigit() or int(given[0]) < 1:
        raise SizingError(f"{name} has ng = {given[0]!r}, which is not a finger count")
    return int(given[0])


def diffusions(fingers: int) -> dict:
    """Diffusion regions of each terminal as (count, summed length in m)."""
    # An odd row gives each terminal one outer region, an even row gives both to the source
    if fingers % 2:
        shared = (fingers - 1) // 2
        side = (shared + 1, END_LENGTH + shared * SHARED_LENGTH)
        return {"drain": side, "source": side}
    half = fingers // 2
    return {"drain":  (half, half * SHARED_LENGTH),
            "source": (half + 1, 2 * END_LENGTH + (half - 1) * SHARED_LENGTH)}


def junction_rule(width: float, fingers: int) -> dict:
    """ad, as, pd and ps of the kit's rule, each region a full finger wide."""
    finger = width / fingers
    rule = {}
    for terminal, (area, perimeter) in TERMINALS.items():
        count, length = diffusions(fingers)[terminal]
        rule[area] = finger * length
        rule[perimeter] = 2.0 * (count * finger + length)
    return rule


def kit_junctions(line: str) -> tuple:
    """Width and junction figures of a device that follows the kit's rule, and its fingers."""
    name = line.split()[0]
    found = device_parameters(line)
    fingers = finger_count(line)
    for key, value in junction_rule(found["w"], fingers).items():
        if abs(found[key] - value) > JUNCTION_SHARE * value:
            raise SizingError(f"{name} has {key} = {found[key]:.4g} where the kit's junction "
                              f"rule gives {value:.4g} for w = {found['w']:.4g} in {fingers} "
                              f"fingers, so its junctions cannot be scaled")
    return found, fingers


def scaled_junctions(line: str, factor: float) -> dict:
    """Width and areas times the factor, perimeters by the kit's rule at the wider finger."""
    factor = check_factor(factor)
    found, fingers = kit_junctions(line)
    added = (factor - 1.0) * found["w"] / fingers
    scaled = {"w": factor * found["w"]}
    for terminal, (area, perimeter) in TERMINALS.items():
        count, _ = diffusions(fingers)[terminal]
        scaled[area] = factor * found[area]
        scaled[perimeter] = found[perimeter] + 2.0 * count * added
    return scaled


def scale_devices(text: str, devices: list, factor: float) -> str:
    """Text with the width and junction figures of the named devices scaled by the factor."""
    factor = check_factor(factor)
    names = {device.name for device in devices}
    seen = []
    out = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in names:
            seen.append(tokens[0])
            scaled = scaled_junctions(line, factor)
            for index, token in enumerate(tokens[1:], 1):
                key = token.split("=", 1)[0].lower() if "=" in token else None
                if key in scaled:
                    tokens[index] = f"{token.split('=', 1)[0]}={scaled[key]:.9g}"
            line = " ".join(tokens)
        out.append(line)
    missing = sorted(names - set(seen))
    repeated = sorted({name for name in seen if seen.count(name) > 1})
    if missing or repeated:
        raise SizingError(f"device lines missing {missing} or repeated {repeated}")
    return "\n".join(out) + "\n"


def sized_copy(cell: str, factor: float, shifts: dict) -> str:
    """Kit subcircuit with every PMOS widened by the factor, then aged with the shifts.

    shifts maps a PMOS name to (alpha, shift in volts), as netlist.aged_copy takes it.
    """
    subcircuit = netlist.kit_subcircuit(cell)
    return scale_devices(netlist.aged_copy(cell, shifts), subcircuit.pmos, factor)


def pmos_values(cell: str, factor: float, shifts: dict) -> dict:
    """Instance values that the alter testbench sets on each PMOS."""
    factor = check_factor(factor)
    values = {}
    for device in netlist.kit_subcircuit(cell).pmos:
        found, fingers = kit_junctions(device.line)
        finger = found["w"] / fingers
        scaled = {"w": factor * found["w"]}

        # Region count from the terminal's own area and perimeter, not from the finger row
        for area, perimeter in TERMINALS.values():
            count = round((found[perimeter] - 2.0 * found[area] / finger) / (2.0 * finger))
            scaled[area] = factor * found[area]
            scaled[perimeter] = found[perimeter] + 2.0 * count * (factor - 1.0) * finger
        scaled["delvto"] = shifts.get(device.name, (0.0, 0.0))[1]
        values[device.name] = scaled
    return values


# -- Bisection ----------------------------------------------------------------

def steps_needed(low: float, high: float, tolerance: float) -> int:
    """Halvings until the bracket's midpoint lies within the tolerance of any point in it."""
    return max(0, math.ceil(math.log2((high - low) / (2.0 * tolerance)) - 1e-12))


@dataclass
class Crossing:
    target:  float
    factor:  float | None
    low:     tuple             # (factor, value) at the bracket's ends
    high:    tuple
    bracket: tuple             # last (factor, factor) that holds the crossing
    steps:   int
    refusal: str | None = None     # "low" or "high", the end that holds no crossing
    reason:  str | None = None
    trail:   list = field(default_factory=list)

    def to_json(self) -> dict:
        return {"target": self.target, "factor": self.factor, "low": list(self.low),
                "high": list(self.high), "bracket": list(self.bracket), "steps": self.steps,
                "refusal": self.refusal, "reason": self.reason,
                "trail": [list(item) for item in self.trail]}


def _finite(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} is {value!r}, not a finite number")
    return float(value)


class Bisection:
    """Factor at which a falling value meets the target, one evaluation at a time.

    The two ends come first. The value at the low end must lie above the
    target and that at the high end at or below it, or the bracket holds no
    crossing and the search ends with both end values and no factor.
    """

    def __init__(self, target: float, low: float = FACTOR_LOW, high: float = FACTOR_HIGH,
                 tolerance: float = TOLERANCE, max_steps: int = MAX_STEPS):
        self.target = _finite(target, "target")
        if not low < high or tolerance <= 0.0:
            raise SizingError(f"bracket {low:g} to {high:g} with tolerance {tolerance:g} is empty")
        needed = steps_needed(low, high, tolerance)
        if needed > max_steps:
            raise SizingError(f"bracket {low:g} to {high:g} needs {needed} steps to {tolerance:g}, "
                              f"more than the bound of {max_steps}")
        self.ends = (float(low), float(high))
        self.tolerance = tolerance
        self.max_steps = max_steps
        self.low = self.high = None
        self.bracket = None
        self.steps = 0
        self.refusal = None
        self.reason = None
        self.trail = []

    def start(self, low_value: float, high_value: float) -> None:
        low, high = self.ends
        self.low = (low, _finite(low_value, f"value at factor {low:g}"))
        self.high = (high, _finite(high_value, f"value at factor {high:g}"))
        self.trail += [self.low, self.high]
        self.bracket = [self.low, self.high]
        if self.low[1] <= self.target:
            self.refusal = "low"
            self.reason = f"no crossing, already at or below the target at factor {low:g}"
        elif self.high[1] > self.target:
            self.refusal = "high"
            self.reason = (f"no crossing, still above the target at factor {high:g}, "
                           f"the largest tried")

    @property
    def finished(self) -> bool:
        if self.bracket is None:
            return False
        return self.reason is not None or \
            self.bracket[1][0] - self.bracket[0][0] <= 2.0 * self.tolerance

    def next(self) -> float | None:
        if self.bracket is None:
            raise SizingError("the bisection has not been given its two ends")
        if self.finished:
            return None
        if self.steps >= self.max_steps:
            raise SizingError(f"bisection did not close within {self.max_steps} steps")
        return 0.5 * (self.bracket[0][0] + self.bracket[1][0])

    def supply(self, value: float) -> None:
        factor = self.next()
        if factor is None:
            raise SizingError("the bisection has finished and takes no more values")
        point = (factor, _finite(value, f"value at factor {factor:g}"))
        self.trail.append(point)
        self.steps += 1
        if point[1] > self.target:
            self.bracket[0] = point
        else:
            self.bracket[1] = point

    def result(self) -> Crossing:
        if not self.finished:
            raise SizingError("the bisection has not finished")
        factor = None
        if self.reason is None:
            factor = 0.5 * (self.bracket[0][0] + self.bracket[1][0])
        return Crossing(self.target, factor, self.low, self.high,
                        (self.bracket[0][0], self.bracket[1][0]), self.steps, self.refusal,
                        self.reason, list(self.trail))


def bisect(evaluate, target: float, low: float = FACTOR_LOW, high: float = FACTOR_HIGH,
           tolerance: float = TOLERANCE, max_steps: int = MAX_STEPS) -> Crossing:
    """Factor within the tolerance at which evaluate(factor) falls to the target."""
    search = Bisection(target, low, high, tolerance, max_steps)
    search.start(evaluate(low), evaluate(high))
    while (factor := search.next()) is not None:
        search.supply(evaluate(factor))
    return search.result()


# -- Worst, limit and cost figures --------------------------------------------

def worst_delay(delays: dict, edge: str) -> tuple:
    """Largest delay over arcs and side states, as (label, ns)."""
    if not delays:
        raise SizingError(f"no {edge} arc was simulated")
    for label, value in delays.items():
        _finite(value, f"{edge} delay of {label}")
    label = max(delays, key=lambda key: delays[key])
    return label, delays[label]


def worst_rise(delays: dict) -> tuple:
    return worst_delay(delays, "rise")


@dataclass
class Check:
    fresh_ns: float
    sized_ns: float

    @property
    def limit_ns(self) -> float:
        return limit_ns(self.fresh_ns)

    @property
    def error(self) -> float:
        return (self.sized_ns - self.fresh_ns) / self.fresh_ns

    @property
    def passed(self) -> bool:
        return abs(self.sized_ns - self.fresh_ns) <= self.limit_ns


def ratio(sized: float, fresh: float) -> float | None:
    """Sized over fresh, or None where the fresh figure is not above zero."""
    return sized / fresh if fresh > 0.0 else None


def leakage_rows(fresh: list, sized: list) -> tuple:
    """Per input state and mean leakage, sized against fresh, in W."""
    fresh_by = {state["when"]: state["watts"] for state in fresh}
    sized_by = {state["when"]: state["watts"] for state in sized}
    if not fresh_by or sorted(fresh_by) != sorted(sized_by):
        raise SizingError(f"leakage states differ: fresh {sorted(fresh_by)}, "
                          f"sized {sorted(sized_by)}")
    rows = [{"when": when, "fresh_w": fresh_by[when], "sized_w": sized_by[when],
             "ratio": ratio(sized_by[when], fresh_by[when])} for when in fresh_by]
    fresh_mean = statistics.fmean(fresh_by.values())
    sized_mean = statistics.fmean(sized_by.values())
    return rows, {"fresh_w": fresh_mean, "sized_w": sized_mean,
                  "ratio": ratio(sized_mean, fresh_mean)}


def implied_area(area: float, site_area: float, nmos_width: float, pmos_width: float,
                 factor: float) -> float:
    """Cell area with its width in sites grown as its total transistor width, whole sites."""
    if area <= 0.0 or site_area <= 0.0 or nmos_width < 0.0 or pmos_width <= 0.0:
        raise SizingError(f"area {area:g}, site {site_area:g} or widths {nmos_width:g} and "
                          f"{pmos_width:g} cannot be scaled")
    sites = area / site_area
    grown = sites * (nmos_width + factor * pmos_width) / (nmos_width + pmos_width)
    return math.ceil(grown - 1e-9) * site_area


def site_area() -> float:
    """Area of the kit's core site, from the cell LEF, in um^2."""
    path = kit.kit_root() / "libs.ref" / kit.LIBRARY_PREFIX / "lef" / f"{kit.LIBRARY_PREFIX}.lef"
    if not path.is_file():
        raise SizingError(f"kit cell LEF {path} is missing")
    match = re.search(r"^SITE\s+CoreSite\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
                      path.read_text(), flags=re.MULTILINE | re.DOTALL)
    if match is None:
        raise SizingError(f"{path} gives no size of CoreSite")
    return float(match.group(1)) * float(match.group(2))


# -- Arcs and grid ------------------------------------------------------------

def side_label(pin: str, output: str, side: SideState) -> str:
    return f"{pin}->{output} {side.label()}"


def arc_label(pin: str, output: str, edge: str) -> str:
    return f"{pin}->{output} {edge}"


def cell_arcs(kit_cell) -> list:
    """Every (pin, output, output edge, side state) of the cell's timing arcs."""
    arcs = []
    for output in kit_cell.outputs:
        for pin in kit_cell.inputs:
            if not any(group.related_pin == pin and group.output == output
                       for group in kit_cell.timing):
                continue
            for edge, sides in pin_runs(kit_cell, pin, output).items():
                arcs += [(pin, output, edge, side) for side in sides]
    if not any(edge == "rise" for _, _, edge, _ in arcs):
        raise SizingError(f"{kit_cell.name} has no arc with an output rise")
    return arcs


def kit_grid(kit_cell) -> tuple:
    """Slews and loads of the kit's rise delay tables, which every rise arc must share."""
    axes = set()
    for group in kit_cell.timing:
        table = group.tables.get("cell_rise")
        if table is None:
            continue
        axes.add((tuple(table["index_1"]), tuple(table["index_2"] or ())))
    if len(axes) != 1:
        raise SizingError(f"{kit_cell.name} rise tables have {len(axes)} different grids, not one")
    slews, loads = (list(axis) for axis in axes.pop())
    if len(slews) < 3 or len(loads) < 3:
        raise SizingError(f"{kit_cell.name} rise grid {len(slews)}x{len(loads)} has no centre")
    return slews, loads


def grid_points(slews: list, loads: list) -> dict:
    def pick(axis, index):
        return axis[(len(axis) - 1) // 2] if index == "middle" else axis[index]
    return {name: (pick(slews, slew), pick(loads, load))
            for name, (slew, load) in POINTS.items()}


# -- Testbenches --------------------------------------------------------------

@dataclass
class AlterTask:
    """Rise delay of the fresh kit netlist with each PMOS set by alter."""
    name:       str
    cell:       str
    ports:      list
    corner:     kit.Corner
    thresholds: dict
    pin:        str
    output:     str
    side:       SideState
    point:      tuple
    values:     dict          # device -> {parameter: value}
    models:     dict          # device -> kit model name

    def probe(self, device: str, parameter: str) -> str:
        return f"{parameter}_{device.lower()}"

    def instance(self, device: str, parameter: str) -> str:
        return f"@n.xdut.{device.lower()}.n{self.models[device]}[{parameter}]"

    def deck(self) -> str:
        alters, probes = [], []
        for device in sorted(self.values):
            for parameter, value in self.values[device].items():
                alters.append(f"alter {self.instance(device, parameter)} = {value:.9g}")
                probes.append(f"let {self.probe(device, parameter)} = "
                              f"{self.instance(device, parameter)}")
                probes.append(f"print {self.probe(device, parameter)}")
        slew, load = self.point
        values = deck_values(self.corner, self.thresholds, self.cell, self.ports,
                             str(kit.spice_path()), self.pin, self.output, self.side, self.point,
                             f"{self.cell} {self.pin} to {self.output} rise")
        values.update(point_values(self.corner.vdd, self.thresholds, slew, load, self.pin,
                                   self.output, self.side.in_edge, "rise"))
        return spice.render("sizing_check.sp", alters="\n".join(alters),
                            probes="\n".join(probes), **values)

    def run(self, folder: Path) -> dict:
        names = ["delay"] + [self.probe(device, parameter) for device in sorted(self.values)
                             for parameter in self.values[device]]
        results = spice.run_deck(folder, self.name, self.deck(), names)
        return {"delay": results["delay"] * 1e9,
                "printed": {device: {parameter: results[self.probe(device, parameter)]
                                     for parameter in self.values[device]}
                            for device in self.values}}


def parameter_mismatches(label: str, values: dict, printed: dict) -> list:
    """Every instance value that the alter run printed away from the one it set."""
    mismatches = []
    for device, parameters in sorted(values.items()):
        for parameter, value in parameters.items():
            seen = printed[device][parameter]
            if parameter == "delvto":
                off = abs(seen - value) > DELVTO_TOLERANCE_V
            else:
                off = abs(seen - value) > PARAMETER_SHARE * abs(value)
            if off:
                mismatches.append(f"{label} {device} {parameter}: printed {seen:.9g}, "
                                  f"set {value:.9g}")
    return mismatches


@dataclass
class LeakageTask:
    name:    str
    cell:    str
    corner:  kit.Corner
    netlist: str

    def run(self, folder: Path) -> list:
        return power.leakage_states(self.cell, self.corner, folder, self.netlist, self.name)


# -- Sizing run ---------------------------------------------------------------

def transients(task) -> int:
    # Operating points count as no transient, as in the build's stages
    if isinstance(task, Task):
        return len(task.points)
    return 1 if isinstance(task, AlterTask) else 0


def factor_tag(factor: float) -> str:
    return f"f{factor:.8f}".rstrip("0").replace(".", "p")


class Sizing:
    """Every ngspice run of one cell, corner and profile."""

    def __init__(self, cell: str, corner_name: str, profile_path, folder: Path, jobs: int,
                 command: str):
        if jobs < 1:
            raise SizingError(f"jobs {jobs} must be at least 1")
        self.began = time.monotonic()
        self.cell = cell
        self.corner = kit.corner(corner_name)
        self.profile = load_profile(profile_path)
        self.profile_path = str(profile_path)
        self.kit_cell = kit.kit_cell(corner_name, cell)
        self.subcircuit = netlist.kit_subcircuit(cell)
        pins = self.kit_cell.inputs + self.kit_cell.outputs
        if stress.supply_ports(self.subcircuit, pins) != ("VDD", "VSS"):
            raise SizingError(f"{cell} supplies are not VDD and VSS")
        self.limits = thresholds(corner_name)
        self.jobs = jobs
        self.command = command
        self.folder = Path(folder)
        self.runs_folder = self.folder / "runs" / f"{corner_name}_{self.profile.name}_{cell}"
        self.netlists = self.runs_folder / "netlists"
        self.arcs = cell_arcs(self.kit_cell)
        self.rise = [(pin, output, side) for pin, output, edge, side in self.arcs
                     if edge == "rise"]
        self.slews, self.loads = kit_grid(self.kit_cell)
        self.grid = [(slew, load) for slew in self.slews for load in self.loads]
        self.points = grid_points(self.slews, self.loads)
        self.runs = 0
        self.transients = 0
        self.stages = []
        self.pool = None

    # -- Netlists and tasks ---------------------------------------------------

    def netlist_file(self, tag: str, text: str, note: str) -> str:
        path = netlist.write_netlist(self.netlists / f"{self.cell}_{tag}.sp", text, note)
        return str(path.resolve())

    def sized_file(self, factor: float) -> str:
        return self.netlist_file(factor_tag(factor), sized_copy(self.cell, factor, self.shifts),
                                 f"{self.cell} PMOS widths times {factor:.8g}, aged under "
                                 f"profile {self.profile.name}, written by hence-aged")

    def task(self, tag: str, path: str, pin: str, output: str, edge: str, side: SideState,
             points: list) -> Task:
        name = f"{self.cell}_{tag}_{pin}_{output}_{edge}_{side.label()}"
        return Task(name=name, cell=self.cell, ports=self.subcircuit.ports, netlist=path,
                    corner=self.corner, pin=pin, output=output, side=side, out_edge=edge,
                    points=points, thresholds=self.limits)

    def execute(self, stage: str, tasks: list) -> dict:
        """Results by task name; one failed run fails the sizing."""
        results, errors = {}, []
        start = time.monotonic()
        count = sum(transients(task) for task in tasks)
        try:
            for task, result, error in self.pool.run(tasks):
                if error is not None:
                    errors.append(error)
                else:
                    results[task.name] = result
        except RUN_ERRORS as error:
            raise SizingError(f"{stage}: {type(error).__name__}: {error}") from error
        self.runs += len(tasks)
        self.transients += count
        self.stages.append({"name": stage, "runs": len(tasks), "transients": count,
                            "seconds": time.monotonic() - start})
        if errors:
            raise SizingError(f"{len(errors)} of {len(tasks)} runs failed, first: {errors[0]}")
        return results

    def worst_at(self, results: dict, tasks: dict, point: tuple) -> tuple:
        return worst_rise({label: results[task.name][point]["delay"]
                           for label, task in tasks.items()})

    # -- Stages ---------------------------------------------------------------

    def stress(self) -> None:
        # One operating point run gives the duty cycles and the fresh leakage
        start, cpu = time.monotonic(), child_seconds()
        runs = stress.vector_runs(self.cell, self.corner, self.runs_folder / "stress")
        self.runs += 1
        self.cpu = child_seconds() - cpu
        self.stages.append({"name": "stress", "runs": 1, "transients": 0,
                            "seconds": time.monotonic() - start})
        self.fresh_leakage = power.leakage_of(self.cell, self.corner.vdd, runs)
        rows = stress.profile_duty_cycles(self.cell, self.corner.vdd, self.profile,
                                          [(vector, volts) for vector, volts, _ in runs])
        self.shifts = {row.device: (row.alpha, row.shift_v) for row in rows}

    def ends(self) -> tuple:
        fresh = self.netlist_file("fresh", netlist.fresh_copy(self.cell),
                                  f"{self.cell} fresh, unchanged kit subcircuit, "
                                  f"written by hence-aged")
        self.fresh_file = fresh
        five = list(self.points.values())
        grid_tasks = {side_label(pin, output, side): self.task("fresh_grid", fresh, pin, output,
                                                                "rise", side, self.grid)
                      for pin, output, side in self.rise}
        end_tasks = {end: {side_label(pin, output, side):
                           self.task(f"end_{factor_tag(end)}", self.sized_file(end), pin, output,
                                     "rise", side, five)
                           for pin, output, side in self.rise}
                     for end in (FACTOR_LOW, FACTOR_HIGH)}
        results = self.execute("fresh grid and bracket ends", list(grid_tasks.values())
                               + [task for tasks in end_tasks.values() for task in tasks.values()])
        return grid_tasks, end_tasks, results

    def bisect_points(self, searches: dict) -> None:
        """Step every point's bisection together, one round of runs a step."""
        step = 0
        while True:
            wanted = {name: search.next() for name, search in searches.items()
                      if not search.finished}
            if not wanted:
                return
            tasks = {}
            for name, factor in wanted.items():
                path = self.sized_file(factor)
                tasks[name] = {side_label(pin, output, side):
                               self.task(f"{name}_s{step}", path, pin, output, "rise", side,
                                         [self.points[name]])
                               for pin, output, side in self.rise}
            results = self.execute(f"bisection step {step + 1}",
                                   [task for group in tasks.values() for task in group.values()])
            for name in wanted:
                _, value = self.worst_at(results, tasks[name], self.points[name])
                searches[name].supply(value)
            step += 1

    def final(self, factor: float) -> tuple:
        sized = self.sized_file(factor)
        centre = self.points["centre"]
        light = (centre[0], self.loads[0])
        grid_tasks = {side_label(pin, output, side): self.task("sized_grid", sized, pin, output,
                                                                "rise", side, self.grid)
                      for pin, output, side in self.rise}

        # Rise arcs take their cost figures from the grids, which hold both points
        cost_tasks = [(state, self.task(f"cost_{state}", path, pin, output, edge, side,
                                        [centre, light]))
                      for state, path in (("fresh", self.fresh_file), ("sized", sized))
                      for pin, output, edge, side in self.arcs if edge == "fall"]
        values = pmos_values(self.cell, factor, self.shifts)
        models = {device.name: device.model for device in self.subcircuit.pmos}
        check_tasks = {side_label(pin, output, side):
                       AlterTask(f"{self.cell}_check_{pin}_{output}_{side.label()}", self.cell,
                                 self.subcircuit.ports, self.corner, self.limits, pin, output,
                                 side, centre, values, models)
                       for pin, output, side in self.rise}
        leakage = LeakageTask(f"{self.cell}_leakage_sized", self.cell, self.corner, sized)
        results = self.execute("sized grid, cost and check", list(grid_tasks.values())
                               + [task for _, task in cost_tasks] + list(check_tasks.values())
                               + [leakage])
        return grid_tasks, cost_tasks, check_tasks, values, results[leakage.name], results

    # -- Summary --------------------------------------------------------------

    def grid_table(self, results: dict, tasks: dict) -> list:
        return [[self.worst_at(results, tasks, (slew, load))[1] for load in self.loads]
                for slew in self.slews]

    def cost(self, runs: list, leakage: list, factor: float) -> dict:
        """Cost figures from (state, task, measures) of every arc and side state."""
        centre = self.points["centre"]
        light = (centre[0], self.loads[0])
        energy, capacitance, fall = {}, {}, {}
        for state, task, measures in runs:
            pin, output, edge, side = task.pin, task.output, task.out_edge, task.side
            energy.setdefault((pin, output, edge), {}).setdefault(state, []).append(
                measures[centre]["energy"])
            sign = -1.0 if side.in_edge == "rise" else 1.0
            capacitance.setdefault(pin, {}).setdefault(state, {}).setdefault(
                side.in_edge, []).append(sign * measures[light]["charge"] / self.corner.vdd * 1e12)
            if edge == "fall":
                fall.setdefault((pin, output), {}).setdefault(state, {})[
                    side_label(pin, output, side)] = measures[centre]["delay"]

        energy_rows = []
        for (pin, output, edge), states in energy.items():
            fresh, sized = statistics.fmean(states["fresh"]), statistics.fmean(states["sized"])
            energy_rows.append({"arc": arc_label(pin, output, edge), "fresh_pj": fresh,
                                "sized_pj": sized, "ratio": ratio(sized, fresh)})
        capacitance_rows = []
        for pin, states in capacitance.items():
            if any(sorted(edges) != ["fall", "rise"] for edges in states.values()):
                raise SizingError(f"{self.cell} pin {pin} lacks an input rise or fall sample")
            fresh, sized = (statistics.fmean(statistics.fmean(samples)
                                             for samples in states[state].values())
                            for state in ("fresh", "sized"))
            capacitance_rows.append({"pin": pin, "fresh_pf": fresh, "sized_pf": sized,
                                     "ratio": ratio(sized, fresh)})
        fall_rows = []
        for (pin, output), states in fall.items():
            _, fresh = worst_delay(states["fresh"], "fall")
            _, sized = worst_delay(states["sized"], "fall")
            fall_rows.append({"arc": arc_label(pin, output, "fall"), "fresh_ns": fresh,
                              "sized_ns": sized, "ratio": ratio(sized, fresh)})
        leakage_states, leakage_mean = leakage_rows(self.fresh_leakage, leakage)

        nmos = sum(device_parameters(device.line)["w"] for device in self.subcircuit.devices
                   if device.is_nmos) * 1e6
        pmos = sum(device_parameters(device.line)["w"] for device in self.subcircuit.pmos) * 1e6
        area = float(self.kit_cell.group.get("area"))
        sized_area = implied_area(area, site_area(), nmos, pmos, factor)
        return {"point": list(centre), "capacitance_point": list(light),
                "leakage": leakage_states, "leakage_mean": leakage_mean,
                "energy": energy_rows, "capacitance": capacitance_rows, "fall": fall_rows,
                "area": {"fresh_um2": area, "sized_um2": sized_area,
                         "ratio": sized_area / area, "nmos_width_um": nmos,
                         "pmos_width_um": pmos}}

    def run(self) -> dict:
        self.stress()
        self.pool = Pool(self.jobs, self.runs_folder)
        try:
            fresh_tasks, end_tasks, end_results = self.ends()
            fresh_grid = self.grid_table(end_results, fresh_tasks)
            searches, points = {}, {}
            for name, point in self.points.items():
                label, target = self.worst_at(end_results, fresh_tasks, point)
                searches[name] = Bisection(target)
                low_label, low = self.worst_at(end_results, end_tasks[FACTOR_LOW], point)
                _, high = self.worst_at(end_results, end_tasks[FACTOR_HIGH], point)
                searches[name].start(low, high)
                points[name] = {"slew_ns": point[0], "load_pf": point[1], "fresh_ns": target,
                                "fresh_arc": label, "aged_ns": low, "aged_arc": low_label}
            self.bisect_points(searches)
            for name, search in searches.items():
                points[name]["crossing"] = search.result().to_json()

            factor = points["centre"]["crossing"]["factor"]
            sized = cost = None
            check = {"factor": factor, "passed": False, "reason": None}
            if factor is None:
                check["reason"] = (f"no factor at the centre, so the check did not run: "
                                   f"{points['centre']['crossing']['reason']}")
            else:
                grid_tasks, cost_tasks, check_tasks, values, leakage, results = self.final(factor)
                sized_grid = self.grid_table(results, grid_tasks)
                sized = {"factor": factor, "fresh_ns": fresh_grid, "sized_ns": sized_grid,
                         "ratio": [[s / f for s, f in zip(sized_row, fresh_row)]
                                   for sized_row, fresh_row in zip(sized_grid, fresh_grid)]}
                for name, point in self.points.items():
                    points[name]["sized_ns"] = self.worst_at(results, grid_tasks, point)[1]
                runs = [("fresh", task, end_results[task.name]) for task in fresh_tasks.values()]
                runs += [("sized", task, results[task.name]) for task in grid_tasks.values()]
                runs += [(state, task, results[task.name]) for state, task in cost_tasks]
                cost = self.cost(runs, leakage, factor)
                check = self.check(factor, check_tasks, values, results,
                                   points["centre"]["fresh_ns"], points["centre"]["sized_ns"])
        finally:
            self.pool.close()

        return {
            "cell":         self.cell,
            "corner":       self.corner.name,
            "profile":      self.profile.name,
            "profile_path": self.profile_path,
            "command":      self.command,
            "bracket":      [FACTOR_LOW, FACTOR_HIGH],
            "tolerance":    TOLERANCE,
            "shifts":       {device: {"alpha": alpha, "shift_v": shift}
                             for device, (alpha, shift) in sorted(self.shifts.items())},
            "grid":         {"slews": self.slews, "loads": self.loads},
            "points":       points,
            "factor":       factor,
            "sized":        sized,
            "cost":         cost,
            "check":        check,
            "passed":       bool(check["passed"]),
            "runs":         self.runs,
            "transients":   self.transients,
            "stages":       self.stages,
            "seconds":      time.monotonic() - self.began,
            "cpu_seconds":  self.cpu + self.pool.child_seconds,
        }

    def check(self, factor: float, tasks: dict, values: dict, results: dict, fresh_ns: float,
              netlist_ns: float) -> dict:
        mismatches = []
        delays = {}
        for label, task in tasks.items():
            delays[label] = results[task.name]["delay"]
            mismatches += parameter_mismatches(label, values, results[task.name]["printed"])
        label, sized = worst_rise(delays)
        comparison = Check(fresh_ns, sized)
        reasons = []
        if not comparison.passed:
            reasons.append("delay outside the limit")
        if mismatches:
            reasons.append(f"{len(mismatches)} instance values not as set")
        return {"factor": factor, "point": list(self.points["centre"]), "fresh_ns": fresh_ns,
                "sized_ns": sized, "arc": label, "netlist_ns": netlist_ns,
                "limit_ns": comparison.limit_ns, "error": comparison.error,
                "mismatches": mismatches, "passed": not reasons,
                "reason": ", ".join(reasons) or None}


# -- Entry points -------------------------------------------------------------

def size_command(cell: str, corner: str, profile_path, out) -> str:
    words = ["hence-aged", "size", "--cell", cell, "--corner", corner, "--profile",
             str(profile_path), "--out", str(out)]
    return " ".join(shlex.quote(word) for word in words)


def summary_path(folder, corner: str, profile: str, cell: str) -> Path:
    return Path(folder) / "report" / f"sizing_{corner}_{profile}_{cell}.json"


def size_cell(cell: str, corner: str, profile_path, folder, jobs: int,
              command: str | None = None) -> dict:
    """Size one cell, write its summary beside the runs and return it.

    A run that fails leaves a summary that states its failure in place of the
    figures of an earlier run.
    """
    command = command or size_command(cell, corner, profile_path, folder)
    sizing = Sizing(cell, corner, profile_path, Path(folder), jobs, command)
    path = summary_path(folder, corner, sizing.profile.name, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    try:
        summary = sizing.run()
    except (SizingError, *RUN_ERRORS) as error:
        text = str(error) if isinstance(error, SizingError) else f"{type(error).__name__}: {error}"
        path.write_text(json.dumps({"cell": cell, "corner": corner, "profile": sizing.profile.name,
                                    "profile_path": str(profile_path), "command": command,
                                    "failed": text, "passed": False}, indent=1) + "\n")
        raise SizingError(f"{cell} under {sizing.profile.name}: {text}") from error
    path.write_text(json.dumps(summary, indent=1) + "\n")
    summary["path"] = str(path)
    return summary


def _at(point) -> str:
    return f"slew {point[0]:g} ns, load {point[1]:g} pF"


def _times(value) -> str:
    return "no ratio" if value is None else f"x{value:.4f}"


def _span(values, mark: str = "x") -> str:
    values = list(values)
    given = [value for value in values if value is not None]
    if not given:
        return "no ratio"
    text = f"{mark}{min(given):.4f} to {mark}{max(given):.4f}"
    missing = len(values) - len(given)
    return text + (f", {missing} without ratio" if missing else "")


def crossing_text(point: dict) -> str:
    crossing = point["crossing"]
    low, high = crossing["low"], crossing["high"]
    if crossing["factor"] is None:
        return (f"{crossing['reason']}: factor {low[0]:g} gives {low[1]:.4f} ns, factor "
                f"{high[0]:g} gives {high[1]:.4f} ns, fresh {point['fresh_ns']:.4f} ns")
    return (f"factor {crossing['factor']:.3f} after {crossing['steps']} steps, fresh "
            f"{point['fresh_ns']:.4f} ns, aged {point['aged_ns']:.4f} ns")


def summary_lines(summary: dict) -> list:
    lines = [f"SIZE {summary['cell']} {summary['corner']} {summary['profile']}"]
    for name, point in summary["points"].items():
        lines.append(f"{name} ({_at((point['slew_ns'], point['load_pf']))}): "
                     f"{crossing_text(point)}")
    cost = summary["cost"]
    if cost is not None:
        lines.append(f"cost at factor {summary['factor']:.3f}: leakage mean "
                     f"{_times(cost['leakage_mean']['ratio'])}, states "
                     f"{_span(row['ratio'] for row in cost['leakage'])}, internal energy "
                     f"{_span(row['ratio'] for row in cost['energy'])}, input capacitance "
                     f"{_span(row['ratio'] for row in cost['capacitance'])}, fall delay "
                     f"{_span(row['ratio'] for row in cost['fall'])}, area "
                     f"{cost['area']['fresh_um2']:.4f} to {cost['area']['sized_um2']:.4f} um2")
        ratios = [value for row in summary["sized"]["ratio"] for value in row]
        lines.append(f"sized aged over fresh rise delay over the grid: x{min(ratios):.4f} to "
                     f"x{max(ratios):.4f}")
    check = summary["check"]
    if check["factor"] is None:
        lines.append(f"CHECK FAIL {check['reason']}")
    else:
        lines.extend(check["mismatches"])
        lines.append(f"CHECK {'PASS' if check['passed'] else 'FAIL'} factor {check['factor']:.3f} "
                     f"by alter and delvto: {check['sized_ns']:.4f} ns against fresh "
                     f"{check['fresh_ns']:.4f} ns ({100 * check['error']:+.2f}%, limit "
                     f"{1e3 * check['limit_ns']:.1f} ps), sized netlist "
                     f"{check['netlist_ns']:.4f} ns, {len(check['mismatches'])} parameter "
                     f"mismatches")
    lines.append(f"{summary['runs']} ngspice runs, {summary['transients']} points, "
                 f"{summary['seconds']:.1f} s")
    return lines


# -- Report -------------------------------------------------------------------

def _verdict(value, what: str) -> bool:
    if not isinstance(value, bool):
        raise SizingError(f"{what} is {value!r}, not true or false")
    return value


def recomputed_check(check: dict, where: str) -> dict:
    """Error, limit and verdict of a stored check, from its delays and mismatches."""
    if not isinstance(check, dict):
        raise SizingError(f"{where} check is not a table")
    missing = [key for key in ("factor", "passed") if key not in check]
    if check.get("factor") is not None:
        missing += [key for key in ("fresh_ns", "sized_ns", "error", "limit_ns", "mismatches")
                    if key not in check]
    if missing:
        raise SizingError(f"{where} check lacks {', '.join(missing)}")
    if check["factor"] is None:
        return {"passed": False}

    fresh = _finite(check["fresh_ns"], f"{where} check fresh_ns")
    sized = _finite(check["sized_ns"], f"{where} check sized_ns")
    if fresh <= 0.0:
        raise SizingError(f"{where} check fresh_ns {fresh:g} is not above zero")
    if not isinstance(check["mismatches"], list):
        raise SizingError(f"{where} check mismatches is {check['mismatches']!r}, not a list")
    comparison = Check(fresh, sized)
    return {"error": comparison.error, "limit_ns": comparison.limit_ns,
            "passed": comparison.passed and not check["mismatches"]}


def verify_verdicts(data: dict, where: str) -> None:
    """Refuse a summary whose stored error, limit or verdicts differ from its own figures."""
    recomputed = False
    if not data.get("failed"):
        check = data["check"]
        found = recomputed_check(check, where)
        for key in ("error", "limit_ns"):
            if key not in found:
                continue
            stored = _finite(check[key], f"{where} check {key}")
            if not math.isclose(stored, found[key], rel_tol=VERDICT_SHARE):
                raise SizingError(f"{where} check stored {key} {stored:.6g}, "
                                  f"recomputed {found[key]:.6g}")
        stored = _verdict(check["passed"], f"{where} check passed")
        if stored != found["passed"]:
            raise SizingError(f"{where} check stored passed {stored}, "
                              f"recomputed {found['passed']}")
        recomputed = found["passed"]
    stored = _verdict(data["passed"], f"{where} passed")
    if stored != recomputed:
        raise SizingError(f"{where} stored passed {stored}, recomputed {recomputed}")


def read_summaries(folder) -> list:
    paths = sorted((Path(folder) / "report").glob("sizing_*.json"))
    if not paths:
        raise SizingError(f"{Path(folder) / 'report'} holds no sizing summary; run hence-aged "
                          f"size first")
    summaries = []
    for path in paths:
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SizingError(f"sizing summary {path} cannot be read: {error}") from None
        if not isinstance(data, dict):
            raise SizingError(f"sizing summary {path} is not a table")
        keys = FAILURE_KEYS if data.get("failed") else SUMMARY_KEYS
        missing = [key for key in keys if key not in data]
        if missing:
            raise SizingError(f"sizing summary {path} lacks {', '.join(missing)}")
        if not data.get("failed") and sorted(data["points"]) != sorted(POINTS):
            raise SizingError(f"sizing summary {path} has points {sorted(data['points'])}")
        verify_verdicts(data, f"sizing summary {path}")
        data["path"] = str(path)
        summaries.append(data)
    return summaries


def _order(summary: dict) -> tuple:
    cells = kit.MISSION_CELLS + kit.MAPPING_CELLS
    rank = cells.index(summary["cell"]) if summary["cell"] in cells else len(cells)
    return (summary["corner"], summary["profile"], rank, summary["cell"])


def _factor(point: dict) -> str:
    crossing = point["crossing"]
    if crossing["factor"] is not None:
        return f"{crossing['factor']:.3f}"
    low, high = crossing["low"], crossing["high"]
    kind = f"faster at {low[0]:g}" if crossing["refusal"] == "low" else f"slower at {high[0]:g}"
    return f"none, {kind} ({1e3 * low[1]:.1f} and {1e3 * high[1]:.1f} ps)"


def _ps(value) -> str:
    return "-" if value is None else f"{1e3 * value:.1f}"


def _ratio(value) -> str:
    return "no ratio" if value is None else f"{value:.4f}"


def _title(summary: dict) -> str:
    return f"{summary['cell']} under {summary['profile']}"


def method_section() -> list:
    tolerance, low, high = TOLERANCE, FACTOR_LOW, FACTOR_HIGH
    return [
        "## 1 Sized cell", "",
        "The sized cell is a copy of the kit subcircuit in which every PMOS width and drain "
        "and source area is multiplied by one factor. The copy is then aged like the aged "
        "libraries' netlists, with a series gate source on each stressed PMOS carrying its "
        "threshold shift. The shifts come from one run of the stress stage on the fresh cell, "
        "since the duty cycles do not depend on width.", "",
        "The drain and source perimeters follow the junction rule of the kit's netlists and "
        "MOS subcircuits at the wider finger. Each diffusion region is one finger wide, "
        "0.34 um long at the ends of the finger row and 0.38 um long between two fingers, and "
        "its perimeter is twice its width plus twice its length. A perimeter therefore grows "
        "by twice the added finger width for each of its regions and is not multiplied by the "
        "factor. A PMOS whose kit figures do not follow the rule is refused.", "",
        f"The factor is found by bisection between {low:g} and {high:g}, to {tolerance:g}, "
        f"where the cell's worst aged rise delay equals its worst fresh rise delay at factor 1. "
        f"The worst is taken over every rise arc and every side state that sensitises it. The "
        f"factor is solved at the centre of the kit's grid, the fourth slew and the fourth load "
        f"of seven, and, as information, at the grid's four corners. A point whose bracket holds "
        f"no crossing is given both end values and no factor.", "",
    ]


def factor_section(summaries: list) -> list:
    lines = ["## 2 Width factors", "",
             "The factor solved at each point is given below for each run. The centre factor "
             "is the one that the cost, the grid and the check use.", ""]
    rows = [[summary["corner"], summary["profile"], summary["cell"],
             *[_factor(summary["points"][name]) for name in POINTS],
             summary["points"]["centre"]["crossing"]["steps"]] for summary in summaries]
    lines += markdown_table(["Corner", "Profile", "Cell", "Centre", "Least slew, least load",
                             "Least slew, greatest load", "Greatest slew, least load",
                             "Greatest slew, greatest load", "Centre steps"], rows, right={8})
    return lines + [""]


def delay_section(summaries: list) -> list:
    lines = ["## 3 Rise delays", "",
             "The worst rise delay at each point is given below fresh, aged at factor 1 and "
             "sized with the centre factor, each from the run of its cell and profile.", ""]
    rows = []
    for summary in summaries:
        for name in POINTS:
            point = summary["points"][name]
            sized = point.get("sized_ns")
            rows.append([summary["profile"], summary["cell"], POINT_NAMES[name],
                         f"{point['slew_ns']:g}", f"{1e3 * point['load_pf']:g}",
                         _ps(point["fresh_ns"]), _ps(point["aged_ns"]), _ps(sized),
                         _ratio(None if sized is None else sized / point["fresh_ns"])])
    lines += markdown_table(["Profile", "Cell", "Point", "Slew, ns", "Load, fF", "Fresh, ps",
                             "Aged, ps", "Sized, ps", "Sized over fresh"], rows,
                            right={3, 4, 5, 6, 7, 8})
    return lines + [""]


def cost_section(summaries: list) -> list:
    lines = ["## 4 Cost of the sized cell", "",
             "The sized aged cell against the fresh cell is given below as ratios. Leakage is "
             "taken at every input state, internal energy and fall delay at the centre point "
             "for every arc, and input capacitance as charge over swing at the centre slew and "
             "the least load. The area is the kit cell's width in sites grown as its total "
             "transistor width, rounded up to a whole site, if the cell were redrawn. Each "
             "shift raises its PMOS's threshold and lowers its leakage, so the leakage ratio "
             "holds the ageing as well as the wider devices. An arc whose fresh internal "
             "energy is not above zero has no ratio.", ""]
    rows = []
    for summary in summaries:
        cost = summary["cost"]
        if cost is None:
            rows.append([summary["profile"], summary["cell"], "none", *["-"] * 7])
            continue
        rows.append([summary["profile"], summary["cell"], f"{summary['factor']:.3f}",
                     _ratio(cost["leakage_mean"]["ratio"]),
                     _span((row["ratio"] for row in cost["leakage"]), ""),
                     _span((row["ratio"] for row in cost["energy"]), ""),
                     _span((row["ratio"] for row in cost["capacitance"]), ""),
                     _span((row["ratio"] for row in cost["fall"]), ""),
                     f"{cost['area']['fresh_um2']:.4f} to {cost['area']['sized_um2']:.4f}",
                     _ratio(cost["area"]["ratio"])])
    lines += markdown_table(["Profile", "Cell", "Factor", "Mean leakage", "Leakage by state",
                             "Internal energy", "Input capacitance", "Fall delay",
                             "Area, um2", "Area ratio"], rows, right={2, 3, 9})
    return lines + [""]


def check_section(summaries: list) -> list:
    lines = ["## 5 Check by alter", "",
             f"The centre factor is simulated a second way. The fresh kit netlist is run with "
             f"each PMOS's width and junction areas set by alter to the factor times their "
             f"values, its perimeters to the kit's rule at the wider finger with the region "
             f"count taken from its own area and perimeter, and its shift set as the model's "
             f"delvto. Its worst rise delay must meet "
             f"the fresh rise delay within {100 * LIMIT_SHARE:g}% or {1e3 * LIMIT_NS:g} ps, "
             f"and every instance value that the run prints must be the one set. The sized "
             f"netlist's own delay stands beside it.", ""]
    rows = []
    for summary in summaries:
        check = summary["check"]
        if check["factor"] is None:
            rows.append([summary["profile"], summary["cell"], "none", "-", "-", "-", "-", "-",
                         "not run", check["reason"]])
            continue
        rows.append([summary["profile"], summary["cell"], f"{check['factor']:.3f}",
                     _ps(check["fresh_ns"]), _ps(check["sized_ns"]), _ps(check["netlist_ns"]),
                     f"{100 * check['error']:+.2f}", f"{1e3 * check['limit_ns']:.1f}",
                     "met" if check["passed"] else "missed",
                     f"{len(check['mismatches'])} mismatches"])
    lines += markdown_table(["Profile", "Cell", "Factor", "Fresh, ps", "By alter, ps",
                             "Sized netlist, ps", "Error, %", "Limit, ps", "Check", "Values"],
                            rows, right={3, 4, 5, 6, 7})
    return lines + [""]


def grid_section(summaries: list) -> list:
    lines = ["## 6 One factor over the grid", "",
             "One factor does not compensate the whole grid. The least and greatest ratio of "
             "sized aged to fresh worst rise delay over the kit's grid, with the centre factor, "
             "are given below, as information. Section 8 gives every grid point.", ""]
    rows = []
    for summary in summaries:
        if summary["sized"] is None:
            rows.append([summary["profile"], summary["cell"], "none", "-", "-", "-", "-"])
            continue
        ratios = summary["sized"]["ratio"]
        slews, loads = summary["grid"]["slews"], summary["grid"]["loads"]
        cells = [(value, slews[i], loads[j]) for i, row in enumerate(ratios)
                 for j, value in enumerate(row)]
        least, greatest = min(cells), max(cells)
        rows.append([summary["profile"], summary["cell"], f"{summary['factor']:.3f}",
                     f"{least[0]:.4f}", f"{least[1]:g} ns, {1e3 * least[2]:g} fF",
                     f"{greatest[0]:.4f}", f"{greatest[1]:g} ns, {1e3 * greatest[2]:g} fF"])
    lines += markdown_table(["Profile", "Cell", "Factor", "Least ratio", "At", "Greatest ratio",
                             "At"], rows, right={3, 5})
    return lines + [""]


def thesis_section() -> list:
    return [
        "## 7 Field sizing in the literature", "",
        "Countering Aging Effects through Field Gate Sizing, Section 5.3, compares critical "
        "paths whose PMOS are widened late in life through antifuses with standard paths of "
        "similar lifetime delay, which are sized for the end of life from the start. Over the "
        "lifetime, the field-sized paths used less power. For the ISCAS c2670 the thesis states "
        "\"In the c2670 we were able to get a 13% improvement in (worst case) power without "
        "diminishing performance over the lifetime of the circuit.\" For the ISCAS c432, with "
        "only the gates of fewer than four PMOS modified, it states \"Our proposed sum 3.0 "
        "circuit (s2d1) showed an 8.89% decrease in worst case power consumption over similarly "
        "performing standard circuits.\"", "",
        "That result comes from a different process and method. The thesis simulates whole "
        "paths in HSPICE on a predictive process model, ages every device by one fixed 33% "
        "threshold increase (Section 4.2) and switches in a second PMOS by antifuse. This "
        "report sizes one SG13G2 cell at a time on the kit netlists with each PMOS's own shift "
        "from the mission profile, and its cost figures are those of a cell sized for the end "
        "of life from the start. No field-sized cell is simulated here.", "",
    ]


def detail_section(summaries: list) -> list:
    lines = ["## 8 Run detail", "",
             "Each run's cost items and its grid of sized aged over fresh rise delay are given "
             "below.", ""]
    for number, summary in enumerate(summaries, 1):
        lines += [f"### 8.{number} {summary['cell']} at {summary['corner']} under "
                  f"{summary['profile']}", "",
                  f"The figures below come from `{summary['command']}`, read from "
                  f"`{summary['path']}`. The shifts are "
                  + ", ".join(f"{device} {1e3 * shift['shift_v']:.1f} mV"
                              for device, shift in summary["shifts"].items()) + ".", ""]
        cost = summary["cost"]
        if cost is None:
            lines += [f"No factor was found at the centre, "
                      f"{summary['points']['centre']['crossing']['reason']}.", ""]
            continue
        lines += [f"Each cost item of the cell sized by {summary['factor']:.3f} is given below "
                  f"against the fresh cell.", ""]
        rows = [["leakage", row["when"], f"{1e9 * row['fresh_w']:.4f} nW",
                 f"{1e9 * row['sized_w']:.4f} nW", _ratio(row["ratio"])]
                for row in cost["leakage"]]
        mean = cost["leakage_mean"]
        rows.append(["leakage", "mean", f"{1e9 * mean['fresh_w']:.4f} nW",
                     f"{1e9 * mean['sized_w']:.4f} nW", _ratio(mean["ratio"])])
        rows += [["internal energy", row["arc"], f"{1e3 * row['fresh_pj']:.4f} fJ",
                  f"{1e3 * row['sized_pj']:.4f} fJ", _ratio(row["ratio"])]
                 for row in cost["energy"]]
        rows += [["input capacitance", row["pin"], f"{1e3 * row['fresh_pf']:.4f} fF",
                  f"{1e3 * row['sized_pf']:.4f} fF", _ratio(row["ratio"])]
                 for row in cost["capacitance"]]
        rows += [["fall delay", row["arc"], f"{_ps(row['fresh_ns'])} ps",
                  f"{_ps(row['sized_ns'])} ps", _ratio(row["ratio"])] for row in cost["fall"]]
        area = cost["area"]
        rows.append(["area", "cell", f"{area['fresh_um2']:.4f} um2",
                     f"{area['sized_um2']:.4f} um2", _ratio(area["ratio"])])
        lines += markdown_table(["Item", "Of", "Fresh", "Sized", "Ratio"], rows, right={2, 3, 4})
        lines += ["", "The ratio of sized aged to fresh worst rise delay at every point of the "
                  "kit's grid is given below, slews down and loads across.", ""]
        loads = summary["grid"]["loads"]
        grid = [[f"{slew:g}", *[f"{value:.4f}" for value in row]]
                for slew, row in zip(summary["grid"]["slews"], summary["sized"]["ratio"])]
        lines += markdown_table(["Slew, ns", *[f"{1e3 * load:g} fF" for load in loads]], grid,
                                right=set(range(1, len(loads) + 1)))
        lines.append("")
    return lines


def document(summaries: list, command: str, commit: str, changed: bool, day) -> str:
    every = sorted(summaries, key=_order)
    failed = [summary for summary in every if summary.get("failed")]
    summaries = [summary for summary in every if not summary.get("failed")]
    state = f"`{commit}`" + (", with uncommitted changes to tracked files" if changed else "")
    rows = [["Report", f"`{command}`"], ["Commit", state], ["Report date", str(day)]]
    rows += [[f"{summary['corner']} {_title(summary)}",
              f"`{summary['command']}`" + (", failed" if summary.get("failed") else "")]
             for summary in every]
    lines = ["# PMOS sizing against NBTI ageing", "",
             f"This report is generated by `{command}`. Do not edit it. Run the command again "
             "instead.", "", "The runs that made it are given below.", ""]
    lines += markdown_table(["Item", "Value"], rows)
    lines.append("")
    if failed:
        lines += ["The runs below failed and give no figures in the sections that follow.", ""]
        lines += [f"- {summary['corner']} {_title(summary)}: {summary['failed']}"
                  for summary in failed]
        lines.append("")
    for section in (method_section(), factor_section(summaries),
                    delay_section(summaries), cost_section(summaries), check_section(summaries),
                    grid_section(summaries), thesis_section(), detail_section(summaries)):
        lines += section
    return "\n".join(lines).rstrip("\n") + "\n"


def write_report(summaries: list, out, command: str) -> Path:
    if not summaries:
        raise SizingError("no sizing summary to report")
    out = Path(out)
    commit, changed = report.git_state(Path.cwd(), report.output_folder(out, Path.cwd()))
    out.mkdir(parents=True, exist_ok=True)
    target = out / REPORT_NAME
    target.write_text(document(summaries, command, commit, changed, datetime.date.today()))
    return target
