# -----------------------------------------------------------------------------
# timing.py
# Yosys and OpenSTA read of late and early libraries
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from hence_aged import kit, mapping
from hence_aged.mapping import MappingError

STA         = "sta"
STA_OPTIONS = ["-no_init", "-no_splash", "-exit"]
STA_TIMEOUT = 120           # s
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
    template = resources.files("hence_aged").joinpath("sta", SCRIPT).read_text()
    call = " ".join(["read_libraries", tcl_word(late, "late Liberty path"),
                     tcl_word(early, "early Liberty path"), tcl_word(netlist, "netlist path"),
                     tcl_word(top, "top module")])
    return f"{template}\n{call}\n"


# -- OpenSTA run --------------------------------------------------------------

def problem_lines(text: str) -> list:
    """Lines naming an error or a warning, other than the script's own report lines."""
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        if any(pattern.match(stripped) for pattern in _REPORT):
            continue
        if _PROBLEM.search(stripped):
            problems.append(stripped)
    return problems


def run_sta(script: Path, log: Path) -> tuple:
    """Exit status and output of OpenSTA on the script, the output also kept in the log."""
    if shutil.which(STA) is None:
        raise TimingError(f"OpenSTA binary {STA} is not on PATH")
    command = [STA, *STA_OPTIONS, str(script)]
    try:
        completed = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise TimingError(f"OpenSTA did not finish {script.name} within {STA_TIMEOUT} s "
                          f"(log {log})") from None
    log.write_text(completed.stdout)
    return completed.returncode, completed.stdout


def parse_output(output: str, exit_status: int, log: Path) -> tuple:
    """Library names by file, cells the libraries lack, and the linked instance count."""
    problems = problem_lines(output)
    if problems:
        shown = "\n".join(dict.fromkeys(problems))
        raise TimingError(f"OpenSTA reported errors or warnings (exit {exit_status}, "
                          f"log {log}):\n{shown}")
    if exit_status != 0:
        raise TimingError(f"OpenSTA ended with exit {exit_status} (log {log}):\n"
                          f"{output.strip()[-2000:]}")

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
    exit_status, output = run_sta(script, log)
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
