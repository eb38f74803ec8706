# -----------------------------------------------------------------------------
# checks.py
# Written libraries against direct ngspice runs
# -----------------------------------------------------------------------------

import itertools
import json
import math
import statistics
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from hence_aged import kit, libread, netlist, power, spice, stress
from hence_aged.build import netlist_path, record_path
from hence_aged.characterize import (ENERGY_BOUNDS, POWER_TABLES, SUPPLY, CharacterizationError,
                                     PinPowerTask, Pool, Task, drive_class, edge_capacitance,
                                     output_edge, pin_power_sides, pin_runs, power_sides,
                                     quiet_sides, side_sources, thresholds)
from hence_aged.reference import off_grid_points
from hence_aged.table import SlewTable, Table, TableError

# -- Limits -------------------------------------------------------------------

CAPACITANCE_SHARE = 0.05
SCREEN_LEAST      = 0.6
SCREEN_GREATEST   = 1.4
LEAKAGE_SHARE     = 0.05
MEAN_SHARE        = 1e-3

SCREEN_REASON = ("The AC screen bound is wide because an AC analysis at a rail misses the "
                 "Miller charge taken while the output swings (sg13g2_inv_1 pin A gives "
                 "2.755 fF by AC against 3.749 fF by charge over swing).")

# -- Settings -----------------------------------------------------------------

CHECKS        = ("energy", "capacitance", "screen", "leakage")
TITLES        = {"energy": "ENERGY", "capacitance": "CAPACITANCE", "screen": "AC SCREEN",
                 "leakage": "LEAKAGE"}
INPUTS        = "inputs"
POWER_EDGES   = {name: edge for edge, name in POWER_TABLES.items()}
SCREEN_HZ     = 1e6
SCREEN_NAMES  = ("current_imag",)
RUNS_FOLDER   = Path("runs") / "checks"
REPORT_FOLDER = Path("report")

# The direct capacitance run sits this share of the way across the middle slew
# interval, clear of the interval centre that the refinement simulated
CAPACITANCE_POSITION = 0.37


class CheckError(RuntimeError):
    pass


# -- Written libraries --------------------------------------------------------

@dataclass
class PowerTable:
    """Internal power table of an output from a related pin, or of an input pin alone."""
    output:      str
    related_pin: str | None
    when:        str | None
    name:        str
    table:       Table | SlewTable

    @property
    def group(self) -> kit.InternalPowerGroup:
        return kit.InternalPowerGroup(self.output, self.related_pin, self.when)

    @property
    def arc(self) -> str:
        condition = f" when {self.when}" if self.when else ""
        if self.related_pin is None:
            return f"{self.output} input pin{condition}"
        return f"{self.related_pin}->{self.output}{condition}"


@dataclass
class InputPin:
    name:        str
    capacitance: float      # pF
    rise:        float      # pF
    fall:        float      # pF
    outputs:     list
    slews:       list       # every slew index of the pin's timing tables
    loads:       list       # first load index of each of them


@dataclass
class LeakageState:
    when:   str
    vector: dict
    value:  float           # in the library's leakage_power_unit


@dataclass
class LibraryCell:
    name:         str
    power:        list
    pins:         dict
    leakage:      list
    cell_leakage: float


@dataclass
class Library:
    path:       Path
    name:       str
    corner:     str
    state:      str
    unit_watts: float
    cells:      dict


def library_corner(name: str) -> tuple:
    """Kit corner and state of a library name such as sg13g2_stdcell_typ_1p20V_25C_fresh."""
    for corner in kit.CORNER_SECTIONS:
        head = f"{kit.LIBRARY_PREFIX}_{corner}_"
        if name.startswith(head) and len(name) > len(head):
            return corner, name[len(head):]
    raise CheckError(f"library name {name} names no kit corner")


def _given(value, what: str):
    if value is None:
        raise CheckError(f"{what} is missing")
    return value


def _check_units(group, name: str) -> None:
    time_unit = kit.unquote(group.get("time_unit") or "").lower()
    load_unit = [str(item).strip().lower() for item in group.get("capacitive_load_unit") or []]
    voltage_unit = kit.unquote(group.get("voltage_unit") or "").lower()
    if time_unit != "1ns" or load_unit not in (["1", "pf"], ["1.0", "pf"]) or voltage_unit != "1v":
        raise CheckError(f"library {name} has time unit {time_unit!r}, load unit {load_unit} and "
                         f"voltage unit {voltage_unit!r}; the checks need 1ns, 1pf and 1V")


def _power_tables(cell: libread.Cell, what: str, inputs: list) -> list:
    """Internal power tables, slew-only on input pins and two-axis on outputs."""
    tables = []
    for group in cell.power:
        source = (f"{group.pin} input pin" if group.related_pin is None
                  else f"{group.related_pin}->{group.pin}")
        if group.related_pin is None and group.pin not in inputs:
            raise CheckError(f"{what} output {group.pin} has an internal_power group without "
                             f"related_pin")
        if not group.tables:
            raise CheckError(f"{what} internal_power of {source} holds neither rise_power "
                             f"nor fall_power")
        for name, table in group.tables.items():
            if group.related_pin is None and not isinstance(table, SlewTable):
                raise CheckError(f"{what} {source} {name} cannot be read: a slew-only table "
                                 f"has an index_2")
            if group.related_pin is not None and isinstance(table, SlewTable):
                raise CheckError(f"{what} {source} {name} cannot be read: an output power "
                                 f"table has no index_2")
            tables.append(PowerTable(group.pin, group.related_pin, group.when, name, table))
    if not tables:
        raise CheckError(f"{what} has no internal_power group")
    return tables


def _read_cell(cell: libread.Cell, library: str) -> LibraryCell:
    what = f"{library} {cell.name}"
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    power_tables = _power_tables(cell, what, inputs)

    # Timing tables by related pin
    timing = {}
    for arc in cell.timing:
        for table in arc.tables.values():
            timing.setdefault(arc.related_pin, []).append((arc.output, table))

    # Input pins
    input_pins = {}
    for name in inputs:
        pin, arcs = cell.pins[name], timing.get(name, [])
        if not arcs:
            raise CheckError(f"{what} pin {name} drives no timing arc, so its capacitance run "
                             f"has no slew")
        input_pins[name] = InputPin(
            name=name,
            capacitance=_given(pin.capacitance, f"{what} pin {name} capacitance"),
            rise=_given(pin.rise_capacitance, f"{what} pin {name} rise_capacitance"),
            fall=_given(pin.fall_capacitance, f"{what} pin {name} fall_capacitance"),
            outputs=list(dict.fromkeys(output for output, _ in arcs)),
            slews=sorted({slew for _, table in arcs for slew in table.index_1}),
            loads=[table.index_2[0] for _, table in arcs],
        )

    # Leakage
    states = []
    for when, value in cell.leakage:
        if when is None:
            raise CheckError(f"{what} has a leakage_power group without when")
        try:
            vector = power.parse_when(when, inputs)
        except power.PowerError as error:
            raise CheckError(f"{what} leakage_power: {error}") from None
        states.append(LeakageState(when, vector, value))
    if not states:
        raise CheckError(f"{what} has no leakage_power group")
    cell_leakage = _given(cell.cell_leakage_power, f"{what} cell_leakage_power")
    return LibraryCell(cell.name, power_tables, input_pins, states, cell_leakage)


def read_library(path) -> Library:
    """Internal power, pin capacitance and leakage of every cell of a written library."""
    path = Path(path)
    try:
        liberty = libread.read_liberty(path)
    except libread.LibertyReadError as error:
        raise CheckError(str(error)) from None
    name = liberty.name
    corner, state = library_corner(name)
    _check_units(liberty.group, name)
    if "leakage_power_unit" not in liberty.attributes:
        raise CheckError(f"library {name} lacks leakage_power_unit")
    try:
        unit_watts = power.unit_watts(liberty.attributes["leakage_power_unit"])
    except power.PowerError as error:
        raise CheckError(f"library {name}: {error}") from None
    cells = {cell.name: _read_cell(cell, name) for cell in liberty.cells.values()}
    return Library(path, name, corner, state, unit_watts, cells)


# -- Points and picks ---------------------------------------------------------

def capacitance_point(slews: list, loads: list) -> tuple:
    """Off-grid slew in the middle interval of the pin's slews, at its smallest load."""
    axis = sorted(set(slews))
    if len(axis) < 2 or not loads:
        raise CheckError("a capacitance run needs two slew indexes and a load index")
    index = (len(axis) - 1) // 2
    low, high = axis[index], axis[index + 1]
    return low + CAPACITANCE_POSITION * (high - low), min(loads)


def first_sensitising(kit_cell, pin: str, output: str) -> tuple:
    """First side state, counting up from all low, under which the pin moves the output."""
    function = kit.boolean(kit_cell.functions[output])
    others = [other for other in kit_cell.inputs if other != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        if output_edge(function, pin, levels, "rise") is not None:
            return tuple(sorted(levels.items()))
    raise CheckError(f"{kit_cell.name} pin {pin} never moves {output}")


def ac_capacitance(current_imag: float, frequency: float) -> float:
    """Capacitance in F behind a source of AC 1 V, from the imaginary part of its current.

    ngspice counts a source's current from its plus node through the source, so
    a source charging a capacitor shows a negative imaginary part.
    """
    return -current_imag / (2.0 * math.pi * frequency)


def worst(comparisons: list):
    if not comparisons:
        raise CheckError("no comparison was made")
    return max(comparisons, key=lambda item: item.ratio)


def worst_by_class(comparisons: list) -> dict:
    """Worst energy comparison of each drive class, in the order of ENERGY_BOUNDS."""
    return {drive: worst(members) for drive in ENERGY_BOUNDS
            if (members := [item for item in comparisons if item.drive == drive])}


def ratio_range(screens: list) -> tuple:
    if not screens:
        raise CheckError("no comparison was made")
    return (min(screens, key=lambda item: item.ratio), max(screens, key=lambda item: item.ratio))


# -- Comparisons --------------------------------------------------------------

def _verdict(passed: bool) -> str:
    return "PASS" if passed else "MISS"


def _at(point: tuple) -> str:
    if len(point) == 1:
        return f"at slew {point[0]:.5g} ns, output unloaded"
    return f"at slew {point[0]:.5g} ns load {point[1]:.5g} pF"


@dataclass
class EnergyComparison:
    library: str
    state:   str
    cell:    str
    arc:     str
    table:   str
    point:   tuple
    written: float          # pJ
    direct:  float          # pJ

    @property
    def drive(self) -> str:
        return drive_class(self.cell)

    @property
    def bound(self) -> float:
        return ENERGY_BOUNDS[self.drive].absolute

    @property
    def error(self) -> float:
        return self.written - self.direct

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.bound

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def key(self) -> tuple:
        return (self.library, self.cell, self.arc, self.table)

    @property
    def attribute(self) -> str:
        return self.table

    def describe(self) -> str:
        return (f"{_verdict(self.passed)} energy {self.library} {self.cell} {self.arc} {self.table} "
                f"{_at(self.point)}: written {1e3 * self.written:.4f} fJ, direct "
                f"{1e3 * self.direct:.4f} fJ, error {1e3 * self.error:+.4f} fJ "
                f"({self.ratio:.2f} of the {1e3 * self.bound:g} fJ {self.drive}-drive figure)")


@dataclass
class CapacitanceComparison:
    library: str
    state:   str
    cell:    str
    pin:     str
    edge:    str
    point:   tuple
    written: float          # pF
    direct:  float          # pF

    @property
    def share(self) -> float:
        return (self.written - self.direct) / self.direct

    @property
    def ratio(self) -> float:
        return abs(self.share) / CAPACITANCE_SHARE

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def key(self) -> tuple:
        return (self.library, self.cell, self.pin, self.edge)

    @property
    def attribute(self) -> str:
        return f"{self.edge}_capacitance"

    def describe(self) -> str:
        return (f"{_verdict(self.passed)} capacitance {self.library} {self.cell} {self.pin} "
                f"{self.attribute} {_at(self.point)}: written {1e3 * self.written:.4f} fF, "
                f"direct {1e3 * self.direct:.4f} fF ({100 * self.share:+.2f}%, "
                f"{self.ratio:.2f} of {100 * CAPACITANCE_SHARE:g}%)")


@dataclass
class ScreenComparison:
    library: str
    state:   str
    cell:    str
    pin:     str
    levels:  tuple
    written: float          # pF
    ac:      float          # pF

    @property
    def ratio(self) -> float:
        return self.ac / self.written

    @property
    def passed(self) -> bool:
        return SCREEN_LEAST <= self.ratio <= SCREEN_GREATEST

    @property
    def key(self) -> tuple:
        return (self.library, self.cell, self.pin)

    @property
    def attribute(self) -> str:
        return "capacitance"

    def describe(self) -> str:
        sides = "".join(f", {pin}={level}" for pin, level in self.levels)
        return (f"{_verdict(self.passed)} AC screen {self.library} {self.cell} {self.pin}=0{sides}: "
                f"AC {1e3 * self.ac:.4f} fF, written {1e3 * self.written:.4f} fF, ratio "
                f"{self.ratio:.3f} (bound {SCREEN_LEAST:g} to {SCREEN_GREATEST:g})")


@dataclass
class LeakageComparison:
    library:    str
    state:      str
    cell:       str
    when:       str
    written:    float       # leakage_power_unit
    unit_watts: float
    direct:     float       # W

    @property
    def written_watts(self) -> float:
        return self.written * self.unit_watts

    @property
    def share(self) -> float:
        return (self.written_watts - self.direct) / self.direct

    @property
    def ratio(self) -> float:
        return abs(self.share) / LEAKAGE_SHARE

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def key(self) -> tuple:
        return (self.library, self.cell, self.when)

    @property
    def attribute(self) -> str:
        return "leakage_power"

    def describe(self) -> str:
        return (f"{_verdict(self.passed)} leakage {self.library} {self.cell} at {self.when}: "
                f"written {1e12 * self.written_watts:.4f} pW, direct {1e12 * self.direct:.4f} pW "
                f"({100 * self.share:+.2f}%, {self.ratio:.2f} of {100 * LEAKAGE_SHARE:g}%)")


@dataclass
class MeanComparison:
    library:    str
    state:      str
    cell:       str
    written:    float       # leakage_power_unit
    mean:       float       # leakage_power_unit
    states:     int
    unit_watts: float

    @property
    def share(self) -> float:
        return (self.written - self.mean) / self.mean

    @property
    def ratio(self) -> float:
        return abs(self.share) / MEAN_SHARE

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def key(self) -> tuple:
        return (self.library, self.cell)

    @property
    def attribute(self) -> str:
        return "cell_leakage_power"

    def describe(self) -> str:
        return (f"{_verdict(self.passed)} cell_leakage_power {self.library} {self.cell}: written "
                f"{1e12 * self.written * self.unit_watts:.4f} pW, mean of {self.states} states "
                f"{1e12 * self.mean * self.unit_watts:.4f} pW ({100 * self.share:+.4f}%, "
                f"{self.ratio:.2f} of {100 * MEAN_SHARE:g}%)")


def _record(comparison) -> dict:
    return {"attribute": comparison.attribute, **asdict(comparison),
            "ratio": comparison.ratio, "passed": comparison.passed}


# -- Run tasks ----------------------------------------------------------------

def screen_deck(corner, netlist_file: str, pin: str, levels: tuple, dut: str, title: str,
                vdd_port: str = "VDD", vss_port: str = "VSS") -> str:
    return spice.render("ac_capacitance.sp", title=title, section=corner.section,
                        netlist=netlist_file, temp=spice.number(corner.temp), supply=SUPPLY,
                        vdd_port=vdd_port, vss_port=vss_port, vdd=spice.number(corner.vdd),
                        pin=pin, side_sources=side_sources(levels, corner.vdd), dut=dut,
                        frequency=spice.number(SCREEN_HZ))


@dataclass
class ScreenTask:
    name:     str
    cell:     str
    ports:    list
    netlist:  str
    corner:   kit.Corner
    pin:      str
    levels:   tuple
    vdd_port: str
    vss_port: str

    def run(self, folder: Path) -> float:
        deck = screen_deck(self.corner, self.netlist, self.pin, self.levels,
                           f"XDUT {' '.join(self.ports)} {self.cell}",
                           f"{self.cell} pin {self.pin}", self.vdd_port, self.vss_port)
        values = spice.run_deck(folder, self.name, deck, SCREEN_NAMES)
        return ac_capacitance(values["current_imag"], SCREEN_HZ)


@dataclass
class LeakageTask:
    name:     str
    cell:     str
    ports:    list
    netlist:  str
    corner:   kit.Corner
    vectors:  list
    vdd_port: str
    vss_port: str

    def probes(self) -> dict:
        """Probe name of each state's supply and input sources, by (state, source)."""
        return {(index, source): f"current_{index}_{source.lower()}"
                for index, vector in enumerate(self.vectors)
                for source in [SUPPLY] + [f"VIN_{pin}" for pin in vector]}

    def copy(self, index: int, vector: dict) -> list:
        vdd = self.corner.vdd
        nets = {port: f"{port}_s{index}" for port in self.ports}
        lines = [f"* state {index}, {power.when_text(vector)}",
                 f"{SUPPLY}_{index} {nets[self.vdd_port]} 0 DC {spice.number(vdd)}",
                 f"V{self.vss_port}_{index} {nets[self.vss_port]} 0 DC 0"]
        lines += [f"VIN_{pin}_{index} {nets[pin]} 0 DC {spice.number(vdd if level else 0.0)}"
                  for pin, level in vector.items()]
        lines.append(f"XDUT_{index} {' '.join(nets[port] for port in self.ports)} {self.cell}")
        return lines

    def deck(self) -> str:
        probes = self.probes()
        return spice.render(
            "leakage_states.sp",
            title=f"{self.cell}, {len(self.vectors)} states",
            section=self.corner.section,
            netlist=self.netlist,
            temp=spice.number(self.corner.temp),
            copies="\n\n".join("\n".join(self.copy(index, vector))
                                for index, vector in enumerate(self.vectors)),
            probes="\n".join(f"let {name} = i({source}_{index})"
                              for (index, source), name in probes.items()),
            names=" ".join(probes.values()),
        )

    def run(self, folder: Path) -> list:
        """Leakage in W of every state, in the order of the vectors."""
        probes = self.probes()
        values = spice.run_deck(folder, self.name, self.deck(), list(probes.values()))
        watts = []
        for index, vector in enumerate(self.vectors):
            currents = {source: values[name] for (state, source), name in probes.items()
                        if state == index}
            watts.append(power.leakage_watts(self.corner.vdd, vector, currents))
        return watts


# -- Comparison groups --------------------------------------------------------

@dataclass
class Bench:
    """What every run of one cell of one library shares."""
    library:    Library
    cell:       LibraryCell
    kit_cell:   object
    corner:     kit.Corner
    thresholds: dict
    netlist:    str
    ports:      list
    vdd_port:   str
    vss_port:   str

    def prefix(self, kind: str) -> str:
        return f"{kind}_{self.library.name}_{self.cell.name}"

    def known(self, pin: str, output: str) -> None:
        if pin not in self.kit_cell.inputs or output not in self.kit_cell.outputs:
            raise CheckError(f"{self.library.name} {self.cell.name} arc {pin}->{output} is not "
                             f"an arc of the kit cell")

    def runs(self, pin: str, output: str) -> dict:
        self.known(pin, output)
        return pin_runs(self.kit_cell, pin, output)

    def arc_task(self, name: str, pin: str, output: str, side, out_edge: str,
                 points: list) -> Task:
        return Task(name=name, cell=self.cell.name, ports=self.ports, netlist=self.netlist,
                    corner=self.corner, pin=pin, output=output, side=side, out_edge=out_edge,
                    points=points, thresholds=self.thresholds)


def bench(library: Library, cell: LibraryCell, netlist_root) -> Bench:
    path = netlist_path(library.name, cell.name, Path(netlist_root))
    if not path.is_file():
        raise CheckError(f"netlist {path} of {library.name} {cell.name} is missing")
    kit_cell = kit.kit_cell(library.corner, cell.name)
    if sorted(cell.pins) != sorted(kit_cell.inputs):
        raise CheckError(f"{library.name} {cell.name} has inputs {sorted(cell.pins)} where the "
                         f"kit cell has {sorted(kit_cell.inputs)}")
    subcircuit = netlist.kit_subcircuit(cell.name)
    vdd_port, vss_port = stress.supply_ports(subcircuit, kit_cell.inputs + kit_cell.outputs)
    return Bench(library, cell, kit_cell, kit.corner(library.corner), thresholds(library.corner),
                 str(path.resolve()), subcircuit.ports, vdd_port, vss_port)


@dataclass
class EnergyGroup:
    kind = "energy"
    bench:  Bench
    table:  PowerTable
    points: list
    tasks:  list

    @property
    def label(self) -> str:
        return (f"{self.bench.library.name} {self.bench.cell.name} {self.table.arc} "
                f"{self.table.name}")

    def evaluate(self, results: dict) -> list:
        library = self.bench.library
        slew_only = isinstance(self.table.table, SlewTable)
        return [EnergyComparison(library.name, library.state, self.bench.cell.name,
                                 self.table.arc, self.table.name,
                                 (point,) if slew_only else point,
                                 self.table.table.lookup(point) if slew_only
                                 else self.table.table.lookup(*point),
                                 statistics.fmean(results[task.name][point]["energy"]
                                                  for task in self.tasks))
                for point in self.points]


def off_grid_slews(slews: list) -> list:
    """The slews of the off-grid points, for tables of one axis."""
    return [slew for slew, _ in off_grid_points(slews, [0.0, 1.0])]


def pin_energy_group(bench: Bench, index: int, table: PowerTable) -> "EnergyGroup":
    """Input-pin energy at three off-grid slews, over the quiet states the group allows."""
    if table.output not in bench.kit_cell.inputs:
        raise CheckError(f"{bench.library.name} {bench.cell.name} {table.arc} is not on an "
                         f"input of the kit cell")
    in_edge = POWER_EDGES[table.name]
    sides = [side for side in pin_power_sides(table.group, quiet_sides(bench.kit_cell, table.output))
             if side.in_edge == in_edge]
    if not sides:
        raise CheckError(f"{bench.library.name} {bench.cell.name} {table.arc} allows no state "
                         f"in which {table.output} moves no output")
    points = off_grid_slews(table.table.index_1)
    tasks = [PinPowerTask(name=f"{bench.prefix('energy')}_{index}_{side.label()}",
                          cell=bench.cell.name, ports=bench.ports, netlist=bench.netlist,
                          corner=bench.corner, pin=table.output, side=side, points=points,
                          thresholds=bench.thresholds)
             for side in sides]
    return EnergyGroup(bench, table, points, tasks)


def left_out_power(library: Library, cell: str) -> set:
    """Power group keys that the build's stored record of the cell lists as left out.

    A library in a build's lib/ folder has its records in the build's data/
    folder. A library anywhere else, such as a committed copy, has none and
    excuses nothing.
    """
    if library.path.parent.name != "lib":
        return set()
    path = record_path(library.path.parent.parent, library.name, cell)
    if not path.is_file():
        return set()
    try:
        record = json.loads(path.read_text())
        return {entry["group"] for entry in record.get("power_left_out") or []}
    except (ValueError, TypeError, KeyError, AttributeError) as error:
        raise CheckError(f"stored record {path} cannot be read: {error}") from None


def power_inventory(bench: Bench) -> None:
    """The cell's internal_power groups and tables against the kit cell's."""
    kit_tables = {group.key: sorted(name for name in group.tables if name in POWER_EDGES)
                  for group in bench.kit_cell.power}
    written = {}
    for table in bench.cell.power:
        written.setdefault(table.group.key, []).append(table.name)
    excused = left_out_power(bench.library, bench.cell.name)

    found = []
    for key, names in written.items():
        if key not in kit_tables:
            found.append(f"{key} is not a group of the kit cell")
            continue
        repeated = list(dict.fromkeys(name for name in names if names.count(name) > 1))
        missing = [name for name in kit_tables[key] if name not in names]
        extra = list(dict.fromkeys(name for name in names if name not in kit_tables[key]))
        found += [f"{key} {name} given twice" for name in repeated]
        found += [f"{key} lacks {name}" for name in missing]
        found += [f"{key} holds {name}, which the kit group has not" for name in extra]
    found += [f"{key} is missing" for key in kit_tables if key not in written and key not in excused]
    if found:
        raise CheckError(f"{bench.library.name} {bench.cell.name} internal_power: "
                         f"{'; '.join(found)}")


def energy_groups(bench: Bench) -> list:
    """Three off-grid points of every internal power table, over the side states it allows."""
    power_inventory(bench)
    groups = []
    for index, table in enumerate(bench.cell.power):
        if table.related_pin is None:
            groups.append(pin_energy_group(bench, index, table))
            continue
        out_edge = POWER_EDGES[table.name]
        sides = power_sides(table.group, bench.runs(table.related_pin, table.output)[out_edge])
        if not sides:
            raise CheckError(f"{bench.library.name} {bench.cell.name} {table.arc} {table.name} "
                             f"allows no side state with an output {out_edge}")
        points = off_grid_points(table.table.index_1, table.table.index_2)
        tasks = [bench.arc_task(f"{bench.prefix('energy')}_{index}_{side.label()}",
                                table.related_pin, table.output, side, out_edge, points)
                 for side in sides]
        groups.append(EnergyGroup(bench, table, points, tasks))
    return groups


@dataclass
class CapacitanceGroup:
    kind = "capacitance"
    bench:     Bench
    pin:       InputPin
    point:     tuple
    switching: list
    held:      list

    @property
    def tasks(self) -> list:
        return self.switching + self.held

    @property
    def label(self) -> str:
        return f"{self.bench.library.name} {self.bench.cell.name} pin {self.pin.name}"

    def evaluate(self, results: dict) -> list:
        vdd = self.bench.corner.vdd
        samples = {kind: {"rise": [], "fall": []} for kind in ("switching", "held")}
        runs = ([(task, self.point, "switching") for task in self.switching]
                + [(task, self.point[0], "held") for task in self.held])
        for task, point, kind in runs:
            charge = results[task.name][point]["charge"]
            sign = -1.0 if task.side.in_edge == "rise" else 1.0
            samples[kind][task.side.in_edge].append(sign * charge / vdd * 1e12)
        written = {"rise": self.pin.rise, "fall": self.pin.fall}
        library = self.bench.library
        return [CapacitanceComparison(library.name, library.state, self.bench.cell.name,
                                      self.pin.name, edge, self.point, written[edge],
                                      edge_capacitance(samples["switching"][edge],
                                                       samples["held"][edge]))
                for edge in ("rise", "fall")]


def capacitance_groups(bench: Bench) -> list:
    """Charge over swing at one off-grid slew, every side state and input edge of each pin.

    A pin that other inputs can hold also runs each holding state at that slew,
    and the two means are blended as the build blends them.
    """
    groups = []
    for pin in bench.cell.pins.values():
        point = capacitance_point(pin.slews, pin.loads)
        tasks = []
        for output in pin.outputs:
            for out_edge, sides in bench.runs(pin.name, output).items():
                tasks += [bench.arc_task(f"{bench.prefix('capacitance')}_{pin.name}_{output}_"
                                         f"{out_edge}_{side.label()}",
                                         pin.name, output, side, out_edge, [point])
                          for side in sides]
        if {task.side.in_edge for task in tasks} != {"rise", "fall"}:
            raise CheckError(f"{bench.library.name} {bench.cell.name} pin {pin.name} lacks an "
                             f"input rise or fall that moves an output")
        held = [PinPowerTask(name=f"{bench.prefix('capacitance')}_{pin.name}_held_"
                                  f"{side.label()}",
                             cell=bench.cell.name, ports=bench.ports, netlist=bench.netlist,
                             corner=bench.corner, pin=pin.name, side=side, points=[point[0]],
                             thresholds=bench.thresholds)
                for side in quiet_sides(bench.kit_cell, pin.name)]
        groups.append(CapacitanceGroup(bench, pin, point, tasks, held))
    return groups


@dataclass
class ScreenGroup:
    kind = "screen"
    bench: Bench
    pin:   InputPin
    tasks: list

    @property
    def label(self) -> str:
        return f"{self.bench.library.name} {self.bench.cell.name} pin {self.pin.name}"

    def evaluate(self, results: dict) -> list:
        task = self.tasks[0]
        library = self.bench.library
        return [ScreenComparison(library.name, library.state, self.bench.cell.name,
                                 self.pin.name, task.levels, self.pin.capacitance,
                                 results[task.name] * 1e12)]


def screen_groups(bench: Bench) -> list:
    """One AC run per pin, held low with its side inputs at the first sensitising state."""
    groups = []
    for pin in bench.cell.pins.values():
        bench.known(pin.name, pin.outputs[0])
        levels = first_sensitising(bench.kit_cell, pin.name, pin.outputs[0])
        task = ScreenTask(f"{bench.prefix('screen')}_{pin.name}", bench.cell.name, bench.ports,
                          bench.netlist, bench.corner, pin.name, levels, bench.vdd_port,
                          bench.vss_port)
        groups.append(ScreenGroup(bench, pin, [task]))
    return groups


@dataclass
class LeakageGroup:
    kind = "leakage"
    bench: Bench
    tasks: list

    @property
    def label(self) -> str:
        return f"{self.bench.library.name} {self.bench.cell.name} leakage states"

    def evaluate(self, results: dict) -> list:
        library, cell = self.bench.library, self.bench.cell
        direct = results[self.tasks[0].name]
        mean = statistics.fmean(state.value for state in cell.leakage)
        comparisons = [LeakageComparison(library.name, library.state, cell.name, state.when,
                                         state.value, library.unit_watts, watts)
                       for state, watts in zip(cell.leakage, direct)]
        return comparisons + [MeanComparison(library.name, library.state, cell.name,
                                             cell.cell_leakage, mean, len(cell.leakage),
                                             library.unit_watts)]


def state_inventory(what: str, states: list, inputs: list) -> None:
    """The written states must be the input vectors of the cell, each once."""
    seen, repeated = set(), []
    for state in states:
        key = tuple(state.vector[pin] for pin in inputs)
        if key in seen:
            repeated.append(state.when)
        seen.add(key)
    missing = [power.when_text(vector) for vector in stress.vectors(inputs)
               if tuple(vector[pin] for pin in inputs) not in seen]
    if repeated or missing:
        found = [f"{', '.join(repeated)} given twice"] if repeated else []
        found += [f"{', '.join(missing)} missing"] if missing else []
        raise CheckError(f"{what} leakage_power states: {'; '.join(found)}; the states must be "
                         f"the {2 ** len(inputs)} input vectors, each once")


def leakage_groups(bench: Bench) -> list:
    """One operating point of every written state, with the states checked complete."""
    cell = bench.cell
    state_inventory(f"{bench.library.name} {cell.name}", cell.leakage, bench.kit_cell.inputs)
    task = LeakageTask(bench.prefix("leakage"), cell.name, bench.ports, bench.netlist,
                       bench.corner, [state.vector for state in cell.leakage], bench.vdd_port,
                       bench.vss_port)
    return [LeakageGroup(bench, [task])]


PLANNERS = {
    "energy":      energy_groups,
    "capacitance": capacitance_groups,
    "screen":      screen_groups,
    "leakage":     leakage_groups,
}

PLAN_ERRORS = (CheckError, CharacterizationError, kit.KitError, netlist.NetlistError,
               stress.StressError, power.PowerError, TableError, spice.SpiceError)


# -- Report -------------------------------------------------------------------

@dataclass
class Failure:
    check:   str
    message: str

    def describe(self) -> str:
        return f"FAIL {self.check}: {self.message}"


@dataclass
class Report:
    kinds:       list
    libraries:   list  = field(default_factory=list)
    comparisons: dict  = field(default_factory=dict)
    failures:    list  = field(default_factory=list)
    seconds:     float = 0.0

    def failures_of(self, kind: str) -> list:
        return [failure for failure in self.failures if failure.check in (kind, INPUTS)]

    def check_passed(self, kind: str) -> bool:
        comparisons = self.comparisons.get(kind, [])
        return (bool(comparisons) and all(item.passed for item in comparisons)
                and not self.failures_of(kind))

    @property
    def passed(self) -> bool:
        return bool(self.kinds) and all(self.check_passed(kind) for kind in self.kinds)

    def summary(self, kind: str) -> str:
        comparisons = self.comparisons.get(kind, [])
        misses = sum(not item.passed for item in comparisons)
        return (f"{TITLES[kind]} {'PASS' if self.check_passed(kind) else 'FAIL'}: "
                f"{len(comparisons)} comparisons, {misses} misses, "
                f"{len(self.failures_of(kind))} failures")

    def lines(self) -> list:
        lines = [failure.describe() for failure in self.failures if failure.check == INPUTS]
        for kind in self.kinds:
            comparisons = self.comparisons.get(kind, [])
            lines += group_lines(comparisons)
            lines += [failure.describe() for failure in self.failures if failure.check == kind]
            if comparisons:
                lines += WORST_LINES[kind](comparisons)
            else:
                lines.append(f"{TITLES[kind]}: no comparison was made")
            lines.append(self.summary(kind))
        total = sum(len(items) for items in self.comparisons.values())
        misses = sum(not item.passed for items in self.comparisons.values() for item in items)
        lines.append(f"CHECKS {'PASS' if self.passed else 'FAIL'}: {len(self.libraries)} "
                     f"libraries, {total} comparisons, {misses} misses, {len(self.failures)} "
                     f"failures, {self.seconds:.1f} s")
        return lines

    def to_json(self) -> dict:
        return {
            "passed":    self.passed,
            "seconds":   self.seconds,
            "libraries": self.libraries,
            "inputs":    [asdict(failure) for failure in self.failures if failure.check == INPUTS],
            "checks":    {kind: {"passed":      self.check_passed(kind),
                                 "comparisons": [_record(item)
                                                 for item in self.comparisons.get(kind, [])],
                                 "failures":    [asdict(failure) for failure in self.failures
                                                 if failure.check == kind]}
                          for kind in self.kinds},
        }


def group_lines(comparisons: list) -> list:
    """One line per comparison group, its worst member, in the order compared."""
    lines = []
    for _, members in itertools.groupby(comparisons, key=lambda item: item.key):
        members = list(members)
        line = worst(members).describe()
        if len(members) > 1:
            line += f", worst of {len(members)} points"
        lines.append(line)
    return lines


def _energy_worst(comparisons: list) -> list:
    return [f"worst {drive}-drive energy error {1e3 * abs(item.error):.4f} fJ, {item.ratio:.2f} "
            f"of the {1e3 * item.bound:g} fJ figure: {item.library} {item.cell} {item.arc} "
            f"{item.table} {_at(item.point)}"
            for drive, item in worst_by_class(comparisons).items()]


def _capacitance_worst(comparisons: list) -> list:
    item = worst(comparisons)
    return [f"worst capacitance share {100 * item.share:+.2f}%, {item.ratio:.2f} of "
            f"{100 * CAPACITANCE_SHARE:g}%: {item.library} {item.cell} {item.pin} {item.attribute}"]


def _screen_worst(comparisons: list) -> list:
    least, greatest = ratio_range(comparisons)
    return [SCREEN_REASON,
            f"AC ratios from {least.ratio:.3f} ({least.library} {least.cell} {least.pin}) to "
            f"{greatest.ratio:.3f} ({greatest.library} {greatest.cell} {greatest.pin}), bound "
            f"{SCREEN_LEAST:g} to {SCREEN_GREATEST:g}"]


def _leakage_worst(comparisons: list) -> list:
    lines = []
    states = [item for item in comparisons if isinstance(item, LeakageComparison)]
    means = [item for item in comparisons if isinstance(item, MeanComparison)]
    if states:
        item = worst(states)
        lines.append(f"worst leakage share {100 * item.share:+.2f}%, {item.ratio:.2f} of "
                     f"{100 * LEAKAGE_SHARE:g}%: {item.library} {item.cell} at {item.when}")
    if means:
        item = worst(means)
        lines.append(f"worst cell_leakage_power share {100 * item.share:+.4f}%, {item.ratio:.2f} "
                     f"of {100 * MEAN_SHARE:g}%: {item.library} {item.cell}")
    return lines


WORST_LINES = {
    "energy":      _energy_worst,
    "capacitance": _capacitance_worst,
    "screen":      _screen_worst,
    "leakage":     _leakage_worst,
}


def write_report(report: Report, out) -> list:
    folder = Path(out) / REPORT_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    json_path, text_path = folder / "checks.json", folder / "checks.txt"
    json_path.write_text(json.dumps(report.to_json(), indent=1) + "\n")
    text_path.write_text("\n".join(report.lines()) + "\n")
    return [json_path, text_path]


# -- Checks -------------------------------------------------------------------

def run_groups(groups: list, jobs: int, runs_root: Path) -> tuple:
    """Results and errors of every group's tasks, by task name."""
    tasks = [task for group in groups for task in group.tasks]
    results, errors = {}, {}
    if not tasks:
        return results, errors
    pool = Pool(jobs, runs_root)
    try:
        for task, result, error in pool.run(tasks):
            if error is None:
                results[task.name] = result
            else:
                errors[task.name] = error
    finally:
        pool.close()
    return results, errors


def check_libraries(paths, netlist_root, out, jobs: int, cells: list | None = None,
                    kinds=CHECKS) -> Report:
    """Compare every cell of each written library with direct runs of its own netlist."""
    kinds = list(kinds)
    unknown = [kind for kind in kinds if kind not in PLANNERS]
    if unknown:
        raise CheckError(f"unknown checks {unknown}; the checks are {', '.join(CHECKS)}")
    if jobs < 1:
        raise CheckError("jobs must be at least 1")
    began = time.monotonic()
    report = Report(kinds, comparisons={kind: [] for kind in kinds})

    # Libraries
    libraries = []
    for path in paths:
        try:
            library = read_library(path)
        except CheckError as error:
            report.failures.append(Failure(INPUTS, str(error)))
            continue
        if library.name in report.libraries:
            report.failures.append(Failure(INPUTS, f"library {library.name} is given twice"))
            continue
        libraries.append(library)
        report.libraries.append(library.name)

    # Comparison groups
    groups = []
    for library in libraries:
        for name in cells or list(library.cells):
            if name not in library.cells:
                report.failures.append(Failure(INPUTS, f"library {library.name} lacks {name}"))
                continue
            try:
                shared = bench(library, library.cells[name], netlist_root)
            except PLAN_ERRORS as error:
                report.failures.append(Failure(INPUTS, str(error)))
                continue
            for kind in kinds:
                try:
                    groups.extend(PLANNERS[kind](shared))
                except PLAN_ERRORS as error:
                    report.failures.append(Failure(kind, f"{library.name} {name}: {error}"))

    # Runs
    results, errors = run_groups(groups, jobs, Path(out) / RUNS_FOLDER)
    for group in groups:
        failed = [errors[task.name] for task in group.tasks if task.name in errors]
        if failed:
            report.failures.append(Failure(group.kind, f"{group.label}: {failed[0]}"))
            continue
        report.comparisons[group.kind].extend(group.evaluate(results))
    report.seconds = time.monotonic() - began
    return report
