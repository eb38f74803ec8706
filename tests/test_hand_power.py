# -----------------------------------------------------------------------------
# test_hand_power.py
# Written power and pin capacitance against hand testbenches
# -----------------------------------------------------------------------------

import re
import statistics
from functools import cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hence_aged import kit, netlist, spice
from hence_aged.characterize import held_blend

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "libraries" / "sample" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
EIGHT   = ROOT / "libraries" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
DECKS   = Path(__file__).resolve().parent / "cases" / "hand"
CORNER  = kit.corner(kit.DEFAULT_CORNER)

T_HOLD_NS   = 0.05
T_STOP_NS   = 20.0
T_TAIL_NS   = 1.0
STEP_PS     = 5.0
SWING_SHARE = 0.6
RAIL_GAP_V  = 1e-5

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

EDGE_NAMES = ["supply_charge", "ground_charge", "quiet_current", "tail_current",
              "start_level", "end_level"]
STOP_NAMES = ["supply_charge", "ground_charge", "start_level", "end_level"]

# The arc runs end with the output 1% short of its rail and every current under 1 uA
SETTLE_SHARE   = 0.01
SETTLE_CURRENT = 1e-6

# inv_1 at 0.3294 ns and 0.3 pF writes 4.73 fJ rising and -0.77 fJ falling.
# Half the falling figure is 0.39 fJ, so 0.2 fJ still catches a doubled value.
ENERGY_CELL         = "sg13g2_inv_1"
ENERGY_SLEW_NS      = 0.3294
ENERGY_TOLERANCE_PJ = 2e-4
TAIL_SHARE          = 0.01

# buf_8 at 18.6 ps and 1 fF: its first stage still charges after a strong output
# has settled, so a window cut at the output's settling loses about 2.6 fJ
STAGED_CELL         = "sg13g2_buf_8"
STAGED_POINT        = (0.0186, 0.001)
STAGED_TOLERANCE_PJ = 5e-4

# nand4_1 pin D falling with A, B and C high: the stack nodes below XN0 go on
# charging in subthreshold for ns after the output has risen
STACK_CELL         = "sg13g2_nand4_1"
STACK_PIN          = "D"
STACK_SIDES        = {"A": 1, "B": 1, "C": 1}
STACK_POINT        = (0.0186, 0.001)
STACK_TOLERANCE_PJ = 5e-4

# mux2_1 pin S with A0 and A1 high moves no output, so its energy is the pin's own
SELECT_CELL         = "sg13g2_mux2_1"
SELECT_WHEN         = "(A0 * A1)"
SELECT_SLEW_NS      = 0.3294
SELECT_TOLERANCE_PJ = 2e-4

LEAKAGE_CELL  = "sg13g2_inv_1"
LEAKAGE_SHARE = 0.01

# nor3_1 pin A writes 3.28 fF rising and 3.39 fF falling, 3.4% apart
CAPACITANCE_CELL    = "sg13g2_nor3_1"
CAPACITANCE_PIN     = "A"
CAPACITANCE_SLEW_NS = 0.25
CAPACITANCE_SHARE   = 0.015


# -- Library ------------------------------------------------------------------

@cache
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing")
    return parse_liberty(LIBRARY.read_text())


def vdd() -> float:
    return float(library()["nom_voltage"])


def cell_group(name: str):
    for cell in library().get_groups("cell"):
        if cell.args[0] == name:
            return cell
    pytest.fail(f"{LIBRARY.name} has no cell {name}")


def pin_group(cell: str, pin: str):
    for group in cell_group(cell).get_groups("pin"):
        if group.args[0] == pin:
            return group
    pytest.fail(f"{LIBRARY.name} has no pin {pin} on {cell}")


def arc_tables(cell: str, related: str) -> list:
    """Every timing and power table of the arcs from one input pin."""
    tables = []
    for pin in cell_group(cell).get_groups("pin"):
        for arc in pin.get_groups("timing") + pin.get_groups("internal_power"):
            if "related_pin" in arc and kit.unquote(arc["related_pin"]) == related:
                tables.extend((pin.args[0], table.group_name, table) for table in arc.groups)
    if not tables:
        pytest.fail(f"{cell} has no arc from pin {related}")
    return tables


def power_table(cell: str, output: str, related: str, name: str):
    for pin, table_name, table in arc_tables(cell, related):
        if pin == output and table_name == name:
            return table
    pytest.fail(f"{cell} pin {output} has no {name} from {related}")


def axis(table, index: str) -> list:
    return [float(value) for value in table.get_array(index)[0]]


def grid_value(table, slew_ns: float, load_pf: float) -> float:
    slews, loads = axis(table, "index_1"), axis(table, "index_2")
    row = next((k for k, value in enumerate(slews) if abs(value - slew_ns) < 1e-9), None)
    column = next((k for k, value in enumerate(loads) if abs(value - load_pf) < 1e-9), None)
    if row is None or column is None:
        pytest.fail(f"{table.group_name} has no grid point at {slew_ns} ns and {load_pf} pF")
    return float(table.get_array("values")[row][column])


def leakage_by_when(cell: str) -> dict:
    return {kit.unquote(group["when"]): float(group["value"])
            for group in cell_group(cell).get_groups("leakage_power")}


def unit_watts(text: str) -> float:
    match = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?)W\s*", kit.unquote(text))
    if match is None:
        pytest.fail(f"leakage_power_unit {text!r} is not a power unit")
    return float(match.group(1)) * PREFIXES[match.group(2)]


# -- Testbenches --------------------------------------------------------------

def render(name: str, **values) -> str:
    return (DECKS / name).read_text().format_map(values)


def cell_ports(cell: str, tied: dict) -> str:
    return " ".join(tied.get(port, port) for port in netlist.kit_subcircuit(cell).ports)


def edge_values(cell: str, pin: str, output: str, in_edge: str, slew_ns: float,
                load_pf: float, tied: dict) -> dict:
    """Deck values of one input ramp, shared by the fixed and the settling window."""
    high = vdd()
    start, end = (0.0, high) if in_edge == "rise" else (high, 0.0)
    return {"title":   f"{cell} {pin} {in_edge}",
            "section": CORNER.section,
            "netlist": kit.spice_path(),
            "temp":    spice.number(CORNER.temp),
            "vdd":     spice.number(high),
            "pin":     pin,
            "v_from":  spice.number(start),
            "v_to":    spice.number(end),
            "t_start": spice.number(T_HOLD_NS * 1e-9),
            "t_end":   spice.number((T_HOLD_NS + slew_ns / SWING_SHARE) * 1e-9),
            "output":  output,
            "load":    spice.number(load_pf * 1e-12),
            "ports":   cell_ports(cell, tied),
            "cell":    cell,
            "step":    spice.number(STEP_PS * 1e-12),
            "t_stop":  spice.number(T_STOP_NS * 1e-9)}


def edge_run(folder: Path, cell: str, pin: str, output: str, in_edge: str, slew_ns: float,
             load_pf: float, tied: dict | None = None, sides: dict | None = None) -> dict:
    """Charges, currents and output levels of one input ramp over the fixed window.

    Side inputs in sides are held by sources of their own, so that the
    charge into their gates stays out of the supply.
    """
    values = edge_values(cell, pin, output, in_edge, slew_ns, load_pf, tied or {})
    side_sources = "\n".join(f"VSIDE_{name} {name} 0 DC {spice.number(vdd() * level)}"
                             for name, level in (sides or {}).items())
    deck = render("edge.sp", **values, side_sources=side_sources,
                  t_quiet=spice.number(0.5 * T_HOLD_NS * 1e-9),
                  t_tail=spice.number((T_STOP_NS - T_TAIL_NS) * 1e-9))
    return spice.run_deck(folder, f"edge_{cell}_{pin}_{in_edge}", deck, EDGE_NAMES)


def settling_run(folder: Path, cell: str, pin: str, output: str, in_edge: str, slew_ns: float,
                 load_pf: float, tied: dict, output_low: bool | None = None) -> dict:
    """Charges and output levels of one input ramp, up to the settling of output and currents.

    The output is taken to fall when the input rises, unless output_low names
    the rail that a held output stays at.
    """
    values = edge_values(cell, pin, output, in_edge, slew_ns, load_pf, tied)
    falling = in_edge == "rise" if output_low is None else output_low
    high = vdd()
    deck = render("edge_stop.sp", **values,
                  relation="<" if falling else ">",
                  level=spice.number(high * SETTLE_SHARE if falling else high * (1 - SETTLE_SHARE)),
                  current=spice.number(SETTLE_CURRENT))
    return spice.run_deck(folder, f"settle_{cell}_{pin}_{in_edge}", deck, STOP_NAMES)


def supply_current(folder: Path, cell: str, levels: dict) -> float:
    """Static current through the VDD source with the inputs held by DC sources."""
    inputs = "\n".join(f"VIN_{pin} {pin} 0 DC {spice.number(vdd() * level)}"
                       for pin, level in levels.items())
    deck = render("leakage.sp",
                  title=f"{cell} {''.join(f'{pin}{level}' for pin, level in levels.items())}",
                  section=CORNER.section,
                  netlist=kit.spice_path(),
                  temp=spice.number(CORNER.temp),
                  vdd=spice.number(vdd()),
                  inputs=inputs,
                  ports=cell_ports(cell, {}),
                  cell=cell)
    name = f"leakage_{cell}_{'_'.join(f'{pin}{level}' for pin, level in levels.items())}"
    return spice.run_deck(folder, name, deck, ["supply_current"])["supply_current"]


# -- Internal energy ----------------------------------------------------------

@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_output_edge_energy_at_largest_load(tmp_path, out_edge):
    rise_table = power_table(ENERGY_CELL, "Y", "A", "rise_power")
    fall_table = power_table(ENERGY_CELL, "Y", "A", "fall_power")
    load_pf = max(axis(rise_table, "index_2"))
    assert load_pf == pytest.approx(0.3)
    written = {"rise": grid_value(rise_table, ENERGY_SLEW_NS, load_pf),
               "fall": grid_value(fall_table, ENERGY_SLEW_NS, load_pf)}

    # tolerance against a swapped edge and a doubled figure
    assert ENERGY_TOLERANCE_PJ < abs(written["rise"] - written["fall"])
    assert ENERGY_TOLERANCE_PJ < 0.5 * abs(written[out_edge])

    in_edge = "fall" if out_edge == "rise" else "rise"
    run = edge_run(tmp_path, ENERGY_CELL, "A", "Y", in_edge, ENERGY_SLEW_NS, load_pf)

    # window long enough for the output and the supply to settle
    final_level = vdd() if out_edge == "rise" else 0.0
    assert abs(run["end_level"] - final_level) < RAIL_GAP_V
    final_leakage = supply_current(tmp_path, ENERGY_CELL, {"A": 1 if in_edge == "rise" else 0})
    assert run["tail_current"] == pytest.approx(final_leakage, rel=TAIL_SHARE)

    drawn = -run["supply_charge"] * vdd()
    leaked = -run["quiet_current"] * vdd() * T_STOP_NS * 1e-9
    hand_pj = (drawn - leaked) * 1e12
    load_pj = load_pf * vdd() ** 2 if out_edge == "rise" else 0.0
    expected_pj = load_pj + written[out_edge]
    assert abs(hand_pj - expected_pj) <= ENERGY_TOLERANCE_PJ, (
        f"{out_edge}: supply energy {hand_pj:.6g} pJ, library {expected_pj:.6g} pJ")


def test_two_stage_fall_energy_after_the_first_stage_settles(tmp_path):
    rise_table = power_table(STAGED_CELL, "X", "A", "rise_power")
    fall_table = power_table(STAGED_CELL, "X", "A", "fall_power")
    written = {"rise": grid_value(rise_table, *STAGED_POINT),
               "fall": grid_value(fall_table, *STAGED_POINT)}

    # tolerance against a swapped edge and a doubled figure
    assert STAGED_TOLERANCE_PJ < abs(written["rise"] - written["fall"])
    assert STAGED_TOLERANCE_PJ < 0.5 * abs(written["fall"])

    run = edge_run(tmp_path, STAGED_CELL, "A", "X", "fall", *STAGED_POINT)
    assert abs(run["end_level"]) < RAIL_GAP_V
    drawn = -run["supply_charge"] * vdd()
    leaked = -run["quiet_current"] * vdd() * T_STOP_NS * 1e-9
    hand_pj = (drawn - leaked) * 1e12
    assert abs(hand_pj - written["fall"]) <= STAGED_TOLERANCE_PJ, (
        f"supply energy {hand_pj:.6g} pJ, library fall_power {written['fall']:.6g} pJ")


def eight_cell_library():
    if not EIGHT.is_file():
        pytest.fail(f"library {EIGHT} is missing")
    return parse_liberty(EIGHT.read_text())


def test_stack_rise_energy_over_the_window(tmp_path):
    cell = eight_cell_library().get_group("cell", STACK_CELL)
    groups = [group for group in cell.get_group("pin", "Y").get_groups("internal_power")
              if kit.unquote(group["related_pin"]) == STACK_PIN and group.get("when") is None]
    if len(groups) != 1:
        pytest.fail(f"{STACK_CELL} has {len(groups)} default internal_power groups from "
                    f"{STACK_PIN}")
    written = {table.group_name: grid_value(table, *STACK_POINT) for table in groups[0].groups}

    # tolerance against a swapped edge and a doubled figure
    assert STACK_TOLERANCE_PJ < abs(written["rise_power"] - written["fall_power"])
    assert STACK_TOLERANCE_PJ < 0.5 * abs(written["rise_power"])

    run = edge_run(tmp_path, STACK_CELL, STACK_PIN, "Y", "fall", *STACK_POINT,
                   sides=STACK_SIDES)
    assert run["end_level"] > (1 - SETTLE_SHARE) * vdd()
    drawn = -run["supply_charge"] * vdd()
    leaked = -run["quiet_current"] * vdd() * T_STOP_NS * 1e-9
    load = STACK_POINT[1] * 1e-12 * run["end_level"] * vdd()
    hand_pj = (drawn - leaked - load) * 1e12
    assert abs(hand_pj - written["rise_power"]) <= STACK_TOLERANCE_PJ, (
        f"supply energy less load {hand_pj:.6g} pJ, library rise_power "
        f"{written['rise_power']:.6g} pJ")


def select_tables() -> dict:
    """Slew-only rise_power and fall_power of the S group for SELECT_WHEN."""
    cell = eight_cell_library().get_group("cell", SELECT_CELL)
    for group in cell.get_group("pin", "S").get_groups("internal_power"):
        if group.get("when") is not None and kit.unquote(group.get("when")) == SELECT_WHEN:
            return {table.group_name: dict(zip(kit.parse_index(table.get("index_1")),
                                               table.get_array("values").tolist()[0]))
                    for table in group.groups}
    pytest.fail(f"{SELECT_CELL} pin S has no internal_power group when {SELECT_WHEN}")


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_select_pin_energy_with_the_output_still(tmp_path, in_edge):
    tables = select_tables()
    written = {edge: tables[f"{edge}_power"][SELECT_SLEW_NS] for edge in ("rise", "fall")}

    # tolerance against a swapped edge and a doubled figure
    assert SELECT_TOLERANCE_PJ < abs(written["rise"] - written["fall"])
    assert SELECT_TOLERANCE_PJ < 0.5 * abs(written[in_edge])

    # The data inputs sit on the cell's VDD net, so the supply also feeds their gates
    tied = {"A0": "VDD", "A1": "VDD"}
    run = edge_run(tmp_path, SELECT_CELL, "S", "X", in_edge, SELECT_SLEW_NS, 0.0, tied)
    assert abs(run["end_level"] - vdd()) < RAIL_GAP_V and abs(run["start_level"] - vdd()) < RAIL_GAP_V
    drawn = -run["supply_charge"] * vdd()
    leaked = -run["quiet_current"] * vdd() * T_STOP_NS * 1e-9
    hand_pj = (drawn - leaked) * 1e12
    assert abs(hand_pj - written[in_edge]) <= SELECT_TOLERANCE_PJ, (
        f"S {in_edge}: supply energy {hand_pj:.6g} pJ, library {written[in_edge]:.6g} pJ")


# -- Leakage ------------------------------------------------------------------

def test_leakage_with_input_low(tmp_path):
    written = leakage_by_when(LEAKAGE_CELL)
    unit = unit_watts(library()["leakage_power_unit"])

    # A held at 0 V feeds no power, so the supply alone gives the state's power
    current = supply_current(tmp_path, LEAKAGE_CELL, {"A": 0})
    hand = vdd() * -current / unit

    assert abs(written["A"] - hand) > LEAKAGE_SHARE * hand
    assert written["!A"] == pytest.approx(hand, rel=LEAKAGE_SHARE), (
        f"!A: supply {hand:.6g}, library {written['!A']:.6g} in {unit:g} W")


# -- Pin capacitance ----------------------------------------------------------

CREEP = ("listed miss hence-aged:capacitance:sg13g2_nor3_1/A/rise: charge into A keeps rising "
         "after the edge, as the stack node between XP0 and XP1 drains through the subthreshold "
         "XP1 and XP2 and couples back through XP0. The 20 ns window gives more than the written "
         "figure at the arc run's stop.")

# nor3_1 pin A switches with B and C low and is held low by either of them high
SWITCHING_TIES = {"B": "VSS", "C": "VSS"}
HOLDING_TIES   = ({"B": "VDD", "C": "VSS"}, {"B": "VSS", "C": "VDD"}, {"B": "VDD", "C": "VDD"})


def pin_capacitance(run: dict, in_edge: str, load_pf: float) -> float:
    """Charge into the pin from the supplies and the load, over the supply, in pF."""
    load_charge = load_pf * 1e-12 * (run["end_level"] - run["start_level"])
    pin_charge = run["supply_charge"] + run["ground_charge"] + load_charge
    sign = 1.0 if in_edge == "rise" else -1.0
    return sign * pin_charge / vdd() * 1e12


def written_capacitance() -> dict:
    pin = pin_group(CAPACITANCE_CELL, CAPACITANCE_PIN)
    written = {edge: float(pin[f"{edge}_capacitance"]) for edge in ("rise", "fall")}
    assert abs(written["rise"] - written["fall"]) > CAPACITANCE_SHARE * max(written.values())
    return written


def blended_capacitance(folder: Path, in_edge: str, load_pf: float, settling: bool) -> float:
    """The pin's charge with the output switching and held, blended as the build blends them.

    Side inputs are tied to the cell's own rail nets, so the supplies and the
    load hold every path back to ground.
    """
    def run(name: str, tied: dict, output_low: bool | None) -> float:
        if settling:
            result = settling_run(folder / name, CAPACITANCE_CELL, CAPACITANCE_PIN, "Y",
                                  in_edge, CAPACITANCE_SLEW_NS, load_pf, tied, output_low)
            gap = 1.001 * SETTLE_SHARE * vdd()
        else:
            result = edge_run(folder / name, CAPACITANCE_CELL, CAPACITANCE_PIN, "Y", in_edge,
                              CAPACITANCE_SLEW_NS, load_pf, tied)
            gap = RAIL_GAP_V
        final_level = 0.0 if output_low or (output_low is None and in_edge == "rise") else vdd()
        assert abs(result["end_level"] - final_level) <= gap
        return pin_capacitance(result, in_edge, load_pf)

    switching = run("switching", SWITCHING_TIES, None)
    held = [run(f"held_{index}", ties, True) for index, ties in enumerate(HOLDING_TIES)]
    assert all(value < switching for value in held)
    return held_blend(switching, statistics.fmean(held))


def capacitance_load() -> float:
    tables = arc_tables(CAPACITANCE_CELL, CAPACITANCE_PIN)
    for _, _, table in tables:
        assert all(abs(slew - CAPACITANCE_SLEW_NS) > 1e-6 for slew in axis(table, "index_1"))
    return min(min(axis(table, "index_2")) for _, _, table in tables)


@pytest.mark.parametrize("in_edge", [
    pytest.param("rise", marks=pytest.mark.xfail(strict=True, reason=CREEP)),
    "fall",
])
def test_pin_capacitance_by_charge_conservation(tmp_path, in_edge):
    written = written_capacitance()
    hand_pf = blended_capacitance(tmp_path, in_edge, capacitance_load(), settling=False)
    assert hand_pf == pytest.approx(written[in_edge], rel=CAPACITANCE_SHARE), (
        f"{in_edge}: charge over swing {hand_pf:.6g} pF, library {written[in_edge]:.6g} pF")


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_pin_capacitance_to_the_output_settling(tmp_path, in_edge):
    written = written_capacitance()

    # The window ends as the arc runs and the held runs end
    hand_pf = blended_capacitance(tmp_path, in_edge, capacitance_load(), settling=True)
    assert hand_pf == pytest.approx(written[in_edge], rel=CAPACITANCE_SHARE), (
        f"{in_edge}: charge to the settling {hand_pf:.6g} pF, library {written[in_edge]:.6g} pF")
