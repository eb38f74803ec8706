# -----------------------------------------------------------------------------
# reference.py
# Aged library against a delvto second simulation
# -----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from hence_aged import kit, libread, spice
from hence_aged.characterize import deck_values, point_values, runs_by_edge, thresholds

# Specification limit for a delay or slew against ngspice
LIMIT_SHARE = 0.05
LIMIT_NS    = 2e-3

DELVTO_TOLERANCE_V = 1e-6

# Off-grid positions as (slew interval, share across it, load interval, share
# across it). Interval -1 is the last one. None of them is a centre, which the
# refinement has already simulated.
POSITIONS = [(0, 0.3, 0, 0.7), ("middle", 0.4, "middle", 0.6), (-1, 0.7, -1, 0.3)]

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class ReferenceError(RuntimeError):
    pass


# -- Hand calculation ---------------------------------------------------------

def hand_profile(path) -> tuple:
    """Lifetime in years and pin probabilities, read straight from the TOML."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReferenceError(f"cannot read profile {path}: {error}") from None
    if "lifetime_years" not in data:
        raise ReferenceError(f"profile {path} has no lifetime_years")
    default = float(data.get("default_p0", 0.5))
    cells = data.get("cells", {})

    def p0(cell, pin):
        return float(cells.get(cell, {}).get(pin, default))
    return float(data["lifetime_years"]), p0


def hand_duty(cell: str, p0) -> dict:
    """Stress duty of every PMOS of the sample cells, from their pull-up networks."""
    if cell == "sg13g2_inv_1":
        return {"XP0": p0(cell, "A")}
    if cell == "sg13g2_nand2_1":
        return {"XP0": p0(cell, "A"), "XP1": p0(cell, "B")}
    if cell == "sg13g2_nor3_1":
        a, b, c = p0(cell, "A"), p0(cell, "B"), p0(cell, "C")
        return {"XP0": a, "XP1": b * (a + (1 - a) * (1 - c)), "XP2": a * b * c}
    if cell == "sg13g2_buf_8":
        a = p0(cell, "A")
        return {"XP0": a, "XP1": 1 - a}
    raise ReferenceError(f"no hand calculation of the stress duty of {cell}")


def hand_shift(alpha: float, years: float) -> float:
    seconds = years * 365.25 * 24 * 3600
    return 3.9e-3 * (alpha * seconds) ** 0.16


def hand_shifts(cell: str, profile_path) -> dict:
    years, p0 = hand_profile(profile_path)
    return {device: hand_shift(alpha, years) for device, alpha in hand_duty(cell, p0).items()}


# -- Library tables -----------------------------------------------------------

def _timing_tables(library: libread.Liberty) -> dict:
    return {(cell.name, arc.related_pin, arc.output, arc.when, name): table
            for cell in library.cells.values() for arc in cell.timing
            for name, table in arc.tables.items()}


def read_tables(path) -> dict:
    """Timing tables as (index_1, index_2, values) lists, by cell, related pin, output, when
    and table name.

    A table is held to its shape alone, so a kit-style table of a single load reads here.
    """
    try:
        library = libread.read_arrays(path)
    except libread.LibertyReadError as error:
        raise ReferenceError(str(error)) from None
    return _timing_tables(library)


def read_grids(path) -> dict:
    """Timing tables of a written library as Table, keyed as read_tables keys them."""
    try:
        library = libread.read_liberty(path)
    except libread.LibertyReadError as error:
        raise ReferenceError(str(error)) from None
    return _timing_tables(library)


def off_grid_points(slews: list, loads: list) -> list:
    def place(axis, interval, share):
        index = (len(axis) - 1) // 2 if interval == "middle" else interval % (len(axis) - 1)
        low, high = axis[index], axis[index + 1]
        return low + share * (high - low)
    return [(place(slews, slew_interval, slew_share), place(loads, load_interval, load_share))
            for slew_interval, slew_share, load_interval, load_share in POSITIONS]


# -- Testbench ----------------------------------------------------------------

@dataclass
class Run:
    cell:     str
    pin:      str
    output:   str
    out_edge: str
    side:     object
    points:   list


def _alters(shifts: dict) -> str:
    return "\n".join(f"alter @n.xdut.{device.lower()}.nsg13_lv_pmos[delvto] = {shift:.9g}"
                     for device, shift in sorted(shifts.items()))


def _probes(shifts: dict, k: int) -> str:
    lines = []
    for device in sorted(shifts):
        name = f"delvto_{device.lower()}_{k}"
        lines.append(f"let {name} = @n.xdut.{device.lower()}.nsg13_lv_pmos[delvto]")
        lines.append(f"print {name}")
    return "\n".join(lines)


def deck_text(run: Run, corner, limits: dict, shifts: dict) -> str:
    points = [spice.render("reference_point.spi", k=k, alters=_alters(shifts),
                           probes=_probes(shifts, k),
                           **point_values(corner.vdd, limits, slew, load, run.pin, run.output,
                                          run.side.in_edge, run.out_edge))
              for k, (slew, load) in enumerate(run.points)]
    ports = kit.subcircuit_text(run.cell).split("\n")[0].split()[2:]
    values = deck_values(corner, limits, run.cell, ports, str(kit.spice_path()), run.pin,
                         run.output, run.side, run.points[0],
                         f"{run.cell} {run.pin} to {run.output} {run.out_edge}")
    return spice.render("reference.sp", alters=_alters(shifts), points="\n".join(points), **values)


def delvto_mismatches(cell: str, values: dict, shifts: dict, count: int) -> list:
    """Every printed delvto that differs from its hand-calculated shift."""
    mismatches = []
    for k in range(count):
        for device, shift in sorted(shifts.items()):
            printed = values[f"delvto_{device.lower()}_{k}"]
            if abs(printed - shift) > DELVTO_TOLERANCE_V:
                mismatches.append(f"DELVTO {cell} {device} point {k}: printed {printed:.6g} V, "
                                  f"hand calculation {shift:.6g} V")
    return mismatches


def slowest(runs: list) -> list:
    """Per point, the largest delay and the largest slew over side states."""
    if not runs:
        raise ReferenceError("no side state was simulated")
    return [(max(point[0] for point in points), max(point[1] for point in points))
            for points in zip(*runs)]


def simulate(run: Run, corner, limits: dict, shifts: dict, folder: Path) -> tuple:
    """Delay and slew in ns at each point, and every delvto mismatch seen."""
    names = [f"{kind}_{k}" for k in range(len(run.points)) for kind in ("delay", "first", "second")]
    names += [f"delvto_{device.lower()}_{k}" for k in range(len(run.points)) for device in shifts]
    label = f"{run.cell}_{run.pin}_{run.output}_{run.out_edge}_{run.side.label()}"
    values = spice.run_deck(folder, f"reference_{label}", deck_text(run, corner, limits, shifts),
                            names)
    mismatches = delvto_mismatches(run.cell, values, shifts, len(run.points))
    measures = [(values[f"delay_{k}"] * 1e9, (values[f"second_{k}"] - values[f"first_{k}"]) * 1e9)
                for k in range(len(run.points))]
    return measures, mismatches


# -- Comparison ---------------------------------------------------------------

def limit_ns(reference: float) -> float:
    return max(LIMIT_SHARE * abs(reference), LIMIT_NS)


@dataclass
class Comparison:
    cell:      str
    pin:       str
    output:    str
    table:     str
    point:     tuple
    library:   float
    reference: float

    @property
    def ratio(self) -> float:
        return abs(self.library - self.reference) / limit_ns(self.reference)

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def arc(self) -> str:
        return f"{self.cell} {self.pin} to {self.output} {self.table}"

    def describe(self) -> str:
        share = 100.0 * (self.library - self.reference) / self.reference
        return (f"{'PASS' if self.passed else 'MISS'} {self.arc} at slew {self.point[0]:.5g} ns "
                f"load {self.point[1]:.5g} pF: library {self.library:.6g} ns, "
                f"reference {self.reference:.6g} ns ({share:+.2f}%, {self.ratio:.2f} of the limit)")


def worst(comparisons: list) -> Comparison:
    if not comparisons:
        raise ReferenceError("no comparison was made")
    return max(comparisons, key=lambda item: item.ratio)


def check_library(library_path, profile_path, corner_name: str, folder: Path,
                  cells: list | None = None) -> tuple:
    """Compare every timing table of the aged library with the delvto testbench."""
    corner = kit.corner(corner_name)
    limits = thresholds(corner_name)
    tables = read_grids(library_path)
    present = sorted({key[0] for key in tables})
    cells = cells or present
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise ReferenceError(f"library {library_path} lacks {missing}")

    comparisons, mismatches = [], []
    for cell in cells:
        shifts = hand_shifts(cell, profile_path)
        kit_cell = kit.kit_cell(corner_name, cell)
        for group in kit_cell.timing:
            for out_edge, sides in runs_by_edge(kit_cell, group).items():
                delay_name, slew_name = TABLES[out_edge]
                arc = {name: tables.get((cell, group.related_pin, group.output, group.when, name))
                       for name in (delay_name, slew_name)}
                for name, table in arc.items():
                    if table is None:
                        raise ReferenceError(f"library {library_path} lacks {cell} {group.key} "
                                             f"{name}")
                points = off_grid_points(arc[delay_name].index_1, arc[delay_name].index_2)
                runs = []
                for side in sides:
                    run = Run(cell, group.related_pin, group.output, out_edge, side, points)
                    measures, seen = simulate(run, corner, limits, shifts, folder)
                    mismatches.extend(seen)
                    runs.append(measures)
                worst_measures = slowest(runs)
                for column, (name, table) in enumerate(arc.items()):
                    for point, measure in zip(points, worst_measures):
                        comparisons.append(Comparison(
                            cell, group.related_pin, group.output, name, point,
                            table.lookup(*point), measure[column]))
    return comparisons, mismatches


def report(comparisons: list, mismatches: list) -> tuple:
    """Lines to print and whether the library passed."""
    lines = [item.describe() for item in comparisons]
    lines.extend(mismatches)
    passed = not mismatches and all(item.passed for item in comparisons)
    largest = worst(comparisons)
    lines.append(f"worst {largest.arc}: {largest.ratio:.2f} of the limit "
                 f"(specification limit {100 * LIMIT_SHARE:g}% or {1e3 * LIMIT_NS:g} ps)")
    lines.append(f"REFERENCE {'PASS' if passed else 'FAIL'}: {len(comparisons)} comparisons, "
                 f"{sum(not item.passed for item in comparisons)} misses, "
                 f"{len(mismatches)} delvto mismatches")
    return lines, passed
