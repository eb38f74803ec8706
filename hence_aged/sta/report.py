# -----------------------------------------------------------------------------
# report.py
# reports/paths.md from the path summaries
# -----------------------------------------------------------------------------

import dataclasses
import datetime
import json
import math
from pathlib import Path

from hence_aged import report
from hence_aged.sta import transistor
from hence_aged.sta.design import BOUND, RUNS, THESIS_C432, PathCheck
from hence_aged.report import markdown_table
from hence_aged.sta.reported import (CLOCK_PERIOD_NS, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF,
                                     PathError)

LIBRARIES = ("fresh", "aged", "late", "early")
CHECK_KEYS = ("library", "path", "startpoint", "endpoint", "start_edge", "stages", "design_ns",
              "path_ns", "spice_ns", "reference_ns", "error", "passed", "pessimism_ns", "rows")
SUMMARY_KEYS = ("corner", "design", "profile", "command", "libraries", "sta", "sdf", "checks",
                "aged_over_fresh", "merge_pessimism_ns", "passed")
FIGURE_KEYS  = tuple(item.name for item in dataclasses.fields(PathCheck) if item.name != "rows")
REFERENCES   = {"longest":  ("larger",  transistor.late_reference),
                "shortest": ("smaller", transistor.early_reference)}


class PathsReportError(RuntimeError):
    pass


# -- Summaries ----------------------------------------------------------------

def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathsReportError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_summary(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise PathsReportError(f"path summary {path} cannot be read: {error}") from None
    except ValueError as error:
        raise PathsReportError(f"path summary {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise PathsReportError(f"path summary {path} is not a table")
    missing = [key for key in SUMMARY_KEYS if key not in data]
    if missing:
        raise PathsReportError(f"path summary {path} lacks {', '.join(missing)}")
    if sorted(data["sta"]) != sorted(RUNS):
        raise PathsReportError(f"path summary {path} has timing runs {sorted(data['sta'])}, "
                               f"not {sorted(RUNS)}")
    for run, figures in data["sta"].items():
        for key in ("longest", "shortest"):
            _number(figures.get(key), f"{path} sta {run} {key}")
    found = []
    for check in data["checks"]:
        lacking = [key for key in CHECK_KEYS if key not in check]
        if lacking:
            raise PathsReportError(f"path summary {path} has a check without "
                                   f"{', '.join(lacking)}")
        for key in ("design_ns", "path_ns", "reference_ns", "error", "pessimism_ns"):
            _number(check[key], f"{path} {check['library']} {check['path']} {key}")
        found.append((check["library"], check["path"]))
    expected = [(library, kind) for library in ("fresh", "aged") for kind in ("longest",
                                                                              "shortest")]
    expected += [("late", "longest"), ("early", "shortest")]
    if sorted(found) != sorted(expected):
        raise PathsReportError(f"path summary {path} checks {sorted(found)}, not "
                               f"{sorted(expected)}")
    _number(data["aged_over_fresh"], f"{path} aged_over_fresh")
    for key in ("late", "early"):
        _number(data["merge_pessimism_ns"].get(key), f"{path} merge_pessimism_ns {key}")

    # Stored verdicts against their own figures
    met = [recheck(path, check) for check in data["checks"]]
    met += [sdf_verdict(path, data["sdf"], run) for run in RUNS]
    if data["passed"] is not all(met):
        raise PathsReportError(f"path summary {path} passed is {data['passed']!r}, but its path "
                               f"checks and SDF runs give {all(met)}")
    return data


def check_reference(path: Path, check: dict) -> None:
    """Reference is the one ngspice run, or the larger (longest) or smaller (shortest) of two."""
    what = f"path summary {path} {check['library']} {check['path']}"
    runs = check["spice_ns"]
    if not isinstance(runs, dict) or len(runs) not in (1, 2):
        raise PathsReportError(f"{what} spice_ns is {runs!r}, not one or two ngspice runs")
    values = [_number(value, f"{path} {check['library']} {check['path']} spice_ns {state}")
              for state, value in runs.items()]
    if len(values) == 1:
        word, reference_ns = "one", values[0]
    else:
        word, pick = REFERENCES[check["path"]]
        reference_ns = pick(*values)
    if check["reference_ns"] != reference_ns:
        raise PathsReportError(f"{what} reference_ns is {check['reference_ns']!r} ns, not the "
                               f"{word} ngspice run {reference_ns!r} ns")


def recheck(path: Path, check: dict) -> bool:
    """Verdict of one check worked out again from its path-based and ngspice figures."""
    what = f"path summary {path} {check['library']} {check['path']}"
    check_reference(path, check)
    figures = PathCheck(**{key: check[key] for key in FIGURE_KEYS})
    try:
        passed = figures.passed
    except PathError as error:
        raise PathsReportError(f"{what} reference_ns: {error}") from None

    # The writer stores these very properties and JSON keeps every bit of a
    # float, so a stored figure must match exactly.
    for key in ("error", "pessimism_ns"):
        if check[key] != getattr(figures, key):
            raise PathsReportError(f"{what} {key} is {check[key]!r}, not "
                                   f"{getattr(figures, key)!r} from its figures")
    if check["passed"] is not passed:
        raise PathsReportError(f"{what} passed is {check['passed']!r}, but path-based "
                               f"{figures.path_ns!r} ns against ngspice "
                               f"{figures.reference_ns!r} ns is {100 * figures.error:+.2f}%, "
                               f"{'within' if passed else 'outside'} the {100 * BOUND:g}% bound")
    return passed


def sdf_verdict(path: Path, sdf, run: str) -> bool:
    entry = sdf.get(run) if isinstance(sdf, dict) else None
    if not isinstance(entry, dict) or not isinstance(entry.get("passed"), bool) or \
            not isinstance(entry.get("lines"), list):
        raise PathsReportError(f"path summary {path} sdf {run} is {entry!r}, not its lines and "
                               f"a passed flag")
    return entry["passed"]


def summaries(builds: list) -> list:
    found = []
    for build in builds:
        paths = sorted((Path(build) / "report").glob("paths_*.json"))
        if not paths:
            raise PathsReportError(f"{Path(build) / 'report'} holds no path summary; run "
                                   f"hence-aged sta first")
        found += [(path, read_summary(path)) for path in paths]
    return found


# -- Sections -----------------------------------------------------------------

def build_name(data: dict) -> str:
    """Build folder of the summary's libraries, such as build/sample."""
    return str(Path(data["libraries"]["fresh"]).parent.parent)


def _ps(value_ns: float) -> str:
    return f"{1e3 * value_ns:.1f}"


def check_section(items: list) -> list:
    lines = ["## 2 Path check", "",
             f"Each longest and shortest path is rebuilt from its cells' transistor netlists "
             f"and run in ngspice. The path-based arrival is OpenSTA's arrival of that path "
             f"alone, with its side inputs set by case analysis and one timing group kept "
             f"for each stage, and it is held to the specification's {100 * BOUND:g}% bound "
             f"for whole timed paths. For the late library the reference is the larger of "
             f"the fresh and the aged run of the path, and for the early library the smaller. "
             f"The design's own graph-based arrival stands beside it, and their difference is "
             f"the graph-based pessimism, which is not held to the bound. It comes from the "
             f"worst slew of every arc into a pin, and on a non-unate stage from the other "
             f"state's slew.", ""]
    for path, data in items:
        lines += [f"### {data['corner']} {data['design']} in {build_name(data)} under "
                  f"{data['profile']}", "",
                  f"The figures below come from `{data['command']}`, read from `{path}`.", ""]
        rows = []
        for check in data["checks"]:
            spice = ", ".join(f"{state} {_ps(value)}" for state, value in check["spice_ns"].items())
            rows.append([check["library"], check["path"],
                         f"{check['startpoint']} {check['start_edge']} to {check['endpoint']}",
                         check["stages"], _ps(check["design_ns"]), _ps(check["path_ns"]), spice,
                         f"{100 * check['error']:+.2f}", "met" if check["passed"] else "missed",
                         _ps(check["pessimism_ns"])])
        lines += markdown_table(["Library", "Path", "From and to", "Stages", "Design, ps",
                                 "Path-based, ps", "ngspice, ps", "Error, %", "Bound",
                                 "Pessimism, ps"], rows, right={3, 4, 5, 7, 9})
        lines.append("")
    return lines


def ageing_section(items: list) -> list:
    lines = ["## 3 Ageing of the longest path", "",
             "The longest path's arrival with the aged library over that with the fresh library "
             "is given below for each design. Countering Aging Effects through Field Gate "
             "Sizing, Section 2.1, gives {:.1f}% and {:.1f}% more delay on the ISCAS c432 "
             "critical path after ageing, in two predictive processes. That is another process, "
             "circuit and ageing model, and stands beside these figures only as a scale."
             .format(100 * (THESIS_C432[0] - 1), 100 * (THESIS_C432[1] - 1)), ""]
    rows = [[data["corner"], data["design"], build_name(data), data["profile"],
             _ps(data["sta"]["fresh"]["longest"]), _ps(data["sta"]["aged"]["longest"]),
             f"{data['aged_over_fresh']:.4f}"] for _, data in items]
    lines += markdown_table(["Corner", "Design", "Build", "Profile", "Fresh, ps", "Aged, ps",
                             "Aged over fresh"], rows, right={4, 5, 6})
    return lines + [""]


def merge_section(items: list) -> list:
    lines = ["## 4 Merge pessimism", "",
             "The late library's longest arrival less the larger of the fresh and the aged "
             "longest arrival, and the early library's shortest arrival less the smaller of the "
             "fresh and the aged shortest arrival, are given below. A late figure above zero and "
             "an early figure below zero are the margin that one timing run over the whole life "
             "of the part costs.", ""]
    rows = [[data["corner"], data["design"], build_name(data), data["profile"],
             _ps(data["sta"]["late_early"]["longest"]), _ps(data["merge_pessimism_ns"]["late"]),
             _ps(data["sta"]["late_early"]["shortest"]), _ps(data["merge_pessimism_ns"]["early"])]
            for _, data in items]
    lines += markdown_table(["Corner", "Design", "Build", "Profile", "Late longest, ps",
                             "Late pessimism, ps", "Early shortest, ps", "Early pessimism, ps"],
                            rows, right={4, 5, 6, 7})
    return lines + [""]


def sdf_section(items: list) -> list:
    lines = ["## 5 SDF", "",
             "OpenSTA wrote SDF with six digits for each timing run, read it back onto the same "
             "netlist and timed the design again. The IOPATHs without COND are moved ahead of "
             "the COND entries of their cell before reading, because OpenSTA 3.1.0 writes them "
             "after and reads them onto every arc of their pins. Each line below gives the "
             "longest and the shortest arrival before and after.", ""]
    for _, data in items:
        lines.append(f"{data['corner']} {data['design']} in {build_name(data)} under "
                     f"{data['profile']}:")
        lines.append("")
        lines += [f"- {run}, {'met' if data['sdf'][run]['passed'] else 'missed'}: {line}"
                  for run in RUNS for line in data["sdf"][run]["lines"]]
        lines.append("")
    return lines


def stage_section(items: list) -> list:
    lines = ["## 6 Stages", "",
             "Each checked path is given below stage by stage, with the side state that ngspice "
             "and OpenSTA used, the timing group kept, the stage delay in the design's own "
             "timing run, in the path-based run and in ngspice, so that a miss can be located.",
             ""]
    number = 0
    for _, data in items:
        for check in data["checks"]:
            number += 1
            lines += [f"### 6.{number} {data['corner']} {data['design']} in {build_name(data)} "
                      f"under {data['profile']}, {check['library']} {check['path']}", ""]
            rows = [[row["instance"], row["cell"], row["arc"], row["state"], row["group"],
                     _ps(row["design_ns"]), _ps(row["sta_ns"]), _ps(row["spice_ns"])]
                    for row in check["rows"]]
            lines += markdown_table(["Instance", "Cell", "Arc", "Side state", "Group",
                                     "Design, ps", "Path-based, ps", "ngspice, ps"], rows,
                                    right={5, 6, 7})
            lines.append("")
    return lines


# -- Report -------------------------------------------------------------------

def document(items: list, command: str, commit: str, changed: bool, day) -> str:
    state = f"`{commit}`" + (", with uncommitted changes to tracked files" if changed else "")
    rows = [["Report", f"`{command}`"], ["Commit", state], ["Report date", str(day)]]
    rows += [[f"{data['corner']} {data['design']} {data['profile']}", f"`{data['command']}`"]
             for _, data in items]
    lines = ["# Timed paths against ngspice", "",
             f"This report is generated by `{command}`. Do not edit it. Run the command again "
             "instead.", "", "The runs that made it are given below.", ""]
    lines += markdown_table(["Item", "Value"], rows)
    lines += ["", "## 1 Timing runs", "",
              f"Each design is timed by OpenSTA against a virtual clock of {CLOCK_PERIOD_NS:g} ns "
              f"with zero input and output delays, an input transition of "
              f"{1e3 * INPUT_TRANSITION_NS:g} ps, an output load of {1e3 * OUTPUT_LOAD_PF:g} fF "
              f"and no wire load, once with the fresh library, once with the aged library and "
              f"once with the late library read -max and the early library read -min. The "
              f"arrivals of the longest and the shortest path are given below.", ""]
    table = []
    for _, data in items:
        for run in RUNS:
            figures = data["sta"][run]
            table.append([data["corner"], data["design"], build_name(data), data["profile"],
                          run, _ps(figures["longest"]), figures["longest_path"],
                          _ps(figures["shortest"])])
    lines += markdown_table(["Corner", "Design", "Build", "Profile", "Libraries", "Longest, ps",
                             "Longest path", "Shortest, ps"], table, right={5, 7})
    lines.append("")
    for section in (check_section(items), ageing_section(items), merge_section(items),
                    sdf_section(items), stage_section(items)):
        lines += section
    return "\n".join(lines).rstrip("\n") + "\n"


def write_report(builds: list, out: Path, command: str) -> Path:
    items = summaries(builds)
    out = Path(out)
    commit, changed = report.git_state(Path.cwd(), report.output_folder(out, Path.cwd()))
    out.mkdir(parents=True, exist_ok=True)
    target = out / "paths.md"
    target.write_text(document(items, command, commit, changed, datetime.date.today()))
    return target
