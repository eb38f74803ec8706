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

# Every transient is stopped at this count of accepted time points and its run
# fails, so a stalled transient ends as an error instead of holding the build.
# The count is about six times the largest of the present builds, 32298 points of a
# buf_8 arc point that ran its whole 100 ns window at the 3.1 ps step (make
# sample, typ, reference, chain, sta, paths, size and peer at 4a75042).
POINT_LIMIT = 200000

_RESULT    = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_COUNT_MET = re.compile(r"condition met:\s*stop\s+after\s+(\d+)", re.IGNORECASE)
_INTERP    = re.compile(r"^\s*\.?opt(?:ions?)?\s.*\binterp\b", re.IGNORECASE)
_NUMBER    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)[a-z]*", re.IGNORECASE)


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


# -- Point bound --------------------------------------------------------------

def _start_time(words: list, deck: Path | None) -> None:
    """Refuse a tran command whose start time is not zero."""
    if len(words) < 4 or words[3].lower() == "uic":
        return
    match = _NUMBER.fullmatch(words[3])
    if match is None:
        raise SpiceError(f"tran start time {words[3]!r} is not a number", deck)
    # ngspice counts only the points it records, none before the start time
    if float(match.group(1)) != 0.0:
        raise SpiceError(f"tran starts recording at {words[3]}, and the point bound would not "
                         f"count the steps before it", deck)


def bound_transients(deck_text: str, limit: int, deck: Path | None = None) -> str:
    """Set a stop after the point limit just before every tran and resume command of the deck."""
    if limit < 1:
        raise SpiceError(f"point limit {limit} is below one", deck)
    lines, inside = [], False
    for line in deck_text.splitlines(keepends=True):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            inside = True
        elif first == ".endc":
            inside = False
        elif first == ".tran":
            raise SpiceError("deck has a .tran card, which runs outside the control section "
                             "where no point bound can be set", deck)
        elif _INTERP.match(line):
            raise SpiceError("deck sets interp, under which ngspice counts interpolated points "
                             "instead of time steps", deck)
        elif inside and first in ("tran", "resume"):
            if first == "tran":
                _start_time(words, deck)
            indent = line[:len(line) - len(line.lstrip())]
            lines.append(f"{indent}stop after {limit}\n")
        lines.append(line)
    return "".join(lines)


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


def run_deck(folder: Path, name: str, deck_text: str, expected,
             point_limit: int | None = None) -> dict:
    """Write a deck into a prepared run folder, run ngspice on it and parse it."""
    folder = prepare_folder(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    limit = POINT_LIMIT if point_limit is None else point_limit

    # The deck as given stays on disk when it is refused
    deck.write_text(deck_text)
    deck.write_text(bound_transients(deck_text, limit, deck))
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

    # A count met on the last point of a transient also cuts the next transient
    # of the deck to one point without a message, so the whole deck fails here
    met = _COUNT_MET.search(error_text) or _COUNT_MET.search(text)
    if met is not None:
        raise SpiceError(f"a transient reached the bound of {met.group(1)} accepted time points "
                         f"and was stopped, see {errors.name}", deck, log)
    fatal = [line for line in (text + "\n" + error_text).splitlines()
             if re.search(r"fatal|Could not find|couldn't be loaded|unknown subckt|"
                          r"Unable to find definition", line, re.IGNORECASE)]
    if fatal:
        raise SpiceError(f"ngspice reported {fatal[0].strip()!r}", deck, log)
    return parse_results(text, list(expected), deck, log)
