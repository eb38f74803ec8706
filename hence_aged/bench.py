# -----------------------------------------------------------------------------
# bench.py
# Build benchmark from the stage figures of a build report
# -----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

KIT_POINTS      = 49
OVERHEAD_TARGET = 0.10
WALL_TARGET_S   = 600.0
TARGET_JOBS     = 8

STAGE_KEYS = ("name", "tasks", "transients", "seconds", "cpu_seconds")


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


# -- Document -----------------------------------------------------------------

def run_rows(build_command: str, commit: str, changed: bool, day) -> list:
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
    figures = stage_figures(report)
    seconds = number(report.get("seconds"), "build seconds")
    jobs = report["jobs"]

    # Stages run one after another inside the build's clock
    staged = sum(number(stage["seconds"], f"stage {stage['name']} seconds")
                 for stage in report["stages"])
    if staged > seconds:
        raise BenchError(f"the stages take {staged:.2f} s of wall, more than the build's "
                         f"{seconds:.2f} s")
    overhead = whole_overhead(figures, seconds, jobs)
    per_run = points_per_run(figures)
    cells = len(report.get("grids", {}))

    lines = ["# Build benchmark", "",
             f"This report is generated by `{command}`. Do not edit it. Run the command again "
             "instead. It reads the build report and times nothing itself.", "",
             "The run that made it is given below.", "",
             *_table(["Item", "Value"], rows_of_run), "",
             "## 1 Build", "",
             f"The build characterised {cells} cells at {report.get('corner')} in states "
             f"{', '.join(report.get('states', []))} with {jobs} jobs, one ngspice process "
             f"each, in {seconds:.1f} s of wall time.", "",
             "## 2 Stages", "",
             "Each stage that ran ngspice is given below with its summed ngspice CPU time and "
             "its job overhead, one less that time over the wall time of every job. The stress "
             "and leakage stages run one deck at a time, so their overhead is taken over one "
             "job.", ""]
    rows = [[stage.name, stage.tasks, stage.transients, f"{stage.seconds:.1f}",
             f"{stage.cpu_seconds:.1f}", stage.jobs, f"{100 * stage.overhead:.1f}"]
            for stage in figures]
    lines += _table(["Stage", "Runs", "Transients", "Wall, s", "ngspice CPU, s", "Jobs",
                     "Overhead, %"], rows)
    total_transients = sum(stage.transients for stage in figures)
    lines += ["",
              f"The build ran {total_transients} transients and operating points. Each run of "
              f"one pin, output edge, side state and state simulated {per_run:.1f} points on "
              f"average over all its rounds, against the {KIT_POINTS} grid points of the kit's "
              "tables.", "",
              "## 3 Targets", "",
              "The targets and the measured figures are given below.", ""]
    wall_met = seconds <= WALL_TARGET_S and jobs <= TARGET_JOBS
    rows = [[f"Eight-cell corner, fresh and aged, on {TARGET_JOBS} cores",
             f"{WALL_TARGET_S / 60:.0f} min", f"{seconds / 60:.1f} min on {jobs} jobs",
             "met" if wall_met else "missed"],
            ["Job overhead of the whole build", f"{100 * OVERHEAD_TARGET:.0f}%",
             f"{100 * overhead:.2f}%", "met" if overhead < OVERHEAD_TARGET else "missed"]]
    lines += _table(["Target", "Limit", "Measured", "Verdict"], rows)
    if peer is not None:
        lines += peer_section(peer, seconds)
    return "\n".join(lines) + "\n"


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{what} {path} cannot be read: {error}") from None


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


def read_peer(path, report_path, report: dict) -> dict:
    """Speed record of a peer run, held to the build report that the benchmark reads."""
    path = Path(path)
    record = read_json(path, "peer speed record")
    source = record.get("build_report")
    if source is None or Path(source).resolve() != Path(report_path).resolve():
        raise BenchError(f"peer speed record {path} was taken against {source}, not "
                         f"{report_path}")
    if record.get("corner") != report.get("corner") or record.get("jobs") != report.get("jobs"):
        raise BenchError(f"peer speed record {path} ran at {record.get('corner')} on "
                         f"{record.get('jobs')} jobs, the build at {report.get('corner')} on "
                         f"{report.get('jobs')}")
    tools = {}
    for item in record.get("tools") or []:
        name = item.get("tool")
        transients = item.get("transients")
        if isinstance(transients, bool) or not isinstance(transients, int) or transients < 1:
            raise BenchError(f"peer speed record {path}: {name} ran {transients!r} transients")
        speed = ToolSpeed(name, transients, number(item.get("wall"), f"{name} wall"),
                          number(item.get("cpu"), f"{name} CPU"), str(item.get("note")))
        if speed.wall <= 0.0 or speed.cpu <= 0.0:
            raise BenchError(f"peer speed record {path}: {name} took no time")
        tools[name] = speed
    if set(tools) != {"CharLib", "project"}:
        raise BenchError(f"peer speed record {path} holds {sorted(tools)}, not CharLib and "
                         f"project")
    number(record.get("charlib_wall"), "CharLib wall")
    return {**record, "tools": tools}


def peer_section(peer: dict, build_seconds: float) -> list:
    charlib, project = peer["tools"]["CharLib"], peer["tools"]["project"]
    cells = peer.get("cells") or []
    rows = [[speed.tool, speed.transients, f"{1e3 * speed.wall_each:.1f}",
             f"{1e3 * speed.cpu_each:.1f}", speed.note] for speed in (charlib, project)]
    lines = ["", "## 4 CharLib side by side", "",
             f"`{peer['command']}` ran CharLib on the same {len(cells)} cells at "
             f"{peer['corner']} on the kit grid, after this build and on the same "
             f"{peer['jobs']} jobs. The time of one transient of each tool is given below. Wall "
             f"time is summed over jobs. CharLib's CPU time is its whole process, the "
             f"project's that of ngspice alone.", ""]
    lines += _table(["Tool", "Transients", "Wall a transient, ms", "CPU a transient, ms",
                     "Unit of work"], rows)
    lines += ["",
              f"A CharLib transient took {charlib.wall_each / project.wall_each:.2f} times the "
              f"project's wall time and {charlib.cpu_each / project.cpu_each:.2f} times its "
              f"CPU time. The project refines its grid, so it ran {project.transients} "
              f"transients and operating points where CharLib ran {charlib.transients}. The "
              f"whole build took {build_seconds:.1f} s and CharLib "
              f"{number(peer['charlib_wall'], 'CharLib wall'):.1f} s of wall time."]
    return lines


def write_benchmark(report_path, out, command: str, build_command: str,
                    rows_of_run: list, peer_path=None) -> Path:
    path = Path(report_path)
    report = read_json(path, "build report")
    peer = read_peer(peer_path, path, report) if peer_path is not None else None
    text = document(report, command, build_command, rows_of_run, peer)
    target = Path(out) / "benchmark.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
