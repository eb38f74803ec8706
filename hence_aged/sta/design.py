# -----------------------------------------------------------------------------
# design.py
# Timed paths of a design against ngspice
# -----------------------------------------------------------------------------

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from hence_aged import kit, libread, mapping
from hence_aged.sta import opensta, sensitised, transistor
from hence_aged.build import NETLIST_ROOT, record_path
from hence_aged.liberty import library_name, number
from hence_aged.merge import MergeError, State, fastest_tables, merged_path
from hence_aged.sta.reported import PathError, TimedPath
from hence_aged.table import Table, TableError

# -- Designs ------------------------------------------------------------------

DESIGNS_ROOT = Path(__file__).resolve().parents[2] / "designs"

# Short names of the designs of designs/
DESIGNS = {
    "compare4":     "compare4.v",
    "mission_path": "mission_path.v",
    "xnor_chain8":  "xnor_chain8.v",
}

# Countering Aging Effects through Field Gate Sizing, Section 2.1: the ISCAS
# c432 critical path after ageing, in two predictive processes
THESIS_C432 = (1.089, 1.108)

BOUND = transistor.BOUND_SHARE
RUNS  = ("fresh", "aged", "late_early")


class PathsError(RuntimeError):
    pass


# -- Figures ------------------------------------------------------------------

@dataclass
class StageRow:
    instance:  str
    cell:      str
    arc:       str
    state:     str
    group:     str
    design_ns: float
    sta_ns:    float
    spice_ns:  float


@dataclass
class PathCheck:
    """Path-based OpenSTA arrival of one timed path against ngspice."""
    library:      str
    path:         str
    startpoint:   str
    endpoint:     str
    start_edge:   str
    stages:       int
    design_ns:    float
    path_ns:      float
    spice_ns:     dict
    reference_ns: float
    rows:         list = field(default_factory=list)

    @property
    def error(self) -> float:
        return (self.path_ns - self.reference_ns) / self.reference_ns

    @property
    def passed(self) -> bool:
        return transistor.within_bound(self.path_ns, self.reference_ns)

    @property
    def pessimism_ns(self) -> float:
        return self.design_ns - self.path_ns

    def describe(self) -> str:
        spice = ", ".join(f"{state} {value:.6f}" for state, value in self.spice_ns.items())
        return (f"{'PASS' if self.passed else 'MISS'} path {self.library} {self.path} "
                f"{self.startpoint} {self.start_edge} -> {self.endpoint} ({self.stages} stages): "
                f"path-based {self.path_ns:.6f} ns against ngspice {self.reference_ns:.6f} ns "
                f"({spice}), {100 * self.error:+.2f}% of the {100 * BOUND:g}% bound, "
                f"design arrival {self.design_ns:.6f} ns")

    def to_json(self) -> dict:
        data = asdict(self)
        data.update(error=self.error, passed=self.passed, pessimism_ns=self.pessimism_ns)
        return data


# -- Stages -------------------------------------------------------------------

def stage_group(cell: libread.Cell, stage, levels: dict) -> tuple:
    """Timing group of the stage's arc that the side state selects.

    A when group whose condition holds under the side levels is the state's
    own; otherwise the default group stands for it.
    """
    arcs = [arc for arc in cell.timing
            if arc.related_pin == stage.input_pin and arc.output == stage.output_pin]
    if not arcs:
        raise PathsError(f"{cell.name} has no timing group from {stage.input_pin} to "
                         f"{stage.output_pin}")
    for arc in arcs:
        if arc.when is not None:
            condition = kit.boolean(arc.when)
            if condition.pins() - set(levels):
                continue
            if condition(levels):
                return stage.input_pin, stage.output_pin, arc.when
    if not any(arc.when is None for arc in arcs):
        raise PathsError(f"{cell.name} {stage.input_pin}->{stage.output_pin} has no default "
                         f"group and no when group holds at {levels}")
    return stage.input_pin, stage.output_pin, None


def stage_fanouts(timed: TimedPath, netlist) -> list:
    """Every reader of each stage's output net, the next stage included."""
    return [[(reader.cell, reader.pin) for reader in netlist.fanouts(stage.output_net)]
            for stage in timed.stages]


def stage_outputs(timed: TimedPath, netlist) -> list:
    """Output ports of the design on each stage's output net."""
    return [netlist.output_ports(stage.output_net) for stage in timed.stages]


def state_text(levels: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "none"


# -- Fastest side state tables ------------------------------------------------

# Path kinds that each library of a design run times
LIBRARY_KINDS = {"fresh": ("max", "min"), "aged": ("max", "min"), "late": ("max",),
                 "early": ("min",)}


def _printed(table: Table) -> tuple:
    return ([number(value) for value in table.index_1],
            [number(value) for value in table.index_2],
            [[number(value) for value in row] for row in table.values])


def _holds_written(entry: dict, arc) -> bool:
    """Whether a record's slowest tables print as the library's written ones."""
    stored = entry.get("tables")
    if not isinstance(stored, dict) or set(stored) != set(arc.tables):
        return False
    try:
        return all(_printed(Table.from_json(stored[name])) == _printed(table)
                   for name, table in arc.tables.items())
    except (KeyError, TypeError, TableError):
        return False


def _default_arc(cell: libread.Cell, group: tuple):
    related, output, _ = group
    return next(arc for arc in cell.timing
                if arc.related_pin == related and arc.output == output and arc.when is None)


def stage_tables(label: str, kind: str, library: Path, liberty: libread.Liberty, stages,
                 groups) -> list:
    """Tables that replace a stage's written timing group in the path copy, None where it stands.

    A written default group holds the slowest side state, while the ngspice
    run of a shortest path takes the fastest. On a shortest path through the
    fresh or the aged library, each stage on a default group therefore takes
    the fastest side state tables from the build's stored record of that
    library. The merged early library holds them in its default groups
    already, so its stages keep their written groups.
    """
    if kind not in LIBRARY_KINDS.get(label, ()):
        raise PathsError(f"the {label} library does not time a {kind} path")
    if kind == "max" or label == "early":
        return [None] * len(stages)
    library = Path(library)
    if library.parent.name != "lib":
        raise PathsError(f"{label} library {library} is not in the lib folder of a build, so "
                         f"its stored records cannot be found")
    state = State(name=label, path=library, library=liberty, records={}, command="",
                  build=library.parent.parent)

    tables = []
    for index, (stage, group) in enumerate(zip(stages, groups), 1):
        if group[2] is not None:
            tables.append(None)
            continue
        arc = _default_arc(liberty.cells[stage.cell], group)
        what = f"stage {index} ({stage.instance}) {stage.cell} {arc.key}"
        stored = record_path(state.build, liberty.name, stage.cell)
        try:
            record = state.record(stage.cell)
            if record is None:
                raise PathsError(f"{label} library, {what}: stored record {stored} is missing, "
                                 f"so the shortest path has no fastest side state tables")
            if not isinstance(record, dict):
                raise PathsError(f"{label} library, {what}: stored record {stored} holds no "
                                 f"record of a cell")
            fastest = fastest_tables(state, stage.cell, arc)
        except MergeError as error:
            raise PathsError(f"{label} library, {what} on the shortest path: {error}") from None

        # A record whose slowest tables differ from the written group is another build's
        entry = next(item for item in record["arcs"]
                     if item.get("related_pin") == arc.related_pin
                     and item.get("output") == arc.output and item.get("when") is None)
        if not _holds_written(entry, arc):
            raise PathsError(f"{label} library, {what}: stored record {stored} does not hold "
                             f"the written default group, so it is not the record of this "
                             f"library")
        tables.append(fastest)
    return tables


# -- One path -----------------------------------------------------------------

@dataclass
class Setting:
    """What every check of one design at one corner shares."""
    corner:   str
    netlist:  object
    libraries: dict
    folder:   Path
    jobs:     int


def netlist_dir(corner: str, state: str) -> Path:
    return NETLIST_ROOT / library_name(corner, state)


def check_path(setting: Setting, label: str, timed: TimedPath, library: Path,
               states: dict) -> PathCheck:
    """The path in ngspice for each netlist state, and its path-based arrival.

    states maps a netlist state name (fresh or the aged state) to its folder
    of netlists. With two states the reference is the larger (max path) or
    the smaller (min path) of their runs.
    """
    analysis = "late" if timed.kind == "max" else "early"
    folder = setting.folder / f"{label}_{timed.kind}"
    runs, sides_of = {}, {}
    for state, directory in states.items():
        sides_of[state] = transistor.choose_sides(timed, setting.corner, directory, analysis,
                                            folder / f"sides_{state}", jobs=setting.jobs)
        runs[state] = transistor.simulate_path(timed, setting.netlist, setting.corner, directory,
                                         sides_of[state], folder / f"spice_{state}",
                                         name=f"path_{label}_{timed.kind}_{state}")
    pick = transistor.late_reference if timed.kind == "max" else transistor.early_reference
    if len(runs) == 2:
        first, second = runs.values()
        reference_ns = pick(first.total_ns, second.total_ns)
    else:
        reference_ns = next(iter(runs.values())).total_ns
    reference = next(state for state, run in runs.items() if run.total_ns == reference_ns)
    sides = sides_of[reference]

    # Path-based arrival with one timing group per stage
    liberty = libread.read_liberty(library)
    groups = [stage_group(liberty.cells[stage.cell], stage, levels)
              for stage, levels in zip(timed.stages, sides)]
    tables = stage_tables(label, timed.kind, library, liberty, timed.stages, groups)
    copy = sensitised.path_library(liberty, timed.stages, groups, folder / "path_copy.lib",
                                   tables)
    outputs = stage_outputs(timed, setting.netlist)
    path_netlist = sensitised.path_netlist(timed.stages, sides,
                                           stage_fanouts(timed, setting.netlist), outputs,
                                           folder / "path.v", library=liberty)
    arrival = sensitised.path_arrival(copy, path_netlist, timed.stages, sides, outputs,
                                      folder / "sta", timed.start_edge, timed.kind)

    rows = [StageRow(stage.instance, stage.cell,
                     f"{stage.input_pin} {stage.in_edge} -> {stage.output_pin} {stage.out_edge}",
                     state_text(levels),
                     group[2] or ("default" if replaced is None else "default, fastest state"),
                     stage.delay_ns, sta_ns, spice_ns)
            for stage, levels, group, replaced, sta_ns, spice_ns in
            zip(timed.stages, sides, groups, tables, arrival.stage_delays_ns,
                runs[reference].stage_delays_ns)]
    return PathCheck(label, "longest" if timed.kind == "max" else "shortest",
                     timed.startpoint, timed.endpoint, timed.start_edge, len(timed.stages),
                     timed.arrival_ns, arrival.arrival_ns,
                     {state: run.total_ns for state, run in runs.items()}, reference_ns, rows)


# -- Design files -------------------------------------------------------------

@dataclass
class Design:
    """A design to time, keyed by its top module."""
    given:      str
    source:     Path
    top:        str
    structural: bool
    cells:      dict

    @property
    def name(self) -> str:
        return self.top

    @property
    def file(self) -> str:
        """The file as given, or its place in the project for a short name."""
        return f"designs/{DESIGNS[self.given]}" if self.given in DESIGNS else self.given


def is_structural(module: mapping.Module, modules: dict) -> bool:
    """A module is structural when it holds cells and each one instantiates a module
    that the file leaves undefined or declares as a black box."""
    defined = {name for name, item in modules.items() if not item.blackbox}
    return bool(module.cells) and not any(cell.startswith("$") or cell in defined
                                          for cell in module.cells)


def resolve_design(given: str, top: str = None) -> Design:
    """The Verilog file, top module and kind of a design named on the command line.

    A short name of designs/ stands for its file there. The top module is the
    file's stem unless one is named.
    """
    source = DESIGNS_ROOT / DESIGNS[given] if given in DESIGNS else Path(given)
    top = top or source.stem
    if not source.is_file():
        raise PathsError(f"design file {given} is missing")
    try:
        modules = mapping.read_modules(source)
    except mapping.MappingError as error:
        raise PathsError(str(error)) from None
    defined = [name for name, module in modules.items() if not module.blackbox]
    if top not in defined:
        raise PathsError(f"design file {given} has no module {top}; it defines "
                         f"{', '.join(defined) or 'none'}")
    module = modules[top]
    return Design(given, source, top, is_structural(module, modules), module.cells)


def resolve_designs(given: list, top: str = None) -> list:
    """Each named design, refusing two that would share a summary and run folder."""
    designs, keys = [], {}
    for name in given:
        design = resolve_design(name, top)
        if design.name in keys:
            raise PathsError(f"designs {keys[design.name]} and {name} share the top module "
                             f"{design.name}, which keys their summaries and run folders")
        keys[design.name] = name
        designs.append(design)
    return designs


# -- One design at one corner -------------------------------------------------

def design_libraries(build: Path, corner: str, aged_state: str) -> dict:
    profile = aged_state[len("aged_"):]
    libraries = {"fresh":  build / "lib" / f"{library_name(corner, 'fresh')}.lib",
                 "aged":   build / "lib" / f"{library_name(corner, aged_state)}.lib",
                 "late":   merged_path(build, corner, "late", profile),
                 "early":  merged_path(build, corner, "early", profile)}
    for name, library in libraries.items():
        if not library.is_file():
            raise PathsError(f"{name} library {library} is missing; build and merge first")
    return libraries


def run_libraries(libraries: dict) -> dict:
    return {"fresh":      {"both": libraries["fresh"]},
            "aged":       {"both": libraries["aged"]},
            "late_early": {"max": libraries["late"], "min": libraries["early"]}}


def refuse_foreign_cells(design: Design, libraries: dict) -> None:
    """A structural design may name only cells that every library of its runs holds."""
    if not design.structural:
        return
    for library in dict.fromkeys(libraries.values()):
        try:
            mapping.refuse_foreign(f"netlist {design.file} of {design.top}", design.cells,
                                   library)
        except mapping.MappingError as error:
            raise PathsError(str(error)) from None


def timed_runs(design: Design, libraries: dict, corner: str, folder: Path) -> tuple:
    """Netlist, OpenSTA timing and SDF round trip of each library run."""
    sta, sdf, netlists = {}, {}, {}
    for run, libs in run_libraries(libraries).items():
        target = Path(folder) / run
        if design.structural:
            netlist_file = design.source
        else:
            try:
                mapped = mapping.map_design(libs.get("both", libs.get("max")), target / "map",
                                            design=design.source, top=design.top)
            except mapping.MappingError as error:
                raise PathsError(str(error)) from None
            netlist_file = mapped.netlist
        result = opensta.sdf_round_trip(netlist_file, design.top, libs, target / "sdf",
                                        strict=False)
        sta[run], sdf[run] = result.before, result
        netlists[run] = transistor.read_netlist(netlist_file, design.top, corner)
    return sta, sdf, netlists


def run_design(design, build, corner: str, aged_state: str, folder, jobs: int = 1,
               command: str = "hence-aged sta", top: str = None) -> dict:
    """Time the design on the fresh, aged and late with early libraries and check its paths."""
    if not isinstance(design, Design):
        design = resolve_design(design, top)
    build, folder = Path(build), Path(folder).resolve() / corner / design.name
    libraries = design_libraries(build, corner, aged_state)
    refuse_foreign_cells(design, libraries)

    # Timing runs and SDF
    sta, sdf, netlists = timed_runs(design, libraries, corner, folder)

    # Path checks
    fresh_dir, aged_dir = netlist_dir(corner, "fresh"), netlist_dir(corner, aged_state)
    checks = []
    for run, library, states in (
            ("fresh", libraries["fresh"], {"fresh": fresh_dir}),
            ("aged",  libraries["aged"],  {aged_state: aged_dir})):
        setting = Setting(corner, netlists[run], libraries, folder / run / "paths", jobs)
        for timed in (sta[run].longest, sta[run].shortest):
            checks.append(check_path(setting, run, timed, library, states))
    setting = Setting(corner, netlists["late_early"], libraries, folder / "late_early" / "paths",
                      jobs)
    both = {"fresh": fresh_dir, aged_state: aged_dir}
    checks.append(check_path(setting, "late", sta["late_early"].longest, libraries["late"], both))
    checks.append(check_path(setting, "early", sta["late_early"].shortest, libraries["early"],
                             both))

    longest = {run: sta[run].longest.arrival_ns for run in RUNS}
    shortest = {run: sta[run].shortest.arrival_ns for run in RUNS}
    return {
        "corner":    corner,
        "design":    design.name,
        "file":      design.file,
        "profile":   aged_state,
        "command":   command,
        "libraries": {name: str(library) for name, library in libraries.items()},
        "sta":       {run: {"longest": longest[run], "shortest": shortest[run],
                            "longest_path": f"{sta[run].longest.startpoint} -> "
                                            f"{sta[run].longest.endpoint}",
                            "stages": len(sta[run].longest.stages)} for run in RUNS},
        "sdf":       {run: {"lines": [f"longest {sdf[run].longest.describe()}",
                                      f"shortest {sdf[run].shortest.describe()}"],
                            "passed": sdf[run].passed} for run in RUNS},
        "checks":    [check.to_json() for check in checks],
        "aged_over_fresh": longest["aged"] / longest["fresh"],
        "merge_pessimism_ns": {
            "late":  longest["late_early"] - max(longest["fresh"], longest["aged"]),
            "early": shortest["late_early"] - min(shortest["fresh"], shortest["aged"])},
        "passed":    (all(check.passed for check in checks)
                      and all(result.passed for result in sdf.values())),
    }


def summary_path(out: Path, corner: str, design: str, aged_state: str) -> Path:
    return Path(out) / "report" / f"paths_{corner}_{design}_{aged_state[len('aged_'):]}.json"


def write_summary(summary: dict, out: Path) -> Path:
    target = summary_path(out, summary["corner"], summary["design"], summary["profile"])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(summary, indent=1) + "\n")
    return target


def summary_lines(summary: dict) -> list:
    lines = [f"STA {summary['corner']} {summary['design']} {run}: longest "
             f"{figures['longest']:.6f} ns, shortest {figures['shortest']:.6f} ns"
             for run, figures in summary["sta"].items()]
    lines += [f"SDF {'PASS' if figures['passed'] else 'MISS'} {summary['corner']} "
              f"{summary['design']} {run}: {line}"
              for run, figures in summary["sdf"].items() for line in figures["lines"]]
    for check in summary["checks"]:
        spice = ", ".join(f"{state} {value:.6f}" for state, value in check["spice_ns"].items())
        lines.append(f"{'PASS' if check['passed'] else 'MISS'} path {check['library']} "
                     f"{check['path']} {check['startpoint']} {check['start_edge']} -> "
                     f"{check['endpoint']} ({check['stages']} stages): path-based "
                     f"{check['path_ns']:.6f} ns against ngspice {check['reference_ns']:.6f} ns "
                     f"({spice}), {100 * check['error']:+.2f}% of the {100 * BOUND:g}% bound, "
                     f"design arrival {check['design_ns']:.6f} ns")
    lines.append(f"aged over fresh, longest path {summary['aged_over_fresh']:.4f}")
    lines.append(f"PATHS {'PASS' if summary['passed'] else 'FAIL'} {summary['corner']} "
                 f"{summary['design']}")
    return lines
