# -----------------------------------------------------------------------------
# opensta.py
# OpenSTA library reads, path timing and SDF
# -----------------------------------------------------------------------------

import re
import shutil
import struct
import subprocess
from collections import Counter
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from hence_aged import kit, libread, mapping
from hence_aged.mapping import MappingError
from hence_aged.sta.reported import (CLOCK_PERIOD_NS, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF,
                                PathError, Stage, TimedPath)

STA         = "sta"
STA_OPTIONS = ["-no_init", "-no_splash", "-exit"]
SCRIPT      = "read_libraries.tcl"
STA_LOG     = "sta.log"
SUMMARY     = "readers.txt"

_LIBRARY   = re.compile(r"^read_libraries library (\S+) (.+)$")
_LACKS     = re.compile(r"^read_libraries lacks (\S+) (\S+)$")
_INSTANCES = re.compile(r"^read_libraries instances (\d+)$")
_REPORT    = (_LIBRARY, _LACKS, _INSTANCES)
_PROBLEM   = re.compile(r"error|warning", re.IGNORECASE)


class TimingError(RuntimeError):
    def __init__(self, message: str, lines: list = None):
        super().__init__(message)
        self.lines = lines if lines is not None else message.splitlines()


@dataclass
class ReadResult:
    corner:        str
    late:          Path
    early:         Path
    late_library:  str
    early_library: str
    mapped:        dict     # cell name to instance count from Yosys
    instances:     int
    netlist:       Path
    yosys_log:     Path
    log:           Path

    @property
    def mapped_cells(self) -> int:
        return sum(self.mapped.values())

    def describe(self) -> str:
        return (f"READ PASS {self.corner}: late {self.late_library} "
                f"(Yosys {self.mapped_cells} cells), early {self.early_library}, "
                f"OpenSTA linked {self.instances} instances")


# -- Inputs -------------------------------------------------------------------

def corner_label(path) -> str:
    """Kit corner named in the file name, else the file name itself."""
    stem = Path(path).stem
    for corner in sorted(kit.CORNER_SECTIONS, key=len, reverse=True):
        if corner in stem:
            return corner
    return stem


def tcl_word(value, what: str) -> str:
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise TimingError(f"{what} {text!r} cannot be quoted in a Tcl script")
    return "{" + text + "}"


def script_text(late: Path, early: Path, netlist: Path, top: str) -> str:
    template = resources.files("hence_aged").joinpath("sta", "tcl", SCRIPT).read_text()
    call = " ".join(["read_libraries", tcl_word(late, "late Liberty path"),
                     tcl_word(early, "early Liberty path"), tcl_word(netlist, "netlist path"),
                     tcl_word(top, "top module")])
    return f"{template}\n{call}\n"


# -- OpenSTA run --------------------------------------------------------------

def problem_lines(text: str, report=_REPORT) -> list:
    """Lines naming an error or a warning, other than the script's own report lines."""
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        if any(pattern.match(stripped) for pattern in report):
            continue
        if _PROBLEM.search(stripped):
            problems.append(stripped)
    return problems


def check_run(output: str, exit_status: int, log: Path, report=_REPORT) -> None:
    """Fail on any error or warning line, then on a non-zero exit."""
    problems = problem_lines(output, report)
    if problems:
        shown = "\n".join(dict.fromkeys(problems))
        raise TimingError(f"OpenSTA reported errors or warnings (exit {exit_status}, "
                          f"log {log}):\n{shown}")
    if exit_status != 0:
        raise TimingError(f"OpenSTA ended with exit {exit_status} (log {log}):\n"
                          f"{output.strip()[-2000:]}")


def run_opensta(script: Path, log: Path) -> tuple:
    """Exit status and output of OpenSTA on the script, the output also kept in the log."""
    if shutil.which(STA) is None:
        raise TimingError(f"OpenSTA binary {STA} is not on PATH")
    command = [STA, *STA_OPTIONS, str(script)]
    completed = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(completed.stdout)
    return completed.returncode, completed.stdout


def parse_output(output: str, exit_status: int, log: Path) -> tuple:
    """Library names by file, cells the libraries lack, and the linked instance count."""
    check_run(output, exit_status, log)

    libraries, lacking, instances, unexpected = {}, [], None, []
    for line in output.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if match := _LIBRARY.match(stripped):
            libraries[match.group(2)] = match.group(1)
        elif match := _LACKS.match(stripped):
            lacking.append((match.group(1), match.group(2)))
        elif match := _INSTANCES.match(stripped):
            instances = int(match.group(1))
        else:
            unexpected.append(stripped)
    if unexpected:
        shown = "\n".join(unexpected[:20])
        raise TimingError(f"OpenSTA printed lines the read does not expect (log {log}):\n{shown}")
    if instances is None:
        raise TimingError(f"OpenSTA output has no closing instance count line, so the "
                          f"script stopped early (log {log})")
    return libraries, lacking, instances


# -- Read check ---------------------------------------------------------------

def read_check(late, early, folder) -> ReadResult:
    """Map the design onto the late library, then link it in OpenSTA with both libraries."""
    late, early, folder = Path(late).resolve(), Path(early).resolve(), Path(folder).resolve()
    for path, what in ((late, "late"), (early, "early")):
        if not path.is_file():
            raise TimingError(f"{what} Liberty {path} is missing")
        tcl_word(path, f"{what} Liberty path")
    tcl_word(folder.resolve(), "folder path")
    corner = corner_label(late)

    # Yosys onto the late library
    folder.mkdir(parents=True, exist_ok=True)
    try:
        mapped = mapping.map_design(late, folder, design=mapping.DESIGN, top=mapping.TOP)
    except MappingError as error:
        raise TimingError(str(error)) from None
    mapped_cells = sum(mapped.counts.values())
    netlist = mapped.netlist.resolve()

    # OpenSTA with both libraries
    script = folder.resolve() / SCRIPT
    log = folder.resolve() / STA_LOG
    log.unlink(missing_ok=True)
    script.write_text(script_text(late, early, netlist, mapping.TOP))
    exit_status, output = run_opensta(script, log)
    libraries, lacking, instances = parse_output(output, exit_status, log)

    # Libraries and instances against the inputs
    names = {}
    for path, what in ((late, "late"), (early, "early")):
        if str(path) not in libraries:
            raise TimingError(f"OpenSTA lists no library read from the {what} "
                              f"Liberty {path} (log {log})")
        names[what] = libraries[str(path)]
    if len(libraries) != 2:
        listed = ", ".join(f"{name} ({path})" for path, name in libraries.items())
        raise TimingError(f"OpenSTA lists {len(libraries)} libraries, not the late "
                          f"and the early one: {listed} (log {log})")
    if lacking:
        shown = ", ".join(f"{name} lacks {cell}" for name, cell in lacking)
        raise TimingError("cells of the mapped netlist are missing from a "
                          f"library: {shown} (log {log})")
    if instances != mapped_cells:
        raise TimingError(f"OpenSTA linked {instances} instances but Yosys mapped "
                          f"{mapped_cells} cells (log {log})")
    return ReadResult(corner, late, early, names["late"], names["early"], mapped.counts,
                      instances, netlist, mapped.log, log)


def read_all(pairs, folder) -> list:
    """Report lines of every (late, early) pair, the summary last.

    Every pair is read in a folder of its own before any failure is raised. The
    TimingError raised then carries the same lines.
    """
    pairs, folder = list(pairs), Path(folder)
    if not pairs:
        raise TimingError("READERS FAIL: no late and early library pair was given")
    folder.mkdir(parents=True, exist_ok=True)

    lines, failed, libraries = [], [], set()
    for index, (late, early) in enumerate(pairs, start=1):
        corner = corner_label(late)
        libraries.update({Path(late).resolve(), Path(early).resolve()})
        try:
            result = read_check(late, early, folder / f"{index:02d}_{corner}")
        except TimingError as error:
            message = str(error).splitlines() or ["no message"]
            failed.append(corner)
            lines.append(f"READ FAIL {corner}: {message[0]}")
            lines += [f"  {line}" for line in message[1:]]
            continue
        lines.append(result.describe())

    if failed:
        lines.append(f"READERS FAIL: {len(failed)} of {len(pairs)} runs failed "
                     f"({', '.join(failed)})")
    else:
        lines.append(f"READERS PASS: {len(libraries)} libraries")
    (folder / SUMMARY).write_text("\n".join(lines) + "\n")
    if failed:
        raise TimingError("\n".join(lines), lines)
    return lines


# -- Path timing --------------------------------------------------------------

TIME_SCRIPT      = "time_design.tcl"
TIME_LOG         = "time_design.log"
PRINTED_NS       = 1e-6     # last digit of the report and of the SDF
SDF_DIGITS       = 6
MODES            = ({"both"}, {"max", "min"})
EDGE_NAMES       = {"^": "rise", "v": "fall"}
UNATE_SENSES     = ("positive_unate", "negative_unate")
SDF_EDGES        = {"rise": "posedge", "fall": "negedge"}

# OpenSTA holds the library time unit as a single-precision float and divides
# by it when it writes SDF, so the arc dump is scaled by that same number. With
# 1e-9 itself, 6.42254999e-11 s prints as 0.064225 where the SDF has 0.064226.
NS_AS_FLOAT = struct.unpack("f", struct.pack("f", 1e-9))[0]

_N    = r"(-?\d+\.\d+)"
_EDGE = r"([\^v])"
_PIN  = r"(\S+)/([^/\s]+) \((\S+)\)"

_SECTION = re.compile(r"^time_design (begin|end) (units|path max|path min|annotation|arcs)$")
_TIMED   = re.compile(r"^time_design instances (\d+)$")
_WIRES   = re.compile(r"^time_design wires (\d+) (\S+)$")
_DONE    = "time_design done"

_RULE          = re.compile(r"^-+$")
_CLOCK_EDGE    = re.compile(rf"^{_N}\s+{_N}\s+{_N}\s+clock vclk \(rise edge\)$")
_CLOCK_NETWORK = re.compile(rf"^{_N}\s+{_N}\s+clock network delay \(ideal\)$")
_IN_PORT       = re.compile(rf"^{_N}\s+{_N}\s+{_N}\s+{_N}\s+{_EDGE} (\S+) \(in\)$")
_NET           = re.compile(r"^(\S+) \(net\)$")
_LOAD          = re.compile(rf"^{_N}\s+{_N}\s+{_N}\s+{_EDGE} {_PIN}$")
_DRIVER        = re.compile(rf"^{_N}\s+{_N}\s+{_N}\s+{_N}\s+{_EDGE} {_PIN}$")
_OUT_PORT      = re.compile(rf"^{_N}\s+{_N}\s+{_N}\s+{_EDGE} (\S+) \(out\)$")
_ARRIVAL       = re.compile(rf"^{_N}\s+data arrival time$")
_REQUIRED_TIME = re.compile(rf"^{_N}\s+data required time$")

_HEADER = (
    ("start point",   re.compile(r"^Startpoint: (\S+) \(input port clocked by vclk\)$")),
    ("end point",     re.compile(r"^Endpoint: (\S+) \(output port clocked by vclk\)$")),
    ("path group",    re.compile(r"^Path Group: vclk$")),
    ("path type",     re.compile(r"^Path Type: (max|min)$")),
    ("column title",  re.compile(r"^Cap\s+Slew\s+Delay\s+Time\s+Description$")),
    ("rule",          _RULE),
    ("clock edge",    _CLOCK_EDGE),
    ("clock network", _CLOCK_NETWORK),
    ("input delay",   re.compile(rf"^{_N}\s+{_N}\s+{_EDGE} input external delay$")),
)
_REQUIRED = (
    ("clock edge",    _CLOCK_EDGE),
    ("clock network", _CLOCK_NETWORK),
    ("pessimism",     re.compile(rf"^{_N}\s+{_N}\s+clock reconvergence pessimism$")),
    ("output delay",  re.compile(rf"^{_N}\s+{_N}\s+output external delay$")),
    ("required time", _REQUIRED_TIME),
    ("rule",          _RULE),
    ("required time", _REQUIRED_TIME),
    ("arrival time",  _ARRIVAL),
    ("rule",          _RULE),
    ("slack",         re.compile(rf"^{_N}\s+slack \((MET|VIOLATED)\)$")),
)

_UNIT             = re.compile(r"^(\w+) (\S+)$")
_ANNOTATION_TITLE = (re.compile(r"^Not$"),
                     re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated$"),
                     _RULE)
_ANNOTATION_ROW   = re.compile(r"^([a-z][a-z ]*[a-z])\s+(\d+)\s+(\d+)\s+(\d+)$")
_ANNOTATION_SUM   = re.compile(r"^(\d+)\s+(\d+)\s+(\d+)$")
_UNANNOTATED      = re.compile(r"^([a-z][a-z ]*[a-z])\s+(\S+ -> \S+.*)$")

_SECONDS  = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
_ARC_SET  = re.compile(r"^set (\S+) (\S+) (\S+) (positive_unate|negative_unate|non_unate) "
                       r"(default|when)$")
_ARC      = re.compile(rf"^arc (rise|fall) (rise|fall) {_SECONDS} {_SECONDS}$")


@dataclass
class ArcSet:
    instance: str
    input:    str
    output:   str
    sense:    str
    default:  bool          # no when, so written as an IOPATH without COND
    delays:   dict          # (input edge, output edge) to (min, max) in ns

    @property
    def name(self) -> str:
        return f"{self.instance} {self.input}->{self.output}"


@dataclass
class StaResult:
    label:      str
    libraries:  dict          # mode (both, or max and min) to Liberty path
    top:        str
    netlist:    Path
    instances:  int
    longest:    TimedPath
    shortest:   TimedPath
    non_unate:  dict          # path kind to its stages through a non-unate arc
    annotation: dict | None   # delay type to (total, annotated) after read_sdf
    arcs:       list | None   # ArcSet of every combinational arc set with write_sdf
    sdf:        Path | None   # SDF written by, or read into, the run
    script:     Path
    log:        Path

    def describe(self) -> str:
        def summary(path: TimedPath) -> str:
            return (f"{path.arrival_ns:.6f} ns {path.startpoint} {path.start_edge} -> "
                    f"{path.endpoint} ({len(path.stages)} stages)")
        return (f"STA PASS {self.label}: longest {summary(self.longest)}, "
                f"shortest {summary(self.shortest)}")


@dataclass
class ArrivalCheck:
    path:         str         # longest or shortest
    before_ns:    float
    after_ns:     float
    stages:       int
    non_unate:    list
    tolerance_ns: float
    lower_ns:     float
    upper_ns:     float

    @property
    def passed(self) -> bool:
        return self.lower_ns <= self.after_ns <= self.upper_ns

    @property
    def reason(self) -> str:
        sense = f"non-unate through {', '.join(self.non_unate)}" if self.non_unate else "unate"
        return f"{sense}, within {self.tolerance_ns:.1e} ns"

    def describe(self) -> str:
        return f"{self.before_ns:.6f} -> {self.after_ns:.6f} ns ({self.reason})"

    def failure(self) -> str:
        change = self.after_ns - self.before_ns
        relative = f", {change / self.before_ns:+.2%}" if self.before_ns > 0 else ""
        return (f"{self.path} path arrival moves from {self.before_ns:.6f} to "
                f"{self.after_ns:.6f} ns ({change:+.6f} ns{relative}), outside "
                f"{self.lower_ns:.6f} to {self.upper_ns:.6f} ns ({self.reason})")


@dataclass
class SdfResult:
    label:       str
    sdf:         Path
    before:      StaResult
    after:       StaResult
    longest:     ArrivalCheck
    shortest:    ArrivalCheck
    paired:      int          # IOPATHs of non_unate groups split by input edge
    overwritten: list         # IOPATHs without COND that follow a COND one

    @property
    def passed(self) -> bool:
        return self.longest.passed and self.shortest.passed

    def describe(self) -> str:
        total, annotated = self.after.annotation["cell arcs"]
        return (f"SDF {'PASS' if self.passed else 'MISS'} {self.label}: {annotated} of {total} "
                f"cell arcs annotated, longest {self.longest.describe()}, shortest "
                f"{self.shortest.describe()}")


# -- Libraries ----------------------------------------------------------------

def library_modes(libraries) -> list:
    """(mode, resolved path) pairs of a both library or of a max and min pair."""
    if not isinstance(libraries, dict):
        raise TimingError(f"libraries come as a {type(libraries).__name__}, not as a dict of "
                          f"one library under both or a pair under max and min")
    if set(libraries) not in MODES:
        raise TimingError(f"libraries under {', '.join(sorted(libraries)) or 'no key'} are "
                          f"neither one library under both nor a pair under max and min")
    modes = []
    for mode in ("both", "max", "min"):
        if mode not in libraries:
            continue
        path = Path(libraries[mode]).resolve()
        if not path.is_file():
            raise TimingError(f"{mode} Liberty {path} is missing")
        tcl_word(path, f"{mode} Liberty path")
        modes.append((mode, path))
    return modes


def library_label(modes: list) -> str:
    corners = {corner_label(path) for _, path in modes}
    states = []
    for mode, path in modes:
        corner, stem = corner_label(path), path.stem
        state = stem.split(corner, 1)[1].lstrip("_") if corner in stem else stem
        states.append(state if mode == "both" else f"{state} ({mode})")
    if len(corners) == 1:
        return f"{corners.pop()} {' '.join(states)}"
    return " ".join(path.stem for _, path in modes)


def arc_sense(cell: libread.Cell, input_pin: str, output_pin: str) -> str:
    """Unate or non_unate over every timing group of one combinational arc."""
    arcs = [arc for arc in cell.timing
            if arc.related_pin == input_pin and arc.output == output_pin]
    if not arcs:
        raise TimingError(f"{cell.name} has no timing arc from {input_pin} to {output_pin}")
    for arc in arcs:
        if arc.timing_type not in (None, "combinational"):
            raise TimingError(f"{cell.name} {input_pin}->{output_pin} is a {arc.timing_type} "
                              f"arc, not a combinational one")
        if arc.timing_sense not in (*UNATE_SENSES, "non_unate"):
            raise TimingError(f"{cell.name} {input_pin}->{output_pin} gives timing_sense "
                              f"{arc.timing_sense}, not a unate or non-unate one")
    if any(arc.timing_sense == "non_unate" for arc in arcs):
        return "non_unate"
    return "unate"


def non_unate_stages(path: TimedPath, liberty: libread.Liberty) -> list:
    stages = []
    for stage in path.stages:
        cell = liberty.cells.get(stage.cell)
        if cell is None:
            raise TimingError(f"{stage.instance} is a {stage.cell}, which {liberty.path} "
                              f"does not hold")
        if arc_sense(cell, stage.input_pin, stage.output_pin) == "non_unate":
            stages.append(f"{stage.cell} {stage.input_pin}->{stage.output_pin} at "
                          f"{stage.instance}")
    return stages


# -- Script -------------------------------------------------------------------

def time_script(modes: list, netlist: Path, top: str, read_sdf, write_sdf) -> str:
    template = resources.files("hence_aged").joinpath("sta", "tcl", TIME_SCRIPT).read_text()
    libraries = " ".join(f"{mode} {tcl_word(path, f'{mode} Liberty path')}"
                         for mode, path in modes)
    calls = [
        " ".join(["time_design_read", "{" + libraries + "}", tcl_word(netlist, "netlist path"),
                  tcl_word(top, "top module"),
                  tcl_word(read_sdf if read_sdf is not None else "", "SDF path")]),
        f"time_design_constrain {CLOCK_PERIOD_NS!r} {INPUT_TRANSITION_NS!r} "
        f"{OUTPUT_LOAD_PF!r}",
        "time_design_units",
        "time_design_wires",
        "time_design_paths",
    ]
    if read_sdf is not None:
        calls.append("time_design_annotation")
    if write_sdf is not None:
        calls.append(f"time_design_write_sdf {tcl_word(write_sdf, 'SDF path')} {SDF_DIGITS}")
        calls.append("time_design_arcs")
    calls.append("time_design_done")
    return template + "\n" + "\n".join(calls) + "\n"


# -- Report -------------------------------------------------------------------

class _Cursor:
    """Non-blank lines of one report section, each taken against the pattern it must match."""

    def __init__(self, lines: list, what: str, log: Path):
        self.lines = [line.strip() for line in lines if line.strip()]
        self.index, self.what, self.log = 0, what, log

    def take(self, name: str, pattern) -> re.Match:
        if self.index >= len(self.lines):
            raise TimingError(f"{self.what} ends before its {name} line (log {self.log})")
        line = self.lines[self.index]
        match = pattern.match(line)
        if match is None:
            raise TimingError(f"{self.what} has an unparsed line where its {name} line "
                              f"belongs (log {self.log}):\n{line}")
        self.index += 1
        return match

    def next_matches(self, pattern) -> bool:
        return self.index < len(self.lines) and pattern.match(self.lines[self.index]) is not None

    def finish(self):
        if self.index < len(self.lines):
            shown = "\n".join(self.lines[self.index:self.index + 10])
            raise TimingError(f"{self.what} has lines after its slack line (log {self.log}):"
                              f"\n{shown}")


def _near(value: float, expected: float, digits: int = 1) -> bool:
    """Equal within the rounding of the given count of printed values."""
    return abs(value - expected) <= digits * PRINTED_NS / 2 + 1e-12


def parse_path(lines: list, kind: str, log: Path) -> TimedPath:
    """Timed path of one report_checks -format full section, every line accounted for."""
    what = f"OpenSTA {kind} path report"
    cursor = _Cursor(lines, what, log)

    # Header
    header = {name: cursor.take(name, pattern) for name, pattern in _HEADER}
    startpoint, endpoint = header["start point"].group(1), header["end point"].group(1)
    if header["path type"].group(1) != kind:
        raise TimingError(f"{what} is of type {header['path type'].group(1)} (log {log})")
    if any(float(value) != 0.0 for value in header["input delay"].groups()[:2]):
        raise TimingError(f"{what} has an input delay other than 0 (log {log}):\n"
                          f"{header['input delay'].group(0)}")

    # Input port
    port = cursor.take("input port", _IN_PORT)
    _, slew, _, time, edge, name = port.groups()
    if name != startpoint:
        raise TimingError(f"{what} starts at port {name}, not at its start point "
                          f"{startpoint} (log {log})")
    if float(time) != 0.0 or not _near(float(slew), INPUT_TRANSITION_NS):
        raise TimingError(f"{what} gives input {name} arrival {time} ns and slew {slew} ns, "
                          f"not 0 and {INPUT_TRANSITION_NS} (log {log})")
    start_edge = EDGE_NAMES[edge]
    net = cursor.take("input net", _NET).group(1)

    # Stages
    stages, arrival = [], 0.0
    while not cursor.next_matches(_OUT_PORT):
        load = cursor.take("cell input pin", _LOAD)
        in_slew, wire_delay, in_time, in_edge, instance, input_pin, cell = load.groups()
        if float(wire_delay) != 0.0:
            raise TimingError(f"{what} gives net delay {wire_delay} ns into "
                              f"{instance}/{input_pin}, where a net without wire load has "
                              f"none (log {log})")
        if not _near(float(in_time), arrival, 2):
            raise TimingError(f"{what} gives {instance}/{input_pin} arrival {in_time} ns, not "
                              f"the arrival {arrival:.6f} ns of its driver (log {log})")
        driver = cursor.take("cell output pin", _DRIVER)
        load_pf, _, delay, out_time, out_edge, out_instance, output_pin, out_cell = \
            driver.groups()
        if (out_instance, out_cell) != (instance, cell):
            raise TimingError(f"{what} enters {instance} ({cell}) but leaves "
                              f"{out_instance} ({out_cell}) (log {log})")
        if not _near(float(out_time), float(in_time) + float(delay), 3):
            raise TimingError(f"{what} gives {instance} arrival {out_time} ns, not its input "
                              f"arrival {in_time} ns plus its delay {delay} ns (log {log})")
        output_net = cursor.take("cell output net", _NET).group(1)
        arrival = float(out_time)
        try:
            stages.append(Stage(instance, cell, input_pin, output_pin, net, output_net,
                                EDGE_NAMES[in_edge], EDGE_NAMES[out_edge], float(in_slew),
                                float(load_pf), float(delay), arrival))
        except PathError as error:
            raise TimingError(f"{what}: {error} (log {log})") from None
        net = output_net

    # Output port and arrival
    _, _, end_time, _, name = cursor.take("output port", _OUT_PORT).groups()
    if name != endpoint or not _near(float(end_time), arrival):
        raise TimingError(f"{what} ends at {name} at {end_time} ns, not at its end point "
                          f"{endpoint} at the last stage arrival {arrival:.6f} ns (log {log})")
    end_arrival = float(cursor.take("data arrival time", _ARRIVAL).group(1))
    if not _near(end_arrival, arrival):
        raise TimingError(f"{what} gives data arrival {end_arrival:.6f} ns, not its last "
                          f"stage arrival {arrival:.6f} ns (log {log})")
    if stages and stages[-1].load_pf < OUTPUT_LOAD_PF - PRINTED_NS:
        raise TimingError(f"{what} loads its last stage with {stages[-1].load_pf} pF, less "
                          f"than the output load {OUTPUT_LOAD_PF} pF (log {log})")

    # Required time and slack
    required = [cursor.take(name, pattern) for name, pattern in _REQUIRED]
    cursor.finish()
    required_ns = float(required[6].group(1))
    expected = CLOCK_PERIOD_NS if kind == "max" else 0.0
    if not _near(required_ns, expected):
        raise TimingError(f"{what} gives required time {required_ns} ns, not {expected} ns "
                          f"(log {log})")
    slack = float(required[9].group(1))
    margin = required_ns - end_arrival if kind == "max" else end_arrival - required_ns
    if not _near(slack, margin, 3):
        raise TimingError(f"{what} gives slack {slack} ns for arrival {end_arrival} ns and "
                          f"required time {required_ns} ns (log {log})")

    try:
        return TimedPath(kind, startpoint, endpoint, start_edge, end_arrival, stages)
    except PathError as error:
        raise TimingError(f"{what}: {error} (log {log})") from None


def parse_units(lines: list, log: Path):
    units = {}
    for line in (line.strip() for line in lines if line.strip()):
        match = _UNIT.match(line)
        if match is None:
            raise TimingError(f"OpenSTA unit report has an unparsed line (log {log}):\n{line}")
        units[match.group(1)] = match.group(2)
    for quantity, unit in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(quantity) != unit:
            raise TimingError(f"OpenSTA reports {quantity} in {units.get(quantity)}, not in "
                              f"{unit} as the constraints are given (log {log})")


def parse_annotation(lines: list, log: Path) -> dict:
    """Delay type to (total, annotated); any arc left unannotated fails, named."""
    what = "OpenSTA annotation report"
    cursor = _Cursor(lines, what, log)
    for index, pattern in enumerate(_ANNOTATION_TITLE):
        cursor.take(f"title {index + 1}", pattern)

    rows = {}
    while cursor.next_matches(_ANNOTATION_ROW):
        name, total, annotated, missing = cursor.take("row", _ANNOTATION_ROW).groups()
        if int(total) != int(annotated) + int(missing):
            raise TimingError(f"{what} row {name} does not add up (log {log})")
        rows[name] = (int(total), int(annotated))
    cursor.take("rule", _RULE)
    sums = [int(value) for value in cursor.take("sum", _ANNOTATION_SUM).groups()]
    if sums[0] != sum(total for total, _ in rows.values()) or \
            sums[1] != sum(annotated for _, annotated in rows.values()):
        raise TimingError(f"{what} sums do not match its rows (log {log})")
    cursor.take("unannotated title", re.compile(r"^Unannotated Arcs$"))
    unannotated = []
    while cursor.index < len(cursor.lines):
        unannotated.append(cursor.take("unannotated arc", _UNANNOTATED).group(0))

    if "cell arcs" not in rows or rows["cell arcs"][0] == 0:
        raise TimingError(f"{what} lists no cell arc (log {log})")
    if unannotated or sums[2] != 0:
        shown = "\n".join(unannotated) or "(OpenSTA names none)"
        raise TimingError(f"SDF leaves {sums[2]} of {sums[0]} arcs unannotated (log {log}):"
                          f"\n{shown}")
    return rows


def parse_arcs(lines: list, log: Path) -> list:
    """Arc sets of the arc dump, each with the min and max delay of its arcs in ns."""
    what = "OpenSTA arc dump"
    sets = []
    for line in (line.strip() for line in lines if line.strip()):
        if match := _ARC_SET.match(line):
            instance, input_pin, output_pin, sense, group = match.groups()
            sets.append(ArcSet(instance, input_pin, output_pin, sense, group == "default", {}))
        elif match := _ARC.match(line):
            if not sets:
                raise TimingError(f"{what} gives an arc before any arc set (log {log}):\n{line}")
            arc_set, edges = sets[-1], match.group(1, 2)
            if edges in arc_set.delays:
                raise TimingError(f"{what} gives arc {edges[0]} -> {edges[1]} of "
                                  f"{arc_set.name} twice (log {log})")
            arc_set.delays[edges] = (float(match.group(3)) / NS_AS_FLOAT,
                                     float(match.group(4)) / NS_AS_FLOAT)
        else:
            raise TimingError(f"{what} has an unparsed line (log {log}):\n{line}")
    if not sets:
        raise TimingError(f"{what} lists no arc set (log {log})")
    empty = [arc_set.name for arc_set in sets if not arc_set.delays]
    if empty:
        raise TimingError(f"{what} gives no arc for {', '.join(empty)} (log {log})")
    return sets


def split_output(output: str, exit_status: int, log: Path) -> tuple:
    """Sections, instance count and wire figures of a time_design run."""
    check_run(output, exit_status, log)

    sections, open_section, instances, wires, done, unexpected = {}, None, None, None, False, []
    for line in output.splitlines():
        stripped = line.strip()
        if match := _SECTION.match(stripped):
            action, name = match.groups()
            if action == "begin" and open_section is None and name not in sections:
                open_section, sections[name] = name, []
            elif action == "end" and open_section == name:
                open_section = None
            else:
                unexpected.append(stripped)
        elif open_section is not None:
            sections[open_section].append(line)
        elif not stripped:
            continue
        elif match := _TIMED.match(stripped):
            instances = int(match.group(1))
        elif match := _WIRES.match(stripped):
            wires = (int(match.group(1)), float(match.group(2)))
        elif stripped == _DONE and not done:
            done = True
        else:
            unexpected.append(stripped)
    if unexpected:
        shown = "\n".join(unexpected[:20])
        raise TimingError(f"OpenSTA printed lines the timing does not expect (log {log}):"
                          f"\n{shown}")
    if open_section is not None or not done:
        raise TimingError(f"OpenSTA output has no closing line, so the script stopped "
                          f"early (log {log})")
    if instances is None or wires is None:
        raise TimingError(f"OpenSTA output lacks the instance or wire line (log {log})")
    return sections, instances, wires


# -- Timing run ---------------------------------------------------------------

def time_design(netlist, top: str, libraries, folder, *, write_sdf=None,
                read_sdf=None) -> StaResult:
    """Longest and shortest path of a mapped netlist under the design constraints.

    With write_sdf, OpenSTA also writes the delays of the run to that SDF.
    With read_sdf, it annotates the delays from that SDF first, and every arc
    has to be annotated.
    """
    modes = library_modes(libraries)
    netlist, folder = Path(netlist).resolve(), Path(folder).resolve()
    if not netlist.is_file():
        raise TimingError(f"netlist {netlist} is missing")
    if read_sdf is not None:
        read_sdf = Path(read_sdf).resolve()
        if not read_sdf.is_file():
            raise TimingError(f"SDF {read_sdf} is missing")
    if write_sdf is not None:
        write_sdf = Path(write_sdf).resolve()
    tcl_word(folder, "folder path")

    # OpenSTA run
    folder.mkdir(parents=True, exist_ok=True)
    script, log = folder / TIME_SCRIPT, folder / TIME_LOG
    for stale in (log, write_sdf):
        if stale is not None:
            stale.unlink(missing_ok=True)
    script.write_text(time_script(modes, netlist, top, read_sdf, write_sdf))
    exit_status, output = run_opensta(script, log)
    sections, instances, (nets, wire_farad) = split_output(output, exit_status, log)

    # Sections
    wanted = ["units", "path max", "path min", *(["annotation"] if read_sdf else []),
              *(["arcs"] if write_sdf else [])]
    for name in wanted:
        if name not in sections:
            raise TimingError(f"OpenSTA output has no {name} section (log {log})")
    parse_units(sections["units"], log)
    if nets == 0 or wire_farad != 0.0:
        raise TimingError(f"OpenSTA puts wire capacitance up to {wire_farad / 1e-12:.6f} pF "
                          f"on the {nets} nets, but the timing takes no wire load model "
                          f"(log {log})")
    longest = parse_path(sections["path max"], "max", log)
    shortest = parse_path(sections["path min"], "min", log)
    annotation = parse_annotation(sections["annotation"], log) if read_sdf else None
    arcs = parse_arcs(sections["arcs"], log) if write_sdf else None
    if write_sdf is not None:
        if not write_sdf.is_file() or not write_sdf.read_text().startswith("(DELAYFILE"):
            raise TimingError(f"OpenSTA wrote no SDF {write_sdf} (log {log})")

    # Arcs of every stage
    liberties = {}
    for _, path in modes:
        try:
            liberties[path] = libread.read_liberty(path)
        except libread.LibertyReadError as error:
            raise TimingError(str(error)) from None
    by_kind = {mode: liberties[path] for mode, path in modes}
    non_unate = {path.kind: non_unate_stages(path, by_kind.get(path.kind, by_kind.get("both")))
                 for path in (longest, shortest)}

    return StaResult(library_label(modes), dict(modes), top, netlist, instances, longest,
                     shortest, non_unate, annotation, arcs, write_sdf or read_sdf, script, log)


# -- SDF round trip -----------------------------------------------------------

_SDF_TOKEN = re.compile(r'\s+|(?P<word>"[^"]*"|[()]|[^\s()"]+)|(?P<bad>")')


def sdf_tree(path: Path) -> list:
    """Nested lists of an SDF file, held to one DELAYFILE group."""
    text = Path(path).read_text()
    stack = [[]]
    for match in _SDF_TOKEN.finditer(text):
        if match.group("bad"):
            raise TimingError(f"SDF {path} has an unclosed quote")
        word = match.group("word")
        if word is None:
            continue
        if word == "(":
            stack.append([])
        elif word == ")":
            if len(stack) == 1:
                raise TimingError(f"SDF {path} closes a group it never opened")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(word)
    top = stack[0]
    if len(stack) != 1 or len(top) != 1 or not isinstance(top[0], list) or \
            top[0][:1] != ["DELAYFILE"]:
        raise TimingError(f"SDF {path} is not one closed DELAYFILE group")
    return top[0]


def overwritten_iopaths(path: Path) -> list:
    """IOPATHs without COND that follow a COND IOPATH of the same pins in one cell.

    OpenSTA reads an IOPATH without COND onto every arc between its pins, the
    conditional arcs included, so such an entry overwrites the COND entries
    written before it.
    """
    def groups(entries, name):
        return [entry for entry in entries if isinstance(entry, list) and entry[:1] == [name]]

    def port(entry) -> str:
        return " ".join(entry) if isinstance(entry, list) else entry

    found = []
    for cell in groups(sdf_tree(path)[1:], "CELL"):
        instance = " ".join(port(word) for entry in groups(cell, "INSTANCE") for word in entry[1:])
        for delay in groups(cell, "DELAY"):
            for block in groups(delay, "ABSOLUTE") + groups(delay, "INCREMENT"):
                conditional = set()
                for entry in block[1:]:
                    if not isinstance(entry, list):
                        continue
                    if entry[:1] == ["COND"]:
                        for iopath in groups(entry, "IOPATH"):
                            conditional.add((port(iopath[1]), port(iopath[2])))
                    elif entry[:1] == ["IOPATH"]:
                        pins = (port(entry[1]), port(entry[2]))
                        if pins in conditional:
                            found.append(f"{instance or 'top'} {pins[0]}->{pins[1]}")
    return found


def _chunks(text: str, start: int, end: int) -> tuple:
    """Balanced parenthesised entries between two offsets, each with its leading space,
    and the white space after the last."""
    chunks, depth, begin, last = [], 0, None, start
    for index in range(start, end):
        if text[index] == "(":
            if depth == 0:
                begin = last
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth < 0:
                raise TimingError(f"SDF has an unbalanced ) at offset {index}")
            if depth == 0:
                chunks.append(text[begin:index + 1])
                last = index + 1
    if depth != 0 or text[last:end].strip():
        raise TimingError("SDF has an unbalanced ( or text outside an entry")
    return chunks, text[last:end]


def order_iopaths(path: Path) -> int:
    """Move every IOPATH without COND ahead of the COND entries of its block.

    OpenSTA 3.1.0 writes the IOPATH of a default timing group after the COND
    IOPATHs of the same pins, and on reading applies an IOPATH without COND
    to every arc of those pins, so the conditional delays would be lost. An
    SDF reader takes the entries in order, so the default goes first and each
    COND entry then sets its own arc. Gives the number of entries moved.
    """
    text = path.read_text()
    out, position, moved = [], 0, 0
    while True:
        start = text.find("(ABSOLUTE", position)
        if start < 0:
            break
        body = start + len("(ABSOLUTE")
        depth, index = 1, body
        while depth:
            if index >= len(text):
                raise TimingError(f"SDF {path} has an unclosed ABSOLUTE block")
            depth += {"(": 1, ")": -1}.get(text[index], 0)
            index += 1
        chunks, tail = _chunks(text, body, index - 1)
        plain = [chunk for chunk in chunks if chunk.lstrip().startswith("(IOPATH")]
        others = [chunk for chunk in chunks if not chunk.lstrip().startswith("(IOPATH")]
        ordered = plain + others
        moved += sum(first != second for first, second in zip(chunks, ordered))
        out.append(text[position:body] + "".join(ordered) + tail + ")")
        position = index
    out.append(text[position:])
    path.write_text("".join(out))
    return moved


# -- Edge pairs ---------------------------------------------------------------

_TUPLE       = r"\((-?\d+\.\d+)::(-?\d+\.\d+)\)"
_PLAIN       = re.compile(rf"^\(IOPATH\s+([^\s()]+)\s+([^\s()]+)\s+{_TUPLE}(?:\s+{_TUPLE})?\s*\)$")
_CONDITIONAL = re.compile(r"^\(COND\s.*\(IOPATH\s+([^\s()]+)\s+([^\s()]+)\s", re.DOTALL)
_CELL        = re.compile(r"\(CELL\s")
_ABSOLUTE    = re.compile(r"\(ABSOLUTE\s")
_INSTANCE    = re.compile(r"\(INSTANCE\s*([^\s()]*)\s*\)")
_TIMESCALE   = re.compile(r"\(TIMESCALE\s+1\s*ns\s*\)")
_BOTH_EDGES  = {(first, second) for first in SDF_EDGES for second in SDF_EDGES}


def _plain_name(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def _group_end(text: str, start: int, path: Path) -> int:
    """Offset just past the group that opens at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    raise TimingError(f"SDF {path} has a group at offset {start} that never closes")


def sdf_tuple(delays: tuple) -> str:
    low, high = delays
    return f"({low:.{SDF_DIGITS}f}::{high:.{SDF_DIGITS}f})"


def edge_pair(arc_set: ArcSet, input_port: str, output_port: str, lead: str) -> str:
    """One IOPATH for each input edge of a non_unate arc set, rise then fall output."""
    entries = []
    for input_edge, sdf_edge in SDF_EDGES.items():
        values = " ".join(sdf_tuple(arc_set.delays[(input_edge, output_edge)])
                          for output_edge in SDF_EDGES)
        entries.append(f"{lead}(IOPATH ({sdf_edge} {input_port}) {output_port} {values})")
    return "".join(entries)


def check_written(arc_set: ArcSet, written: dict, path: Path) -> None:
    """Each written output edge value is one of the dumped arcs into that edge."""
    for output_edge, value in written.items():
        arcs = {edges: delays for edges, delays in arc_set.delays.items()
                if edges[1] == output_edge}
        # Allow the rounding of the six printed digits, and no more
        if not any(all(abs(shown - dumped) <= PRINTED_NS / 2 + 1e-12
                       for shown, dumped in zip(value, delays)) for delays in arcs.values()):
            dumped = ", ".join(f"{first} {sdf_tuple(delays)}" for (first, _), delays in
                               sorted(arcs.items())) or "none"
            raise TimingError(f"SDF {path} gives {arc_set.name} {output_edge} "
                              f"{sdf_tuple(value)}, which is none of the dumped arcs into "
                              f"{output_edge} (input edge and value: {dumped})")


def pair_iopaths(path: Path, arc_sets: list) -> int:
    """Replace each IOPATH without COND of a non_unate arc set by one per input edge.

    OpenSTA 3.1.0 writes one value per output edge of an arc set, that of the
    last arc into the edge, while a non_unate set holds one for each input
    edge, and the two input edges reach a stage with different slews. Each
    IOPATH without COND has to match one arc set of the dump taken in the same
    run, and its values one of that set's arcs. Gives the number replaced.
    """
    path = Path(path)
    sdf_tree(path)
    text = path.read_text()
    if not _TIMESCALE.search(text):
        raise TimingError(f"SDF {path} gives no TIMESCALE of 1ns, the unit of the arc dump")

    # Arc sets by instance and pins
    defaults, conditional = {}, Counter()
    for arc_set in arc_sets:
        key = (_plain_name(arc_set.instance), arc_set.input, arc_set.output)
        if arc_set.sense == "non_unate" and not arc_set.default:
            raise TimingError(f"{arc_set.name} is a non_unate arc set with a when, whose COND "
                              f"IOPATH the round trip cannot split by input edge")
        if arc_set.sense == "non_unate" and set(arc_set.delays) != _BOTH_EDGES:
            raise TimingError(f"non_unate arc set {arc_set.name} gives "
                              f"{len(arc_set.delays)} of its 4 arcs in the arc dump")
        if not arc_set.default:
            conditional[key] += 1
        elif key in defaults:
            raise TimingError(f"the arc dump gives {arc_set.name} twice without a when")
        else:
            defaults[key] = arc_set

    # IOPATHs of every cell
    edits, seen, seen_conditional, paired = [], Counter(), Counter(), 0
    for cell in _CELL.finditer(text):
        cell_end = _group_end(text, cell.start(), path)
        instance = _INSTANCE.search(text, cell.start(), cell_end)
        if instance is None:
            raise TimingError(f"SDF {path} has a CELL without INSTANCE at offset {cell.start()}")
        name = _plain_name(instance.group(1))
        for block in _ABSOLUTE.finditer(text, cell.start(), cell_end):
            body, close = block.start() + len("(ABSOLUTE"), _group_end(text, block.start(), path)
            chunks, tail = _chunks(text, body, close - 1)
            entries = []
            for chunk in chunks:
                entry = chunk.strip()
                lead = chunk[:len(chunk) - len(chunk.lstrip())]
                if match := _PLAIN.match(entry):
                    input_port, output_port = match.group(1, 2)
                    key = (name, _plain_name(input_port), _plain_name(output_port))
                    if key not in defaults:
                        raise TimingError(f"SDF {path} gives IOPATH {input_port} {output_port} "
                                          f"without COND at {name or 'top'}, where the arc "
                                          f"dump of combinational arc sets has no set "
                                          f"without a when")
                    arc_set = defaults[key]
                    seen[key] += 1
                    values = [float(value) for value in match.groups()[2:] if value is not None]
                    tuples = [tuple(values[index:index + 2]) for index in range(0, len(values), 2)]
                    if len(tuples) == 2:
                        written = dict(zip(SDF_EDGES, tuples))
                    else:
                        # OpenSTA writes one tuple where rise and fall agree
                        written = {edges[1]: tuples[0] for edges in arc_set.delays}
                    check_written(arc_set, written, path)
                    if arc_set.sense == "non_unate":
                        chunk = edge_pair(arc_set, input_port, output_port, lead)
                        paired += 1
                elif entry.startswith("(IOPATH"):
                    raise TimingError(f"SDF {path} has an IOPATH at {name or 'top'} that the "
                                      f"round trip does not parse:\n{entry}")
                elif match := _CONDITIONAL.match(entry):
                    seen_conditional[(name, *map(_plain_name, match.group(1, 2)))] += 1
                entries.append(chunk)
            edits.append((body, close - 1, "".join(entries) + tail))

    # Every arc set written once
    twice = [defaults[key].name for key, count in seen.items() if count > 1]
    if twice:
        raise TimingError(f"SDF {path} gives more than one IOPATH without COND for "
                          f"{', '.join(twice)}")
    unwritten = [arc_set.name for key, arc_set in defaults.items() if key not in seen]
    if unwritten:
        raise TimingError(f"SDF {path} gives no IOPATH without COND for {', '.join(unwritten)}")
    uneven = [f"{key[0]} {key[1]}->{key[2]} ({conditional[key]} dumped, "
              f"{seen_conditional[key]} written)"
              for key in sorted(set(conditional) | set(seen_conditional))
              if conditional[key] != seen_conditional[key]]
    if uneven:
        raise TimingError(f"SDF {path} and the arc dump differ in the arc sets with a when at "
                          f"{', '.join(uneven)}")

    for start, end, replacement in reversed(edits):
        text = text[:start] + replacement + text[end:]
    path.write_text(text)
    return paired


# -- Read-back check ----------------------------------------------------------

def arrival_check(name: str, before: TimedPath, after: TimedPath, non_unate: list) -> ArrivalCheck:
    """Bounds on one path arrival read back from SDF.

    Both arrivals are printed to 1e-6 ns and every stage delay of the SDF is
    rounded to 1e-6 ns, so a path keeps its arrival within 1e-6 ns plus half
    of 1e-6 ns per stage of the longer of the two paths. This holds through a
    non-unate stage as well, because its IOPATHs carry one value per input edge.
    """
    stages = max(len(before.stages), len(after.stages))
    tolerance = PRINTED_NS + PRINTED_NS / 2 * stages
    return ArrivalCheck(name, before.arrival_ns, after.arrival_ns, stages, list(non_unate),
                        tolerance, before.arrival_ns - tolerance, before.arrival_ns + tolerance)


def sdf_round_trip(netlist, top: str, libraries, folder, strict: bool = True) -> SdfResult:
    """Time the design and write SDF, then time it again from that SDF alone.

    A missed arrival raises, unless strict is off, where the caller reads the
    verdict from the result and reports the miss beside the other figures.
    Every other failure raises either way.
    """
    folder = Path(folder).resolve()
    sdf = folder / f"{top}.sdf"
    before = time_design(netlist, top, libraries, folder / "write", write_sdf=sdf)
    shutil.copy(sdf, folder / f"{top}.written.sdf")
    paired = pair_iopaths(sdf, before.arcs)
    order_iopaths(sdf)
    after = time_design(netlist, top, libraries, folder / "read", read_sdf=sdf)
    overwritten = overwritten_iopaths(sdf)

    checks = []
    for name, kind in (("longest", "max"), ("shortest", "min")):
        stages = list(dict.fromkeys(before.non_unate[kind] + after.non_unate[kind]))
        checks.append(arrival_check(name, getattr(before, name), getattr(after, name), stages))
    result = SdfResult(before.label, sdf, before, after, *checks, paired, overwritten)

    failed = [check for check in checks if not check.passed]
    if failed and strict:
        lines = [f"SDF FAIL {result.label}: {check.failure()}" for check in failed]
        if overwritten:
            lines.append(f"  OpenSTA wrote an IOPATH without COND after a COND IOPATH of the "
                         f"same pins at {', '.join(overwritten)}, and reading it back sets "
                         f"the conditional arcs to the unconditional value")
        lines.append(f"  SDF {sdf}, logs {before.log} and {after.log}")
        raise TimingError("\n".join(lines), lines)
    return result


def run_sta(design, top: str, libraries, folder) -> tuple:
    """Map the design onto the both or max library, time it and round-trip its SDF."""
    modes = dict(library_modes(libraries))
    folder = Path(folder).resolve()
    try:
        mapped = mapping.map_design(modes.get("both", modes.get("max")), folder / "map",
                                    design=design, top=top)
    except MappingError as error:
        raise TimingError(str(error)) from None
    result = sdf_round_trip(mapped.netlist, top, libraries, folder / "sdf")
    return result.before, result
