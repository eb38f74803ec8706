# -----------------------------------------------------------------------------
# spice.py
# Run folders, ngspice batch runs and result parsing
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path

from hence_aged import kit

NGSPICE = "ngspice"

_RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    def __init__(self, message: str, deck: Path | None = None, log: Path | None = None):
        where = []
        if deck is not None:
            where.append(f"deck {deck}")
        if log is not None:
            where.append(f"log {log}")
        suffix = f" ({', '.join(where)})" if where else ""
        super().__init__(message + suffix)
        self.deck = deck
        self.log = log


# -- Templates ----------------------------------------------------------------

def template(name: str) -> str:
    text = resources.files("hence_aged").joinpath("decks", name).read_text()

    # A point fragment repeats once per index point, so its banner is dropped
    lines = text.splitlines(keepends=True)
    if lines and lines[0].startswith("* ---"):
        closing = next((index for index, line in enumerate(lines[1:], 1)
                        if line.startswith("* ---")), None)
        if closing is None:
            raise SpiceError(f"deck template {name} has an unclosed banner")
        text = "".join(lines[closing + 1:])
    return text


def render(name: str, **values) -> str:
    text = template(name)
    try:
        return text.format_map(values)
    except KeyError as error:
        raise SpiceError(f"deck template {name} needs a value for {error.args[0]}") from None


def number(value: float) -> str:
    return f"{value:.6g}"


# -- Run folders --------------------------------------------------------------

def prepare_folder(folder: Path) -> Path:
    """Make a run folder holding the kit's .spiceinit, limited to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        text = kit.spiceinit_path().read_text()
        if not text.endswith("\n"):
            text += "\n"
        spiceinit.write_text(text + "set num_threads=1\n")
    return folder


def environment() -> dict:
    env = dict(os.environ)
    env["PDK"] = kit.KIT_NAME
    env["PDK_ROOT"] = str(kit.kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


# -- Batch runs ---------------------------------------------------------------

def parse_results(text: str, expected, deck: Path | None = None, log: Path | None = None) -> dict:
    """Read one `name = value` line for every expected name."""
    found = {}
    for line in text.splitlines():
        match = _RESULT.match(line)
        if match is None or match.group(1) not in expected:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise SpiceError(f"measurement {name} printed {token!r}, which is not a number",
                             deck, log) from None
        if not math.isfinite(value):
            raise SpiceError(f"measurement {name} printed {token!r}", deck, log)
        if name in found and found[name] != value:
            raise SpiceError(f"measurement {name} printed twice with different values", deck, log)
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise SpiceError(f"ngspice gave no value for {len(missing)} measurement(s): {shown}",
                         deck, log)
    return found


def run_deck(folder: Path, name: str, deck_text: str, expected) -> dict:
    """Write a deck into a prepared run folder, run ngspice on it and parse it."""
    folder = prepare_folder(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH", deck)
    # Standard error goes to its own file because ngspice writes it unbuffered,
    # and in one file its notes can land inside a half-written result line.
    errors = folder / f"{name}.err"
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        completed = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, env=environment(),
                                   stdout=handle, stderr=error_handle,
                                   stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    error_text = errors.read_text(errors="replace")
    if completed.returncode != 0:
        raise SpiceError(f"ngspice exited with code {completed.returncode}, standard error "
                         f"in {errors.name}", deck, log)
    fatal = [line for line in (text + "\n" + error_text).splitlines()
             if re.search(r"fatal|Could not find|couldn't be loaded|unknown subckt|"
                          r"Unable to find definition", line, re.IGNORECASE)]
    if fatal:
        raise SpiceError(f"ngspice reported {fatal[0].strip()!r}", deck, log)
    return parse_results(text, list(expected), deck, log)
