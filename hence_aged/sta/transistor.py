# -----------------------------------------------------------------------------
# transistor.py
# Transistor-level ngspice run of one timed path
# -----------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from hence_aged import characterize, kit, netlist, spice, stress
from hence_aged.characterize import SideState, Task, output_edge, pin_runs
from hence_aged.sta.reported import (EDGES, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF, PathError,
                                     checked_transition)

DECK           = "path.sp"
ANALYSES       = ("late", "early")
MIN_LOAD_PF    = 0.001
BOUND_SHARE    = 0.10

# A path whose receivers other inputs can hold or let switch is timed with one
# pin capacitance for both states. Its bound adds half of ngspice's widest spread
# between the two to the 10%, and may reach twice the 10% at most.
RECEIVER_BOUND_SHARE = 0.18
MAX_BOUND_SHARE      = 0.20

# The run lasts ARRIVAL_MARGIN times the STA arrival past the ramp, plus a
# fixed tail, and never takes more than MAX_STEPS steps of the largest size.
ARRIVAL_MARGIN = 4.0
TAIL_NS        = 0.5
MAX_STEPS      = 20000

CONSTANT_BITS  = {"0": "1'b0", "1": "1'b1", "x": "1'bx", "z": "1'bz"}
UNSUPPORTED    = {"reg", "inout", "always", "initial", "parameter", "localparam", "function",
                  "task", "generate", "genvar", "integer", "supply0", "supply1", "tri", "wand",
                  "wor", "defparam", "specify", "primitive"}


# -- Netlist ------------------------------------------------------------------

@dataclass(frozen=True)
class Reader:
    instance: str
    cell:     str
    pin:      str


@dataclass
class Instance:
    name:    str
    cell:    str
    pins:    dict       # pin -> bit, None where left open
    inputs:  list
    outputs: list
    line:    int


@dataclass
class Netlist:
    path:      Path
    top:       str
    ports:     dict                                   # bit -> input or output
    bits:      list                                   # every declared bit, in order
    instances: dict                                   # name -> Instance
    assigns:   list                                   # (left bit, right bit, line)
    canonical: dict = field(default_factory=dict)     # bit -> net
    readers:   dict = field(default_factory=dict)     # net -> [Reader]

    def net(self, name: str) -> str:
        """Net of a bit after joining assigns; OpenSTA escapes are accepted."""
        for candidate in (name, name.replace("\\", "")):
            if candidate in self.canonical:
                return self.canonical[candidate]
        raise PathError(f"netlist {self.path.name} has no net {name}")

    def fanouts(self, name: str) -> list:
        return list(self.readers.get(self.net(name), []))

    def output_ports(self, name: str) -> list:
        net = self.net(name)
        return [bit for bit, direction in self.ports.items()
                if direction == "output" and self.canonical[bit] == net]

    def port(self, name: str, direction: str) -> str:
        for candidate in (name, name.replace("\\", "")):
            if self.ports.get(candidate) == direction:
                return candidate
        raise PathError(f"netlist {self.path.name} has no {direction} port {name}")


# -- Verilog tokens -----------------------------------------------------------

_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>[0-9]+[ \t]*'[sS]?[bBoOdDhH][ \t]*[0-9a-fA-FxXzZ_?]+|[0-9]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)

_SIZED = re.compile(r"([0-9]+)[ \t]*'[sS]?([bBoOdDhH])[ \t]*([0-9a-fA-FxXzZ_?]+)")
_DIGIT_BITS = {"b": 1, "o": 3, "h": 4}


@dataclass
class Token:
    kind: str
    text: str
    line: int


class _Source:
    """Token stream of one Verilog file, with errors that name the line."""

    def __init__(self, path: Path, text: str):
        self.path = path
        self.lines = text.splitlines()
        self.tokens = []
        self.position = 0
        line, offset = 1, 0
        while offset < len(text):
            match = _TOKEN.match(text, offset)
            if match is None:
                raise self.error(line, f"cannot read {text[offset]!r}")
            kind = match.lastgroup
            if kind == "escaped":
                self.tokens.append(Token("name", match.group()[1:], line))
            elif kind not in ("space", "comment"):
                self.tokens.append(Token(kind, match.group(), line))
            line += match.group().count("\n")
            offset = match.end()
        self.last_line = min(line, max(len(self.lines), 1))

    def error(self, line: int, reason: str) -> PathError:
        text = self.lines[line - 1].strip() if 0 < line <= len(self.lines) else ""
        return PathError(f"{self.path} line {line}: {reason}: {text!r}")

    def peek(self) -> Token | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, text: str | None = None, kind: str | None = None) -> Token:
        token = self.peek()
        wanted = repr(text) if text is not None else kind
        if token is None:
            raise self.error(self.last_line, f"file ends where {wanted} was expected")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            raise self.error(token.line, f"expected {wanted}, found {token.text!r}")
        self.position += 1
        return token

    def taking(self, text: str) -> bool:
        token = self.peek()
        if token is not None and token.text == text and token.kind == "symbol":
            self.position += 1
            return True
        return False


def constant_bits(text: str) -> list:
    """Bits of a sized constant, most significant first."""
    match = _SIZED.fullmatch(text)
    if match is None:
        raise ValueError(f"{text!r} is not a sized constant")
    width, base, digits = int(match.group(1)), match.group(2).lower(), match.group(3).lower()
    digits = digits.replace("_", "")
    if width == 0:
        raise ValueError(f"{text!r} has no bits")
    if base == "d":
        if not digits.isdigit():
            raise ValueError(f"{text!r} is not a decimal number")
        bits = list(format(int(digits), "b"))
    else:
        size = _DIGIT_BITS[base]
        bits = []
        for digit in digits:
            if digit in "xz?":
                bits += ["z" if digit == "?" else digit] * size
            else:
                value = int(digit, 16)
                if value >= 2 ** size:
                    raise ValueError(f"{text!r} has digit {digit!r} outside base {base}")
                bits += list(format(value, f"0{size}b"))
    bits = (["0"] * width + bits)[-width:]
    return [CONSTANT_BITS[bit] for bit in bits]


# -- Verilog module -----------------------------------------------------------

@dataclass
class _Signal:
    name:  str
    msb:   int | None
    lsb:   int | None
    line:  int

    def bits(self) -> list:
        if self.msb is None:
            return [self.name]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{self.name}[{index}]" for index in range(self.msb, self.lsb + step, step)]

    def holds(self, index: int) -> bool:
        return min(self.msb, self.lsb) <= index <= max(self.msb, self.lsb)


class _Module:
    def __init__(self, source: _Source, corner: str):
        self.source = source
        self.corner = corner
        self.name = None
        self.line = 0
        self.header = []
        self.directions = {}      # port name -> input or output
        self.port_lines = {}      # port bit -> line of its declaration
        self.signals = {}         # name -> _Signal
        self.instances = {}
        self.assigns = []

    # Statements

    def parse(self) -> None:
        source = self.source
        self.line = source.take("module").line
        self.name = source.take(kind="name").text
        if source.taking("("):
            if not source.taking(")"):
                while True:
                    port = source.take(kind="name")
                    if port.text in self.header:
                        raise source.error(port.line, f"port {port.text} is listed twice")
                    self.header.append(port.text)
                    if source.taking(")"):
                        break
                    source.take(",")
        source.take(";")
        while True:
            token = source.peek()
            if token is None:
                raise source.error(source.last_line, f"module {self.name} has no endmodule")
            if token.text == "endmodule":
                source.take()
                return
            if token.kind != "name":
                raise source.error(token.line, f"unexpected {token.text!r}")
            if token.text in ("input", "output"):
                self.declaration(token.text)
            elif token.text == "wire":
                self.declaration(None)
            elif token.text == "assign":
                self.assignment()
            elif token.text in UNSUPPORTED or token.text == "module":
                raise source.error(token.line, f"{token.text} is not part of a mapped netlist")
            else:
                self.instance()

    def declaration(self, direction: str | None) -> None:
        source = self.source
        keyword = source.take()
        msb = lsb = None
        if source.taking("["):
            msb = self.integer()
            source.take(":")
            lsb = self.integer()
            source.take("]")
        while True:
            token = source.take(kind="name")
            if token.text in UNSUPPORTED:
                raise source.error(token.line, f"{token.text} is not part of a mapped netlist")
            self.declare(token, msb, lsb, direction)
            if source.taking(";"):
                return
            if source.peek() is not None and source.peek().text == "=":
                raise source.error(keyword.line, "a declaration with an assignment is not read")
            source.take(",")

    def declare(self, token: Token, msb, lsb, direction) -> None:
        name = token.text
        known = self.signals.get(name)
        if known is not None and (known.msb, known.lsb) != (msb, lsb):
            raise self.source.error(token.line, f"{name} is declared again with another range")
        if direction is not None:
            if name in self.directions:
                raise self.source.error(token.line, f"port {name} is declared twice")
            if name not in self.header:
                raise self.source.error(token.line, f"{name} is not in the port list of "
                                                    f"module {self.name}")
            self.directions[name] = direction
        elif known is not None and name not in self.directions:
            raise self.source.error(token.line, f"wire {name} is declared twice")
        if known is None:
            self.signals[name] = _Signal(name, msb, lsb, token.line)

    def integer(self) -> int:
        token = self.source.take(kind="number")
        if not token.text.isdigit():
            raise self.source.error(token.line, f"bit index {token.text} is not a plain number")
        return int(token.text)

    def assignment(self) -> None:
        source = self.source
        keyword = source.take("assign")
        while True:
            left = self.expression()
            if any(bit in CONSTANT_BITS.values() for bit in left):
                raise source.error(keyword.line, "a constant cannot be assigned to")
            source.take("=")
            right = self.expression()
            if len(left) != len(right):
                raise source.error(keyword.line, f"assign joins {len(left)} bits to "
                                                 f"{len(right)} bits")
            self.assigns.extend((a, b, keyword.line) for a, b in zip(left, right))
            if source.taking(";"):
                return
            source.take(",")

    def instance(self) -> None:
        source = self.source
        cell = source.take(kind="name")
        name = source.take(kind="name").text
        if name in self.instances:
            raise source.error(cell.line, f"instance {name} appears twice")
        pins = {}
        source.take("(")
        if not source.taking(")"):
            while True:
                token = source.peek()
                if token is None or token.text != ".":
                    line = token.line if token is not None else source.last_line
                    raise source.error(line, f"instance {name} connects its pins by position; "
                                             f"named connections are needed")
                source.take(".")
                pin = source.take(kind="name")
                if pin.text in pins:
                    raise source.error(pin.line, f"instance {name} connects pin {pin.text} twice")
                source.take("(")
                bits = [] if source.peek() is not None and source.peek().text == ")" \
                    else self.expression()
                source.take(")")
                if len(bits) > 1:
                    raise source.error(pin.line, f"pin {pin.text} of {name} takes one bit, "
                                                 f"not {len(bits)}")
                pins[pin.text] = bits[0] if bits else None
                if source.taking(")"):
                    break
                source.take(",")
        source.take(";")

        try:
            kit_cell = kit.kit_cell(self.corner, cell.text)
        except kit.KitError as error:
            raise source.error(cell.line, str(error)) from None
        unknown = [pin for pin in pins if pin not in kit_cell.inputs + kit_cell.outputs]
        if unknown:
            raise source.error(cell.line, f"{cell.text} has no pin {', '.join(unknown)}")
        open_inputs = [pin for pin in kit_cell.inputs if pins.get(pin) is None]
        if open_inputs:
            raise source.error(cell.line, f"instance {name} leaves input "
                                          f"{', '.join(open_inputs)} open")
        self.instances[name] = Instance(name, cell.text, pins, list(kit_cell.inputs),
                                        list(kit_cell.outputs), cell.line)

    # Expressions, as bits from the most significant

    def expression(self) -> list:
        source = self.source
        token = source.peek()
        if token is None:
            raise source.error(source.last_line, "file ends inside an expression")
        if token.text == "{":
            source.take()
            bits = []
            while True:
                bits += self.expression()
                if source.taking("}"):
                    return bits
                source.take(",")
        if token.kind == "number":
            source.take()
            try:
                return constant_bits(token.text)
            except ValueError as error:
                raise source.error(token.line, str(error)) from None
        if token.kind != "name":
            raise source.error(token.line, f"expected a net, found {token.text!r}")
        source.take()
        signal = self.signals.get(token.text)
        if signal is None:
            raise source.error(token.line, f"net {token.text} is not declared")
        if not source.taking("["):
            return signal.bits()
        if signal.msb is None:
            raise source.error(token.line, f"{token.text} is not a bus")
        first = self.integer()
        last = first
        if source.taking(":"):
            last = self.integer()
        source.take("]")
        for index in (first, last):
            if not signal.holds(index):
                raise source.error(token.line, f"bit {index} is outside {token.text}"
                                               f"[{signal.msb}:{signal.lsb}]")
        if first != last and (first > last) != (signal.msb > signal.lsb):
            raise source.error(token.line, f"part select of {token.text} runs against its "
                                           f"declared range")
        step = -1 if first >= last else 1
        return [f"{token.text}[{index}]" for index in range(first, last + step, step)]

    # Checks once the module is read

    def finish(self) -> Netlist:
        source = self.source
        missing = [port for port in self.header if port not in self.directions]
        if missing:
            raise source.error(self.line, f"port {', '.join(missing)} of module {self.name} "
                                          f"has no direction")
        ports, self.port_lines = {}, {}
        for port in self.header:
            for bit in self.signals[port].bits():
                ports[bit] = self.directions[port]
                self.port_lines[bit] = self.signals[port].line
        bits = [bit for signal in self.signals.values() for bit in signal.bits()]
        if len(set(bits)) != len(bits):
            repeated = sorted({bit for bit in bits if bits.count(bit) > 1})
            raise PathError(f"{source.path}: net {repeated[0]} is declared twice")
        netlist = Netlist(Path(source.path), self.name, ports, bits, self.instances,
                          self.assigns)
        self.join(netlist)
        return netlist

    def join(self, netlist: Netlist) -> None:
        source = self.source
        constants = list(CONSTANT_BITS.values())
        parent = {bit: bit for bit in netlist.bits + constants}

        def find(bit):
            while parent[bit] != bit:
                parent[bit] = parent[parent[bit]]
                bit = parent[bit]
            return bit

        # Drivers, one a net
        drivers = {constant: f"constant {constant}" for constant in constants}

        def drive(bit, text, line):
            if drivers.setdefault(bit, text) != text:
                raise source.error(line, f"net {bit} is driven by both {drivers[bit]} and {text}")

        for bit, direction in netlist.ports.items():
            if direction == "input":
                drive(bit, f"input port {bit}", self.port_lines[bit])
        for instance in netlist.instances.values():
            for pin in instance.outputs:
                bit = instance.pins.get(pin)
                if bit in constants:
                    raise source.error(instance.line, f"output {pin} of {instance.name} drives "
                                                      f"a constant")
                if bit is not None:
                    drive(bit, f"{instance.name}/{pin}", instance.line)

        # Assigns join nets, and at most one side may be driven
        for left, right, line in netlist.assigns:
            first, second = find(left), find(right)
            if first == second:
                continue
            if first in drivers and second in drivers:
                raise source.error(line, f"assign joins {left}, driven by {drivers[first]}, to "
                                         f"{right}, driven by {drivers[second]}")
            parent[first] = second
            if first in drivers:
                drivers[second] = drivers.pop(first)

        # Constants name their nets before port bits, and port bits before wires
        names = {}
        for bit in constants + list(netlist.ports) + netlist.bits:
            names.setdefault(find(bit), bit)
        netlist.canonical = {bit: names[find(bit)] for bit in netlist.bits}

        # Readers
        for instance in netlist.instances.values():
            for pin in instance.inputs:
                bit = instance.pins[pin]
                if bit in CONSTANT_BITS.values():
                    continue
                netlist.readers.setdefault(netlist.canonical[bit], []).append(
                    Reader(instance.name, instance.cell, pin))


def read_netlist(path, top: str, corner: str = kit.DEFAULT_CORNER) -> Netlist:
    """Read a Yosys-mapped gate-level Verilog netlist; the kit Liberty gives pin directions."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"netlist {path} is missing")
    source = _Source(path, path.read_text())
    modules = {}
    while source.peek() is not None:
        module = _Module(source, corner)
        module.parse()
        if module.name in modules:
            raise source.error(module.line, f"module {module.name} is defined twice")
        modules[module.name] = module
    if top not in modules:
        raise PathError(f"netlist {path} has no module {top}; it defines "
                        f"{', '.join(modules) or 'none'}")
    return modules[top].finish()


# -- Side states --------------------------------------------------------------

def side_candidates(kit_cell, input_pin: str, output_pin: str, in_edge: str, out_edge: str,
                    when: str | None = None) -> list:
    """Levels of the other inputs under which the input edge gives the output edge."""
    for edge in (in_edge, out_edge):
        if edge not in EDGES:
            raise PathError(f"edge {edge!r} is neither rise nor fall")
    if input_pin not in kit_cell.inputs:
        raise PathError(f"{kit_cell.name} has no input {input_pin}")
    if output_pin not in kit_cell.functions:
        raise PathError(f"{kit_cell.name} has no output {output_pin}")
    try:
        condition = kit.boolean(when) if when else None
    except kit.KitError as error:
        raise PathError(f"{kit_cell.name}: {error}") from None
    if condition is not None and input_pin in condition.pins():
        raise PathError(f"{kit_cell.name} when {when!r} names the moving pin {input_pin}")

    candidates = []
    for side in pin_runs(kit_cell, input_pin, output_pin)[out_edge]:
        levels = dict(side.levels)
        try:
            allowed = condition is None or condition(levels)
        except kit.KitError as error:
            raise PathError(f"{kit_cell.name} when {when!r}: {error}") from None
        if allowed and side.in_edge == in_edge:
            candidates.append(levels)
    return candidates


def moving_state(kit_cell, pin: str) -> dict:
    """First state, counting up from all low, under which the pin moves an output."""
    functions = [kit.boolean(kit_cell.functions[output]) for output in kit_cell.outputs]
    others = [other for other in kit_cell.inputs if other != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        if any(output_edge(function, pin, levels, "rise") is not None for function in functions):
            return levels
    raise PathError(f"{kit_cell.name} pin {pin} moves no output in any state")


def reader_state(kit_cell, reader: Reader, netlist: Netlist) -> dict:
    """Levels of a fanout cell's other inputs, keeping the design's constant ties.

    Inputs that the design ties to constants keep their levels, so a cell that
    they hold loads its net as held. The inputs left to the design's logic take
    the first levels, counting up from all low, under which the pin moves an
    output, or all low where no levels do.
    """
    instance = netlist.instances[reader.instance]
    ties, free = {}, []
    for other in kit_cell.inputs:
        if other == reader.pin:
            continue
        bit = instance.pins.get(other)
        net = bit if bit in CONSTANT_BITS.values() else netlist.canonical.get(bit)
        if net in (CONSTANT_BITS["0"], CONSTANT_BITS["1"]):
            ties[other] = int(net == CONSTANT_BITS["1"])
        else:
            free.append(other)
    functions = [kit.boolean(kit_cell.functions[output]) for output in kit_cell.outputs]
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = {**ties, **dict(zip(free, bits))}
        if any(output_edge(function, reader.pin, levels, "rise") is not None
               for function in functions):
            return {pin: levels[pin] for pin in kit_cell.inputs if pin != reader.pin}
    return {pin: ties.get(pin, 0) for pin in kit_cell.inputs if pin != reader.pin}


def stage_label(index: int, stage) -> str:
    return (f"stage {index} ({stage.instance} {stage.cell} {stage.input_pin} {stage.in_edge} "
            f"to {stage.output_pin} {stage.out_edge})")


# -- Cell netlists ------------------------------------------------------------

@dataclass
class CellNetlist:
    cell:     str
    path:     Path
    ports:    list
    power:    str
    ground:   str
    kit_cell: object


def subcircuit_ports(path: Path, cell: str) -> list:
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [item for item in fields[2:] if "=" not in item]
    raise PathError(f"netlist {path} has no subcircuit {cell}")


def cell_netlist(netlist_dir, corner: str, cell: str) -> CellNetlist:
    path = (Path(netlist_dir) / f"{cell}.sp").resolve()
    if not path.is_file():
        raise PathError(f"netlist {path} of {cell} is missing")
    ports = subcircuit_ports(path, cell)
    kit_cell = kit.kit_cell(corner, cell)
    pins = kit_cell.inputs + kit_cell.outputs
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise PathError(f"subcircuit {cell} in {path} lacks pin {', '.join(missing)}")
    try:
        power, ground = stress.supply_ports(netlist.Subcircuit(cell, ports), pins)
    except stress.StressError as error:
        raise PathError(f"{path}: {error}") from None
    return CellNetlist(cell, path, ports, power, ground, kit_cell)


# -- Side choice --------------------------------------------------------------

@dataclass
class CandidateRun:
    label:  str
    stage:  int
    number: int
    task:   Task

    def run(self, folder: Path) -> float:
        return arc_delay(self.task, folder)


def arc_delay(task: Task, folder: Path) -> float:
    """Delay in ns of a single-cell run at its one point."""
    return characterize.measure(task, folder)[task.points[0]]["delay"]


def _run_candidates(runs: list, folder: Path, jobs: int) -> dict:
    delays = {}
    if jobs <= 1:
        folder = spice.prepare_folder(folder)
        for run in runs:
            try:
                delays[(run.stage, run.number)] = run.run(folder)
            except spice.SpiceError as error:
                raise PathError(f"{run.label}: side run {run.task.name}: {error}") from None
        return delays
    pool = characterize.Pool(jobs, folder)
    try:
        for run, delay, error in pool.run(runs):
            if error is not None:
                raise PathError(f"{run.label}: side run {run.task.name}: {error}")
            delays[(run.stage, run.number)] = delay
    finally:
        pool.close()
    return delays


def choose_sides(path, corner: str, netlist_dir, analysis: str, folder, jobs: int = 1,
                 whens: list | None = None) -> list:
    """Side state of every stage, the slowest (late) or fastest (early) that its when allows.

    A stage with one state allowed takes it without a run, which is the case
    for every conditional arc of the kit, as its when sets all other inputs.
    """
    if analysis not in ANALYSES:
        raise PathError(f"analysis {analysis!r} is neither late nor early")
    if whens is None:
        whens = [None] * len(path.stages)
    if len(whens) != len(path.stages):
        raise PathError(f"{len(whens)} when entries for {len(path.stages)} stages")
    corner_values = kit.corner(corner)
    limits = characterize.thresholds(corner)

    # Candidates of every stage
    candidates, runs = [], []
    for index, (stage, when) in enumerate(zip(path.stages, whens), 1):
        label = stage_label(index, stage)
        try:
            kit_cell = kit.kit_cell(corner, stage.cell)
        except kit.KitError as error:
            raise PathError(f"{label}: {error}") from None
        found = side_candidates(kit_cell, stage.input_pin, stage.output_pin, stage.in_edge,
                                stage.out_edge, when)
        if not found:
            condition = f" under when {when!r}" if when else ""
            raise PathError(f"{label}: no side state gives this edge{condition}")
        candidates.append(found)
        if len(found) == 1:
            continue

        # One single-cell run per candidate
        slew, load = stage.input_slew_ns, stage.load_pf
        if not (math.isfinite(slew) and slew > 0.0 and math.isfinite(load) and load >= 0.0):
            raise PathError(f"{label}: input slew {slew} ns or load {load} pF cannot be run")
        cell = cell_netlist(netlist_dir, corner, stage.cell)
        for number, levels in enumerate(found):
            task = Task(name=f"side_{index:02d}_{number:02d}_{stage.cell}", cell=stage.cell,
                        ports=cell.ports, netlist=str(cell.path), corner=corner_values,
                        pin=stage.input_pin, output=stage.output_pin,
                        side=SideState(tuple(sorted(levels.items())), stage.in_edge),
                        out_edge=stage.out_edge, points=[(slew, load)], thresholds=limits)
            runs.append(CandidateRun(label, index, number, task))

    delays = _run_candidates(runs, Path(folder), jobs) if runs else {}

    # Slowest or fastest, the first candidate on a tie
    chosen = []
    pick = max if analysis == "late" else min
    for index, found in enumerate(candidates, 1):
        if len(found) == 1:
            chosen.append(dict(found[0]))
            continue
        number = pick(range(len(found)), key=lambda item: delays[(index, item)])
        chosen.append(dict(found[number]))
    return chosen


# -- Path deck ----------------------------------------------------------------

@dataclass
class PathRun:
    total_ns:        float
    stage_delays_ns: list
    deck:            Path
    log:             Path


def node(index: int) -> str:
    return f"p{index}"


def path_nets(path, netlist: Netlist) -> list:
    """Net of the start point and of every stage output, checked against the netlist."""
    start = netlist.port(path.startpoint, "input")
    nets = [netlist.net(start)]
    for index, stage in enumerate(path.stages, 1):
        label = stage_label(index, stage)
        instance = netlist.instances.get(stage.instance)
        if instance is None:
            raise PathError(f"{label}: netlist {netlist.path.name} has no instance "
                            f"{stage.instance}")
        if instance.cell != stage.cell:
            raise PathError(f"{label}: instance {stage.instance} is a {instance.cell}")
        if stage.input_pin not in instance.inputs or stage.output_pin not in instance.outputs:
            raise PathError(f"{label}: {instance.cell} has no arc from {stage.input_pin} to "
                            f"{stage.output_pin}")
        if netlist.net(instance.pins[stage.input_pin]) != nets[-1]:
            raise PathError(f"{label}: pin {stage.input_pin} is on net "
                            f"{netlist.net(instance.pins[stage.input_pin])}, not on {nets[-1]} "
                            f"from the stage before")
        bit = instance.pins.get(stage.output_pin)
        if bit is None:
            raise PathError(f"{label}: output {stage.output_pin} is left open")
        net = netlist.net(bit)
        if net in nets:
            raise PathError(f"{label}: net {net} is already on the path")
        nets.append(net)
    end = netlist.port(path.endpoint, "output")
    if netlist.net(end) != nets[-1]:
        raise PathError(f"end point {path.endpoint} is not on net {nets[-1]} of the last stage")
    return nets


def subcircuit_call(name: str, cell: CellNetlist, nodes: dict, rails: tuple) -> str:
    connections = {cell.power: rails[0], cell.ground: rails[1], **nodes}
    return f"{name} {' '.join(connections[port] for port in cell.ports)} {cell.cell}"


def tied(levels: dict, rails: tuple) -> dict:
    return {pin: rails[0] if level else rails[1] for pin, level in levels.items()}


def reader_call(netlist: Netlist, reader: Reader, net: str, input_node: str, name: str,
                prefix: str, cell_of, rails: tuple) -> tuple:
    """Deck lines of one reader cell at its reader levels, and its output nodes."""
    cell = cell_of(reader.cell)
    levels = reader_state(cell.kit_cell, reader, netlist)
    outputs = {pin: f"{prefix}_{pin}" for pin in cell.kit_cell.outputs}
    nodes = {reader.pin: input_node, **tied(levels, rails), **outputs}
    side_text = " ".join(f"{pin}={level}" for pin, level in levels.items()) or "none"
    return [f"* {reader.instance} {reader.cell} pin {reader.pin} on net {net}, sides {side_text}",
            subcircuit_call(name, cell, nodes, rails)], outputs


def reader_loads(netlist: Netlist, instance: str, pin: str, output: str, cell_of,
                 rails: tuple, min_load_pf: float) -> list:
    """Deck lines of the cells and ports that one fanout cell's output drives.

    The cells it drives sit at their own reader levels with their outputs at
    the smallest load. An output that drives nothing keeps the smallest load.
    """
    bit = netlist.instances[instance].pins.get(pin)
    net = netlist.net(bit) if bit is not None else None
    readers = netlist.readers.get(net, []) if net is not None else []
    ports = netlist.output_ports(net) if net is not None else []
    if not readers and not ports:
        return [f"C{output} {output} 0 {spice.number(min_load_pf * 1e-12)}"]

    lines = []
    for number, reader in enumerate(readers):
        called, outputs = reader_call(netlist, reader, net, output, f"X{output}_{number}",
                                      f"{output}_{number}", cell_of, rails)
        lines += called
        lines += [f"C{node} {node} 0 {spice.number(min_load_pf * 1e-12)}"
                  for node in outputs.values()]
    for number, port in enumerate(ports):
        lines.append(f"* output port {port}")
        lines.append(f"C{output}_P{number} {output} 0 {spice.number(OUTPUT_LOAD_PF * 1e-12)}")
    return lines


def simulate_path(path, netlist: Netlist, corner: str, netlist_dir, sides: list, folder,
                  min_load_pf: float = MIN_LOAD_PF, name: str | None = None,
                  transition_ns: float = INPUT_TRANSITION_NS) -> PathRun:
    """Run the path in ngspice and return its delay and stage delays in ns."""
    checked_transition(transition_ns)
    if len(sides) != len(path.stages):
        raise PathError(f"{len(sides)} side states for {len(path.stages)} stages")
    corner_values = kit.corner(corner)
    limits = characterize.thresholds(corner)
    if limits["input"] != limits["output"]:
        raise PathError(f"kit Liberty of {corner} has unequal input and output thresholds, "
                        f"and a path net is measured once")
    if not (math.isfinite(path.arrival_ns) and path.arrival_ns >= 0.0):
        raise PathError(f"path arrival {path.arrival_ns} ns cannot size the run")
    nets = path_nets(path, netlist)
    rails = ("VDD", "VSS")
    vdd = corner_values.vdd
    cells = {}

    def cell_of(cell: str) -> CellNetlist:
        if cell not in cells:
            cells[cell] = cell_netlist(netlist_dir, corner, cell)
        return cells[cell]

    # Path stages
    stages = []
    for index, (stage, levels) in enumerate(zip(path.stages, sides), 1):
        label = stage_label(index, stage)
        cell = cell_of(stage.cell)
        others = [pin for pin in cell.kit_cell.inputs if pin != stage.input_pin]
        if sorted(levels) != sorted(others) or any(level not in (0, 1)
                                                   for level in levels.values()):
            raise PathError(f"{label}: side state {levels} does not set {', '.join(others)} "
                            f"to 0 or 1")
        nodes = {stage.input_pin: node(index - 1), stage.output_pin: node(index)}
        nodes.update(tied(levels, rails))
        spare = [pin for pin in cell.kit_cell.outputs if pin != stage.output_pin]
        nodes.update({pin: f"o{index}_{pin}" for pin in spare})
        side_text = " ".join(f"{pin}={level}" for pin, level in levels.items()) or "none"
        stages.append(f"* {label}, sides {side_text}")
        stages.append(subcircuit_call(f"XP{index}", cell, nodes, rails))
        stages += [f"CO{index}_{pin} o{index}_{pin} 0 {spice.number(min_load_pf * 1e-12)}"
                   for pin in spare]

    # Fanout cells and primary outputs of each stage output
    fanouts, port_loads = [], []
    for index in range(1, len(nets)):
        following = path.stages[index] if index < len(path.stages) else None
        readers = [reader for reader in netlist.fanouts(nets[index])
                   if following is None
                   or (reader.instance, reader.pin) != (following.instance, following.input_pin)]
        for number, reader in enumerate(readers):
            called, outputs = reader_call(netlist, reader, nets[index], node(index),
                                          f"XL{index}_{number}", f"l{index}_{number}", cell_of,
                                          rails)
            fanouts += called
            for pin, output in outputs.items():
                fanouts += reader_loads(netlist, reader.instance, pin, output, cell_of, rails,
                                        min_load_pf)
        for number, port in enumerate(netlist.output_ports(nets[index])):
            port_loads.append(f"* output port {port}")
            port_loads.append(f"CP{index}_{number} {node(index)} 0 "
                              f"{spice.number(OUTPUT_LOAD_PF * 1e-12)}")

    # Crossings and settled levels
    v_mid = spice.number(limits["output"] * vdd)
    measures = [f"meas tran cross_0 when v({node(0)})={v_mid} {path.start_edge}=1"]
    measures += [f"meas tran cross_{index} when v({node(index)})={v_mid} {stage.out_edge}=1"
                 for index, stage in enumerate(path.stages, 1)]
    measures += [f"let level_{index} = v({node(index)})[length(time) - 1]"
                 for index in range(1, len(nets))]
    measures.append("print " + " ".join(f"level_{index}" for index in range(1, len(nets))))

    # Run length from the STA arrival, bounded by a step count
    ramp_ns = transition_ns / limits["swing_share"]
    stop_ns = characterize.T_HOLD_NS + ramp_ns + ARRIVAL_MARGIN * path.arrival_ns + TAIL_NS
    step_ns = min(max(ramp_ns / 10.0, characterize.STEP_MIN_NS), characterize.STEP_MAX_NS)
    step_ns = max(step_ns, stop_ns / MAX_STEPS)

    rising = path.start_edge == "rise"
    title = (f"{path.kind} {path.startpoint} {path.start_edge} to {path.endpoint}, "
             f"{len(path.stages)} stages, {corner}")
    text = spice.render(
        DECK,
        title=title,
        section=corner_values.section,
        includes="\n".join(f".include {cell.path}" for cell in cells.values()),
        temp=spice.number(corner_values.temp),
        slew=spice.number(transition_ns * 1e-9),
        vdd_port=rails[0],
        vss_port=rails[1],
        vdd=spice.number(vdd),
        lower_pct=spice.number(100 * limits["lower"]),
        upper_pct=spice.number(100 * limits["upper"]),
        start=node(0),
        v_from=spice.number(0.0 if rising else vdd),
        v_to=spice.number(vdd if rising else 0.0),
        t_hold=spice.number(characterize.T_HOLD_NS * 1e-9),
        swing_share=spice.number(limits["swing_share"]),
        stages="\n".join(stages),
        fanouts="\n".join(fanouts) or "* none",
        port_loads="\n".join(port_loads),
        tmax=spice.number(step_ns * 1e-9),
        tstop=spice.number(stop_ns * 1e-9),
        measures="\n".join(measures),
    )
    name = name or f"path_{path.kind}"
    folder = Path(folder)
    try:
        spice.run_deck(folder, name, text, [])
    except spice.SpiceError as error:
        raise PathError(f"path run {name}: {error}") from None
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    output = log.read_text(errors="replace")

    # Every crossing in stage order, so the first one missing names its stage
    try:
        crossings = [spice.parse_results(output, ["cross_0"], deck, log)["cross_0"]]
    except spice.SpiceError as error:
        raise PathError(f"start point {path.startpoint} never crosses {v_mid} V: {error}") \
            from None
    for index, stage in enumerate(path.stages, 1):
        label = stage_label(index, stage)
        try:
            values = spice.parse_results(output, [f"cross_{index}", f"level_{index}"], deck, log)
        except spice.SpiceError as error:
            raise PathError(f"{label}: output {stage.output_pin} has no {stage.out_edge} "
                            f"through {v_mid} V within {spice.number(stop_ns)} ns, so a side "
                            f"level may block the path: {error}") from None
        level = values[f"level_{index}"]
        if (level > limits["output"] * vdd) != (stage.out_edge == "rise"):
            raise PathError(f"{label}: output {stage.output_pin} ends at {level:.4g} V, on "
                            f"the wrong side of {v_mid} V for a {stage.out_edge} ({log})")
        crossings.append(values[f"cross_{index}"])

    crossings = [value * 1e9 for value in crossings]
    delays = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    return PathRun(crossings[-1] - crossings[0], delays, deck, log)


# -- Path check ---------------------------------------------------------------

def within_bound(sta_ns: float, spice_ns: float, share: float = BOUND_SHARE) -> bool:
    if not (math.isfinite(spice_ns) and spice_ns > 0.0):
        raise PathError(f"ngspice path delay {spice_ns:.6g} ns is not positive")
    if not math.isfinite(sta_ns):
        raise PathError(f"STA path delay {sta_ns} ns is not a number")
    return abs(sta_ns - spice_ns) <= share * spice_ns


def late_reference(fresh_ns: float, aged_ns: float) -> float:
    return max(fresh_ns, aged_ns)


def early_reference(fresh_ns: float, aged_ns: float) -> float:
    return min(fresh_ns, aged_ns)


def receiver_spread(held_ns: float, switching_ns: float) -> float:
    """Gap between the held and switching runs of one path, over the faster run."""
    for kind, value in (("held", held_ns), ("switching", switching_ns)):
        if not (math.isfinite(value) and value > 0.0):
            raise PathError(f"ngspice path delay with {kind} receivers {value:.6g} ns is not "
                            f"positive")
    return abs(switching_ns - held_ns) / min(held_ns, switching_ns)


def receiver_bound(spreads) -> float:
    """The 10% of a path plus half the widest spread, up to a whole percent."""
    spreads = list(spreads)
    if not spreads:
        raise PathError("no held and switching pair gives a spread")
    for spread in spreads:
        if not (math.isfinite(spread) and spread >= 0.0):
            raise PathError(f"receiver spread {spread} is not a share")
    share = math.ceil(round(100.0 * (BOUND_SHARE + max(spreads) / 2.0), 9)) / 100.0
    if share > MAX_BOUND_SHARE:
        raise PathError(f"receiver spread {100 * max(spreads):.2f}% asks for a bound of "
                        f"{100 * share:g}%, past the {100 * MAX_BOUND_SHARE:g}% allowed")
    return share
