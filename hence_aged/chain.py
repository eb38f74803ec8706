# -----------------------------------------------------------------------------
# chain.py
# Inverter chain against summed library table delays
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from hence_aged import kit, libread, netlist, spice
from hence_aged.characterize import (EDGE_TABLES, SideState, deck_values, output_edge,
                                     point_values, thresholds)
from hence_aged.table import Table

CELL         = "sg13g2_inv_1"
STAGES       = 8
SLEW_NS      = 0.05
END_LOAD_PF  = 0.004
BOUND_SHARE  = 0.10

CAPACITANCES = {"rise": "rise_capacitance", "fall": "fall_capacitance"}
TABLE_NAMES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

class ChainError(RuntimeError):
    pass


# -- Table lookup -------------------------------------------------------------

def _edge_interval(axis: list, value: float) -> tuple | None:
    if value < axis[0]:
        return axis[0], axis[1]
    if value > axis[-1]:
        return axis[-2], axis[-1]
    return None


def _line(value: float, low: float, high: float, at_low: float, at_high: float) -> float:
    return at_low + (value - low) / (high - low) * (at_high - at_low)


def extended(table: Table, x: float, y: float) -> float:
    """Bilinear lookup that continues the edge interval straight outside the grid.

    An inverter loaded by one inverter gives a slew below the smallest index
    slew, which table.bilinear refuses. Such a point takes the straight line
    through the two nearest index points of its axis.
    """
    interval = _edge_interval(table.index_1, x)
    if interval is not None:
        low, high = interval
        return _line(x, low, high, extended(table, low, y), extended(table, high, y))
    interval = _edge_interval(table.index_2, y)
    if interval is not None:
        low, high = interval
        return _line(y, low, high, extended(table, x, low), extended(table, x, high))
    return table.lookup(x, y)


# -- Library cell -------------------------------------------------------------

@dataclass
class ChainCell:
    name:         str
    input:        str
    output:       str
    function:     object
    capacitances: dict      # input edge -> pF
    tables:       dict      # table name -> Table

    def output_edge(self, in_edge: str) -> str:
        return output_edge(self.function, self.input, {}, in_edge)

    def lookup(self, name: str, slew_ns: float, load_pf: float) -> float:
        return extended(self.tables[name], slew_ns, load_pf)


def _capacitance(path, cell: str, pin: libread.Pin, name: str) -> float:
    value = getattr(pin, name)
    if value is None:
        raise ChainError(f"library {path} gives {cell} pin {pin.name} no {name}")
    if value <= 0.0:
        raise ChainError(f"library {path} gives {cell} pin {pin.name} {name} "
                         f"as {value:g}, which is not positive")
    return value


def read_cell(path, cell: str = CELL) -> ChainCell:
    """Pin capacitance and timing tables of one single-input cell of a written library."""
    try:
        library = libread.read_liberty(path)
    except libread.LibertyReadError as error:
        raise ChainError(str(error)) from None
    path = library.path
    if cell not in library.cells:
        raise ChainError(f"library {path} has no cell {cell}")
    entry = library.cells[cell]
    pins = {"input": [], "output": []}
    for pin in entry.pins.values():
        if pin.direction in pins:
            pins[pin.direction].append(pin)
    if len(pins["input"]) != 1 or len(pins["output"]) != 1:
        raise ChainError(f"{cell} in library {path} has {len(pins['input'])} inputs and "
                         f"{len(pins['output'])} outputs, and a chain needs one of each")
    input_pin, output_pin = pins["input"][0], pins["output"][0]

    # Input pin capacitance
    capacitances = {edge: _capacitance(path, cell, input_pin, name)
                    for edge, name in CAPACITANCES.items()}

    # Tables of the unconditional arc
    arc = next((item for item in entry.timing
                if item.related_pin == input_pin.name and item.output == output_pin.name
                and item.when is None), None)
    if arc is None:
        raise ChainError(f"library {path} has no {cell} timing from {input_pin.name} to "
                         f"{output_pin.name}")
    missing = [name for name in TABLE_NAMES if name not in arc.tables]
    if missing:
        raise ChainError(f"library {path} lacks {cell} {input_pin.name} to {output_pin.name} "
                         f"{', '.join(missing)}")

    if output_pin.function is None:
        raise ChainError(f"library {path} gives {cell} pin {output_pin.name} no function")
    return ChainCell(cell, input_pin.name, output_pin.name, kit.boolean(output_pin.function),
                     capacitances, dict(arc.tables))


# -- Table sum ----------------------------------------------------------------

@dataclass
class Stage:
    index:    int
    in_edge:  str
    out_edge: str
    slew:     float     # ns
    load:     float     # pF
    table:    float     # ns
    spice:    float | None = None


def table_stages(cell: ChainCell, in_edge: str) -> list:
    """Each stage's delay from the tables, its slew from the stage before."""
    stages = []
    slew, edge = SLEW_NS, in_edge
    for index in range(1, STAGES + 1):
        out_edge = cell.output_edge(edge)
        load = END_LOAD_PF if index == STAGES else cell.capacitances[out_edge]
        delay_name, slew_name = EDGE_TABLES[out_edge]
        stages.append(Stage(index, edge, out_edge, slew, load,
                            cell.lookup(delay_name, slew, load)))
        slew = cell.lookup(slew_name, slew, load)
        edge = out_edge
    return stages


# -- Testbench ----------------------------------------------------------------

def node(index: int) -> str:
    return f"n{index}"


def instances(cell: ChainCell, ports: list) -> str:
    lines = []
    for index in range(1, STAGES + 1):
        nets = {cell.input: node(index - 1), cell.output: node(index), "VDD": "VDD", "VSS": "VSS"}
        unknown = [port for port in ports if port not in nets]
        if unknown:
            raise ChainError(f"{cell.name} subcircuit has ports {unknown} that the chain "
                             f"cannot connect")
        lines.append(f"X{index} {' '.join(nets[port] for port in ports)} {cell.name}")
    return "\n".join(lines)


def stage_measures(stages: list, v_in_mid: str, v_out_mid: str) -> str:
    return "\n".join(f"meas tran stage_{stage.index} trig v({node(stage.index - 1)}) "
                     f"val={v_in_mid} {stage.in_edge}=1 targ v({node(stage.index)}) "
                     f"val={v_out_mid} {stage.out_edge}=1"
                     for stage in stages)


def deck_text(cell: ChainCell, stages: list, ports: list, netlist_path, corner,
              limits: dict, title: str) -> str:
    in_edge, out_edge = stages[0].in_edge, stages[-1].out_edge
    values = deck_values(corner, limits, cell.name, ports, str(netlist_path), node(0),
                         node(STAGES), SideState((), in_edge), (SLEW_NS, END_LOAD_PF), title)
    values.update(point_values(corner.vdd, limits, SLEW_NS, END_LOAD_PF, node(0), node(STAGES),
                               in_edge, out_edge))
    return spice.render("chain.sp", stages=instances(cell, ports),
                        stage_measures=stage_measures(stages, values["v_in_mid"],
                                                      values["v_out_mid"]),
                        **values)


# -- Judgement ----------------------------------------------------------------

def error_share(table_ns: float, spice_ns: float) -> float:
    if not spice_ns > 0.0:
        raise ChainError(f"ngspice chain delay {spice_ns:.6g} ns is not positive")
    return (table_ns - spice_ns) / spice_ns


def within_bound(table_ns: float, spice_ns: float) -> bool:
    return abs(error_share(table_ns, spice_ns)) <= BOUND_SHARE


@dataclass
class ChainEdge:
    library: str
    cell:    str
    in_edge: str
    stages:  list
    spice:   float      # ns

    @property
    def table(self) -> float:
        return sum(stage.table for stage in self.stages)

    @property
    def error(self) -> float:
        return error_share(self.table, self.spice)

    @property
    def passed(self) -> bool:
        return within_bound(self.table, self.spice)

    def describe(self) -> list:
        lines = [f"{'PASS' if self.passed else 'MISS'} {self.library} {self.cell} chain of "
                 f"{len(self.stages)}, input {self.in_edge}: table sum {self.table:.5f} ns, "
                 f"ngspice {self.spice:.5f} ns ({100 * self.error:+.2f}%)"]
        for stage in self.stages:
            lines.append(f"  stage {stage.index} {stage.in_edge:<4} to {stage.out_edge:<4} "
                         f"slew {stage.slew:.5f} ns  load {stage.load:.6f} pF  "
                         f"table {stage.table:.5f} ns  ngspice {stage.spice:.5f} ns")
        return lines


def simulate(cell: ChainCell, stages: list, ports: list, netlist_path, corner, limits: dict,
             label: str, folder: Path) -> float:
    """Chain delay in ns, with each stage's ngspice delay filled in."""
    in_edge = stages[0].in_edge
    name = f"chain_{label}_{in_edge}"
    names = ["delay"] + [f"stage_{stage.index}" for stage in stages]
    text = deck_text(cell, stages, ports, netlist_path, corner, limits,
                     f"{label} {cell.name} x{STAGES} input {in_edge}")
    values = spice.run_deck(folder, name, text, names)
    for stage in stages:
        stage.spice = values[f"stage_{stage.index}"] * 1e9
    return values["delay"] * 1e9


def check_chain(library_path, netlist_path, corner_name: str, folder: Path) -> list:
    """Chain delay in ngspice and summed table delays, one entry per input edge."""
    cell = read_cell(library_path)
    netlist_path = Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise ChainError(f"netlist {netlist_path} is missing")

    # Fresh and aged copies keep the kit's port order
    ports = netlist.kit_subcircuit(cell.name).ports
    corner = kit.corner(corner_name)
    limits = thresholds(corner_name)
    label = Path(library_path).stem

    edges = []
    for in_edge in ("rise", "fall"):
        stages = table_stages(cell, in_edge)
        delay = simulate(cell, stages, ports, netlist_path, corner, limits, label, Path(folder))
        edges.append(ChainEdge(label, cell.name, in_edge, stages, delay))
    return edges


def report(edges: list) -> tuple:
    """Lines to print and whether every chain edge is within the bound."""
    if not edges:
        raise ChainError("no chain edge was simulated")
    lines = [line for edge in edges for line in edge.describe()]
    passed = all(edge.passed for edge in edges)
    largest = max(edges, key=lambda edge: abs(edge.error))
    lines.append(f"CHAIN {'PASS' if passed else 'FAIL'}: {len(edges)} edges, largest error "
                 f"{100 * largest.error:+.2f}% at input {largest.in_edge} "
                 f"(bound {100 * BOUND_SHARE:g}%)")
    return lines, passed
