# -----------------------------------------------------------------------------
# peer.py
# CharLib run on the kit netlists, compared with ours
# -----------------------------------------------------------------------------

import concurrent.futures
import datetime
import itertools
import json
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from hence_aged import bench, checks, kit, libread, netlist, report
from hence_aged.characterize import (DELAY_BOUND, STEP_MAX_NS, STEP_MIN_NS, PinPowerTask, Pool,
                                     SideState, Task, count_side_states, edge_capacitance,
                                     output_edge, pin_runs, quiet_sides, runs_by_edge, thresholds)
from hence_aged.report import markdown_table

PROJECT_ROOT    = Path(__file__).resolve().parent.parent
PEER_PYTHON     = PROJECT_ROOT / ".venv-peer" / "bin" / "python"
CHARLIB_VERSION = "1.0.0"
PYSPICE_VERSION = "1.5"

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_TYPES     = TIMING_TABLES + ("capacitance",)
TABLE_EDGES   = {"cell_rise": "rise", "rise_transition": "rise",
                 "cell_fall": "fall", "fall_transition": "fall"}
TABLE_MEASURE = {"cell_rise": "delay", "cell_fall": "delay",
                 "rise_transition": "transition", "fall_transition": "transition"}

LIST_SHARE        = 0.10     # an arc is listed above this median difference
CAPACITANCE_AGREE = 0.05     # a capacitance agrees with its direct run within this share
INDEX_SHARE       = 1e-4     # two index points are the same within this share
HISTOGRAM_BINS    = 30
CHARLIB_OPERATORS = {"and": "&", "or": "|", "xor": "^"}


class PeerError(RuntimeError):
    pass


# -- CharLib functions --------------------------------------------------------

def charlib_function(function: str) -> str:
    """Kit function in CharLib's syntax, each negation and operation in parentheses.

    CharLib turns ! into Python's not, which binds more loosely than &, so an
    unbracketed !S&A0 reads as not (S&A0).
    """
    return _charlib_text(kit.boolean(function).tree, top=True)


def _charlib_text(node, top: bool = False) -> str:
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        raise PeerError("CharLib takes no constant in a cell function")
    if kind == "not":
        return f"(!{_charlib_text(node[1])})"
    text = f"{_charlib_text(node[1])}{CHARLIB_OPERATORS[kind]}{_charlib_text(node[2])}"
    return text if top else f"({text})"


def charlib_value(expression: str, levels: dict) -> int:
    """Output of a function as CharLib evaluates it, as a Python expression with not."""
    python = expression.replace("!", "~").replace("~", " not ")
    return int(eval(python, {"__builtins__": {}}, dict(levels)))


def function_faults(function: str, expression: str, inputs: list) -> list:
    """Rows of the truth table where CharLib's reading differs from the kit function."""
    reference = kit.boolean(function)
    faults = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        want = int(reference(levels))
        got = charlib_value(expression, levels)
        if got != want:
            shown = " ".join(f"{pin}={level}" for pin, level in levels.items())
            faults.append(f"{shown}: CharLib {got}, kit {want}")
    return faults


def expected_functions(corner: str, cells: list) -> dict:
    """Truth table and sensitising side states of every output, keyed as CharLib names cells."""
    expected = {}
    for cell in cells:
        kit_cell = kit.kit_cell(corner, cell)
        outputs = {}
        for output in kit_cell.outputs:
            function = kit.boolean(kit_cell.functions[output])
            rows = [{"levels": dict(zip(kit_cell.inputs, bits)),
                     "output": int(function(dict(zip(kit_cell.inputs, bits))))}
                    for bits in itertools.product((0, 1), repeat=len(kit_cell.inputs))]
            sensitising = []
            for pin in kit_cell.inputs:
                sides = {side.levels for sides in pin_runs(kit_cell, pin, output).values()
                         for side in sides}
                sensitising += [{"pin": pin, "side": dict(levels)} for levels in sorted(sides)]
            outputs[output] = {"rows": rows, "sensitising": sensitising}
        expected[cell.upper()] = outputs
    return expected


# -- Configuration ------------------------------------------------------------

def _unit(text: str, pattern: str, what: str) -> str:
    match = re.fullmatch(pattern, text.strip(), flags=re.IGNORECASE)
    if match is None:
        raise PeerError(f"kit {what} {text!r} is not one unit of a prefixed scale")
    return match.group(1)


def charlib_units(corner: str) -> dict:
    """Kit Liberty units as CharLib spells them."""
    library = kit.read_liberty(corner)
    time_text = kit.unquote(library.get("time_unit") or "")
    load = library.get("capacitive_load_unit") or []
    if len(load) != 2 or float(load[0]) != 1.0:
        raise PeerError(f"kit capacitive_load_unit {load} is not one unit of a prefixed scale")
    prefix = _unit(str(load[1]), r"([munpf]?)f", "capacitive_load_unit")
    return {
        "time":               _unit(time_text, r"1\s*([munpf]?s)", "time_unit").lower(),
        "voltage":            _unit(kit.unquote(library.get("voltage_unit") or ""),
                                    r"1\s*([m]?V)", "voltage_unit"),
        "current":            _unit(kit.unquote(library.get("current_unit") or ""),
                                    r"1\s*([munp]?A)", "current_unit"),
        "pulling_resistance": _unit(kit.unquote(library.get("pulling_resistance_unit") or ""),
                                    r"1\s*([kM]?ohm)", "pulling_resistance_unit"),
        "capacitive_load":    f"{prefix.lower()}F",
        "leakage_power":      _unit(kit.unquote(library.get("leakage_power_unit") or ""),
                                    r"1\s*([munp]?W)", "leakage_power_unit"),
        "energy":             "fJ",
    }


def kit_grid(corner: str, cell: str) -> tuple:
    """Slew and load index of the cell's default timing tables, which CharLib takes once."""
    kit_cell = kit.kit_cell(corner, cell)
    grids = {(tuple(table["index_1"]), tuple(table["index_2"]))
             for group in kit_cell.timing if group.when is None
             for name, table in group.tables.items() if name in TIMING_TABLES}
    if len(grids) != 1:
        raise PeerError(f"{cell} has {len(grids)} kit timing grids; CharLib takes one a cell")
    slews, loads = grids.pop()
    return list(slews), list(loads)


def charlib_timestep(slews: list, swing_share: float) -> float:
    # CharLib takes one time step for every point of a cell, so it gets the
    # project's finest, the one of the fastest ramp
    return min(max(min(slews) / swing_share / 10.0, STEP_MIN_NS), STEP_MAX_NS)


def configuration(corner: str, cell: str, netlist_file: Path, models_file: Path,
                  results_dir: Path) -> dict:
    """CharLib's settings and cell entry for one cell of the kit."""
    conditions = kit.corner(corner)
    share = thresholds(corner)
    if share["input"] != share["output"]:
        raise PeerError(f"kit {corner} has input threshold {share['input']} and output "
                        f"threshold {share['output']}; CharLib takes one for both")
    kit_cell = kit.kit_cell(corner, cell)
    slews, loads = kit_grid(corner, cell)

    # Functions
    functions = []
    for output in kit_cell.outputs:
        expression = charlib_function(kit_cell.functions[output])
        faults = function_faults(kit_cell.functions[output], expression, kit_cell.inputs)
        if faults:
            raise PeerError(f"{cell} {output}={expression} reads differently in CharLib: "
                            + "; ".join(faults))
        functions.append(f"{output}={expression}")

    # Library thresholds
    percent = {name: round(100 * share[key], 6) for name, key in (
        ("slew_lower_threshold_pct_rise", "lower"), ("slew_lower_threshold_pct_fall", "lower"),
        ("slew_upper_threshold_pct_rise", "upper"), ("slew_upper_threshold_pct_fall", "upper"),
        ("input_threshold_pct_rise", "input"), ("input_threshold_pct_fall", "input"),
        ("output_threshold_pct_rise", "output"), ("output_threshold_pct_fall", "output"))}

    # CharLib's slew is the whole 0 to 100% ramp, the kit's the 20 to 80% part
    ramps = [slew / share["swing_share"] for slew in slews]
    settings = {
        "lib_name":         f"charlib_{cell}",
        "results_dir":      str(results_dir),
        "simulator":        "ngspice-shared",
        "units":            charlib_units(corner),
        "named_nodes":      {"vdd": {"name": "VDD", "voltage": conditions.vdd},
                             "vss": {"name": "VSS", "voltage": 0.0}},
        "logic_thresholds": {"low": share["lower"], "high": share["upper"],
                             "low_to_high": share["input"], "high_to_low": share["input"]},
        "temperature":      conditions.temp,
        "nom_process":      1,
        "nom_voltage":      conditions.vdd,
        "nom_temperature":  conditions.temp,
        **percent,
    }

    # Cell entry
    entry = {
        "netlist":             str(netlist_file),
        "models":              [str(models_file)],
        "inputs":              list(kit_cell.inputs),
        "outputs":             list(kit_cell.outputs),
        "functions":           functions,
        "area":                float(kit_cell.group.get("area") or 0.0),
        "slews":               ramps,
        "loads":               loads,
        "simulation_timestep": charlib_timestep(slews, share["swing_share"]),
        "plots":               "none",
    }
    return {"settings": settings, "cells": {cell: entry}}


def osdi_text() -> str:
    text = resources.files("hence_aged").joinpath("charlib", "osdi.spi").read_text()
    osdi = kit.kit_root() / "libs.tech" / "ngspice" / "osdi"
    return text.format(psp103=osdi / "psp103.osdi", psp103_nqs=osdi / "psp103_nqs.osdi")


def section_text(corner: str, library: Path | None = None) -> str:
    """The corner's section of the kit MOS library, flat, with its includes made absolute.

    The ngspice 45 shared library takes longer over each .lib call than over
    the one before, and CharLib loads one deck a point, so its decks include
    this file in place of .lib.
    """
    library = Path(library or kit.models_path())
    section = kit.corner(corner).section
    if not library.is_file():
        raise PeerError(f"kit model library {library} is missing")
    body, state = [], "before"
    for number, line in enumerate(library.read_text().splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if state == "before":
            if keyword == ".lib" and words[1:] == [section]:
                state = "inside"
            continue
        if keyword == ".endl":
            if words[1:] not in ([], [section]):
                raise PeerError(f"{library}:{number}: {line.strip()} closes no section {section}")
            state = "closed"
            break
        if keyword == ".lib":
            raise PeerError(f"{library}:{number}: section {section} calls {line.strip()}, "
                            f"which the flat copy does not follow")
        if keyword == ".include":
            target = library.parent / words[1].strip("'\"")
            if not target.is_file():
                raise PeerError(f"{library}:{number}: included {target} is missing")
            line = f".include {target.resolve()}"
        body.append(line)
    if state != "closed":
        raise PeerError(f"kit model library {library} has no closed section {section}")
    head = f"* Section {section} of {library}, flat, for CharLib's decks"
    return "\n".join([head, *body]) + "\n"


def runner_path() -> Path:
    return Path(str(resources.files("hence_aged").joinpath("charlib", "run_charlib.py")))


# -- CharLib runs -------------------------------------------------------------

@dataclass
class CellRun:
    cell:    str
    folder:  Path
    record:  dict | None
    library: Path
    log:     Path
    error:   str | None = None

    @property
    def transients(self) -> list:
        return self.record["transients"] if self.record else []


def peer_environment() -> dict:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["MPLBACKEND"] = "Agg"
    # CharLib orders a function's operands through a set, so the order of its
    # test vectors follows the string hash. A fixed seed keeps runs repeatable.
    env["PYTHONHASHSEED"] = "0"
    for name in ("PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV"):
        env.pop(name, None)
    return env


def check_peer_python(python: Path) -> None:
    if not Path(python).is_file():
        raise PeerError(f"peer Python {python} is missing; make peer builds it from "
                        f"peer-requirements.txt")


def prepare_cell(corner: str, cell: str, folder: Path, models_file: Path) -> Path:
    cell_folder = folder / cell
    cell_folder.mkdir(parents=True)
    netlist_file = netlist.write_netlist(folder / "netlists" / f"{cell}.sp",
                                         netlist.fresh_copy(cell),
                                         f"{cell} fresh, unchanged kit subcircuit, for CharLib")
    config = configuration(corner, cell, netlist_file.resolve(), models_file.resolve(),
                           (cell_folder / "results").resolve())

    # JSON is YAML, and CharLib reads its configuration with a YAML reader
    (cell_folder / "charlib.yml").write_text(json.dumps(config, indent=1) + "\n")
    return cell_folder


def run_cell(python: Path, cell: str, cell_folder: Path, setup: Path,
             expected: Path) -> CellRun:
    record_file = cell_folder / "record.json"
    log = cell_folder / "charlib.log"
    with open(log, "w") as handle:
        completed = subprocess.run([str(python), str(runner_path()), str(cell_folder.resolve()),
                                    str(setup.resolve()), str(expected.resolve()),
                                    str(record_file.resolve())],
                                   cwd=cell_folder, env=peer_environment(), stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    # Record
    library = cell_folder / "results" / f"charlib_{cell}.lib"
    if not record_file.is_file():
        raise PeerError(f"CharLib runner for {cell} exited with code {completed.returncode} "
                        f"and wrote no record {record_file}; see {log}")
    try:
        record = json.loads(record_file.read_text())
    except ValueError as error:
        raise PeerError(f"CharLib record {record_file} is not JSON: {error}") from None
    versions = record.get("versions", {})
    if versions != {"charlib": CHARLIB_VERSION, "PySpice": PYSPICE_VERSION}:
        raise PeerError(f"peer environment runs {versions}, not CharLib {CHARLIB_VERSION} and "
                        f"PySpice {PYSPICE_VERSION} as peer-requirements.txt pins")
    if record.get("refused"):
        raise PeerError(f"CharLib's reading of {cell} differs from the kit: {record['refused']}")
    run = CellRun(cell, cell_folder, record, library, log)
    if record.get("error"):
        run.error = record["error"]
    elif completed.returncode != 0:
        run.error = f"runner exited with code {completed.returncode}; see {log}"
    return run


def run_charlib(corner: str, cells: list, folder: Path, jobs: int,
                python: Path = PEER_PYTHON) -> tuple:
    """Run CharLib once for each cell, jobs at a time, and return the runs and the wall time."""
    # Run folder
    check_peer_python(python)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    setup = folder / "osdi.spi"
    setup.write_text(osdi_text())
    models = folder / f"models_{kit.corner(corner).section}.spi"
    models.write_text(section_text(corner))
    expected = folder / "expected.json"
    expected.write_text(json.dumps(expected_functions(corner, cells), indent=1) + "\n")
    prepared = {cell: prepare_cell(corner, cell, folder, models) for cell in cells}

    # The largest cells start first, so the last to finish is not the largest
    order = sorted(cells, key=lambda cell: -count_side_states(corner, cell))
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(run_cell, python, cell, prepared[cell], setup, expected)
                   for cell in order}
        runs = {cell: futures[cell].result() for cell in cells}
    return runs, time.monotonic() - start


def read_charlib(run: CellRun) -> libread.Cell:
    """The one cell of a CharLib output library, read with the project's reader."""
    try:
        library = libread.read_liberty(run.library)
    except libread.LibertyReadError as error:
        raise PeerError(f"CharLib output {run.library}: {error}") from None
    check_units(library, "CharLib output")
    cell = library.cells.get(run.cell.upper())
    if cell is None or len(library.cells) != 1:
        raise PeerError(f"CharLib output {run.library} holds {sorted(library.cells)}, "
                        f"not {run.cell.upper()} alone")
    return cell


def check_units(library: libread.Liberty, what: str) -> None:
    time_unit = library.attributes.get("time_unit", "").lower()
    load = library.attributes.get("capacitive_load_unit")
    if load is None:
        values = library.group.get("capacitive_load_unit") or []
        load = f"{float(values[0]):g}{str(values[1]).strip()}" if len(values) == 2 else ""
    if time_unit != "1ns" or load.replace(" ", "").lower() != "1pf":
        raise PeerError(f"{what} {library.path} has time unit {time_unit!r} and load unit "
                        f"{load!r}, not 1ns and 1pF")


# -- Comparison ---------------------------------------------------------------

@dataclass
class Entry:
    slew:    float | None
    load:    float | None
    charlib: float
    project: float

    @property
    def difference(self) -> float:
        """(CharLib - project) / project."""
        return (self.charlib - self.project) / self.project


@dataclass
class ArcComparison:
    cell:         str
    pin:          str
    output:       str | None
    table:        str
    entries:      list
    charlib_side: dict | None = None
    project_runs: int         = 0
    no_ratio:     int         = 0

    @property
    def name(self) -> str:
        if self.output is None:
            return f"{self.cell} {self.pin} capacitance"
        return f"{self.cell} {self.pin}->{self.output} {self.table}"

    @property
    def median(self) -> float:
        return statistics.median(abs(entry.difference) for entry in self.entries)

    @property
    def signed_median(self) -> float:
        return statistics.median(entry.difference for entry in self.entries)

    @property
    def worst(self) -> Entry:
        return max(self.entries, key=lambda entry: abs(entry.difference))

    @property
    def listed(self) -> bool:
        return bool(self.entries) and self.median > LIST_SHARE


@dataclass
class Comparison:
    arcs:         list = field(default_factory=list)
    only_charlib: list = field(default_factory=list)
    only_project: list = field(default_factory=list)

    def differences(self, table: str) -> list:
        return [entry.difference for arc in self.arcs if arc.table == table
                for entry in arc.entries]

    @property
    def listed(self) -> list:
        return [arc for arc in self.arcs if arc.listed]

    @property
    def wide(self) -> list:
        """Arcs within the limit by their median whose worst entry lies beyond it."""
        return [arc for arc in self.arcs if arc.entries and not arc.listed
                and abs(arc.worst.difference) > LIST_SHARE]


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= INDEX_SHARE * max(abs(a), abs(b))


def _position(axis: list, value: float, what: str) -> int:
    for index, point in enumerate(axis):
        if _same(point, value):
            return index
    raise PeerError(f"{what}: index point {value:.6g} is not in the project's table, whose "
                    f"axis is {', '.join(f'{point:g}' for point in axis)}")


def compare_table(cell: str, name: str, charlib, project, swing_share: float) -> tuple:
    """Entries at CharLib's points, its full-ramp slews taken back to the kit's 20 to 80%."""
    entries, no_ratio = [], 0
    for i, ramp in enumerate(charlib.index_1):
        slew = ramp * swing_share
        row = _position(project.index_1, slew, f"{cell} {name} slew")
        for j, load in enumerate(charlib.index_2):
            column = _position(project.index_2, load, f"{cell} {name} load")
            ours = project.values[row][column]
            if ours <= 0.0:
                no_ratio += 1
                continue
            entries.append(Entry(project.index_1[row], project.index_2[column],
                                 charlib.values[i][j], ours))
    return entries, no_ratio


def compare_cell(cell: str, charlib: libread.Cell, project: libread.Cell, swing_share: float,
                 harnesses: list = (), project_runs: dict | None = None) -> Comparison:
    """CharLib's arcs and pin capacitances of one cell against the project's default arcs."""
    result = Comparison()
    ours = {(arc.related_pin, arc.output): arc for arc in project.timing if arc.when is None}
    theirs = {(arc.related_pin, arc.output): arc for arc in charlib.timing}
    chosen = {(item["pin"], item["output"], item["out_edge"]): item for item in harnesses}
    for key in sorted(set(ours) | set(theirs)):
        pin, output = key
        for name in TIMING_TABLES:
            project_table = ours[key].tables.get(name) if key in ours else None
            charlib_table = theirs[key].tables.get(name) if key in theirs else None
            label = f"{cell} {pin}->{output} {name}"
            if project_table is None and charlib_table is None:
                continue
            if charlib_table is None:
                result.only_project.append(label)
                continue
            if project_table is None:
                result.only_charlib.append(label)
                continue
            entries, no_ratio = compare_table(cell, name, charlib_table, project_table,
                                              swing_share)
            edge = TABLE_EDGES[name]
            result.arcs.append(ArcComparison(
                cell, pin, output, name, entries, chosen.get((pin, output, edge)),
                (project_runs or {}).get((pin, output, edge), 0), no_ratio))

    for pin in sorted(set(charlib.pins) | set(project.pins)):
        project_pin, charlib_pin = project.pins.get(pin), charlib.pins.get(pin)
        if all(item is None or item.direction != "input" for item in (project_pin, charlib_pin)):
            continue
        label = f"{cell} {pin} capacitance"
        if charlib_pin is None or charlib_pin.capacitance is None:
            result.only_project.append(label)
        elif project_pin is None or project_pin.capacitance is None:
            result.only_charlib.append(label)
        elif project_pin.capacitance <= 0.0:
            result.arcs.append(ArcComparison(cell, pin, None, "capacitance", [], no_ratio=1))
        else:
            result.arcs.append(ArcComparison(cell, pin, None, "capacitance",
                                             [Entry(None, None, charlib_pin.capacitance,
                                                    project_pin.capacitance)]))
    return result


def project_run_counts(corner: str, cell: str) -> dict:
    """Side states the project's default group of each pin, output and edge takes."""
    kit_cell = kit.kit_cell(corner, cell)
    counts = {}
    for group in kit_cell.timing:
        if group.when is None:
            for edge, sides in runs_by_edge(kit_cell, group).items():
                counts[(group.related_pin, group.output, edge)] = len(sides)
    return counts


# -- Direct runs --------------------------------------------------------------

@dataclass
class Verdict:
    arc:             ArcComparison
    entry:           Entry
    charlib_side:    str
    charlib_netlist: float
    project_side:    str
    project_netlist: float
    charlib_agrees:  bool
    project_agrees:  bool
    note:            str = ""

    @property
    def right(self) -> str:
        if self.charlib_agrees and self.project_agrees:
            return "both"
        if self.project_agrees:
            return "project"
        if self.charlib_agrees:
            return "CharLib"
        return "neither"


def side_text(levels, in_edge: str | None = None) -> str:
    text = " ".join(f"{pin}={level}" for pin, level in levels) or "no side input"
    return f"{text}, input {in_edge}" if in_edge else text


def _agrees(value: float, netlist_value: float) -> bool:
    return abs(value - netlist_value) <= DELAY_BOUND.limit(netlist_value)


def direct_tasks(corner, setup: dict, arcs: list, netlists: dict) -> tuple:
    """One task per side state of every listed arc's worst entry, shared between tables."""
    tasks, keys = {}, {}
    for arc in arcs:
        kit_cell = kit.kit_cell(corner.name, arc.cell)
        ports = netlist.kit_subcircuit(arc.cell).ports
        path = str(Path(netlists[arc.cell]).resolve())
        point = (arc.worst.slew, arc.worst.load)
        if arc.output is None:
            levels = tuple((pin, 0) for pin in kit_cell.inputs if pin != arc.pin)
            name = f"peer_{arc.cell}_{arc.pin}_ac"
            tasks[name] = checks.ScreenTask(name, arc.cell, ports, path, corner, arc.pin,
                                            levels, "VDD", "VSS")

            # The project's figure takes every side state and input edge at the smallest
            # load, and every holding state at the same slews
            loads = setup[arc.cell]["loads"]
            slews = list(setup[arc.cell]["slews"])
            points = [(slew, min(loads)) for slew in slews]
            names = []
            for output in kit_cell.outputs:
                for edge, sides in pin_runs(kit_cell, arc.pin, output).items():
                    for side in sides:
                        name = f"peer_{arc.cell}_{arc.pin}_{output}_{edge}_{side.label()}_charge"
                        tasks[name] = _task(name, arc.cell, ports, path, corner, setup, arc.pin,
                                            output, side, edge, points)
                        names.append((side, name))
            for side in quiet_sides(kit_cell, arc.pin):
                name = f"peer_{arc.cell}_{arc.pin}_held_{side.label()}_charge"
                tasks[name] = PinPowerTask(name=name, cell=arc.cell, ports=ports, netlist=path,
                                           corner=corner, pin=arc.pin, side=side, points=slews,
                                           thresholds=setup["thresholds"])
                names.append((side, name))
            keys[arc.name] = names
            continue
        group = next(group for group in kit_cell.timing if group.when is None
                     and group.related_pin == arc.pin and group.output == arc.output)
        edge = TABLE_EDGES[arc.table]
        names = []
        for side in runs_by_edge(kit_cell, group)[edge]:
            name = (f"peer_{arc.cell}_{arc.pin}_{arc.output}_{edge}_{side.label()}_"
                    f"{point[0]:g}_{point[1]:g}")
            tasks.setdefault(name, _task(name, arc.cell, ports, path, corner, setup, arc.pin,
                                         arc.output, side, edge, [point]))
            names.append((side, name))
        keys[arc.name] = names
    return tasks, keys


def _task(name, cell, ports, path, corner, setup, pin, output, side, edge, points):
    return Task(name=name, cell=cell, ports=ports, netlist=path, corner=corner, pin=pin,
                output=output, side=side, out_edge=edge, points=points,
                thresholds=setup["thresholds"])


def run_direct(corner, setup: dict, arcs: list, netlists: dict, folder: Path,
               jobs: int) -> list:
    """Which of CharLib's and the project's figure each listed arc's netlist gives."""
    if not arcs:
        return []
    # Runs, one ngspice thread each
    tasks, keys = direct_tasks(corner, setup, arcs, netlists)
    results = {}
    pool = Pool(min(jobs, len(tasks)), folder)
    try:
        for task, result, error in pool.run(list(tasks.values())):
            if error is not None:
                raise PeerError(f"direct run {task.name} failed: {error}")
            results[task.name] = result
    finally:
        pool.close()
    return [_verdict(arc, keys.get(arc.name, []), results, corner.vdd) for arc in arcs]


def _verdict(arc: ArcComparison, names: list, results: dict, vdd: float) -> Verdict:
    entry = arc.worst
    # Pin capacitance
    if arc.output is None:
        small_signal = results[f"peer_{arc.cell}_{arc.pin}_ac"] * 1e12
        samples = {kind: {"rise": [], "fall": []} for kind in ("switching", "held")}
        for side, name in names:
            sign = -1.0 if side.in_edge == "rise" else 1.0
            kind = "held" if "_held_" in name else "switching"
            samples[kind][side.in_edge] += [sign * measures["charge"] / vdd * 1e12
                                            for measures in results[name].values()]
        charge = statistics.fmean(edge_capacitance(samples["switching"][edge],
                                                   samples["held"][edge])
                                  for edge in ("rise", "fall"))
        return Verdict(arc, entry, "AC at 0 V, other inputs low", small_signal,
                       f"charge over the swing, {len(names)} runs", charge,
                       abs(entry.charlib - small_signal) <= CAPACITANCE_AGREE * small_signal,
                       abs(entry.project - charge) <= CAPACITANCE_AGREE * charge,
                       "each tool by its own definition")

    # Timing arc
    measure = TABLE_MEASURE[arc.table]
    values = {side: next(iter(results[name].values()))[measure] for side, name in names}
    slowest = max(values, key=values.get)
    chosen = arc.charlib_side
    if chosen is None:
        raise PeerError(f"{arc.name}: CharLib's record names no side state")
    theirs = SideState(tuple(sorted(chosen["side"].items())), chosen["in_edge"])
    if theirs not in values:
        raise PeerError(f"{arc.name}: CharLib's side state {side_text(theirs.levels)} with "
                        f"input {theirs.in_edge} does not move the output {TABLE_EDGES[arc.table]}")
    return Verdict(arc, entry, side_text(theirs.levels, theirs.in_edge), values[theirs],
                   side_text(slowest.levels, slowest.in_edge), values[slowest],
                   _agrees(entry.charlib, values[theirs]), _agrees(entry.project, values[slowest]),
                   "same side state" if theirs == slowest else "side states differ")


# -- Speed --------------------------------------------------------------------

@dataclass
class Speed(bench.ToolSpeed):
    source: str | None   = None      # build report of the project's figure
    whole:  float | None = None      # s, the whole build's wall time


def charlib_speed(runs: dict) -> Speed:
    transients = [item for run in runs.values() for item in run.transients]
    if not transients:
        raise PeerError("CharLib ran no transient")
    ac_runs = sum(len(run.record["capacitance_runs"]) for run in runs.values() if run.record)
    return Speed("CharLib", len(transients), sum(item["wall"] for item in transients),
                 sum(item["cpu"] for item in transients),
                 f"one PySpice transient, Python and ngspice in one process, its {ac_runs} "
                 f"AC capacitance runs left out")


GROWTH_RUNS = 49      # transients averaged at each end of a cell's run


def charlib_growth(runs: dict) -> list:
    """CPU time of the first and the last transients of each cell's CharLib process."""
    rows = []
    for cell, run in runs.items():
        cpu = [item["cpu"] for item in run.transients]
        if len(cpu) < 2 * GROWTH_RUNS:
            continue
        rows.append((cell, len(cpu), statistics.fmean(cpu[:GROWTH_RUNS]),
                     statistics.fmean(cpu[-GROWTH_RUNS:]), run.record["wall"]))
    return rows


def project_speed(build: Path, corner: str) -> Speed:
    """Transients, wall over jobs and ngspice CPU of the build report of one corner."""
    paths = report.corner_reports(build).get(corner, [])
    if len(paths) != 1:
        raise PeerError(f"{Path(build) / 'report'} holds {len(paths)} build reports of "
                        f"{corner}, not one")
    try:
        data = json.loads(paths[0].read_text())
        stages = [stage for stage in bench.stage_figures(data) if stage.transients > 0]
        whole = bench.number(data.get("seconds"), "build seconds")
    except (ValueError, bench.BenchError) as error:
        raise PeerError(f"build report {paths[0]}: {error}") from None
    if not stages:
        raise PeerError(f"build report {paths[0]} has no stage that ran transients")
    return Speed("project", sum(stage.transients for stage in stages),
                 sum(stage.seconds * stage.jobs for stage in stages),
                 sum(stage.cpu_seconds for stage in stages),
                 f"one index point of a multi-point ngspice deck, from {paths[0]}",
                 str(paths[0]), whole)


# -- Whole check --------------------------------------------------------------

@dataclass
class PeerResult:
    corner:     str
    cells:      list
    library:    Path
    build:      Path
    setup:      dict
    runs:       dict
    wall:       float
    comparison: Comparison
    failures:   dict
    verdicts:   list
    speeds:     list
    versions:   dict
    jobs:       int


def run_peer(corner: str, cells: list, library: Path, out: Path, jobs: int, build: Path,
             python: Path = PEER_PYTHON) -> PeerResult:
    # Project side
    conditions = kit.corner(corner)
    share = thresholds(corner)
    project = libread.read_liberty(library)
    check_units(project, "project library")
    if not project.name.startswith(f"{kit.LIBRARY_PREFIX}_{corner}_"):
        raise PeerError(f"project library {library} is {project.name}, not a library of {corner}")
    missing = [cell for cell in cells if cell not in project.cells]
    if missing:
        raise PeerError(f"project library {library} lacks {', '.join(missing)}")
    project_figures = project_speed(build, corner)

    # CharLib runs
    folder = Path(out) / "peer" / corner
    runs, wall = run_charlib(corner, cells, folder, jobs, python)
    setup = {"thresholds": share}
    for cell in cells:
        slews, loads = kit_grid(corner, cell)
        setup[cell] = {"slews": slews, "loads": loads}

    # Comparison
    comparison, failures, versions = Comparison(), {}, {}
    for cell, run in runs.items():
        versions.update(run.record.get("versions", {}))
        if run.error is not None:
            failures[cell] = run.error
            continue
        part = compare_cell(cell, read_charlib(run), project.cells[cell], share["swing_share"],
                            run.record["harnesses"], project_run_counts(corner, cell))
        comparison.arcs += part.arcs
        comparison.only_charlib += part.only_charlib
        comparison.only_project += part.only_project
    if len(failures) == len(cells):
        raise PeerError("CharLib characterised no cell: " + "; ".join(
            f"{cell}: {message}" for cell, message in failures.items()))

    # Direct runs
    netlists = {cell: folder / "netlists" / f"{cell}.sp" for cell in cells}
    verdicts = run_direct(conditions, setup, comparison.listed + comparison.wide, netlists,
                          folder / "direct", jobs)
    return PeerResult(corner, list(cells), Path(library), Path(build), setup, runs, wall,
                      comparison, failures, verdicts, [charlib_speed(runs), project_figures],
                      versions, jobs)


# -- Printed comparison -------------------------------------------------------

def _pct(value: float, signed: bool = True) -> str:
    return f"{100 * value:+.2f}%" if signed else f"{100 * value:.2f}%"


def _at(entry: Entry) -> str:
    if entry.slew is None:
        return "pin"
    return f"slew {entry.slew:g} ns load {entry.load:g} pF"


def type_rows(comparison: Comparison) -> list:
    rows = []
    for table in ARC_TYPES:
        differences = comparison.differences(table)
        if not differences:
            raise PeerError(f"no {table} entry was compared")
        worst = max(differences, key=abs)
        rows.append((table, len(differences),
                     _pct(statistics.median(abs(value) for value in differences), False),
                     _pct(statistics.median(differences)), _pct(worst)))
    return rows


def project_side(arc: ArcComparison) -> str:
    if arc.output is None:
        return "charge over the swing"
    return f"slowest of {arc.project_runs} side state{'s' if arc.project_runs != 1 else ''}"


def charlib_side(arc: ArcComparison) -> str:
    if arc.output is None:
        return "AC at 0 V"
    if arc.charlib_side is None:
        return "not recorded"
    return arc.charlib_side["vector"]


def _arc_lines(arc: ArcComparison, verdict) -> list:
    worst = arc.worst
    lines = [f"  {arc.name}: median {_pct(arc.median, False)}, worst {_pct(worst.difference)} "
             f"at {_at(worst)} (CharLib {worst.charlib:.6g}, project {worst.project:.6g}); "
             f"CharLib {charlib_side(arc)}, project {project_side(arc)}"]
    if verdict is not None:
        lines.append(f"    netlist gives {verdict.charlib_netlist:.6g} under CharLib's "
                     f"{verdict.charlib_side} and {verdict.project_netlist:.6g} under the "
                     f"project's {verdict.project_side}; right: {verdict.right}")
    return lines


def peer_lines(result: PeerResult) -> list:
    lines = [f"peer {result.corner}: CharLib {result.versions.get('charlib', '?')} on "
             f"{len(result.cells)} cells against {result.library}"]
    lines.append(f"{'table':<16} {'entries':>7} {'median |d|':>10} {'median d':>9} {'worst d':>9}")
    for table, count, magnitude, signed, worst in type_rows(result.comparison):
        lines.append(f"{table:<16} {count:>7} {magnitude:>10} {signed:>9} {worst:>9}")
    verdicts = {verdict.arc.name: verdict for verdict in result.verdicts}
    limit = _pct(LIST_SHARE, False)
    for heading, arcs in ((f"arcs with a median difference above {limit}",
                           result.comparison.listed),
                          (f"arcs within {limit} by the median with a worst entry beyond it",
                           result.comparison.wide)):
        lines.append(f"{heading}: {len(arcs)}")
        for arc in arcs:
            lines += _arc_lines(arc, verdicts.get(arc.name))
    for label in result.comparison.only_charlib:
        lines.append(f"  only in CharLib's output: {label}")
    for label in result.comparison.only_project:
        lines.append(f"  only in the project's library: {label}")
    for cell, message in result.failures.items():
        lines.append(f"  CharLib could not characterise {cell}: {message}")
    for speed in result.speeds:
        lines.append(f"{speed.tool:<8} {speed.transients:>6} transients, "
                     f"{1e3 * speed.wall_each:7.1f} ms wall and {1e3 * speed.cpu_each:7.1f} ms "
                     f"CPU a transient")
    lines.append(f"CharLib took {result.wall:.1f} s of wall time")
    return lines


# -- Report -------------------------------------------------------------------

def plot_differences(comparison: Comparison, path: Path, title: str, run=()) -> Path:
    footer = report.footer_lines(run)
    height = 10 + report.FOOTER_LINE_IN * len(footer)
    figure = Figure(figsize=(10, height), layout="constrained")
    FigureCanvasAgg(figure)

    # Keep the foot clear of the constrained layout, which ignores figure text
    bottom = (report.FOOTER_LINE_IN * len(footer) + 0.1) / height if footer else 0.0
    figure.get_layout_engine().set(rect=(0.0, bottom, 1.0, 1.0 - bottom))

    axes = list(figure.subplots(3, 2).flat)
    for axis, table in zip(axes, ARC_TYPES):
        differences = [100 * value for value in comparison.differences(table)]
        if not differences:
            raise PeerError(f"no {table} entry to plot")
        median = statistics.median(differences)
        axis.hist(differences, bins=min(HISTOGRAM_BINS, len(differences)), color="#4c72b0",
                  edgecolor="white")
        axis.axvline(median, color="black", linestyle="--", label=f"median {median:+.2f} %")

        # The listing limits are drawn only inside the data, so a narrow spread keeps its scale
        for limit in (-100 * LIST_SHARE, 100 * LIST_SHARE):
            if min(differences) <= limit <= max(differences):
                axis.axvline(limit, color="#c44e52", linestyle=":")
        axis.set_title(f"{table}, {len(differences)} entries")
        axis.set_xlabel("(CharLib - project) / project, %")
        axis.set_ylabel("entries")
        axis.legend()
    axes[-1].set_visible(False)
    figure.suptitle(title)
    if footer:
        figure.text(0.01, 0.05 / height, "\n".join(footer), fontsize=report.FOOTER_POINTS,
                    family="monospace", va="bottom", ha="left")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    return path


def _cells_text(cells: list) -> str:
    if len(cells) < 2:
        return "".join(cells)
    return ", ".join(cells[:-1]) + " and " + cells[-1]


def document(result: PeerResult, command: str, figure: str, commit: str, changed: bool,
             day: datetime.date) -> str:
    share = result.setup["thresholds"]
    conditions = kit.corner(result.corner)
    first = result.cells[0]
    slews, loads = result.setup[first]["slews"], result.setup[first]["loads"]
    run = [("Command", f"`{command}`"), ("Project library", f"`{result.library}`"),
           ("CharLib", result.versions.get("charlib", "not reported")),
           ("PySpice", result.versions.get("PySpice", "not reported")),
           *report.revision_rows(commit, changed, day)]
    lines = [
        "# CharLib comparison",
        "",
        f"This report is generated by `{command}`. Do not edit it. Run the command again "
        f"instead. CharLib's figures are compared with the project's and pass or fail nothing.",
        "",
        "The run that made it is given below.",
        "",
        *markdown_table(["Item", "Value"], run),
        "",
        "## 1 Set-up",
        "",
        f"CharLib characterised {_cells_text(result.cells)} at {result.corner} from the same "
        f"fresh kit netlists, each cell in its own process on one ngspice thread, "
        f"{result.jobs} at a time. Its settings are given below.",
        "",
        *markdown_table(["Setting", "Value"], [
            ("Models", f"kit OSDI PSP models loaded once a process, and section "
                       f"{conditions.section} of cornerMOSlv.lib included flat in every deck"),
            ("Supply and temperature", f"{conditions.vdd:g} V, {conditions.temp:g} C"),
            ("Delay thresholds", f"{100 * share['input']:g}% in, {100 * share['output']:g}% out"),
            ("Slew thresholds", f"{100 * share['lower']:g}% and {100 * share['upper']:g}%"),
            ("Slew index", f"kit {slews[0]:g} to {slews[-1]:g} ns, given to CharLib as the full "
                           f"ramp, divided by {share['swing_share']:g}"),
            ("Load index", f"kit {loads[0]:g} to {loads[-1]:g} pF, {len(slews)}x{len(loads)} "
                           f"points"),
            ("Time step", f"{charlib_timestep(slews, share['swing_share']):g} ns, the project's "
                          f"step at the fastest ramp"),
            ("Cell functions", "negations and operations in parentheses, checked against the kit "
                               "on every row before the run"),
        ]),
        "",
        "CharLib writes delay, transition and pin capacitance but no internal power or leakage, "
        "so only those are compared. Each CharLib entry is compared with the project's default "
        "arc at the same kit index point, which the project's refined grid holds.",
        "",
        "## 2 Differences by arc type",
        "",
        "The relative difference (CharLib - project) / project of every entry is summed up "
        "by arc type below.",
        "",
        *markdown_table(["Arc type", "Entries", "Median magnitude", "Signed median", "Worst"],
                        type_rows(result.comparison), right=(1, 2, 3, 4)),
        "",
        f"![Differences by arc type]({figure})",
        "",
    ]
    lines += _listed_section(result)
    lines += _direct_section(result)
    lines += _unmatched_section(result)
    lines += _speed_section(result)
    return "\n".join(lines) + "\n"


def _arc_rows(arcs: list) -> list:
    rows = []
    for arc in arcs:
        worst = arc.worst
        rows.append((arc.name, _pct(arc.median, False), _pct(worst.difference), _at(worst),
                     f"{worst.charlib:.6g}", f"{worst.project:.6g}", charlib_side(arc),
                     project_side(arc)))
    return rows


ARC_HEADER = ["Arc", "Median", "Worst", "At", "CharLib", "Project", "CharLib side",
              "Project side"]


def _listed_section(result: PeerResult) -> list:
    limit = _pct(LIST_SHARE, False)
    lines = ["## 3 Disagreeing arcs", ""]
    listed, wide = result.comparison.listed, result.comparison.wide
    if listed:
        lines += [f"Each arc whose median difference exceeds {limit} is given below with its "
                  f"worst entry and the side state each tool used. Times are in ns and "
                  f"capacitances in pF.",
                  "",
                  *markdown_table(ARC_HEADER, _arc_rows(listed), right=(1, 2, 4, 5)),
                  ""]
    else:
        lines += [f"No arc has a median difference above {limit}.", ""]
    if wide:
        lines += [f"The arcs below lie within {limit} by their median, but their worst entry "
                  f"lies beyond it. They are run again in Section 4 as well.",
                  "",
                  *markdown_table(ARC_HEADER, _arc_rows(wide), right=(1, 2, 4, 5)),
                  ""]
    return lines


def _direct_section(result: PeerResult) -> list:
    lines = ["## 4 Direct runs", ""]
    if not result.verdicts:
        return lines + ["No arc was given in Section 3, so no direct run was made.", ""]
    rows = [(verdict.arc.name, f"{verdict.entry.charlib:.6g}", f"{verdict.charlib_netlist:.6g}",
             verdict.charlib_side, f"{verdict.entry.project:.6g}",
             f"{verdict.project_netlist:.6g}", verdict.project_side, verdict.right, verdict.note)
            for verdict in result.verdicts]
    return lines + [
        "Each arc of Section 3 was run once more in ngspice from the kit netlist at its worst "
        "entry, under CharLib's side state and under the project's, which for a default arc "
        "is the slowest of its side states. A tool is right where its figure lies within 5% "
        "or 2 ps of the run under its own side state. A pin capacitance is run by each tool's "
        f"definition, CharLib's as an AC run at {checks.SCREEN_HZ / 1e6:g} MHz with the pin "
        "and the other inputs at 0 V and the project's as the charge of every side state and "
        "input edge at the smallest load, blended with the charge of every holding state as the "
        "build blends them, and held to 5%.",
        "",
        *markdown_table(["Arc", "CharLib", "Netlist", "CharLib side", "Project", "Netlist",
                         "Project side", "Right", "Note"], rows, right=(1, 2, 4, 5)),
        "",
    ]


def _unmatched_section(result: PeerResult) -> list:
    lines = ["## 5 Arcs not compared", ""]
    rows = [(label, "CharLib only", "") for label in result.comparison.only_charlib]
    rows += [(label, "project only", "") for label in result.comparison.only_project]
    rows += [(cell, "not characterised by CharLib", " ".join(message.replace("|", "/").split()))
             for cell, message in result.failures.items()]
    no_ratio = sum(arc.no_ratio for arc in result.comparison.arcs)
    if no_ratio:
        rows.append((f"{no_ratio} entries", "project figure at or below zero", ""))
    if not rows:
        return lines + ["Every arc and pin capacitance was found in both libraries and "
                        "compared.", ""]
    return lines + ["The arcs and cells below were not compared, each with its reason.", "",
                    *markdown_table(["Arc or cell", "Found in", "Message"], rows), ""]


def _speed_section(result: PeerResult) -> list:
    rows = [(speed.tool, speed.transients, f"{1e3 * speed.wall_each:.1f}",
             f"{1e3 * speed.cpu_each:.1f}", speed.note) for speed in result.speeds]
    lines = ["## 6 Speed", "",
             f"The cost of one transient of each tool is given below. Wall time is summed over "
             f"jobs. CharLib's CPU time is its whole process, the project's that of ngspice "
             f"alone. CharLib took {report.duration_text(result.wall)} of wall time for "
             f"{_cells_text(result.cells)}.",
             "",
             *markdown_table(["Tool", "Transients", "Wall a transient, ms",
                              "CPU a transient, ms", "Unit of work"], rows, right=(1, 2, 3)),
             ""]
    growth = charlib_growth(result.runs)
    if growth:
        lines += [f"The mean CPU time of the first and the last {GROWTH_RUNS} transients of "
                  f"each cell is given below. A last figure well above the first would show a "
                  f"transient costing more the more decks its process has loaded.",
                  "",
                  *markdown_table(["Cell", "Transients", "First, ms", "Last, ms", "Process wall"],
                                  [(cell, count, f"{1e3 * first:.0f}", f"{1e3 * last:.0f}",
                                    report.duration_text(wall))
                                   for cell, count, first, last, wall in growth],
                                  right=(1, 2, 3, 4)),
                  ""]
    return lines


def write_report(result: PeerResult, out: Path, command: str) -> list:
    out = Path(out)
    commit, changed = report.git_state(Path.cwd(), report.output_folder(out, Path.cwd()))
    day = datetime.date.today()
    run = [("Command", f"`{command}`"), *report.revision_rows(commit, changed, day)]
    figure = plot_differences(result.comparison, out / "peer_differences.png",
                              f"CharLib against the project, {result.corner}, "
                              f"{len(result.cells)} cells", run)
    target = out / "peer.md"
    target.write_text(document(result, command, figure.name, commit, changed, day))
    return [target, figure]


# -- Speed record -------------------------------------------------------------

def speed_record(result: PeerResult, command: str) -> dict:
    """Both tools' time a transient, for the benchmark report."""
    charlib, project = result.speeds
    return {"command": command, "corner": result.corner, "cells": result.cells,
            "jobs": result.jobs, "charlib_wall": result.wall,
            "build_report": project.source, "build_seconds": project.whole,
            "machine": bench.machine_state(),
            "tools": [{"tool": speed.tool, "transients": speed.transients, "wall": speed.wall,
                       "cpu": speed.cpu, "note": speed.note} for speed in result.speeds]}


def write_speed(result: PeerResult, out: Path, command: str) -> Path:
    path = Path(out) / "peer" / result.corner / "speed.json"
    path.write_text(json.dumps(speed_record(result, command), indent=1) + "\n")
    return path


# -- Command ------------------------------------------------------------------

def command_text(args, cells: list) -> str:
    words = ["hence-aged", "peer", "--corner", args.corner, "--cells", *cells,
             "--lib", args.lib, "--build", args.build, "--out", args.out]
    if args.report:
        words += ["--report", args.report]
    return " ".join(shlex.quote(word) for word in words)


def run_command(args) -> int:
    """hence-aged peer: run CharLib, print the comparison and write the report if asked."""
    cells = [cell if cell.startswith("sg13g2_") else f"sg13g2_{cell}" for cell in args.cells]
    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    try:
        result = run_peer(args.corner, cells, Path(args.lib), Path(args.out), args.jobs,
                          Path(args.build))
        print("\n".join(peer_lines(result)))
        print(f"wrote {write_speed(result, Path(args.out), command_text(args, cells))}")
        if args.report:
            for path in write_report(result, Path(args.report), command_text(args, cells)):
                print(f"wrote {path}")
    except (PeerError, libread.LibertyReadError, report.ReportError,
            netlist.NetlistError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1

    # The route is known to work, so a cell that CharLib did not characterise fails the run
    if result.failures:
        print(f"hence-aged: CharLib did not characterise {', '.join(result.failures)}",
              file=sys.stderr)
        return 1
    return 0
