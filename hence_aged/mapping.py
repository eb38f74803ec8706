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
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        raise MappingError(f"mapped netlist of {top} holds cells that are not in "
                           f"{liberty_path}: {', '.join(foreign)} (log {log})")

    # Area from stat
    match = _AREA.search(log.read_text())
    if match is None:
        raise MappingError(f"Yosys log {log} has no chip area line from stat -liberty")
    return MappingResult(dict(sorted(counts.items())), float(match.group(2)), netlist, log)
