# -----------------------------------------------------------------------------
# bench.py
# Build benchmark as ratios against CharLib in one run
# -----------------------------------------------------------------------------

import datetime
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

KIT_POINTS       = 49
OVERHEAD_TARGET  = 0.05      # below
LIBRARY_TARGET   = 0.5       # at most
TRANSIENT_TARGET = 0.4       # at most
SAME_FIGURE      = 1e-9      # relative, for a figure copied from one record to another

PENDING_PREFIX = "hence-aged:bench:"
PENDING_WIDTH  = 38
STAGE_KEYS     = ("name", "tasks", "transients", "seconds", "cpu_seconds")

NO_RECORD = ("no CharLib speed record was given, so the library and transient ratios cannot be "
             "taken. Pass --peer with the speed.json that hence-aged peer writes.")


class BenchError(ValueError):
    pass


# -- Figures ------------------------------------------------------------------

@dataclass
class StageFigures:
    name:        str
    tasks:       int
    transients:  int
    seconds:     float
    cpu_seconds: float
    jobs:        int

    @property
    def overhead(self) -> float:
        """One less the ngspice time over the wall time of every job."""
        if self.seconds <= 0.0:
            raise BenchError(f"stage {self.name} has no wall time")
        return 1.0 - self.cpu_seconds / (self.seconds * self.jobs)


def number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{what} is {value!r}, not a finite number")
    if value < 0:
        raise BenchError(f"{what} is {value!r}, which is negative")
    return float(value)


def _check_cpu(what: str, cpu_seconds: float, seconds: float, jobs: int) -> None:
    # Refuse CPU above wall time times jobs, which no run reaches and which would turn
    # the overhead negative
    if cpu_seconds > seconds * jobs:
        raise BenchError(f"{what} gives {cpu_seconds:.2f} s of ngspice CPU over {seconds:.2f} s "
                         f"of wall on {jobs} job{'s' if jobs > 1 else ''}, more than the "
                         f"{seconds * jobs:.2f} s they had")


def stage_figures(report: dict) -> list:
    """Stages of a build report that ran ngspice, with the report's job count."""
    jobs = report.get("jobs")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BenchError(f"build report gives jobs {jobs!r}, not a count of one or more")
    stages = report.get("stages")
    if not isinstance(stages, list) or not stages:
        raise BenchError("build report has no stages")
    figures = []
    for index, stage in enumerate(stages):
        missing = [key for key in STAGE_KEYS if key not in stage]
        if missing:
            raise BenchError(f"stage {index} of the build report lacks {', '.join(missing)}")
        name = stage["name"]
        figure = StageFigures(
            name=name,
            tasks=int(number(stage["tasks"], f"stage {name} tasks")),
            transients=int(number(stage["transients"], f"stage {name} transients")),
            seconds=number(stage["seconds"], f"stage {name} seconds"),
            cpu_seconds=number(stage["cpu_seconds"], f"stage {name} cpu_seconds"),
            # Stress and leakage run one operating point deck at a time
            jobs=1 if name in ("stress", "leakage") else jobs)
        _check_cpu(f"stage {name}", figure.cpu_seconds, figure.seconds, figure.jobs)
        if figure.tasks:
            figures.append(figure)
    if not any(stage.name.startswith("grid") for stage in figures):
        raise BenchError("build report has no grid stage")
    return figures


def whole_overhead(figures: list, seconds: float, jobs: int) -> float:
    """One less all ngspice time over the build's wall time on every job."""
    if seconds <= 0.0:
        raise BenchError("the build has no wall time")
    cpu_seconds = sum(stage.cpu_seconds for stage in figures)
    _check_cpu("the build", cpu_seconds, seconds, jobs)
    return 1.0 - cpu_seconds / (seconds * jobs)


def points_per_run(figures: list) -> float:
    """Transients of the arc stages over the runs of the first grid step."""
    arc_stages = [stage for stage in figures if stage.name not in ("stress", "leakage")]
    first = next(stage for stage in arc_stages if stage.name.startswith("grid"))
    return sum(stage.transients for stage in arc_stages) / first.tasks


def project_totals(figures: list) -> tuple:
    """Transients, wall over jobs and ngspice CPU of the stages that ran transients."""
    stages = [stage for stage in figures if stage.transients > 0]
    return (sum(stage.transients for stage in stages),
            sum(stage.seconds * stage.jobs for stage in stages),
            sum(stage.cpu_seconds for stage in stages))


def _same(first: float, second: float) -> bool:
    return math.isclose(first, second, rel_tol=SAME_FIGURE)


# -- Machine ------------------------------------------------------------------

@dataclass
class Machine:
    cores: int
    load:  tuple      # 1, 5 and 15 minute load averages

    def text(self) -> str:
        one, five, fifteen = self.load
        return (f"{self.cores} cores at load averages of {one:.2f}, {five:.2f} and "
                f"{fifteen:.2f} over 1, 5 and 15 minutes")


def machine_state() -> dict:
    """Core count and load averages of this machine now."""
    return {"cores": os.cpu_count(), "load": list(os.getloadavg())}


def read_machine(source: dict, what: str) -> Machine:
    machine = source.get("machine")
    if not isinstance(machine, dict):
        raise BenchError(f"{what} gives no machine figures, so its core count and load are "
                         f"unknown")
    cores = machine.get("cores")
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise BenchError(f"{what} gives {cores!r} cores, not a count of one or more")
    load = machine.get("load")
    if not isinstance(load, list) or len(load) != 3:
        raise BenchError(f"{what} gives load {load!r}, not the 1, 5 and 15 minute averages")
    return Machine(cores, tuple(number(value, f"{what} load average") for value in load))


# -- Ratios -------------------------------------------------------------------

@dataclass
class Ratio:
    key:     str
    target:  str
    what:    str       # the ratio in words, for its pending row
    value:   float
    limit:   float
    below:   bool      # the value must stay under the limit, not reach it
    percent: bool
    figures: str

    @property
    def met(self) -> bool:
        return self.value < self.limit if self.below else self.value <= self.limit

    @property
    def value_text(self) -> str:
        return f"{100 * self.value:.2f}%" if self.percent else f"{self.value:.4f}"

    @property
    def limit_text(self) -> str:
        limit = f"{100 * self.limit:g}%" if self.percent else f"{self.limit:g}"
        return f"below {limit}" if self.below else f"at most {limit}"

    def pending_row(self, run: str) -> str:
        key = f"{PENDING_PREFIX}{self.key}".ljust(PENDING_WIDTH - 1)
        return (f"{key} {self.what} {self.value_text}, {self.figures}, target "
                f"{self.limit_text} ({run})")


def overhead_ratio(figures: list, seconds: float, jobs: int, build: str) -> Ratio:
    cpu_seconds = sum(stage.cpu_seconds for stage in figures)
    return Ratio("overhead", "Job overhead", f"job overhead of the {build}",
                 whole_overhead(figures, seconds, jobs), OVERHEAD_TARGET, True, True,
                 f"{cpu_seconds:.1f} s of ngspice CPU in {seconds:.1f} s of wall on {jobs} jobs")


def library_ratio(seconds: float, peer: dict, build: str) -> Ratio:
    charlib_wall = peer["charlib_wall"]
    return Ratio("library", "Cost of the whole library",
                 f"wall time of the {build} over CharLib's", seconds / charlib_wall,
                 LIBRARY_TARGET, False, False,
                 f"build {seconds:.1f} s against CharLib {charlib_wall:.1f} s for the "
                 f"{len(peer['cells'])} fresh cells, both on {peer['jobs']} jobs")


def transient_ratio(peer: dict) -> Ratio:
    charlib, project = peer["tools"]["CharLib"], peer["tools"]["project"]
    return Ratio("transient", "Cost of a transient",
                 "CPU time of a project transient over a CharLib one",
                 project.cpu_each / charlib.cpu_each, TRANSIENT_TARGET, False, False,
                 f"{1e3 * project.cpu_each:.1f} ms of ngspice CPU against "
                 f"{1e3 * charlib.cpu_each:.1f} ms of CharLib's whole process")


def run_label(commit: str, changed: bool, build) -> str:
    """The run as a pending row names it."""
    state = " with uncommitted changes" if changed else ""
    return f"hence-aged bench at {commit[:7]}{state} on {build}"


# -- Benchmark ----------------------------------------------------------------

@dataclass
class Benchmark:
    figures:  list
    seconds:  float
    jobs:     int
    cells:    int
    per_run:  float
    machine:  Machine
    peer:     dict
    ratios:   list
    path:     Path | None = None

    @property
    def missed(self) -> list:
        return [ratio for ratio in self.ratios if not ratio.met]

    def summary(self) -> list:
        """Information lines, then one line a ratio with its verdict."""
        lines = [f"build     {self.seconds:.1f} s of wall on {self.jobs} jobs, "
                 f"{self.per_run:.1f} points a run against the kit grid's {KIT_POINTS}, "
                 f"{self.machine.text()} when the build ended",
                 f"CharLib   {self.peer['charlib_wall']:.1f} s of wall on {self.peer['jobs']} "
                 f"jobs, {self.peer['machine'].text()} when the peer run ended"]
        for ratio in self.ratios:
            lines.append(f"{ratio.key:<9} {ratio.value_text:>8}  {ratio.limit_text:<12} "
                         f"{'met' if ratio.met else 'missed'}")
        return lines

    def pending_rows(self, run: str) -> list:
        return [ratio.pending_row(run) for ratio in self.missed]


def measure(report: dict, peer: dict | None) -> Benchmark:
    if peer is None:
        raise BenchError(NO_RECORD)
    figures = stage_figures(report)
    seconds = number(report.get("seconds"), "build seconds")
    jobs = report["jobs"]

    # Stages run one after another inside the build's clock
    staged = sum(number(stage["seconds"], f"stage {stage['name']} seconds")
                 for stage in report["stages"])
    if staged > seconds:
        raise BenchError(f"the stages take {staged:.2f} s of wall, more than the build's "
                         f"{seconds:.2f} s")
    cells = len(report.get("grids", {}))
    build = f"{cells}-cell {report.get('corner')} build"
    ratios = [overhead_ratio(figures, seconds, jobs, build),
              library_ratio(seconds, peer, build),
              transient_ratio(peer)]
    return Benchmark(figures, seconds, jobs, cells, points_per_run(figures),
                     read_machine(report, "build report"), peer, ratios)


# -- Document -----------------------------------------------------------------

def run_rows(build_command: str, commit: str, changed: bool, day: datetime.date) -> list:
    revision = f"`{commit}`" + (", with uncommitted changes to tracked files" if changed else "")
    return [("Build", f"`{build_command}`"), ("Commit", revision), ("Report date", day.isoformat())]


def _table(header: list, rows: list) -> list:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
            *[line(row) for row in rows]]


def document(report: dict, command: str, build_command: str, rows_of_run: list,
             peer: dict | None = None) -> str:
    return document_text(report, measure(report, peer), command, rows_of_run)


def document_text(report: dict, result: Benchmark, command: str, rows_of_run: list) -> str:
    lines = ["# Build benchmark", "",
             f"This report is generated by `{command}`. Do not edit it. Run the command again "
             "instead. It reads the build report and the CharLib speed record of one run and "
             "times nothing itself. Speed is judged only by ratios taken within that run, "
             "because an absolute time on a shared machine moves between runs of the same "
             "build.", "",
             "The run that made it is given below.", "",
             *_table(["Item", "Value"], rows_of_run), "",
             "## 1 Build", "",
             f"The build characterised {result.cells} cells at {report.get('corner')} in states "
             f"{', '.join(report.get('states', []))} with {result.jobs} jobs, one ngspice "
             f"process each, in {result.seconds:.1f} s of wall time. When it ended the machine "
             f"had {result.machine.text()}. The wall time is information and is not judged.", "",
             "## 2 Stages", "",
             "Each stage that ran ngspice is given below with its summed ngspice CPU time and "
             "its job overhead, one less that time over the wall time of every job. The stress "
             "and leakage stages run one deck at a time, so their overhead is taken over one "
             "job.", ""]
    rows = [[stage.name, stage.tasks, stage.transients, f"{stage.seconds:.1f}",
             f"{stage.cpu_seconds:.1f}", stage.jobs, f"{100 * stage.overhead:.1f}"]
            for stage in result.figures]
    lines += _table(["Stage", "Runs", "Transients", "Wall, s", "ngspice CPU, s", "Jobs",
                     "Overhead, %"], rows)
    total_transients = sum(stage.transients for stage in result.figures)
    lines += ["",
              f"The build ran {total_transients} transients and operating points. Each run of "
              f"one pin, output edge, side state and state simulated {result.per_run:.1f} points "
              f"on average over all its rounds, against the {KIT_POINTS} grid points of the "
              "kit's tables. This count is information and is not judged."]
    lines += peer_section(result.peer, result.seconds)
    lines += ["", "## 4 Targets", "",
              "Each target is a ratio of two figures of this run. The targets, the figures and "
              "the ratios are given below.", ""]
    rows = [[ratio.target, ratio.limit_text, ratio.figures, ratio.value_text,
             "met" if ratio.met else "missed"] for ratio in result.ratios]
    lines += _table(["Target", "Limit", "Figures", "Ratio", "Verdict"], rows)
    lines += ["",
              f"`hence-aged bench` prints each missed ratio as a row for signoff/pending, keyed "
              f"{PENDING_PREFIX}overhead, {PENDING_PREFIX}library or "
              f"{PENDING_PREFIX}transient, and then exits with status 1."]
    return "\n".join(lines) + "\n"


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{what} {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise BenchError(f"{what} {path} holds a JSON {type(data).__name__}, not an object")
    return data


# -- CharLib side by side -----------------------------------------------------

@dataclass
class ToolSpeed:
    tool:       str
    transients: int
    wall:       float      # s, summed over jobs
    cpu:        float      # s
    note:       str

    @property
    def wall_each(self) -> float:
        return self.wall / self.transients

    @property
    def cpu_each(self) -> float:
        return self.cpu / self.transients


def _tool_speeds(record: dict, path: Path) -> dict:
    items = record.get("tools")
    if not isinstance(items, list):
        raise BenchError(f"peer speed record {path} gives tools {items!r}, not a list")
    tools = {}
    for item in items:
        if not isinstance(item, dict):
            raise BenchError(f"peer speed record {path} gives tool entry {item!r}, not an object")
        name = item.get("tool")
        if name in tools:
            raise BenchError(f"peer speed record {path} gives {name} twice")
        transients = item.get("transients")
        if isinstance(transients, bool) or not isinstance(transients, int) or transients < 1:
            raise BenchError(f"peer speed record {path}: {name} ran {transients!r} transients")
        speed = ToolSpeed(name, transients, number(item.get("wall"), f"{name} wall"),
                          number(item.get("cpu"), f"{name} CPU"), str(item.get("note")))
        if speed.wall <= 0.0 or speed.cpu <= 0.0:
            raise BenchError(f"peer speed record {path}: {name} took no time")
        tools[name] = speed
    missing = [name for name in ("CharLib", "project") if name not in tools]
    if missing:
        raise BenchError(f"peer speed record {path} lacks the {' and '.join(missing)} figures")
    if len(tools) != 2:
        raise BenchError(f"peer speed record {path} holds {sorted(map(str, tools))}, not "
                         f"CharLib and project")
    return tools


def read_peer(path, report_path, report: dict) -> dict:
    """Speed record of a peer run, held to the build report that the benchmark reads."""
    if path is None:
        raise BenchError(NO_RECORD)
    path = Path(path)
    record = read_json(path, "peer speed record")

    # Same build, corner, jobs and cells
    source = record.get("build_report")
    if source is None or Path(source).resolve() != Path(report_path).resolve():
        raise BenchError(f"peer speed record {path} was taken against {source}, not "
                         f"{report_path}")
    if record.get("corner") != report.get("corner") or record.get("jobs") != report.get("jobs"):
        raise BenchError(f"peer speed record {path} ran at {record.get('corner')} on "
                         f"{record.get('jobs')} jobs, the build at {report.get('corner')} on "
                         f"{report.get('jobs')}")
    cells = record.get("cells")
    if (not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells)
            or sorted(cells) != sorted(report.get("grids", {}))):
        raise BenchError(f"peer speed record {path} ran CharLib on {cells!r}, the build "
                         f"characterised {sorted(report.get('grids', {}))}")

    # CharLib figures
    tools = _tool_speeds(record, path)
    if "charlib_wall" not in record:
        raise BenchError(f"peer speed record {path} lacks charlib_wall, CharLib's wall time "
                         f"for its cells")
    charlib_wall = number(record["charlib_wall"], f"peer speed record {path} charlib_wall")
    if charlib_wall <= 0.0:
        raise BenchError(f"peer speed record {path} gives CharLib no wall time")

    # A record of an earlier build of the same folder no longer matches its report
    build_seconds = number(record.get("build_seconds"), f"peer speed record {path} build_seconds")
    seconds = number(report.get("seconds"), "build seconds")
    if not _same(build_seconds, seconds):
        raise BenchError(f"peer speed record {path} was taken against a build of "
                         f"{build_seconds:.2f} s, the build report gives {seconds:.2f} s")
    transients, wall, cpu_seconds = project_totals(stage_figures(report))
    project = tools["project"]
    if (project.transients != transients or not _same(project.cpu, cpu_seconds)
            or not _same(project.wall, wall)):
        raise BenchError(f"peer speed record {path} gives the project {project.transients} "
                         f"transients in {project.wall:.2f} s of wall and {project.cpu:.2f} s "
                         f"of CPU, the build report {transients} in {wall:.2f} s and "
                         f"{cpu_seconds:.2f} s")
    machine = read_machine(record, f"peer speed record {path}")
    return {**record, "tools": tools, "charlib_wall": charlib_wall, "machine": machine}


def peer_section(peer: dict, build_seconds: float) -> list:
    charlib, project = peer["tools"]["CharLib"], peer["tools"]["project"]
    cells = peer["cells"]
    rows = [[speed.tool, speed.transients, f"{1e3 * speed.wall_each:.1f}",
             f"{1e3 * speed.cpu_each:.1f}", speed.note] for speed in (charlib, project)]
    lines = ["", "## 3 CharLib side by side", "",
             f"`{peer['command']}` ran CharLib on the same {len(cells)} cells at "
             f"{peer['corner']} on the kit grid, after this build and on the same "
             f"{peer['jobs']} jobs. When it ended the machine had {peer['machine'].text()}. "
             f"The time of one transient of each tool is given below. Wall time is summed over "
             f"jobs. CharLib's CPU time is its whole process, the project's that of ngspice "
             f"alone.", ""]
    lines += _table(["Tool", "Transients", "Wall a transient, ms", "CPU a transient, ms",
                     "Unit of work"], rows)
    lines += ["",
              f"A CharLib transient took {charlib.wall_each / project.wall_each:.2f} times the "
              f"project's wall time and {charlib.cpu_each / project.cpu_each:.2f} times its "
              f"CPU time. The project refines its grid, so it ran {project.transients} "
              f"transients and operating points where CharLib ran {charlib.transients}. The "
              f"whole build took {build_seconds:.1f} s and CharLib {peer['charlib_wall']:.1f} s "
              f"of wall time."]
    return lines


def write_benchmark(report_path, out, command: str, build_command: str,
                    rows_of_run: list, peer_path=None) -> Benchmark:
    path = Path(report_path)
    report = read_json(path, "build report")
    peer = read_peer(peer_path, path, report)
    result = measure(report, peer)
    target = Path(out) / "benchmark.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(document_text(report, result, command, rows_of_run))
    result.path = target
    return result
