# -----------------------------------------------------------------------------
# study.py
# IO pad transient study on the kit's diode models
# -----------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError

from hence_aged import kit, report, spice
from hence_aged.pads import flat, stress

ROOT      = Path(__file__).resolve().parent.parent.parent
CASE_DECK = ROOT / "tests" / "cases" / "io_stall" / "darea_ramp.sp"


class StudyError(RuntimeError):
    pass


# -- Corner and pads ----------------------------------------------------------

CORNER   = "typ_1p2V_3p3V_25C"
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")

# IO Liberty thresholds, delay at 50% and slew between 10% and 90%
MIDDLE_SHARE = 0.5
SLEW_SHARE   = 0.8


@dataclass(frozen=True)
class Pad:
    cell:   str
    pin:    str
    output: str


PADS = {
    "sg13g2_IOPadOut4mA": Pad("sg13g2_IOPadOut4mA", "c2p", "pad"),
    "sg13g2_IOPadIn":     Pad("sg13g2_IOPadIn",     "pad", "p2c"),
}
EDGES = ("rise", "fall")
ARCS  = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def study_corner() -> kit.IOCorner:
    return kit.io_corner(CORNER)


def swing(corner: kit.IOCorner, pin: str) -> float:
    """Core pins swing on vdd and the pad on iovdd."""
    return corner.iovdd if pin == kit.IO_PAD_PIN else corner.vdd


def model_lines(corner: kit.IOCorner, keys, diode_include: str | None = None) -> str:
    sections = {"lv":  f".lib cornerMOSlv.lib {corner.mos_section}",
                "hv":  f".lib cornerMOShv.lib {corner.mos_section}",
                "res": f".lib cornerRES.lib {corner.res_section}",
                "dio": f".lib cornerDIO.lib {corner.dio_section}"}
    if diode_include is not None:
        sections["dio"] = f".include {diode_include}"
    return "\n".join(sections[key] for key in keys)


def supply_lines(corner: kit.IOCorner, ramp_s: float | None = None) -> str:
    lines = []
    for net in SUPPLIES:
        level = spice.number(corner.supply(net))
        if ramp_s is None:
            lines.append(f"V{net} {net} 0 DC {level}")
        else:
            lines.append(f"V{net} {net} 0 PWL(0 0 {spice.number(ramp_s)} {level})")
    return "\n".join(lines)


# -- Run limits ---------------------------------------------------------------

HOLD_S        = 1e-9
TMAX_S        = 10e-12
SETTLE_S      = 1e-9
LIMIT_FACTOR  = 4
LIMIT_MARGIN  = 1000
SETTLED_SHARE = 0.02
END_SHARE     = 1e-6

STEP_STOP_S   = 8e-9
CORE_RAMP_S   = 25e-12
GATE_RAMP_S   = 100e-12
LONG_LIMIT    = 1_000_000

# A converging remedy's delay may lie outside the variants' range by the delay
# bound of the grid refinement.
PLAUSIBLE_SHARE = 0.04
PLAUSIBLE_S     = 1.6e-12


def limit_for(tstop: float, tmax: float) -> int:
    """Count bound of accepted time points, a multiple of the points at the maximum step."""
    return LIMIT_FACTOR * math.ceil(tstop / tmax - 1e-6) + LIMIT_MARGIN


STEP_LIMIT = limit_for(STEP_STOP_S, TMAX_S)


# -- Kit Liberty --------------------------------------------------------------

@dataclass(frozen=True)
class KitTable:
    slews:  list
    loads:  list
    values: list

    def at(self, slew: float, load: float) -> float:
        return self.values[_position(self.slews, slew, "slew")][_position(self.loads, load, "load")]


def _position(axis: list, value: float, what: str) -> int:
    for index, entry in enumerate(axis):
        if math.isclose(entry, value, rel_tol=1e-9):
            return index
    raise StudyError(f"{what} {value} is not an index point of the kit table")


def _kit_table(group, what: str) -> KitTable:
    index_1, index_2, values = group.get("index_1"), group.get("index_2"), group.get("values")
    if index_1 is None or index_2 is None or values is None:
        raise StudyError(f"{what} lacks index_1, index_2 or values")
    try:
        slews, loads = kit.parse_index(index_1), kit.parse_index(index_2)
        rows = [kit.parse_index(row) for row in (values if isinstance(values, list) else [values])]
    except ValueError as error:
        raise StudyError(f"{what} cannot be read: {error}") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise StudyError(f"{what} is not {len(slews)} rows of {len(loads)}")
    return KitTable(slews, loads, rows)


def kit_tables(library, where: str) -> dict:
    """Delay and transition tables of the pads' arcs, keyed by cell and table name."""
    tables = {}
    for cell in library.get_groups("cell"):
        pad = PADS.get(cell.args[0])
        if pad is None:
            continue
        for pin in cell.get_groups("pin"):
            if pin.args[0] != pad.output:
                continue
            for timing in pin.get_groups("timing"):
                if kit.unquote(timing.get("related_pin")) != pad.pin:
                    continue
                for table in timing.groups:
                    if table.group_name in ARCS["rise"] + ARCS["fall"]:
                        tables[(pad.cell, table.group_name)] = _kit_table(
                            table, f"{where} {pad.cell} {table.group_name}")
    missing = [f"{cell} {name}" for cell in PADS for edge in EDGES for name in ARCS[edge]
               if (cell, name) not in tables]
    if missing:
        raise StudyError(f"{where} has no {', '.join(missing)}")
    return tables


def read_kit_tables() -> dict:
    try:
        library = kit.read_io_liberty(CORNER)
    except (OSError, LibertyParserError) as error:
        raise StudyError(f"kit IO Liberty of {CORNER} cannot be read: {error}") from None
    return kit_tables(library, f"kit IO Liberty of {CORNER}")


def grid_points(table: KitTable) -> list:
    """First, middle and last index point, as (label, slew, load)."""
    return [("first",  table.slews[0], table.loads[0]),
            ("middle", table.slews[(len(table.slews) - 1) // 2],
                       table.loads[(len(table.loads) - 1) // 2]),
            ("last",   table.slews[-1], table.loads[-1])]


# -- Outcomes -----------------------------------------------------------------

CONVERGED = "converged"
BOUND     = "count bound"
TIMESTEP  = "timestep too small"
FAILED    = "failed"

_TIMESTEP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+): "
                       r"trouble with node \"([^\"]+)\"")
_BOUND    = re.compile(r"condition met:\s*stop\s+after\s+(\d+)", re.IGNORECASE)
_PRINTED  = re.compile(r"^\s*(points|end_time|end_level|delay)\s*=\s*(\S+)")


@dataclass
class Outcome:
    name:        str
    status:      str
    deck:        str
    log:         str
    limit:       int
    tstop:       float
    seconds:     float
    points:      int | None = None
    end_time:    float | None = None
    delay:       float | None = None
    node:        str | None = None
    message:     str | None = None
    op_fallback: bool = False


@dataclass(frozen=True)
class Settling:
    level: float
    swing: float


def printed_values(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match is None:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise StudyError(f"{name} printed {token!r}, which is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} printed {token!r}")
        found[name] = value
    return found


def classify(run, text: str, errors: str, error: Exception | None, seconds: float) -> Outcome:
    """Outcome of one bounded run from its log, its standard error and run_deck's error."""
    outcome = Outcome(run.name, FAILED, str(run.deck), str(run.log), run.limit, run.tstop,
                      round(seconds, 3))
    outcome.op_fallback = any(stress.FALLBACK.search(line)
                              for line in (text + "\n" + errors).splitlines())
    try:
        values = printed_values(text)
    except StudyError as garbled:
        outcome.message = str(garbled)
        return outcome
    if "points" in values:
        outcome.points = int(values["points"])
    outcome.end_time = values.get("end_time")

    timestep = _TIMESTEP.search(errors) or _TIMESTEP.search(text)
    if timestep is not None:
        outcome.status = TIMESTEP
        outcome.end_time = float(timestep.group(1))
        outcome.node = timestep.group(3)
        outcome.message = timestep.group(0)
        return outcome
    bound = _BOUND.search(errors) or _BOUND.search(text)
    if bound is not None:
        if int(bound.group(1)) != run.limit:
            outcome.message = (f"stopped after {bound.group(1)} accepted time points, not at "
                               f"the run's bound of {run.limit}")
            return outcome
        outcome.status = BOUND
        outcome.message = f"stopped after {run.limit} accepted time points"
        return outcome
    if error is not None:
        outcome.message = str(error)
        return outcome

    # Converged only over the whole window and, on a pad, with a settled output
    if outcome.end_time is None or outcome.points is None:
        outcome.message = "the run printed no end time or point count"
        return outcome
    if outcome.end_time < run.tstop * (1 - END_SHARE):
        outcome.message = (f"the transient ended at {outcome.end_time:.6g} s, before "
                           f"{run.tstop:.6g} s")
        return outcome
    if run.settling is not None:
        if "delay" not in values or "end_level" not in values:
            outcome.message = "the output did not cross its middle level"
            return outcome
        miss = abs(values["end_level"] - run.settling.level)
        if miss > SETTLED_SHARE * run.settling.swing:
            outcome.message = (f"the output ended at {values['end_level']:.4g} V, "
                               f"{miss:.3g} V from its rail")
            return outcome
        outcome.delay = values["delay"]
    outcome.status = CONVERGED
    return outcome


# -- Runs ---------------------------------------------------------------------

@dataclass
class Run:
    name:     str
    text:     str
    tstop:    float
    limit:    int
    settling: Settling | None = None
    files:    dict = field(default_factory=dict)
    folder:   Path | None = None

    @property
    def deck(self) -> Path:
        return self.folder / f"{self.name}.sp"

    @property
    def log(self) -> Path:
        return self.folder / f"{self.name}.log"


def execute(run: Run, runs_root: Path) -> Outcome:
    run.folder = spice.prepare_folder(Path(runs_root) / run.name)
    for file_name, content in run.files.items():
        (run.folder / file_name).write_text(content)

    start = time.monotonic()
    error = None
    try:
        spice.run_deck(run.folder, run.name, run.text, ["points", "end_time"],
                       point_limit=run.limit)
    except spice.SpiceError as caught:
        error = caught
    seconds = time.monotonic() - start

    def read(path: Path) -> str:
        return path.read_text(errors="replace") if path.is_file() else ""
    return classify(run, read(run.log), read(run.folder / f"{run.name}.err"), error, seconds)


def execute_all(runs: list, runs_root: Path, jobs: int) -> dict:
    if jobs < 1:
        raise StudyError(f"jobs must be one or more, not {jobs}")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise StudyError("two runs of the study share a name")
    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run, runs_root) for run in runs]
        for future in futures:
            outcome = future.result()
            outcomes[outcome.name] = outcome
            end = f"{outcome.end_time:.4g} s" if outcome.end_time is not None else "no end time"
            print(f"{outcome.name}: {outcome.status}, {end}, {outcome.points} points, "
                  f"{outcome.seconds:.1f} s", flush=True)
    return outcomes


# -- Reduction ----------------------------------------------------------------

GATE_DIODE_L_UM = 0.64
GATE_DIODE_W_UM = 0.48

# dantenna's area, perimeter and corner terms for the clamp's gate diode
GATE_AREA      = GATE_DIODE_L_UM * GATE_DIODE_W_UM
GATE_PERIMETER = (GATE_DIODE_L_UM + GATE_DIODE_W_UM) / 0.5
GATE_CORNERS   = 4

DIRECTIONS = ("gate_rising", "gate_falling")


@dataclass(frozen=True)
class Step:
    name:    str
    what:    str
    models:  tuple
    netlist: bool
    drive:   str
    circuit: str


def _ramp(source: str, node: str, start: float, end: float, ramp_s: float) -> str:
    return (f"{source} {node} 0 PWL(0 {spice.number(start)} {spice.number(HOLD_S)} "
            f"{spice.number(start)} {spice.number(HOLD_S + ramp_s)} {spice.number(end)})")


def drive_line(step: Step, direction: str, corner: kit.IOCorner) -> str:
    """The clamp gate rises when c2p falls, or when the ideal gate ramp rises."""
    rising = direction == "gate_rising"
    if step.drive == "core":
        start, end = (corner.vdd, 0.0) if rising else (0.0, corner.vdd)
        return _ramp("VIN", "c2p", start, end, CORE_RAMP_S)
    start, end = (0.0, corner.iovdd) if rising else (corner.iovdd, 0.0)
    return _ramp("VG", "ngate", start, end, GATE_RAMP_S)


_GATE_DIODE = f"l={GATE_DIODE_L_UM}um w={GATE_DIODE_W_UM}um"
_ALL        = ("lv", "hv", "res", "dio")

STEPS = [
    Step("full_pad", "sg13g2_IOPadOut4mA with 1 pF on the pad", _ALL, True, "core",
         "CLOAD pad 0 1p\n"
         "XDUT vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA"),
    Step("drivers_and_clamps", "gate level shifters and both clamps, 1 pF, no DCNDiode or "
         "DCPDiode", _ALL, True, "core",
         "CLOAD pad 0 1p\n"
         "XGATELU vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv\n"
         "XNCLAMP iovss iovdd pad ngate sg13g2_Clamp_N2N2D\n"
         "XPCLAMP iovss iovdd pad pgate sg13g2_Clamp_P2N2D"),
    Step("n_clamp", "N clamp and its gate level shifter, the clamp's pad held at iovdd",
         ("lv", "hv", "dio"), True, "core",
         "XNGATE vdd iovdd vss c2p ngate sg13g2_LevelUpInv\n"
         "XNCLAMP iovss iovdd iovdd ngate sg13g2_Clamp_N2N2D"),
    Step("gate_diode_driven", "gate level shifter loaded by the clamp's gate diode alone",
         ("lv", "hv", "dio"), True, "core",
         "XNGATE vdd iovdd vss c2p ngate sg13g2_LevelUpInv\n"
         f"XDGATE iovss ngate dantenna {_GATE_DIODE}"),
    Step("gate_diode_ramp", "the gate diode (dantenna) on an ideal ramp", ("dio",), False,
         "gate", f"XDGATE 0 ngate dantenna {_GATE_DIODE}"),
    Step("darea_ramp", "the gate diode's darea junction alone on the same ramp", ("dio",),
         False, "gate", f"D1 0 ngate darea area={GATE_AREA:.6g}"),
]

CONTROLS = [
    Step("dperim_ramp", "the gate diode's dperim junction alone on the same ramp", ("dio",),
         False, "gate", f"D2 0 ngate dperim area={GATE_PERIMETER:.6g}"),
    Step("dcorner_ramp", "the gate diode's dcorner junction alone on the same ramp", ("dio",),
         False, "gate", f"D3 0 ngate dcorner area={GATE_CORNERS}"),
]

CASE_STEP      = "darea_ramp"
CASE_DIRECTION = "gate_rising"
CASE_ORIGIN    = "* Written by python -m hence_aged.pads.study --write-case\n"


def step_text(step: Step, direction: str, corner: kit.IOCorner, origin: str = "") -> str:
    circuit = [drive_line(step, direction, corner), step.circuit]
    if step.drive == "core":
        circuit.insert(0, supply_lines(corner))
    includes = f".include {kit.io_spice_path()}\n" if step.netlist else ""
    return spice.render("pad_study_step.sp",
                        title=f"{step.name} {direction.replace('_', ' ')}", origin=origin,
                        models=model_lines(corner, step.models), includes=includes,
                        temp=spice.number(corner.temp), circuit="\n".join(circuit),
                        tmax=spice.number(TMAX_S), tstop=spice.number(STEP_STOP_S))


def step_runs(steps, corner: kit.IOCorner) -> list:
    return [Run(f"step_{step.name}_{direction}", step_text(step, direction, corner), STEP_STOP_S,
                STEP_LIMIT)
            for step in steps for direction in DIRECTIONS]


def case_text(corner: kit.IOCorner) -> str:
    """The smallest failing deck, as committed among the test cases, under its own banner."""
    step = next(step for step in STEPS if step.name == CASE_STEP)
    text = step_text(step, CASE_DIRECTION, corner, CASE_ORIGIN)
    banner = "* pad_study_step.sp\n* One step in reducing the stalled IO pad deck\n"
    if banner not in text:
        raise StudyError("the step template's banner has changed; the stall case cannot be named")
    return text.replace(banner, f"* {CASE_DECK.name}\n* Smallest deck that stalls on darea\n")


def fails_same_way(rising: Outcome, falling: Outcome) -> bool:
    """The full pad's failure: the rising gate crawls into the count bound and the
    falling gate stops on a too small timestep at the internal node of darea,
    which is dantenna's D1."""
    return (rising.status == BOUND and falling.status == TIMESTEP
            and falling.node is not None and falling.node.lower().endswith("d1#internal"))


def smallest_failing(steps, outcomes: dict) -> str:
    failing = [step.name for step in steps
               if fails_same_way(outcomes[f"step_{step.name}_gate_rising"],
                                 outcomes[f"step_{step.name}_gate_falling"])]
    if not failing:
        raise StudyError("no reduction step fails the way the full pad does")
    return failing[-1]


# -- Remedies -----------------------------------------------------------------

@dataclass(frozen=True)
class Remedy:
    name:        str
    what:        str
    options:     str = ""
    temp:        float | None = None
    tmax:        float | None = None
    tstep:       float | None = None
    uic:         bool = False
    initial:     bool = False
    op_first:    bool = False
    supply_ramp: float | None = None


KIT_DEFAULTS = Remedy("kit_defaults", "ngspice 45 defaults, as in every other deck")

REMEDIES = [
    KIT_DEFAULTS,
    Remedy("gear",         "Gear integration, maximum order 2", "method=gear"),
    Remedy("gear_order_1", "Gear integration held to order 1", "method=gear maxord=1"),
    Remedy("trap_order_1", "trapezoidal integration held to order 1", "method=trap maxord=1"),
    Remedy("trap_xmu",     "trapezoidal integration with xmu 0.1 (default 0.5)",
           "method=trap xmu=0.1"),
    Remedy("reltol_loose", "reltol 1e-2 (default 1e-3)",        "reltol=1e-2"),
    Remedy("reltol_tight", "reltol 1e-4",                       "reltol=1e-4"),
    Remedy("abstol",       "abstol 1e-9 A (default 1e-12 A)",   "abstol=1e-9"),
    Remedy("vntol",        "vntol 1e-3 V (default 1e-6 V)",     "vntol=1e-3"),
    Remedy("chgtol",       "chgtol 1e-11 C (default 1e-14 C)",  "chgtol=1e-11"),
    Remedy("trtol",        "trtol 100 (default 7)",             "trtol=100"),
    Remedy("gmin",         "gmin 1e-9 S (default 1e-12 S)",     "gmin=1e-9"),
    Remedy("rshunt",       "rshunt 1e9 ohm from every node to ground", "rshunt=1e9"),
    Remedy("cshunt",       "cshunt 1 fF from every node to ground", "cshunt=1e-15"),
    Remedy("klu",          "KLU in place of the default Sparse 1.3 solver", "klu"),
    Remedy("itl4",         "itl4 100 iterations a time point (default 10)", "itl4=100"),
    Remedy("gminsteps",    "gminsteps 100 for the operating point", "gminsteps=100"),
    Remedy("srcsteps",     "source stepping for the operating point (noopiter, srcsteps 100)",
           "noopiter srcsteps=100"),
    Remedy("noopiter",     "noopiter, straight to gmin stepping", "noopiter"),
    Remedy("nodedamping",  "nodedamping of the Newton iteration", "nodedamping"),
    Remedy("minbreak",     "minbreak 1 ps between breakpoints", "minbreak=1e-12"),
    Remedy("ramptime",     "ramptime 0.5 ns, every source ramped up from zero", "ramptime=0.5n"),
    Remedy("tmax",         "maximum step 2 ps (10 ps in the other decks)", tmax=2e-12),
    Remedy("tstep",        "print step 0.1 ps, maximum step kept at 10 ps", tstep=0.1e-12),
    Remedy("supply_ramp",  "supplies and the input's first level ramped from zero over 0.5 ns",
           supply_ramp=0.5e-9),
    Remedy("uic_ic",       "tran uic, with .ic on the output at its starting level",
           uic=True, initial=True),
    Remedy("uic_ramp",     "tran uic from every node at zero, supplies ramped over 0.5 ns",
           uic=True, supply_ramp=0.5e-9),
    Remedy("op_first",     "op before the tran", op_first=True),
    Remedy("temp_27",      "temperature 27 C, the diode cards' tnom", temp=27),
    Remedy("tnom_25",      "option tnom 25 C (the diode cards give tnom 27 themselves)",
           "tnom=25"),
]


# -- Pad edge runs ------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    cell:  str
    label: str
    edge:  str
    slew:  float
    load:  float
    kit:   float
    tstop: float


def points_of(tables: dict, cell: str) -> list:
    """First, middle and last index point of both edges. Each window holds twice
    the kit's delay and transition after the ramp, and a settling time."""
    points = []
    for edge in EDGES:
        delay_name, transition_name = ARCS[edge]
        delays, transitions = tables[(cell, delay_name)], tables[(cell, transition_name)]
        for label, slew, load in grid_points(delays):
            window = 2 * (delays.at(slew, load) + transitions.at(slew, load)) * 1e-9
            tstop = HOLD_S + slew * 1e-9 / SLEW_SHARE + window + SETTLE_S
            points.append(Point(cell, label, edge, slew, load, delays.at(slew, load),
                                float(spice.number(tstop))))
    return points


def edge_text(pad: Pad, corner: kit.IOCorner, netlist: Path, ports: str, point: Point,
              remedy: Remedy = KIT_DEFAULTS, diode_include: str | None = None,
              title: str = "") -> str:
    pin_swing, output_swing = swing(corner, pad.pin), swing(corner, pad.output)
    rising = point.edge == "rise"
    pin_from, pin_to = (0.0, pin_swing) if rising else (pin_swing, 0.0)
    ramp = point.slew * 1e-9 / SLEW_SHARE
    tmax = remedy.tmax or TMAX_S

    if remedy.supply_ramp is None:
        stimulus = _ramp("VIN", pad.pin, pin_from, pin_to, ramp)
    else:
        first = spice.number(remedy.supply_ramp)
        stimulus = (f"VIN {pad.pin} 0 PWL(0 0 {first} {spice.number(pin_from)} "
                    f"{spice.number(HOLD_S)} {spice.number(pin_from)} "
                    f"{spice.number(HOLD_S + ramp)} {spice.number(pin_to)})")
    initial = ""
    if remedy.initial:
        initial = f".ic v({pad.output})={spice.number(0.0 if rising else output_swing)}"

    return spice.render(
        "pad_study.sp",
        title=title, models=model_lines(corner, _ALL, diode_include), netlist=netlist,
        temp=spice.number(remedy.temp if remedy.temp is not None else corner.temp),
        options=f".option {remedy.options}" if remedy.options else "",
        supplies=supply_lines(corner, remedy.supply_ramp), stimulus=stimulus,
        output=pad.output, load=f"{point.load:.6g}p", ports=ports, cell=pad.cell,
        initial=initial, prelude="op" if remedy.op_first else "",
        tstep=spice.number(remedy.tstep or tmax), tstop=spice.number(point.tstop),
        tmax=spice.number(tmax), uic=" uic" if remedy.uic else "", pin=pad.pin,
        pin_middle=spice.number(MIDDLE_SHARE * pin_swing),
        output_middle=spice.number(MIDDLE_SHARE * output_swing), edge=point.edge)


def edge_run(name: str, corner: kit.IOCorner, netlist: Path, point: Point,
             remedy: Remedy = KIT_DEFAULTS, files: dict | None = None,
             diode_include: str | None = None) -> Run:
    pad = PADS[point.cell]
    limit = limit_for(point.tstop, remedy.tmax or TMAX_S)
    text = edge_text(pad, corner, netlist, " ".join(flat.flatten(pad.cell).ports), point, remedy,
                     diode_include, title=name.replace("_", " "))
    output_swing = swing(corner, pad.output)
    level = output_swing if point.edge == "rise" else 0.0
    return Run(name, text, point.tstop, limit, Settling(level, output_swing), dict(files or {}))


def write_netlists(folder: Path) -> dict:
    """Flat netlists of both pads, sub! tied as every IO run of the project ties it."""
    return {cell: flat.write_netlist(Path(folder) / f"{cell}_flat.sp", flat.flatten(cell),
                                     f"{cell} fresh, flat, sub! tied to {flat.SUBSTRATE_TIE}")
            for cell in PADS}


# -- darea variants -----------------------------------------------------------

VARIANTS = ("nbv", "tt", "rs")

_DAREA_CARD = re.compile(r"^\s*\.model\s+darea\s", re.IGNORECASE)


def variant_models(text: str, parameter: str) -> str:
    """The kit's diode models with one parameter taken out of the darea card."""
    lines = text.splitlines(keepends=True)
    cards = [index for index, line in enumerate(lines) if _DAREA_CARD.match(line)]
    if len(cards) != 1:
        raise StudyError(f"the diode models hold {len(cards)} darea cards, not one")
    pattern = re.compile(rf"(?<![\w.]){re.escape(parameter)}\s*=\s*[^\s()]+", re.IGNORECASE)
    line = lines[cards[0]]
    found = pattern.findall(line)
    if len(found) != 1:
        raise StudyError(f"the darea card gives {parameter} {len(found)} times, not once")
    lines[cards[0]] = pattern.sub("", line, count=1)
    return "".join(lines)


def variant_file(parameter: str) -> str:
    return f"diodes_without_{parameter}.lib"


def diode_models() -> Path:
    path = kit.kit_root() / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    if not path.is_file():
        raise StudyError(f"kit diode models {path} are missing")
    return path


# -- Spread and plausibility --------------------------------------------------

def variant_delays(outcomes: dict, variants=VARIANTS) -> dict:
    """Delay of every variant; a missing or failed variant is refused, never filled."""
    delays = {}
    for variant in variants:
        outcome = outcomes.get(variant)
        if outcome is None:
            raise StudyError(f"variant without {variant} has no result")
        if outcome.status != CONVERGED:
            raise StudyError(f"variant without {variant} did not converge ({outcome.status}"
                             f"{': ' + outcome.message if outcome.message else ''})")
        delays[variant] = outcome.delay
    _check_delays(delays.values())
    return delays


def _check_delays(values) -> None:
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StudyError(f"delay {value!r} is not a number")


def spread(delays: dict) -> float:
    """Largest less smallest delay, over the size of their mean.

    A slow pad ramp can put the output's middle crossing before the input's,
    so a delay may be negative, and the mean is taken by its size.
    """
    if len(delays) < 2:
        raise StudyError(f"a spread needs two delays or more, not {len(delays)}")
    values = list(delays.values())
    _check_delays(values)
    mean = sum(values) / len(values)
    if mean == 0:
        raise StudyError("the delays' mean is zero, so their spread has no scale")
    return (max(values) - min(values)) / abs(mean)


def plausible(delay: float, delays: dict) -> bool:
    """A converging remedy's delay within the variants' range, widened by the
    refinement's delay bound (4% of the range's middle or 1.6 ps)."""
    _check_delays([delay])
    if not delays:
        raise StudyError("no variant delays to judge a remedy by")
    values = list(delays.values())
    _check_delays(values)
    low, high = min(values), max(values)
    margin = max(PLAUSIBLE_SHARE * abs(low + high) / 2, PLAUSIBLE_S)
    return low - margin <= delay <= high + margin


# -- Study --------------------------------------------------------------------

def _ngspice_version() -> str:
    try:
        completed = subprocess.run([spice.NGSPICE, "-v"], capture_output=True, text=True,
                                   stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StudyError(f"{spice.NGSPICE} is not on PATH") from None
    match = re.search(r"ngspice-\S+", completed.stdout)
    if match is None:
        raise StudyError("ngspice -v printed no version")
    return match.group(0)


def study_runs(corner: kit.IOCorner, netlists: dict, tables: dict) -> tuple:
    runs = step_runs(STEPS, corner) + step_runs(CONTROLS, corner)
    runs.append(Run("case_bounded", case_text(corner), STEP_STOP_S, STEP_LIMIT))
    runs.append(Run("case_long", case_text(corner), STEP_STOP_S, LONG_LIMIT))

    models = diode_models().read_text()
    points = {cell: points_of(tables, cell) for cell in PADS}
    for cell in PADS:
        for point in points[cell]:
            for variant in VARIANTS:
                runs.append(edge_run(f"variant_{variant}_{cell}_{point.edge}_{point.label}",
                                     corner, netlists[cell], point,
                                     files={variant_file(variant): variant_models(models, variant)},
                                     diode_include=variant_file(variant)))
            runs.append(edge_run(f"kit_{cell}_{point.edge}_{point.label}", corner,
                                 netlists[cell], point))
        for remedy in REMEDIES:
            for point in points[cell]:
                if remedy != KIT_DEFAULTS and point.label == "first":
                    runs.append(edge_run(remedy_run(remedy, cell, point.edge), corner,
                                         netlists[cell], point, remedy))
    return runs, points


def remedy_run(remedy: Remedy, cell: str, edge: str) -> str:
    """Remedies run at the first index point, where the kit's models run as well."""
    if remedy == KIT_DEFAULTS:
        return f"kit_{cell}_{edge}_first"
    return f"remedy_{remedy.name}_{cell}_{edge}"


def _judged(outcome: Outcome, reference: dict) -> dict:
    """A run's record, with a converged delay judged against the variants."""
    entry = asdict(outcome)
    if outcome.status == CONVERGED:
        entry["plausible"] = None
        if reference["delays_ns"] is not None:
            delays = {name: value * 1e-9 for name, value in reference["delays_ns"].items()}
            entry["plausible"] = plausible(outcome.delay, delays)
    return entry


def evaluate(outcomes: dict, points: dict) -> tuple:
    problems = []

    # Reduction
    reduction = []
    for step in STEPS + CONTROLS:
        rising = outcomes[f"step_{step.name}_gate_rising"]
        falling = outcomes[f"step_{step.name}_gate_falling"]
        reduction.append({"step": step.name, "what": step.what, "control": step in CONTROLS,
                          "gate_rising": asdict(rising), "gate_falling": asdict(falling),
                          "fails_same_way": fails_same_way(rising, falling)})
    try:
        smallest = smallest_failing(STEPS, outcomes)
    except StudyError as error:
        smallest = None
        problems.append(str(error))
    if smallest is not None and smallest != CASE_STEP:
        problems.append(f"the smallest failing step is {smallest}, the committed case is "
                        f"{CASE_STEP}")
    for step in CONTROLS:
        if any(outcomes[f"step_{step.name}_{direction}"].status != CONVERGED
               for direction in DIRECTIONS):
            problems.append(f"control {step.name} did not converge")
    if outcomes["case_bounded"].status != BOUND:
        problems.append(f"the committed case ended {outcomes['case_bounded'].status}, not at "
                        f"the count bound")

    # darea variants
    variants = []
    for cell, cell_points in points.items():
        for point in cell_points:
            found = {variant: outcomes[f"variant_{variant}_{cell}_{point.edge}_{point.label}"]
                     for variant in VARIANTS}
            entry = {"cell": cell, "label": point.label, "edge": point.edge,
                     "table": ARCS[point.edge][0], "slew_ns": point.slew, "load_pf": point.load,
                     "kit_ns": point.kit, "delays_ns": None, "spread": None, "error": None,
                     "runs": {variant: asdict(outcome) for variant, outcome in found.items()}}
            try:
                delays = variant_delays(found)
                entry["delays_ns"] = {variant: delay * 1e9 for variant, delay in delays.items()}
                entry["spread"] = spread(delays)
            except StudyError as error:
                entry["error"] = str(error)
                problems.append(f"{cell} {point.edge} {point.label}: {error}")
            variants.append(entry)

    def reference(cell, edge, label):
        return next(item for item in variants
                    if (item["cell"], item["edge"], item["label"]) == (cell, edge, label))

    # Kit models at every point
    reproduction = []
    for cell, cell_points in points.items():
        for point in cell_points:
            outcome = outcomes[f"kit_{cell}_{point.edge}_{point.label}"]
            reproduction.append({"cell": cell, "label": point.label, "edge": point.edge,
                                 "slew_ns": point.slew, "load_pf": point.load,
                                 "run": _judged(outcome, reference(cell, point.edge,
                                                                   point.label))})

    # Remedies at the first point
    remedies, converging = [], []
    for remedy in REMEDIES:
        entry = {"name": remedy.name, "what": remedy.what, "pads": {}}
        for cell in PADS:
            found = {edge: outcomes[remedy_run(remedy, cell, edge)] for edge in EDGES}
            pad_entry = {edge: _judged(outcome, reference(cell, edge, "first"))
                         for edge, outcome in found.items()}
            pad_entry["converged"] = all(outcome.status == CONVERGED for outcome in found.values())
            if pad_entry["converged"]:
                converging.append(f"{remedy.name} on {cell}")
            entry["pads"][cell] = pad_entry
        remedies.append(entry)

    return {"reduction": reduction, "smallest": smallest, "variants": variants,
            "reproduction": reproduction, "remedies": remedies, "converging": converging}, problems


def run_study(out: Path, jobs: int) -> int:
    # Decks name the flat netlists by path from their own run folders
    out = Path(out).resolve()
    try:
        commit, changed = report.git_state(ROOT, report.output_folder(out, ROOT))
    except report.ReportError as error:
        raise StudyError(str(error)) from None
    version = _ngspice_version()
    corner = study_corner()
    tables = read_kit_tables()
    netlists = write_netlists(out / "netlists")
    runs, points = study_runs(corner, netlists, tables)
    case_matches = CASE_DECK.is_file() and CASE_DECK.read_text() == case_text(corner)

    start = time.monotonic()
    outcomes = execute_all(runs, out / "runs", jobs)
    wall = time.monotonic() - start

    results, problems = evaluate(outcomes, points)
    if not case_matches:
        problems.append(f"{CASE_DECK.relative_to(ROOT)} differs from case_text(); write it "
                        f"again with --write-case")
    record = {
        "made_by":      f"make io-study at {commit[:7]}"
                        + (", with uncommitted changes" if changed else ""),
        "commit":       commit,
        "changed":      changed,
        "ngspice":      version,
        "corner":       CORNER,
        "jobs":         jobs,
        "runs":         len(runs),
        "wall_seconds": round(wall, 1),
        "run_seconds":  round(sum(outcome.seconds for outcome in outcomes.values()), 1),
        "step_limit":   STEP_LIMIT,
        "case":         {"deck": str(CASE_DECK.relative_to(ROOT)), "matches": case_matches,
                         "bounded": asdict(outcomes["case_bounded"]),
                         "long": asdict(outcomes["case_long"])},
        **results,
        "problems":     problems,
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / "study.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    print(f"record in {path}, {len(runs)} runs in {wall:.0f} s on {jobs} jobs")
    if results["converging"]:
        print("converging on both edges: " + ", ".join(results["converging"]))
    else:
        print("no remedy converged on both edges of a pad with the kit's models")
    for problem in problems:
        print(f"problem: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hence_aged.pads.study",
                                     description="IO pad transient study")
    parser.add_argument("--jobs", type=int, required=True, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "io_study")
    parser.add_argument("--write-case", action="store_true",
                        help=f"write {CASE_DECK.relative_to(ROOT)} and stop")
    args = parser.parse_args(argv)
    try:
        if args.write_case:
            CASE_DECK.parent.mkdir(parents=True, exist_ok=True)
            CASE_DECK.write_text(case_text(study_corner()))
            print(f"wrote {CASE_DECK}")
            return 0
        return run_study(args.out, args.jobs)
    except (StudyError, kit.KitError, flat.FlatError) as error:
        print(f"io study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
