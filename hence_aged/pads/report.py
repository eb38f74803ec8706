# -----------------------------------------------------------------------------
# report.py
# IO stress and leakage runs and their report
# -----------------------------------------------------------------------------

import datetime
import json
import math
from dataclasses import dataclass
from pathlib import Path

from hence_aged import kit, power
from hence_aged.characterize import Pool
from hence_aged.pads import stress
from hence_aged.report import git_state, output_folder, revision_rows

RECORD_NAME = "io_{profile}.json"
STRESS_NAME = "stress_{profile}.csv"
REPORT_NAME = "io.md"
GROUPS      = ("vdd", "iovdd")
COPIES      = ("fresh", "aged", "no_diodes")
FAILED      = "failed"
MIN_KIT_PW  = 10.0       # smaller figures are compared by eye only
RECORD_KEYS = ("command", "corner", "profile", "lifetime_s", "commit", "changed", "cells")


class IOReportError(ValueError):
    pass


@dataclass
class PadTask:
    cell:    str
    corner:  kit.IOCorner
    profile: object

    def run(self, folder: Path) -> dict:
        return stress.cell_record(self.cell, self.corner, self.profile, Path(folder) / self.cell)


# -- Runs ---------------------------------------------------------------------

def run(cells, corner_name: str, profile, out, jobs: int, command: str) -> Path:
    """Operating points of every cell, fresh and aged, into one record."""
    corner = kit.io_corner(corner_name)
    folder = Path(out) / corner_name
    commit, changed = git_state(Path.cwd(), output_folder(out, Path.cwd()))

    tasks = [PadTask(cell, corner, profile) for cell in cells]
    pool = Pool(max(1, min(jobs, len(tasks))), folder / "runs")
    records, failures = {}, []
    try:
        for task, result, error in pool.run(tasks):
            if error is not None:
                failures.append(f"{task.cell}: {error}")
            else:
                records[task.cell] = result
    finally:
        pool.close()
    if failures:
        raise IOReportError("IO operating points failed:\n  " + "\n  ".join(failures))

    stress.write_stress_report(folder / STRESS_NAME.format(profile=profile.name),
                               [(cell, stress.PadStress(**row)) for cell in cells
                                for row in records[cell]["stress"]])
    path = folder / RECORD_NAME.format(profile=profile.name)
    path.write_text(json.dumps({
        "command":    command,
        "corner":     corner_name,
        "profile":    profile.name,
        "lifetime_s": profile.lifetime_s,
        "commit":     commit,
        "changed":    changed,
        "cells":      [records[cell] for cell in cells],
    }, indent=1) + "\n")
    return path


# -- Record -------------------------------------------------------------------

def read_record(path) -> dict:
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise IOReportError(f"IO record {path} is missing; run make io first") from None
    except json.JSONDecodeError as error:
        raise IOReportError(f"IO record {path} is not JSON ({error})") from None
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise IOReportError(f"IO record {path} lacks {', '.join(missing)}")
    if not record["cells"]:
        raise IOReportError(f"IO record {path} holds no cell")
    for cell in record["cells"]:
        for key in ("cell", "devices", "stress") + COPIES:
            if key not in cell:
                raise IOReportError(f"IO record {path}: a cell lacks {key}")
        if len({len(cell[copy]) for copy in COPIES}) != 1 or not cell["fresh"]:
            raise IOReportError(f"IO record {path}: {cell['cell']} has unequal or no states")
        failed = sum(state is None for state in cell["no_diodes"])
        if failed and not cell.get("no_diodes_failures"):
            raise IOReportError(f"IO record {path}: {cell['cell']} lacks {failed} diagnosis "
                                f"states without saying why")
        for state in [state for copy in COPIES for state in cell[copy] if state is not None]:
            for group in GROUPS:
                watts = state.get("watts", {}).get(group)
                if not isinstance(watts, (int, float)) or not math.isfinite(watts):
                    raise IOReportError(f"IO record {path}: {cell['cell']} at {state.get('held')} "
                                        f"has {group} leakage {watts!r}")
    return record


def when_text(levels: dict) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items()) or "(none)"


def mean_watts(states: list, group: str) -> float:
    """Leakage weighted by each state's probability under the profile."""
    total = math.fsum(state["probability"] for state in states)
    if abs(total - 1.0) > 1e-9:
        raise IOReportError(f"state probabilities sum to {total!r}, not 1")
    return math.fsum(state["probability"] * state["watts"][group] for state in states)


# -- Report -------------------------------------------------------------------

def _picowatts(watts) -> str:
    # A rail that sits at the source's level draws a few aW either way, which
    # would print as -0.0.
    if watts is None:
        return "n/a"
    return "0.0" if abs(watts) < 0.05 else f"{watts:.1f}"


def _table(header: list, rows: list) -> list:
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---" if index == 0 else "---:" for index in range(len(header))) + "|"]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def stress_rows(record: dict) -> list:
    rows = []
    for cell in record["cells"]:
        devices = cell["stress"]
        thick = [row for row in devices if row["model"] == "sg13_hv_pmos"]
        stressed = [row for row in devices if row["alpha"] > 0.0]
        largest = max((row["shift_v"] for row in devices), default=0.0)
        rows.append([cell["cell"], len(devices), len(thick), len(stressed),
                     sum(1 for row in stressed if row["model"] == "sg13_hv_pmos"),
                     f"{largest * 1e3:.1f}"])
    return rows


def leakage_rows(record: dict, unit: float) -> tuple[list, list]:
    """Mean rows per cell and state rows, ours fresh and aged against the kit, in the kit's unit."""
    means, states = [], []
    corner = record["corner"]
    for cell in record["cells"]:
        kit_cell = kit.io_cell(corner, cell["cell"])
        complete = all(state is not None for state in cell["no_diodes"])
        row = [cell["cell"]]
        for group in GROUPS:
            row += [_picowatts(mean_watts(cell[copy], group) / unit)
                    if copy != "no_diodes" or complete else FAILED for copy in COPIES]
            row.append(_picowatts(stress.kit_default_leakage(kit_cell, group)))
        means.append(row)

        for fresh, aged, bare in zip(*(cell[copy] for copy in COPIES)):
            if fresh["held"] != aged["held"] or (bare is not None and bare["held"] != fresh["held"]):
                raise IOReportError(f"{cell['cell']}: the copies' states differ in order")
            row = [cell["cell"], when_text(fresh["levels"])]
            for group in GROUPS:
                row += [_picowatts(fresh["watts"][group] / unit),
                        _picowatts(aged["watts"][group] / unit),
                        FAILED if bare is None else _picowatts(bare["watts"][group] / unit)]
                row.append(_picowatts(stress.kit_leakage(kit_cell, fresh["levels"], group)))
            row.append(_picowatts(fresh["watts"][stress.PAD_PIN] / unit))
            states.append(row)
    return means, states


def agreement(record: dict, unit: float) -> dict:
    """Worst vdd state against the kit, and the diodes' share of iovdd, from the fresh runs."""
    worst, shares, between = None, [], [0, 0]
    for cell in record["cells"]:
        kit_cell = kit.io_cell(record["corner"], cell["cell"])
        for state in cell["fresh"]:
            figure = stress.kit_leakage(kit_cell, state["levels"], "vdd")
            if figure is None or figure < MIN_KIT_PW:
                continue
            error = state["watts"]["vdd"] / unit / figure - 1.0
            if worst is None or abs(error) > abs(worst[0]):
                worst = (error, cell["cell"], when_text(state["levels"]))
        if not kit_cell.pins:
            continue
        for fresh, bare in zip(cell["fresh"], cell["no_diodes"]):
            figure = stress.kit_leakage(kit_cell, fresh["levels"], "iovdd")
            if figure is None or bare is None:
                continue
            between[1] += 1
            low, high = sorted((bare["watts"]["iovdd"] / unit, fresh["watts"]["iovdd"] / unit))
            between[0] += low <= figure <= high
        if all(state is not None for state in cell["no_diodes"]):
            fresh = mean_watts(cell["fresh"], "iovdd")
            if fresh / unit >= MIN_KIT_PW:
                shares.append((1.0 - mean_watts(cell["no_diodes"], "iovdd") / fresh, cell["cell"]))
    if worst is None or not shares or not between[1]:
        raise IOReportError("IO record gives no state to compare with the kit")
    return {"worst": worst, "least_share": min(shares), "most_share": max(shares),
            "between": tuple(between)}


def device_rows(record: dict, cell_name: str) -> list:
    cell = next((cell for cell in record["cells"] if cell["cell"] == cell_name), None)
    if cell is None:
        raise IOReportError(f"IO record holds no {cell_name}")
    return [[row["device"], row["model"], row["supply"], f"{row['alpha']:.3f}",
             f"{row['shift_v'] * 1e3:.2f}", f"{row['margin_v'] * 1e3:.0f}",
             " / ".join(row["stressed_states"]) or "none"] for row in cell["stress"]]


def write_report(record_path, out_path, day: datetime.date | None = None) -> Path:
    record = read_record(record_path)
    unit = power.unit_watts(kit.read_io_liberty(record["corner"]).get("leakage_power_unit"))
    corner = kit.io_corner(record["corner"])
    means, states = leakage_rows(record, unit)
    found = agreement(record, unit)
    worst_error, worst_cell, worst_state = found["worst"]
    least, least_cell = found["least_share"]
    most, most_cell = found["most_share"]
    inside, compared = found["between"]
    revision = revision_rows(record["commit"], record["changed"], day or datetime.date.today())
    years = record["lifetime_s"] / (365.25 * 86400.0)

    lines = [
        "# IO cells: stress and leakage",
        "",
        "## 1 Runs",
        "",
        "The figures below come from one run, named in this table. Generated by "
        "`hence-aged io-report` from the run's record.",
        "",
        *_table(["Item", "Value"], [("Run", f"`{record['command']}`"),
                                    ("Corner", f"{corner.name}, vdd {corner.vdd:g} V, "
                                               f"iovdd {corner.iovdd:g} V, {corner.temp:g} C"),
                                    ("Profile", f"{record['profile']}, {years:g} years"),
                                    *revision]),
        "",
        "## 2 Netlists and decks",
        "",
        "Each IO cell is flattened from the kit's IO netlist, every device named by its "
        "instance path, and the rppd resistors' local `sub!` terminal is tied to iovss in the "
        "fresh and the aged copy. Every deck loads the corner's MOS section from cornerMOSlv "
        f"and cornerMOShv ({corner.mos_section}), cornerRES at {corner.res_section} and "
        f"cornerDIO at {corner.dio_section}, with vdd at {corner.vdd:g} V and iovdd at "
        f"{corner.iovdd:g} V. A core pin is held at its related supply and the pad at iovdd. "
        "A pad whose driver is enabled is not held and follows c2p. The pad of a three-state "
        "output pad is held at each level while its driver is off, as a bus would hold it. "
        "An operating point that needed ngspice's gmin or source stepping fails the run.",
        "",
        "## 3 Stress",
        "",
        "Every PMOS, thin or thick oxide, is under stress in a state where its source-to-gate "
        "voltage exceeds half of the supply that its bulk ties to (vdd or iovdd). The table "
        "gives the PMOS count of each cell, how many are thick oxide, how many are stressed in "
        "at least one state and the largest threshold shift.",
        "",
        *_table(["Cell", "PMOS", "Thick", "Stressed", "Stressed thick", "Largest shift (mV)"],
                stress_rows(record)),
        "",
        "sg13g2_IOPadIn's devices follow, with the margin at the state closest to the "
        "threshold. Xleveldown.Xp_hvinv is a thick-oxide PMOS on vdd, stressed while the pad "
        "is low. Against half of iovdd it would never be stressed.",
        "",
        *_table(["Device", "Model", "Supply", "Alpha", "Shift (mV)", "Margin (mV)",
                 "Stressed states"], device_rows(record, "sg13g2_IOPadIn")),
        "",
        "The shift equation's b and n were fitted for thin-oxide devices. The IO cells use "
        "them for the thick-oxide devices as well, so thick-oxide NBTI, which in a 3.3 V "
        "device depends on a different oxide field, is not modelled apart. The aged figures "
        "are an estimate of the stack and duty effects with the size of the shift carried over.",
        "",
        "## 4 Leakage",
        "",
        "Leakage is written per related_pg_pin from the current of its own supply. A core "
        "input held high counts in its supply's group. The pad is driven from off the chip, so "
        "the power that its source delivers is given apart and is in no group. The first table "
        "gives each cell's mean over its states, weighted by the profile, against the kit's "
        "default figure, in pW. The columns headed bare come from a diagnosis copy of the "
        "fresh netlist without its dantenna and dpantenna protection diodes, which is never "
        "written into a library. They show how much of each supply's leakage the diodes draw "
        "in reverse bias. Where the diagnosis copy's operating point needed ngspice's gmin "
        "stepping, its entry reads failed and the mean is not given.",
        "",
        *_table(["Cell", "vdd fresh", "vdd aged", "vdd bare", "vdd kit", "iovdd fresh",
                 "iovdd aged", "iovdd bare", "iovdd kit"], means),
        "",
        "The second table gives every state, named by the levels of all pins, against the "
        "kit's entry with the most specific when that holds in it (n/a where the kit has none), "
        "with the pad's own power, in pW.",
        "",
        *_table(["Cell", "State", "vdd fresh", "vdd aged", "vdd bare", "vdd kit",
                 "iovdd fresh", "iovdd aged", "iovdd bare", "iovdd kit", "pad"], states),
        "",
        "## 5 Agreement with the kit",
        "",
        f"Over every state whose kit vdd figure is at least {MIN_KIT_PW:g} pW, the fresh vdd "
        f"leakage lies within {abs(worst_error) * 100:.1f}% of the kit's, the worst being "
        f"{worst_cell} at {worst_state} ({worst_error * 100:+.1f}%). The iovdd leakage does not "
        "agree. In the signal pads whose diagnosis copy ran in every state and whose mean "
        f"iovdd leakage is at least {MIN_KIT_PW:g} pW, the protection diodes draw between "
        f"{least * 100:.0f}% ({least_cell}) and {most * 100:.0f}% ({most_cell}) of it, through "
        "the reverse current of the kit's dantenna and dpantenna models at the IO supply. In "
        f"{inside} of the {compared} signal pad states that have both a kit iovdd figure and a "
        "diagnosis result, the kit's figure lies between the bare and the fresh one. This "
        "report does not settle which share of the diode current the kit's characterisation "
        "carried.",
        "",
    ]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines))
    return out_path
