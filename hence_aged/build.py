# -----------------------------------------------------------------------------
# build.py
# Fresh and aged libraries of one corner
# -----------------------------------------------------------------------------

import json
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from tqdm import tqdm

from hence_aged import bench, kit, liberty, netlist, power, spice, stress
from hence_aged.liberty import library_name
from hence_aged.nbti import ShiftError
from hence_aged.profile import ProfileError
from hence_aged.table import TableError
from hence_aged.characterize import (EDGE_TABLES, POWER_TABLES, CharacterizationError, GridGroup,
                                     Pool, capacitances, child_seconds, fastest_name,
                                     grid_groups_of, pin_power_groups_of, table_name, thresholds)

NETLIST_ROOT = Path("build") / "netlists"


REBUILD_NOTE = ("grid taken from a stored build, interval centres not checked, "
                "for planted-fault rebuilds only")


@dataclass
class Stage:
    name:        str
    tasks:       int   = 0
    transients:  int   = 0
    seconds:     float = 0.0
    cpu_seconds: float = 0.0


@dataclass
class BuildReport:
    corner:    str
    states:    list
    mode:      str   = "checked"
    jobs:      int   = 1
    stages:    list  = field(default_factory=list)
    grids:     dict  = field(default_factory=dict)
    misses:    dict  = field(default_factory=dict)
    failures:  dict  = field(default_factory=dict)
    ageing:    list  = field(default_factory=list)
    libraries: dict  = field(default_factory=dict)
    seconds:   float = 0.0
    machine:   dict  = field(default_factory=dict)

    def to_json(self) -> dict:
        return {
            "corner":    self.corner,
            "states":    self.states,
            "mode":      self.mode,
            "jobs":      self.jobs,
            "seconds":   self.seconds,
            "machine":   self.machine,
            "stages":    [vars(stage) for stage in self.stages],
            "grids":     self.grids,
            "misses":    self.misses,
            "failures":  self.failures,
            "ageing":    self.ageing,
            "libraries": {state: str(path) for state, path in self.libraries.items()},
        }


# -- Stored files -------------------------------------------------------------

def grid_path(out: Path, corner: str, cell: str) -> Path:
    return out / "grid" / corner / f"{cell}.json"


def report_path(out: Path, corner: str, aged_states: list) -> Path:
    return out / "report" / f"{corner}_{'_'.join(aged_states)}.json"


def record_path(out: Path, library: str, cell: str) -> Path:
    return out / "data" / library / f"{cell}.json"


def netlist_path(library: str, cell: str, root: Path = NETLIST_ROOT) -> Path:
    return root / library / f"{cell}.sp"


def _read_json(path: Path, what: str):
    if not path.is_file():
        raise CharacterizationError(f"{what} {path} is missing; run a full build first")
    return json.loads(path.read_text())


def _write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def ageing_ratios(fresh: dict, aged: dict) -> list:
    """Aged over fresh entry by entry, for every table both states wrote."""
    rows = []
    for cell, record in fresh.items():
        other = aged.get(cell)
        if record["failed"] or other is None or other["failed"]:
            continue
        aged_arcs = {(arc["related_pin"], arc["when"]): arc for arc in other["arcs"]}
        for arc in record["arcs"]:
            match = aged_arcs.get((arc["related_pin"], arc["when"]))
            if match is None:
                continue
            for name, table in arc["tables"].items():
                pairs = [(a, f) for aged_row, fresh_row in zip(match["tables"][name]["values"],
                                                               table["values"])
                         for a, f in zip(aged_row, fresh_row)]

                # A delay at or below zero, the output crossing before the input, has no ratio
                ratios = [a / f for a, f in pairs if f > 0.0]
                rows.append({"cell": cell, "related_pin": arc["related_pin"], "when": arc["when"],
                             "table": name,
                             "least": min(ratios) if ratios else None,
                             "greatest": max(ratios) if ratios else None,
                             "aged_faster": sum(a < f for a, f in pairs),
                             "no_ratio": len(pairs) - len(ratios),
                             "entries": len(pairs)})
    return rows


def _grid_text(value: dict) -> str:
    size = (f"{len(value['slews'])}x{len(value['loads'])}" if value["loads"]
            else f"{len(value['slews'])} slews")
    text = f"{size}, {value['rounds']} rounds, {value['phase']}"
    return text + (f", stopped after {value['stop']}" if value["stop"] else "")


# -- Build --------------------------------------------------------------------

class Builder:

    def __init__(self, corner: str, profiles: list, cells: list, jobs: int, out: Path,
                 rebuild: str | None = None, command: str = "hence-aged build",
                 netlist_root: Path = NETLIST_ROOT):
        # Start the build's clock before the kit Liberty is read, which takes seconds
        self.began = time.monotonic()
        self.corner = kit.corner(corner)
        self.profiles = {profile.state: profile for profile in profiles}
        if not self.profiles or len(self.profiles) != len(profiles):
            raise CharacterizationError(f"profiles {[profile.name for profile in profiles]} "
                                        f"must be one or more, each named once")
        if rebuild and len(self.profiles) != 1:
            raise CharacterizationError("a rebuild takes one profile")
        self.cells = list(cells)
        self.jobs = jobs
        self.out = Path(out)
        self.rebuild = rebuild
        self.command = command
        self.netlist_root = Path(netlist_root)
        self.thresholds = thresholds(corner)
        self.aged_states = list(self.profiles)
        self.states = self.aged_states if rebuild else ["fresh"] + self.aged_states
        self.characterised = [rebuild] if rebuild else self.cells
        self.report = BuildReport(corner, self.states,
                                  mode=f"rebuild of {rebuild}: {REBUILD_NOTE}" if rebuild else "checked",
                                  jobs=jobs)
        self.stress_rows = {}
        self.leakage = {}
        self.failed_cells = {}

        # Decks name the supplies VDD and VSS, so other supply ports are refused here
        for cell in self.cells:
            kit_cell = kit.kit_cell(corner, cell)
            pins = kit_cell.inputs + kit_cell.outputs
            if stress.supply_ports(netlist.kit_subcircuit(cell), pins) != ("VDD", "VSS"):
                raise CharacterizationError(f"{cell} supplies are not VDD and VSS")
        if rebuild and rebuild not in self.cells:
            raise CharacterizationError(f"rebuilt cell {rebuild} is not among the cells {self.cells}")

    def library(self, state: str) -> str:
        return library_name(self.corner.name, state)

    # -- Stress and netlists --------------------------------------------------

    def age(self) -> None:
        stage = Stage("stress")
        start, cpu = time.monotonic(), child_seconds()
        folder = self.out / "runs" / "stress"
        for cell in self.characterised:
            stage.tasks += 1

            # One run of the fresh netlist serves every profile and the fresh leakage
            try:
                runs = stress.vector_runs(cell, self.corner, folder)
                if "fresh" in self.states:
                    self.leakage[(cell, "fresh")] = power.leakage_of(cell, self.corner.vdd, runs)
            except spice.SpiceError as error:
                self.failed_cells[cell] = str(error)
                print(f"hence-aged: {cell} left out of every state, {error}", file=sys.stderr)
                continue
            stage.transients += len(runs)
            points = [(vector, volts) for vector, volts, _ in runs]

            if "fresh" in self.states:
                netlist.write_netlist(netlist_path(self.library("fresh"), cell, self.netlist_root),
                                      netlist.fresh_copy(cell),
                                      f"{cell} fresh, unchanged kit subcircuit, written by hence-aged")
            for state, profile in self.profiles.items():
                rows = stress.profile_duty_cycles(cell, self.corner.vdd, profile, points)
                self.stress_rows[(cell, state)] = rows
                shifts = {row.device: (row.alpha, row.shift_v) for row in rows}
                netlist.write_netlist(netlist_path(self.library(state), cell, self.netlist_root),
                                      netlist.aged_copy(cell, shifts),
                                      f"{cell} aged under profile {profile.name}, written by hence-aged")
        stage.seconds = time.monotonic() - start
        stage.cpu_seconds = child_seconds() - cpu
        self.report.stages.append(stage)

    def leak(self) -> None:
        # Operating points, one per input vector, are counted as no transients
        stage = Stage("leakage")
        start, cpu = time.monotonic(), child_seconds()
        folder = self.out / "runs" / "leakage"
        for cell in self.characterised:
            if cell in self.failed_cells:
                continue
            for state in self.states:
                if (cell, state) in self.leakage:
                    continue
                stage.tasks += 1
                path = netlist_path(self.library(state), cell, self.netlist_root)
                try:
                    self.leakage[(cell, state)] = power.leakage_states(
                        cell, self.corner, folder, path, f"leakage_{cell}_{state}")
                except spice.SpiceError as error:
                    self.failed_cells[cell] = str(error)
                    print(f"hence-aged: {cell} left out of every state, {error}", file=sys.stderr)
                    break
        stage.seconds = time.monotonic() - start
        stage.cpu_seconds = child_seconds() - cpu
        self.report.stages.append(stage)

    # -- Grid groups ----------------------------------------------------------

    def grid_groups(self) -> list:
        groups = []
        for cell in self.characterised:
            if cell in self.failed_cells:
                continue
            stored_path = grid_path(self.out, self.corner.name, cell)
            stored = json.loads(stored_path.read_text()) if stored_path.is_file() else {}
            if self.rebuild and not stored:
                raise CharacterizationError(f"no stored grid {stored_path} for the rebuild of {cell}")
            kit_cell = kit.kit_cell(self.corner.name, cell)
            cell_groups = (grid_groups_of(kit_cell, self.states, stored, check=not self.rebuild)
                           + pin_power_groups_of(kit_cell, self.states, stored,
                                                 check=not self.rebuild))
            if self.rebuild:
                lacking = [grid.key for grid in cell_groups if grid.key not in stored]
                if lacking:
                    raise CharacterizationError(f"stored grid of {cell} lacks {lacking}")
            groups.extend(cell_groups)
        return groups

    def _task(self, grid, state: str, side, points: list, stage: str):
        ports = netlist.kit_subcircuit(grid.cell).ports
        run = grid.key.replace("->", "_").replace(":", "_")
        name = f"{grid.cell}_{run}_{side.label()}_{state}_{stage}"
        path = netlist_path(self.library(state), grid.cell, self.netlist_root).resolve()
        return grid.make_task(name, ports, str(path), self.corner, self.thresholds, side, points)

    # -- Rounds ---------------------------------------------------------------

    def characterise(self) -> list:
        groups = self.grid_groups()
        pool = Pool(self.jobs, self.out / "runs")
        progress = tqdm(total=0, desc=f"{self.corner.name} runs", unit="run", mininterval=2.0)
        step = 0
        try:
            while True:
                active = [grid for grid in groups if grid.error is None and not grid.refinement.finished]
                if not active:
                    break
                stage = Stage(f"{active[0].refinement.phase} step {step}")
                start, cpu = time.monotonic(), pool.child_seconds
                tasks, owners = [], {}
                for grid in active:
                    points = grid.refinement.wanted()
                    if not points:
                        continue
                    for state in self.states:
                        for side in grid.sides:
                            task = self._task(grid, state, side, points, f"s{step}")
                            tasks.append(task)
                            owners[task.name] = (grid, state, side)
                            stage.transients += len(points)
                stage.tasks = len(tasks)
                progress.total += len(tasks)
                progress.refresh()
                for task, result, error in pool.run(tasks, progress):
                    grid, state, side = owners[task.name]
                    if error is not None:
                        self._fail(groups, grid.cell, error, progress)
                        continue
                    if grid.error is None:
                        grid.results.setdefault((state, side), {}).update(result)
                for grid in active:
                    if grid.error is None:
                        grid.supply_ready()
                        grid.refinement.advance()
                stage.seconds = time.monotonic() - start
                stage.cpu_seconds = pool.child_seconds - cpu
                self.report.stages.append(stage)
                step += 1
        finally:
            progress.close()
            pool.close()
        return groups

    def _fail(self, groups: list, cell: str, error: str, progress) -> None:
        # Both states share the cell's grids, so one failed run leaves neither checked
        if cell not in self.failed_cells:
            self.failed_cells[cell] = error
            progress.write(f"hence-aged: {cell} left out of every state, {error}", file=sys.stderr)
        for grid in groups:
            if grid.cell == cell and grid.error is None:
                grid.error = error

    # -- Records --------------------------------------------------------------

    def records(self, groups: list) -> dict:
        records = {state: {} for state in self.states}
        for cell in self.characterised:
            cell_groups = [grid for grid in groups if grid.cell == cell]
            stored = {grid.key: {"slews": grid.refinement.slews, "loads": grid.refinement.loads,
                                 "rounds": grid.refinement.rounds, "phase": grid.refinement.phase,
                                 "stop": grid.refinement.stop}
                      for grid in cell_groups}
            if not self.rebuild and cell not in self.failed_cells:
                _write_json(grid_path(self.out, self.corner.name, cell), stored)
            self.report.grids[cell] = {key: _grid_text(value) for key, value in stored.items()}
            for state in self.states:
                records[state][cell] = self._record(cell, state, cell_groups)
        return records

    def _record(self, cell: str, state: str, cell_groups: list) -> dict:
        kit_cell = kit.kit_cell(self.corner.name, cell)
        record = {"cell": cell, "corner": self.corner.name, "state": state,
                  "arcs": [], "pins": {}, "left_out": [], "power": [], "power_left_out": [],
                  "leakage": [], "failed": None,
                  "stress": [asdict(row) for row in self.stress_rows.get((cell, state), [])]}
        if cell in self.failed_cells:
            record["failed"] = self.failed_cells[cell]
            return record

        for group in kit_cell.timing:
            tables, fastest, missed = {}, {}, []
            for grid in cell_groups:
                if group not in grid.groups:
                    continue
                refinement = grid.refinement
                prefix = f"{state}/{group.key}/"
                group_misses = [miss for miss in refinement.misses if miss.table.startswith(prefix)]
                if refinement.phase == "failed" and group_misses:
                    worst = max(group_misses, key=lambda miss: miss.ratio)
                    missed.append(worst.describe())
                    continue
                for name in EDGE_TABLES[grid.out_edge]:
                    tables[name] = {"index_1": refinement.slews, "index_2": refinement.loads,
                                    "values": refinement.table(table_name(state, group, name))}
                    if group.when is None:
                        fastest[name] = {"index_1": refinement.slews, "index_2": refinement.loads,
                                         "values": refinement.table(
                                             table_name(state, group, fastest_name(name)))}
            if missed:
                record["left_out"].append({"arc": group.key, "reason": "; ".join(missed)})
                continue
            arc = {"output": group.output, "related_pin": group.related_pin, "when": group.when,
                   "tables": tables}
            if group.when is None:
                arc["fastest"] = fastest
            record["arcs"].append(arc)
        record["power"], record["power_left_out"] = self._power(kit_cell, state, cell_groups)
        record["pins"] = capacitances(cell_groups, state, self.corner.vdd)
        record["leakage"] = self.leakage[(cell, state)]
        return record

    def _power(self, kit_cell, state: str, cell_groups: list) -> tuple:
        written, left_out = [], []
        for group in kit_cell.power:
            serving = [grid for grid in cell_groups if group in grid.power]
            if not serving:
                left_out.append({"group": group.key, "reason": "no timing arc of its related "
                                 "pin runs its transitions"})
                continue
            tables, missed = {}, []
            for grid in serving:
                slew_only = not isinstance(grid, GridGroup)
                names = list(POWER_TABLES.values()) if slew_only else [POWER_TABLES[grid.out_edge]]
                refinement = grid.refinement
                for name in names:
                    misses = [miss for miss in refinement.misses
                              if miss.table == table_name(state, group, name)]
                    if refinement.phase == "failed" and misses:
                        missed.append(max(misses, key=lambda miss: miss.ratio).describe())
                        continue
                    tables[name] = {"index_1": refinement.slews,
                                    "values": refinement.table(table_name(state, group, name))}
                    if not slew_only:
                        tables[name]["index_2"] = refinement.loads
            if missed:
                left_out.append({"group": group.key, "reason": "; ".join(missed)})
                continue
            written.append({"pin": group.pin, "related_pin": group.related_pin,
                            "when": group.when, "tables": tables})
        return written, left_out

    # -- Run ------------------------------------------------------------------

    def run(self) -> BuildReport:
        self.age()
        self.leak()
        groups = self.characterise()
        start = time.monotonic()
        records = self.records(groups)
        self.report.failures = dict(self.failed_cells)
        for state in self.states:
            library = self.library(state)
            for cell, record in records[state].items():
                _write_json(record_path(self.out, library, cell), record)
            written, misses = [], []
            for cell in self.cells:
                record = records[state].get(cell) or _read_json(record_path(self.out, library, cell),
                                                                f"stored record of {cell}")
                if record["failed"]:
                    misses.append(f"{cell}: left out, {record['failed']}")
                    continue
                for item in record["left_out"]:
                    misses.append(f"{cell} {item['arc']}: left out, {item['reason']}")
                for item in record.get("power_left_out", []):
                    misses.append(f"{cell} {item['group']}: left out, {item['reason']}")
                if not record["arcs"]:
                    misses.append(f"{cell}: left out, every arc missed its bound")
                    continue
                written.append(record)
            self.report.misses[library] = misses
            if not written:
                self._write_report(start)
                raise CharacterizationError(f"{library}: no cell is left to write; "
                                            + "; ".join(misses))
            path = self.out / "lib" / f"{library}.lib"
            remarks = [REBUILD_NOTE] if self.rebuild else []
            liberty.write_library(path, self.corner.name, state, written, self.command, remarks)
            self.report.libraries[state] = path
            self._stress_report(state, written)
        if "fresh" in self.states:
            self.report.ageing = [{"state": state, **row} for state in self.aged_states
                                  for row in ageing_ratios(records["fresh"], records[state])]
        self._write_report(start)
        return self.report

    def record_failure(self, error: str) -> None:
        """Keep a corner's failure in its build report, beside what it had reached."""
        self.report.failures["corner"] = error
        _write_json(report_path(self.out, self.corner.name, self.aged_states),
                    self.report.to_json())

    def _write_report(self, start: float) -> None:
        now = time.monotonic()
        self.report.stages.append(Stage("records and Liberty", seconds=now - start))
        self.report.seconds = now - self.began
        self.report.machine = bench.machine_state()
        _write_json(report_path(self.out, self.corner.name, self.aged_states), self.report.to_json())

    def _stress_report(self, state: str, records: list) -> None:
        if state == "fresh":
            return
        rows = [(record["cell"], stress.DeviceStress(**row))
                for record in records for row in record["stress"]]
        if rows:
            stress.write_stress_report(self.out / "stress" / f"{self.library(state)}.csv", rows)


# -- Corners ------------------------------------------------------------------

BUILD_ERRORS = (CharacterizationError, spice.SpiceError, kit.KitError, liberty.LibertyError,
                stress.StressError, netlist.NetlistError, ShiftError, TableError, ProfileError,
                power.PowerError, OSError)


def expand_corners(corner: str) -> list:
    """Kit corners that a --corner value names, checked before any simulation."""
    corners = list(kit.CORNER_SECTIONS) if corner == "all" else [corner]
    for name in corners:
        kit.check_corner(name)
    return corners


def build_corners(corners: list, make_builder, out: Path, aged_states: list) -> tuple:
    """Build each corner in turn; a corner that fails leaves its error and the others go on.

    make_builder(corner) returns the Builder of one corner. The result is the
    reports of the corners built and the error text of each corner that failed.
    """
    reports, failures = {}, {}
    for corner in corners:
        builder = None
        try:
            builder = make_builder(corner)
            reports[corner] = builder.run()
        except BUILD_ERRORS as error:
            failures[corner] = f"{type(error).__name__}: {error}"
            print(f"hence-aged: corner {corner} failed, {failures[corner]}", file=sys.stderr)
            if builder is not None:
                builder.record_failure(failures[corner])
            else:
                _write_json(report_path(Path(out), corner, aged_states),
                            {"corner": corner, "failures": {"corner": failures[corner]}})
    return reports, failures
