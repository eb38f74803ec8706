# -----------------------------------------------------------------------------
# sensitised.py
# Path-based OpenSTA arrival of one sensitised path
# -----------------------------------------------------------------------------

import copy
import math
import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from liberty.types import EscapedString

from hence_aged import kit, libread
from hence_aged.liberty import number as liberty_number
from hence_aged.sta import opensta
from hence_aged.libread import LibertyReadError
from hence_aged.sta.reported import (CLOCK_PERIOD_NS, EDGES, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF,
                                PathError, checked_transition)
from hence_aged.sta.opensta import TimingError, tcl_word
from hence_aged.table import Table

SCRIPT  = "path_arrival.tcl"
STA_LOG = "path_arrival.log"
KINDS   = ("max", "min")

START_PORT = "path_start"
END_PORT   = "path_end"
TIME_UNIT  = 1e-9           # s, the ns of the constraints
LOAD_UNIT  = 1e-12          # F, the pF of the constraints

_NAME    = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_HEADER  = re.compile(r"^([ \t]*library[ \t]*\()([^)]*)(\))", re.MULTILINE)
_UNITS   = re.compile(r"^path_arrival units (\S+) (\S+)$")
_PATHS   = re.compile(r"^path_arrival paths (\d+)$")
_POINT   = re.compile(r"^path_arrival point (\S+) (\^|v) (\S+)$")
_ARRIVAL = re.compile(r"^path_arrival arrival (\S+)$")
_CLOSING = re.compile(r"^path_arrival end$")

REPORT_LINES = (_UNITS, _PATHS, _POINT, _ARRIVAL, _CLOSING)


@dataclass
class PathArrival:
    arrival_ns:      float
    stage_delays_ns: list
    log:             Path


# -- Names --------------------------------------------------------------------

def copy_name(cell: str, index: int) -> str:
    return f"{cell}_stage{index}"


def instance_name(index: int) -> str:
    return f"stage{index}"


def side_port(index: int, pin: str) -> str:
    return f"side{index}_{pin}"


def output_port(index: int, number: int) -> str:
    return f"out{index}_{number}"


def _label(index: int, stage) -> str:
    return f"stage {index} ({stage.instance}, {stage.cell})"


def _checked_name(text, what: str) -> str:
    text = str(text)
    if not _NAME.match(text):
        raise PathError(f"{what} {text!r} is not a plain Verilog and Liberty name")
    return text


def _when_text(when) -> str:
    return "default" if when is None else f"when {when!r}"


def _same_when(first, second) -> bool:
    if first is None or second is None:
        return first is None and second is None
    return "".join(first.split()) == "".join(second.split())


# -- Path checks --------------------------------------------------------------

def check_stages(stages, start_edge: str = None) -> list:
    """Stages in order, each driven by the net and edge of the one before."""
    stages = list(stages)
    if not stages:
        raise PathError("the path has no stage")
    if start_edge is not None and start_edge not in EDGES:
        raise PathError(f"start edge {start_edge!r} is neither rise nor fall")
    if start_edge is not None and stages[0].in_edge != start_edge:
        raise PathError(f"{_label(0, stages[0])} takes a {stages[0].in_edge} edge but the "
                        f"path starts with a {start_edge} edge")
    for index, stage in enumerate(stages):
        for value, what in ((stage.cell, "cell"), (stage.input_pin, "input pin"),
                            (stage.output_pin, "output pin")):
            _checked_name(value, f"{_label(index, stage)} {what}")
        if index == 0:
            continue
        before = stages[index - 1]
        if stage.input_net != before.output_net:
            raise PathError(f"{_label(index, stage)} is driven by net {stage.input_net}, not by "
                            f"net {before.output_net} of the stage before")
        if stage.in_edge != before.out_edge:
            raise PathError(f"{_label(index, stage)} takes a {stage.in_edge} edge but the stage "
                            f"before gives a {before.out_edge} edge")
    return stages


def _per_stage(values, stages, what: str) -> list:
    values = list(values)
    if len(values) != len(stages):
        raise PathError(f"{len(values)} {what} for {len(stages)} stages")
    return values


def check_sides(sides, stages) -> list:
    """Side state of every stage, a level of 0 or 1 on each pin other than the path pins."""
    sides = _per_stage(sides, stages, "side states")
    checked = []
    for index, (stage, state) in enumerate(zip(stages, sides)):
        if not isinstance(state, dict):
            raise PathError(f"{_label(index, stage)} side state {state!r} is not a dict of pins "
                            f"to levels")
        levels = {}
        for pin, level in state.items():
            _checked_name(pin, f"{_label(index, stage)} side pin")
            if pin in (stage.input_pin, stage.output_pin):
                raise PathError(f"{_label(index, stage)} holds its path pin {pin} as a side "
                                f"input")
            if isinstance(level, bool) or level not in (0, 1):
                raise PathError(f"{_label(index, stage)} side pin {pin} is held at {level!r}, "
                                f"not 0 or 1")
            levels[pin] = int(level)
        checked.append(levels)
    return checked


def _library(library) -> libread.Liberty:
    if isinstance(library, libread.Liberty):
        return library
    try:
        return libread.read_liberty(library)
    except LibertyReadError as error:
        raise PathError(str(error)) from None


def _input_pins(cell) -> set:
    return {name for name, pin in cell.pins.items() if pin.direction == "input"}


# -- Library copy -------------------------------------------------------------

def _cell_group(source, name: str):
    for group in source.group.get_groups("cell"):
        if kit.unquote(group.args[0]) == name:
            return group
    raise PathError(f"library {source.path} has no cell group {name}")


def _checked_tables(label: str, arc, tables) -> dict:
    if not isinstance(tables, dict) or set(tables) != set(arc.tables):
        shown = sorted(tables) if isinstance(tables, dict) else repr(tables)
        raise PathError(f"{label}: tables {shown} given for {arc.key} are not its "
                        f"{', '.join(sorted(arc.tables))}")
    for name, table in tables.items():
        own = arc.tables[name]
        if not isinstance(table, Table):
            raise PathError(f"{label}: {arc.key} {name} given is no table of slew and load")
        if (table.index_1, table.index_2) != (own.index_1, own.index_2):
            raise PathError(f"{label}: {arc.key} {name} given is on another grid than the "
                            f"library's")
    return tables


def _replace_tables(timing, tables: dict) -> None:
    for child in timing.groups:
        if child.group_name in tables:
            child["values"] = [EscapedString(", ".join(liberty_number(value) for value in row))
                               for row in tables[child.group_name].values]


def _stage_cell(source, index: int, stage, group, tables=None) -> str:
    label = _label(index, stage)
    try:
        related, output, when = group
    except (TypeError, ValueError):
        raise PathError(f"{label} timing group {group!r} is not (related pin, output pin, "
                        f"when)") from None
    if (related, output) != (stage.input_pin, stage.output_pin):
        raise PathError(f"{label} runs from {stage.input_pin} to {stage.output_pin} but its "
                        f"timing group is {related}->{output}")
    cell = source.cells.get(stage.cell)
    if cell is None:
        raise PathError(f"{label}: library {source.path} has no cell {stage.cell}")
    name = copy_name(stage.cell, index)
    if name in source.cells:
        raise PathError(f"{label}: library {source.path} already holds a cell {name}")

    # Matching timing group
    matches = [arc for arc in cell.timing
               if arc.output == output and arc.related_pin == related
               and _same_when(arc.when, when)]
    if len(matches) != 1:
        held = ", ".join(_when_text(arc.when) for arc in cell.timing
                         if arc.output == output and arc.related_pin == related) or "none"
        count = "no" if not matches else f"{len(matches)}"
        raise PathError(f"{label}: {stage.cell} has {count} timing groups {related}->{output} "
                        f"{_when_text(when)} (held: {held})")
    if tables is not None:
        tables = _checked_tables(label, matches[0], tables)

    # Cell copy with that group alone
    duplicate = copy.deepcopy(_cell_group(source, stage.cell))
    duplicate.args = [name]
    kept = 0
    for pin in duplicate.get_groups("pin"):
        pin_name = kit.unquote(pin.args[0])
        children = []
        for child in pin.groups:
            if child.group_name == "timing":
                child_when = child.get_attributes("when")
                child_when = kit.unquote(child_when[0]) if child_when else None
                if not (pin_name == output
                        and kit.unquote(child.get_attributes("related_pin")[0]) == related
                        and _same_when(child_when, when)):
                    continue
                if tables is not None:
                    _replace_tables(child, tables)
                kept += 1
            children.append(child)
        pin.groups = children
    if kept != 1:
        raise PathError(f"{label}: the copy of {stage.cell} keeps {kept} timing groups, not one")
    return "\n".join(f"  {line}" for line in str(duplicate).splitlines())


def path_library(library, stages, groups, out, tables=None) -> Path:
    """Copy of the library with a cell of its own for each stage, holding its one timing group.

    Stage k becomes cell <cell>_stage<k>, which keeps only the timing group of
    groups[k], given as (related pin, output pin, when text or None for the
    default group). tables[k], where given and not None, maps each delay and
    transition table name of that group to a Table on the group's own grid,
    whose values replace the written ones. The original cells stay as they
    are for the fanout cells, and the library takes the name of the written
    file.
    """
    source = _library(library)
    stages = check_stages(stages)
    groups = _per_stage(groups, stages, "timing groups")
    tables = [None] * len(stages) if tables is None else _per_stage(tables, stages,
                                                                    "table sets")
    out = Path(out)
    name = _checked_name(out.stem, "library copy file name")
    if out.resolve() == Path(source.path).resolve():
        raise PathError(f"library copy {out} would overwrite its source")

    copies = [_stage_cell(source, index, stage, group, replaced)
              for index, (stage, group, replaced) in enumerate(zip(stages, groups, tables))]
    swapped = [copy_name(stage.cell, index)
               for index, (stage, item) in enumerate(zip(stages, tables)) if item is not None]

    # Renamed header and cells before the closing brace
    text = Path(source.path).read_text()
    if text.lstrip().startswith("/*") and "*/" in text:
        text = text[text.index("*/") + 2:].lstrip("\n")
    headers = list(_HEADER.finditer(text))
    if len(headers) != 1:
        raise PathError(f"library {source.path} has {len(headers)} library header lines, "
                        f"not one")
    text = _HEADER.sub(lambda match: f"{match.group(1)}{name}{match.group(3)}", text, count=1)
    body = text.rstrip()
    if not body.endswith("}"):
        raise PathError(f"library {source.path} does not end with the closing brace of its "
                        f"library group")
    note = (f" * Given tables replace the written ones in {', '.join(swapped)}.\n"
            if swapped else "")
    banner = (f"/*\n * {name}\n * Path copy of {Path(source.path).name} with one cell for "
              f"each of the {len(stages)} path stages.\n{note} */\n\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(banner + body[:-1].rstrip() + "\n" + "\n".join(copies) + "\n}\n")
    return out


# -- Path netlist -------------------------------------------------------------

def _loads(fanouts, stages) -> list:
    """Loads of every stage output net other than the next stage itself."""
    fanouts = _per_stage(fanouts, stages, "fanout lists")
    loads = []
    for index, (stage, entries) in enumerate(zip(stages, fanouts)):
        entries = [tuple(entry) for entry in entries]
        for entry in entries:
            if len(entry) != 2:
                raise PathError(f"{_label(index, stage)} fanout {entry!r} is not (cell, pin)")
            for value, what in zip(entry, ("fanout cell", "fanout pin")):
                _checked_name(value, f"{_label(index, stage)} {what}")
        if index + 1 < len(stages):
            after = stages[index + 1]
            if (after.cell, after.input_pin) not in entries:
                raise PathError(f"{_label(index, stage)} net {stage.output_net} lists no "
                                f"{after.cell} pin {after.input_pin} of the next stage among "
                                f"its fanout")
            entries.remove((after.cell, after.input_pin))
        loads.append(entries)
    return loads


def loaded_ports(outputs, stages) -> list:
    """Ports of the path netlist that stand for the design's output ports on each stage net."""
    outputs = _per_stage(outputs, stages, "output port lists")
    ports, seen = [], set()
    for index, (stage, entries) in enumerate(zip(stages, outputs)):
        label = _label(index, stage)
        if isinstance(entries, (str, bytes)) or not isinstance(entries, (list, tuple)):
            raise PathError(f"{label} output ports {entries!r} are not a list of port names")
        for entry in entries:
            if not isinstance(entry, str) or not entry.strip():
                raise PathError(f"{label} output port {entry!r} is not a port name")
            if entry in seen:
                raise PathError(f"{label} output port {entry} is listed on two path nets")
            seen.add(entry)
        names = [output_port(index, number) for number in range(len(entries))]
        if index == len(stages) - 1:
            if not entries:
                raise PathError(f"{label} drives the end of the path, but its net "
                                f"{stage.output_net} lists no output port")
            names[0] = END_PORT
        ports.append(names)
    return ports


def path_netlist(stages, sides, fanouts, outputs, out, top="path", library=None) -> Path:
    """Verilog of the path alone, with its stage cells, side inputs, fanout and port loads.

    fanouts[k] lists every (cell, pin) on the output net of stage k as the
    design has it, the next stage included. Each load other than the next
    stage becomes an instance of its original cell. With the library given,
    the other inputs of a load become input ports of their own, else they are
    left open, which gives the net the same load. outputs[k] lists the
    design's output ports on that net, and each becomes an output port of
    the path, the end port standing for the first one on the last net.
    """
    stages = check_stages(stages)
    sides = check_sides(sides, stages)
    loads = _loads(fanouts, stages)
    port_loads = loaded_ports(outputs, stages)
    top = _checked_name(top, "top module")
    cells = None if library is None else _library(library).cells

    ports = [("input", START_PORT), ("output", END_PORT)]
    wires, assigns, instances = [], [], []
    driver = START_PORT
    for index, (stage, state) in enumerate(zip(stages, sides)):
        net = END_PORT if index == len(stages) - 1 else f"net{index}"
        if net != END_PORT:
            wires.append(net)

        # Output ports on the stage net
        for port in port_loads[index]:
            if port != END_PORT:
                ports.append(("output", port))
                assigns.append((port, net))

        # Stage cell
        pins = [(stage.input_pin, driver), (stage.output_pin, net)]
        for pin, level in state.items():
            ports.append(("input", side_port(index, pin)))
            pins.append((pin, side_port(index, pin)))
        instances.append((copy_name(stage.cell, index), instance_name(index), pins))

        # Fanout loads
        for number, (cell, pin) in enumerate(loads[index]):
            load = f"load{index}_{number}"
            pins = [(pin, net)]
            if cells is not None:
                if cell not in cells or pin not in _input_pins(cells[cell]):
                    raise PathError(f"{_label(index, stage)} fanout {cell} pin {pin} is no input "
                                    f"pin of a library cell")
                for other in sorted(_input_pins(cells[cell]) - {pin}):
                    ports.append(("input", f"{load}_{other}"))
                    pins.append((other, f"{load}_{other}"))
            instances.append((cell, load, pins))
        driver = net

    lines = [f"// {top}: {len(stages)} stages from {stages[0].input_net} to "
             f"{stages[-1].output_net}",
             f"module {top} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction:<6} {name};" for direction, name in ports]
    lines += [f"  wire   {name};" for name in wires]
    lines += [f"  assign {port} = {net};" for port, net in assigns]
    for cell, name, pins in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins)
        lines.append(f"  {cell} {name} ({connections});")
    lines.append("endmodule")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# -- OpenSTA script and output ------------------------------------------------

def script_text(library: Path, netlist: Path, top: str, kind: str, start_edge: str,
                stages: list, sides: list, port_loads: list,
                transition_ns: float = INPUT_TRANSITION_NS) -> str:
    template = resources.files("hence_aged").joinpath("sta", "tcl", SCRIPT).read_text()
    side_list = " ".join(f"{{{side_port(index, pin)} {level}}}"
                         for index, state in enumerate(sides) for pin, level in state.items())
    throughs = " ".join(f"{{{instance_name(index)}/{stage.output_pin} {stage.out_edge}}}"
                        for index, stage in enumerate(stages))
    loaded = " ".join(port for ports in port_loads for port in ports)
    call = " ".join(["path_arrival", tcl_word(library, "library path"),
                     tcl_word(netlist, "netlist path"), top, kind, START_PORT, END_PORT,
                     start_edge, "{" + side_list + "}", "{" + throughs + "}",
                     "{" + loaded + "}", repr(CLOCK_PERIOD_NS), repr(transition_ns),
                     repr(OUTPUT_LOAD_PF)])
    return f"{template}\n{call}\n"


def _seconds(text: str, what: str, log: Path) -> float:
    try:
        return libread.number(text, f"OpenSTA {what}")
    except LibertyReadError as error:
        raise PathError(f"{error} (log {log})") from None


def parse_output(output: str, log: Path) -> tuple:
    """Unit scales, path count, points as (pin, edge, seconds) and the arrival in seconds."""
    units, paths, points, arrivals, closed, unexpected = None, None, [], [], False, []
    for line in output.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if closed:
            unexpected.append(stripped)
        elif match := _UNITS.match(stripped):
            units = tuple(_seconds(value, "unit scale", log) for value in match.groups())
        elif match := _PATHS.match(stripped):
            paths = int(match.group(1))
        elif match := _POINT.match(stripped):
            points.append((match.group(1), opensta.EDGE_NAMES[match.group(2)],
                           _seconds(match.group(3), f"arrival at {match.group(1)}", log)))
        elif match := _ARRIVAL.match(stripped):
            arrivals.append(_seconds(match.group(1), "path arrival", log))
        elif _CLOSING.match(stripped):
            closed = True
        else:
            unexpected.append(stripped)
    if unexpected:
        shown = "\n".join(unexpected[:20])
        raise PathError(f"OpenSTA printed lines the path run does not expect (log {log}):\n"
                        f"{shown}")
    if not closed:
        raise PathError(f"OpenSTA output has no closing line, so the script stopped early "
                        f"(log {log})")
    if units is None or paths is None:
        raise PathError(f"OpenSTA output lacks its unit or path count line (log {log})")
    return units, paths, points, arrivals


# -- Path arrival -------------------------------------------------------------

def _expected_points(stages, start_edge: str) -> list:
    points = [(START_PORT, start_edge)]
    for index, stage in enumerate(stages):
        points += [(f"{instance_name(index)}/{stage.input_pin}", stage.in_edge),
                   (f"{instance_name(index)}/{stage.output_pin}", stage.out_edge)]
    return points + [(END_PORT, stages[-1].out_edge)]


def _check_library(source, stages, sides) -> None:
    time_unit = source.attributes.get("time_unit", "").lower()
    load_unit = [[str(item).strip().lower() for item in value]
                 for value in source.group.get_attributes("capacitive_load_unit")]
    if time_unit != "1ns" or load_unit not in ([["1", "pf"]], [["1.0", "pf"]]):
        raise PathError(f"library {source.path} is not in ns and pF, so the constraints "
                        f"would be scaled wrongly")
    if source.group.get_attributes("default_wire_load"):
        raise PathError(f"library {source.path} names a default wire load, which the path "
                        f"run does not use")
    for index, (stage, state) in enumerate(zip(stages, sides)):
        cell = source.cells.get(stage.cell)
        if cell is None:
            raise PathError(f"{_label(index, stage)}: library {source.path} has no cell "
                            f"{stage.cell}")
        others = _input_pins(cell) - {stage.input_pin}
        if set(state) != others:
            raise PathError(f"{_label(index, stage)} has side pins "
                            f"{', '.join(sorted(state)) or 'none'} but {stage.cell} has the "
                            f"other inputs {', '.join(sorted(others)) or 'none'}")


def path_arrival(library_copy, netlist, stages, sides, outputs, folder, start_edge, kind="max",
                 top="path", transition_ns: float = INPUT_TRANSITION_NS) -> PathArrival:
    """Arrival at the end port through every stage, with the sides held by case analysis.

    kind max gives the late (setup) arrival and min the early (hold) one.
    outputs are the design's output ports of each stage net, as given to
    path_netlist, and each of their ports takes the output load.
    """
    if kind not in KINDS:
        raise PathError(f"path kind {kind!r} is neither max nor min")
    checked_transition(transition_ns)
    stages = check_stages(stages, start_edge)
    sides = check_sides(sides, stages)
    port_loads = loaded_ports(outputs, stages)
    top = _checked_name(top, "top module")
    library_copy, netlist = Path(library_copy).resolve(), Path(netlist).resolve()
    folder = Path(folder).resolve()
    if not netlist.is_file():
        raise PathError(f"path netlist {netlist} is missing")
    _check_library(_library(library_copy), stages, sides)

    # OpenSTA run
    folder.mkdir(parents=True, exist_ok=True)
    script, log = folder / SCRIPT, folder / STA_LOG
    log.unlink(missing_ok=True)
    try:
        script.write_text(script_text(library_copy, netlist, top, kind, start_edge, stages,
                                      sides, port_loads, transition_ns))
        exit_status, output = opensta.run_opensta(script, log)
        opensta.check_run(output, exit_status, log, REPORT_LINES)
    except TimingError as error:
        raise PathError(str(error)) from None
    units, paths, points, arrivals = parse_output(output, log)

    # Units, path and points
    scales = ((units[0], TIME_UNIT, "time"), (units[1], LOAD_UNIT, "capacitance"))
    for scale, unit, what in scales:
        if not math.isclose(scale, unit, rel_tol=1e-6):
            raise PathError(f"OpenSTA {what} unit is {scale:g}, not {unit:g} (log {log})")
    if paths != 1 or len(arrivals) != 1:
        raise PathError(f"OpenSTA finds {paths} {kind} paths through the {len(stages)} stages, "
                        f"not one, so a side state blocks a stage or a timing group does not "
                        f"give its edge (log {log})")
    expected = _expected_points(stages, start_edge)
    found = [(pin, edge) for pin, edge, _ in points]
    if found != expected:
        shown = ", ".join(f"{pin} {edge}" for pin, edge in found)
        raise PathError(f"OpenSTA path runs through {shown or 'no point'}, not through the "
                        f"stages of the path (log {log})")

    times = [seconds / TIME_UNIT for _, _, seconds in points]
    delays = [times[2 + 2 * index] - times[1 + 2 * index] for index in range(len(stages))]
    return PathArrival(arrivals[0] / TIME_UNIT, delays, log)
