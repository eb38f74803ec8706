# -----------------------------------------------------------------------------
# mapping.py
# Yosys mapping of the timing design onto a library
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from hence_aged import libread

YOSYS         = "yosys"
DESIGN        = Path(__file__).resolve().parents[1] / "designs" / "compare4.v"
TOP           = "compare4"
TMPDIR_LENGTH = 16

# ABC prints this note for every network without latches; it is the only
# warning line the flow lets through.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

_AREA = re.compile(r"Chip area for (?:top )?module '\\?([^']+)':\s*([-+0-9.eE]+)")


class MappingError(RuntimeError):
    pass


@dataclass
class MappingResult:
    counts:  dict
    area:    float
    netlist: Path
    log:     Path


# -- Inputs -------------------------------------------------------------------

def library_cells(liberty_path: Path) -> set:
    try:
        return set(libread.read_liberty(liberty_path).cells)
    except libread.LibertyReadError as error:
        raise MappingError(str(error)) from None


def _script_path(path: Path, what: str) -> str:
    text = str(Path(path).resolve())
    if '"' in text or "\n" in text:
        raise MappingError(f"{what} path {text!r} cannot be quoted in a Yosys script")
    return text


def environment(tmpdir: str) -> dict:
    env = dict(os.environ)
    env["TMPDIR"] = tmpdir
    return env


def short_tmpdir() -> str:
    """Fresh temporary folder directly under /tmp, removed after the run.

    ABC hangs where TERM is unset or dumb and TMPDIR is long (with TERM unset, a
    40-character TMPDIR hung here and a 30-character one did not), so the name
    is kept short. Yosys caches the Liberty it converts for ABC in TMPDIR, keyed
    by path and a modification time in whole seconds, and a library rewritten at
    the same path within that second is mapped from the stale copy, so no run
    shares that cache.
    """
    folder = tempfile.mkdtemp(prefix="ha", dir="/tmp")
    if len(folder) > TMPDIR_LENGTH:
        shutil.rmtree(folder)
        raise MappingError(f"temporary folder {folder} is longer than {TMPDIR_LENGTH} characters")
    return folder


def refuse_foreign(what: str, counts, liberty_path: Path, cells: set = None,
                   log: Path = None) -> None:
    """Fail on any cell type of the netlist that the library does not hold."""
    cells = library_cells(liberty_path) if cells is None else cells
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        where = f" (log {log})" if log is not None else ""
        raise MappingError(f"{what} holds cells that are not in {liberty_path}: "
                           f"{', '.join(foreign)}{where}")


# -- Yosys run ----------------------------------------------------------------

def problem_lines(text: str) -> list:
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == ABC_NOTE:
            continue
        if "ERROR" in stripped or "warning" in stripped.lower():
            problems.append(stripped)
    return problems


def map_design(liberty_path, workdir, design=DESIGN, top: str = TOP) -> MappingResult:
    """Map the design with Yosys and ABC; any unmapped cell is an error."""
    liberty_path, workdir, design = Path(liberty_path), Path(workdir), Path(design)
    cells = library_cells(liberty_path)
    if not design.is_file():
        raise MappingError(f"design {design} is missing")
    if shutil.which(YOSYS) is None:
        raise MappingError(f"{YOSYS} is not on PATH")

    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}_mapped.v"
    json_netlist = workdir / f"{top}_mapped.json"
    log = workdir / "yosys.log"
    for stale in (netlist, json_netlist, log):
        stale.unlink(missing_ok=True)

    template = resources.files("hence_aged").joinpath("yosys", "map.ys").read_text()
    script = workdir / "map.ys"
    script.write_text(Template(template).substitute(
        design=_script_path(design, "design"),
        top=top,
        liberty=_script_path(liberty_path, "Liberty"),
        netlist=_script_path(netlist, "netlist"),
        json=_script_path(json_netlist, "netlist"),
    ))

    tmpdir = short_tmpdir()
    try:
        completed = subprocess.run([YOSYS, "-Q", "-l", str(log), "-s", str(script)],
                                   cwd=workdir, env=environment(tmpdir),
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    finally:
        shutil.rmtree(tmpdir, ignore_errors=True)
    output = completed.stdout
    if log.is_file():
        output += "\n" + log.read_text()
    problems = problem_lines(output)
    if completed.returncode != 0 or problems:
        shown = "\n".join(dict.fromkeys(problems)) or output.strip()[-2000:]
        raise MappingError(f"Yosys mapping of {design.name} with {liberty_path} failed "
                           f"(exit {completed.returncode}, log {log}):\n{shown}")

    # Mapped cells
    if not json_netlist.is_file():
        raise MappingError(f"Yosys wrote no netlist {json_netlist} (log {log})")
    modules = json.loads(json_netlist.read_text()).get("modules", {})
    if top not in modules:
        raise MappingError(f"mapped netlist {json_netlist} has no module {top}")
    counts = Counter(cell["type"] for cell in modules[top].get("cells", {}).values())
    if not counts:
        raise MappingError(f"mapped netlist {json_netlist} holds no cell")
    refuse_foreign(f"mapped netlist of {top}", counts, liberty_path, cells, log)

    # Area from stat
    match = _AREA.search(log.read_text())
    if match is None:
        raise MappingError(f"Yosys log {log} has no chip area line from stat -liberty")
    return MappingResult(dict(sorted(counts.items())), float(match.group(2)), netlist, log)


# -- Modules of a design file -------------------------------------------------

# Read and proc only. proc turns always blocks into cells, and an instance of
# a module the file does not define stays a cell of that type.
READ_SCRIPT = Template("""read_verilog "${design}"
proc
write_json "${json}"
""")


@dataclass
class Module:
    name:     str
    cells:    dict
    blackbox: bool


# Yosys writes an attribute's value as a string of binary digits
def _attribute_set(value) -> bool:
    return value is not None and str(value).strip("0") != ""


def read_modules(design) -> dict:
    """Modules of a Verilog file as Yosys reads them, with the cell types of each."""
    design = Path(design)
    if not design.is_file():
        raise MappingError(f"design {design} is missing")
    if shutil.which(YOSYS) is None:
        raise MappingError(f"{YOSYS} is not on PATH")

    tmpdir = short_tmpdir()
    try:
        script, json_path = Path(tmpdir) / "read.ys", Path(tmpdir) / "design.json"
        script.write_text(READ_SCRIPT.substitute(design=_script_path(design, "design"),
                                                 json=_script_path(json_path, "netlist")))
        completed = subprocess.run([YOSYS, "-Q", "-q", "-s", str(script)], cwd=tmpdir,
                                   env=environment(tmpdir), stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        problems = problem_lines(completed.stdout)
        if completed.returncode != 0 or problems:
            shown = "\n".join(dict.fromkeys(problems)) or completed.stdout.strip()[-2000:]
            raise MappingError(f"Yosys cannot read {design} (exit {completed.returncode}):\n"
                               f"{shown}")
        if not json_path.is_file():
            raise MappingError(f"Yosys wrote no netlist of {design}")
        data = json.loads(json_path.read_text())
    finally:
        shutil.rmtree(tmpdir, ignore_errors=True)

    modules = {}
    for name, module in data.get("modules", {}).items():
        counts = Counter(cell["type"] for cell in module.get("cells", {}).values())
        modules[name] = Module(name, dict(sorted(counts.items())),
                               _attribute_set(module.get("attributes", {}).get("blackbox")))
    return modules
