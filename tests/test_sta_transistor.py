# -----------------------------------------------------------------------------
# test_sta_transistor.py
# Transistor-level runs of timed paths
# -----------------------------------------------------------------------------

import itertools
import time
from pathlib import Path

import pytest

from hence_aged import characterize, kit, mapping, netlist
from hence_aged.sta import transistor
from hence_aged.characterize import SideState, Task, output_edge
from hence_aged.sta.transistor import (PathError, Reader, choose_sides, early_reference, late_reference,
                             read_netlist, receiver_bound, receiver_spread, side_candidates,
                             simulate_path, within_bound)
from hence_aged.sta.reported import INPUT_TRANSITION_NS, Stage, TimedPath

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "path"
CORNER = "typ_1p20V_25C"

THREE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1")


def fresh_netlists(folder: Path, cells) -> Path:
    for cell in cells:
        netlist.write_netlist(folder / f"{cell}.sp", netlist.fresh_copy(cell),
                              f"{cell} fresh, kit subcircuit")
    return folder


def kit_cell(cell: str):
    return kit.kit_cell(CORNER, cell)


def stage(instance, cell, input_pin, in_edge, out_edge, output_pin="Y", slew=0.05, load=0.004,
          input_net="n_in", output_net="n_out", delay=0.03, arrival=0.03) -> Stage:
    return Stage(instance, cell, input_pin, output_pin, input_net, output_net, in_edge,
                 out_edge, slew, load, delay, arrival)


def pin_capacitance(cell: str, pin: str) -> float:
    return float(kit_cell(cell).pin_group(pin).get("capacitance"))


# -- Netlist reading ----------------------------------------------------------

def test_hand_netlist_ports_and_bus():
    design = read_netlist(CASES / "three.v", "three")
    assert design.top == "three"
    assert design.ports == {"a": "input", "b[1]": "input", "b[0]": "input", "c": "input",
                            "y": "output", "z[2]": "output", "z[1]": "output",
                            "z[0]": "output"}
    assert sorted(design.instances) == ["u1", "u2", "u3", "u4", "u5"]
    assert design.instances["u2"].pins == {"A": "n1", "B": "b[1]", "Y": "n2"}


def test_fanouts_follow_assigns():
    design = read_netlist(CASES / "three.v", "three")
    assert design.fanouts("n2") == [Reader("u3", "sg13g2_inv_1", "A"),
                                    Reader("u4", "sg13g2_nand2_1", "B")]
    assert design.net("n3") == design.net("y")
    assert design.fanouts("n3") == [Reader("u5", "sg13g2_xnor2_1", "B")]
    assert design.output_ports("n3") == ["y"]
    assert design.fanouts("b[1]") == [Reader("u2", "sg13g2_nand2_1", "B")]
    assert design.net("z[1]") == "1'b0"


def test_yosys_netlist_read(tmp_path):
    library = ROOT / "libraries" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
    mapped = mapping.map_design(library, tmp_path, design=mapping.DESIGN, top=mapping.TOP)
    design = read_netlist(mapped.netlist, "compare4")
    assert len(design.instances) == 38
    assert [reader.pin for reader in design.fanouts("_24_")] == ["S", "S", "B", "B", "S"]
    assert design.output_ports("larger[3]") == ["larger[3]"]


def test_garbled_line_refused():
    with pytest.raises(PathError, match=r"garbled\.v line 8: cannot read '\+': '\.Y\(y\) \+'"):
        read_netlist(CASES / "garbled.v", "three")


MODULE = """module m(a, y);
  input a;
  wire a;
  output y;
  wire y;
{body}
endmodule
"""


@pytest.mark.parametrize("body, message", [
    ("  sg13g2_inv_1 u1 (.A(q), .Y(y));", r"line 6: net q is not declared"),
    ("  sg13g2_nokit_1 u1 (.A(a), .Y(y));", r"line 6: unknown cell 'sg13g2_nokit_1'"),
    ("  sg13g2_inv_1 u1 (a, y);", r"line 6: instance u1 connects its pins by position"),
    ("  sg13g2_inv_1 u1 (.A(a), .Z(y));", r"line 6: sg13g2_inv_1 has no pin Z"),
    ("  sg13g2_inv_1 u1 (.Y(y));", r"line 6: instance u1 leaves input A open"),
    ("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n  assign y = a;",
     r"line 7: assign joins y, driven by u1/Y, to a, driven by input port a"),
    ("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n  sg13g2_inv_1 u2 (.A(a), .Y(y));",
     r"line 7: net y is driven by both u1/Y and u2/Y"),
    ("  assign y = 1'h1;\n  assign y = 1'h0;",
     r"line 7: assign joins y, driven by constant 1'b1, to 1'b0"),
    ("  assign y = a[0];", r"line 6: a is not a bus"),
    ("  assign y = 2'h0;", r"line 6: assign joins 1 bits to 2 bits"),
    ("  reg r;", r"line 6: reg is not part of a mapped netlist"),
    ("  sg13g2_inv_1 u1 (.A(a), .Y(y))", r"line 7: expected ';', found 'endmodule'"),
])
def test_bad_statement_refused(tmp_path, body, message):
    source = tmp_path / "m.v"
    source.write_text(MODULE.format(body=body))
    with pytest.raises(PathError, match=message):
        read_netlist(source, "m")


def test_port_without_direction_refused(tmp_path):
    source = tmp_path / "m.v"
    source.write_text("module m(a, y);\n  input a;\n  wire y;\nendmodule\n")
    with pytest.raises(PathError, match=r"line 1: port y of module m has no direction"):
        read_netlist(source, "m")


def test_missing_netlist_and_top_refused(tmp_path):
    with pytest.raises(PathError, match=r"none\.v is missing"):
        read_netlist(tmp_path / "none.v", "m")
    with pytest.raises(PathError, match=r"has no module other; it defines three"):
        read_netlist(CASES / "three.v", "other")


# -- Side candidates ----------------------------------------------------------

def test_inv_has_no_side_input():
    cell = kit_cell("sg13g2_inv_1")
    assert side_candidates(cell, "A", "Y", "rise", "fall") == [{}]
    assert side_candidates(cell, "A", "Y", "rise", "rise") == []


def test_nand2_needs_b_high():
    cell = kit_cell("sg13g2_nand2_1")
    assert side_candidates(cell, "A", "Y", "fall", "rise") == [{"B": 1}]
    assert side_candidates(cell, "A", "Y", "rise", "fall") == [{"B": 1}]


@pytest.mark.parametrize("in_edge, out_edge, level", [
    ("rise", "fall", 0),
    ("rise", "rise", 1),
    ("fall", "rise", 0),
    ("fall", "fall", 1),
])
def test_xnor2_b_edges(in_edge, out_edge, level):
    cell = kit_cell("sg13g2_xnor2_1")
    assert side_candidates(cell, "B", "Y", in_edge, out_edge) == [{"A": level}]


def test_a221oi_c1_counted_against_function():
    cell = kit_cell("sg13g2_a221oi_1")
    function = kit.boolean(cell.functions["Y"])
    others = ["A1", "A2", "B1", "B2"]
    for in_edge, out_edge in itertools.product(("rise", "fall"), repeat=2):
        expected = []
        for bits in itertools.product((0, 1), repeat=4):
            levels = dict(zip(others, bits))
            low, high = function({**levels, "C1": 0}), function({**levels, "C1": 1})
            before, after = (low, high) if in_edge == "rise" else (high, low)
            if before != after and (after > before) == (out_edge == "rise"):
                expected.append(levels)
        assert side_candidates(cell, "C1", "Y", in_edge, out_edge) == expected
    assert len(side_candidates(cell, "C1", "Y", "rise", "fall")) == 9
    assert side_candidates(cell, "C1", "Y", "rise", "rise") == []


def test_when_keeps_its_own_state():
    a221oi = kit_cell("sg13g2_a221oi_1")
    when = "(!A1 * !A2 * B1 * !B2)"
    assert side_candidates(a221oi, "C1", "Y", "rise", "fall", when) == \
        [{"A1": 0, "A2": 0, "B1": 1, "B2": 0}]
    xnor = kit_cell("sg13g2_xnor2_1")
    assert side_candidates(xnor, "B", "Y", "rise", "rise", "A") == [{"A": 1}]
    assert side_candidates(xnor, "B", "Y", "rise", "fall", "A") == []


def test_when_naming_moving_pin_refused():
    with pytest.raises(PathError, match="names the moving pin B"):
        side_candidates(kit_cell("sg13g2_xnor2_1"), "B", "Y", "rise", "fall", "!B")


def test_garbled_when_refused():
    with pytest.raises(PathError, match=r"sg13g2_xnor2_1: cannot parse Boolean expression"):
        side_candidates(kit_cell("sg13g2_xnor2_1"), "B", "Y", "rise", "fall", "A &")


# -- Side choice --------------------------------------------------------------

def a221oi_path() -> TimedPath:
    stages = [stage("g1", "sg13g2_a221oi_1", "C1", "rise", "fall", slew=0.06, load=0.005),
              stage("g2", "sg13g2_xnor2_1", "B", "fall", "rise")]
    return TimedPath("max", "c", "y", "rise", 0.1, stages)


def fake_delays(monkeypatch, delays: dict) -> list:
    calls = []

    def fake(task, folder):
        assert task.points == [(0.06, 0.005)]
        calls.append(task.side.levels)
        return delays[task.side.levels]
    monkeypatch.setattr(transistor, "arc_delay", fake)
    return calls


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("ascending", [True, False])
def test_slowest_and_fastest_picked(tmp_path, monkeypatch, ascending, jobs):
    candidates = side_candidates(kit_cell("sg13g2_a221oi_1"), "C1", "Y", "rise", "fall")
    values = [0.020 + 0.001 * number for number in range(len(candidates))]
    if not ascending:
        values.reverse()
    delays = {tuple(sorted(levels.items())): value for levels, value in zip(candidates, values)}
    slowest = candidates[values.index(max(values))]
    fastest = candidates[values.index(min(values))]
    calls = fake_delays(monkeypatch, delays)
    netlists = fresh_netlists(tmp_path / "netlists", ["sg13g2_a221oi_1"])

    whens = [None, "!A"]
    late = choose_sides(a221oi_path(), CORNER, netlists, "late", tmp_path / "late", jobs, whens)
    early = choose_sides(a221oi_path(), CORNER, netlists, "early", tmp_path / "early", jobs,
                         whens)
    assert late == [slowest, {"A": 0}]
    assert early == [fastest, {"A": 0}]
    if jobs == 1:
        assert len(calls) == 2 * len(candidates)


def test_when_state_needs_no_run(tmp_path, monkeypatch):
    calls = fake_delays(monkeypatch, {})
    whens = ["(!A1 * !A2 * !B1 * B2)", "!A"]
    assert choose_sides(a221oi_path(), CORNER, tmp_path, "late", tmp_path, 1, whens) == \
        [{"A1": 0, "A2": 0, "B1": 0, "B2": 1}, {"A": 0}]
    assert calls == []


def test_stage_without_candidate_refused(tmp_path, monkeypatch):
    fake_delays(monkeypatch, {})
    stages = [stage("u7", "sg13g2_inv_1", "A", "rise", "fall"),
              stage("u9", "sg13g2_inv_1", "A", "fall", "fall")]
    with pytest.raises(PathError, match=r"stage 2 \(u9 sg13g2_inv_1 A fall to Y fall\): "
                                        r"no side state gives this edge"):
        choose_sides(TimedPath("max", "a", "y", "rise", 0.1, stages), CORNER, tmp_path, "late",
                     tmp_path)
    with pytest.raises(PathError, match=r"stage 2 \(g2 sg13g2_xnor2_1 B fall to Y rise\): "
                                        r"no side state gives this edge under when 'A'"):
        choose_sides(a221oi_path(), CORNER, tmp_path, "late", tmp_path,
                     whens=["(!A1 * !A2 * !B1 * B2)", "A"])


def test_a221oi_sides_from_runs(tmp_path):
    netlists = fresh_netlists(tmp_path / "netlists", ["sg13g2_a221oi_1"])
    first = stage("g1", "sg13g2_a221oi_1", "C1", "rise", "fall", slew=0.06, load=0.005)
    timed = TimedPath("max", "c", "y", "rise", 0.05, [first])
    late = choose_sides(timed, CORNER, netlists, "late", tmp_path / "late", jobs=4)[0]
    early = choose_sides(timed, CORNER, netlists, "early", tmp_path / "early", jobs=4)[0]
    candidates = side_candidates(kit_cell("sg13g2_a221oi_1"), "C1", "Y", "rise", "fall")
    assert late in candidates and early in candidates and late != early

    cell = transistor.cell_netlist(netlists, CORNER, "sg13g2_a221oi_1")
    delays = []
    for levels in (late, early):
        task = Task(name=f"check_{len(delays)}", cell=first.cell, ports=cell.ports,
                    netlist=str(cell.path), corner=kit.corner(CORNER), pin="C1", output="Y",
                    side=SideState(tuple(sorted(levels.items())), "rise"), out_edge="fall",
                    points=[(0.06, 0.005)], thresholds=characterize.thresholds(CORNER))
        delays.append(transistor.arc_delay(task, tmp_path / "check"))
    print(f"a221oi_1 C1 late {late} {delays[0]:.5f} ns, early {early} {delays[1]:.5f} ns")
    assert delays[0] > delays[1]


def test_unknown_analysis_refused(tmp_path):
    with pytest.raises(PathError, match="analysis 'typical' is neither late nor early"):
        choose_sides(a221oi_path(), CORNER, tmp_path, "typical", tmp_path)


# -- Three-stage path ---------------------------------------------------------

def three_path() -> TimedPath:
    stages = [stage("u1", "sg13g2_inv_1", "A", "rise", "fall", input_net="a", output_net="n1",
                    load=pin_capacitance("sg13g2_nand2_1", "A"), delay=0.03, arrival=0.03),
              stage("u2", "sg13g2_nand2_1", "A", "fall", "rise", input_net="n1",
                    output_net="n2", slew=0.04, load=0.006, delay=0.04, arrival=0.07),
              stage("u3", "sg13g2_inv_1", "A", "rise", "fall", input_net="n2", output_net="y",
                    slew=0.05, load=0.013, delay=0.06, arrival=0.13)]
    return TimedPath("max", "a", "y", "rise", 0.13, stages)


def test_three_stage_path(tmp_path):
    netlists = fresh_netlists(tmp_path / "netlists", THREE_CELLS)
    design = read_netlist(CASES / "three.v", "three")
    run = simulate_path(three_path(), design, CORNER, netlists, [{}, {"B": 1}, {}],
                        tmp_path / "run")
    print(f"three-stage path {run.total_ns:.5f} ns, stages "
          f"{', '.join(f'{delay:.5f}' for delay in run.stage_delays_ns)} ns")
    assert len(run.stage_delays_ns) == 3
    assert abs(run.total_ns - sum(run.stage_delays_ns)) < 1e-6
    assert all(delay > 0.0 for delay in run.stage_delays_ns)

    # Loads of the deck
    deck = run.deck.read_text()
    assert deck.startswith("* hence-aged path run max a rise to y")
    assert "XL2_0 l2_0_Y VDD p2 VDD VSS sg13g2_nand2_1" in deck
    assert "XL3_0 l3_0_Y VSS p3 VDD VSS sg13g2_xnor2_1" in deck
    assert "CP3_0 p3 0 1e-14" in deck
    assert "Cl2_0_Y_P0 l2_0_Y 0 1e-14" in deck and "Cl3_0_Y_P0 l3_0_Y 0 1e-14" in deck
    assert "XP2 p2 p1 VDD VDD VSS sg13g2_nand2_1" in deck

    # First stage against a single-cell arc run at the same slew and load
    first = three_path().stages[0]
    cell = transistor.cell_netlist(netlists, CORNER, "sg13g2_inv_1")
    point = (INPUT_TRANSITION_NS, first.load_pf)
    task = Task(name="inv_1_check", cell=first.cell, ports=cell.ports, netlist=str(cell.path),
                corner=kit.corner(CORNER), pin="A", output="Y", side=SideState((), "rise"),
                out_edge="fall", points=[point], thresholds=characterize.thresholds(CORNER))
    single = characterize.measure(task, tmp_path / "single")[point]["delay"]
    print(f"inv_1 stage {run.stage_delays_ns[0]:.5f} ns, single cell {single:.5f} ns")
    assert abs(run.stage_delays_ns[0] - single) <= 0.20 * single


def test_fanout_cells_carry_the_cells_they_drive(tmp_path):
    netlists = fresh_netlists(tmp_path / "netlists", THREE_CELLS)
    design = read_netlist(CASES / "loaded.v", "loaded")
    stages = [stage("u1", "sg13g2_inv_1", "A", "rise", "fall", input_net="a", output_net="n1"),
              stage("u2", "sg13g2_inv_1", "A", "fall", "rise", input_net="n1", output_net="y")]
    run = simulate_path(TimedPath("max", "a", "y", "rise", 0.05, stages), design, CORNER,
                        netlists, [{}, {}], tmp_path / "run")
    assert all(delay > 0.0 for delay in run.stage_delays_ns)

    # r1 drives r2 and the held r3, r4 drives nothing, and u2 drives port y
    deck = run.deck.read_text()
    assert "XL1_0 l1_0_Y p1 VDD VDD VSS sg13g2_nand2_1" in deck
    assert "Xl1_0_Y_0 l1_0_Y_0_Y l1_0_Y VDD VSS sg13g2_inv_1" in deck
    assert "Cl1_0_Y_0_Y l1_0_Y_0_Y 0 1e-15" in deck
    assert "Xl1_0_Y_1 l1_0_Y_1_Y VSS l1_0_Y VDD VSS sg13g2_nand2_1" in deck
    assert "Cl1_0_Y_1_Y l1_0_Y_1_Y 0 1e-15" in deck
    assert "XL1_1 l1_1_Y p1 VDD VSS sg13g2_inv_1" in deck
    assert "Cl1_1_Y l1_1_Y 0 1e-15" in deck
    assert "Cl1_0_Y l1_0_Y 0" not in deck
    assert "CP2_0 p2 0 1e-14" in deck
    assert deck.count("sg13g2_inv_1\n") + deck.count("sg13g2_nand2_1\n") == 6


def test_blocking_side_level_names_stage(tmp_path):
    netlists = fresh_netlists(tmp_path / "netlists", THREE_CELLS)
    design = read_netlist(CASES / "three.v", "three")
    with pytest.raises(PathError, match=r"stage 2 \(u2 sg13g2_nand2_1 A fall to Y rise\): "
                                        r"output Y has no rise"):
        simulate_path(three_path(), design, CORNER, netlists, [{}, {"B": 0}, {}], tmp_path)


def test_stage_off_the_netlist_refused(tmp_path):
    design = read_netlist(CASES / "three.v", "three")
    wrong = three_path()
    wrong.stages[1] = stage("u4", "sg13g2_nand2_1", "A", "fall", "rise")
    with pytest.raises(PathError, match=r"stage 2 \(u4 .*\): pin A is on net c, not on n1"):
        simulate_path(wrong, design, CORNER, tmp_path, [{}, {"B": 1}, {}], tmp_path)


def test_missing_cell_netlist_refused(tmp_path):
    design = read_netlist(CASES / "three.v", "three")
    with pytest.raises(PathError, match=r"sg13g2_inv_1\.sp of sg13g2_inv_1 is missing"):
        simulate_path(three_path(), design, CORNER, tmp_path, [{}, {"B": 1}, {}], tmp_path)


# -- Chain of eight xnor2_1 ---------------------------------------------------

def xnor_path(levels: list, start_edge: str) -> tuple:
    function = kit.boolean(kit_cell("sg13g2_xnor2_1").functions["Y"])
    stages, edge, net = [], start_edge, "b"
    for index, level in enumerate(levels):
        out_edge = output_edge(function, "B", {"A": level}, edge)
        stages.append(stage(f"x{index}", "sg13g2_xnor2_1", "B", edge, out_edge,
                            input_net=net, output_net=f"w[{index}]", load=0.003,
                            arrival=0.03 * (index + 1)))
        edge, net = out_edge, f"w[{index}]"
    whens = ["A" if level else "!A" for level in levels]
    return TimedPath("max", "b", "y", start_edge, 0.24, stages), whens


@pytest.mark.parametrize("levels", [[0] * 8, [0, 1, 1, 0, 1, 0, 0, 1]])
def test_xnor_chain_of_eight(tmp_path, levels):
    netlists = fresh_netlists(tmp_path / "netlists", ["sg13g2_xnor2_1"])
    design = read_netlist(CASES / "xnor8.v", "xnor8")
    timed, whens = xnor_path(levels, "rise")
    sides = choose_sides(timed, CORNER, netlists, "late", tmp_path / "sides", whens=whens)
    assert sides == [{"A": level} for level in levels]
    if not any(levels):
        assert [item.out_edge for item in timed.stages] == ["fall", "rise"] * 4

    started = time.monotonic()
    run = simulate_path(timed, design, CORNER, netlists, sides, tmp_path / "run")
    seconds = time.monotonic() - started
    print(f"xnor2_1 chain of eight, A {levels}: {run.total_ns:.5f} ns in {seconds:.1f} s")
    assert timed.stages[0].in_edge == "rise" and timed.stages[0].out_edge == \
        ("fall" if levels[0] == 0 else "rise")
    assert abs(run.total_ns - sum(run.stage_delays_ns)) < 1e-6
    assert all(delay > 0.0 for delay in run.stage_delays_ns)


# -- Path check ---------------------------------------------------------------

def test_bound_just_inside_and_past():
    assert within_bound(1.0999, 1.0)
    assert not within_bound(1.1001, 1.0)
    assert within_bound(0.9001, 1.0)
    assert not within_bound(0.8999, 1.0)
    assert within_bound(1.0499, 1.0, share=0.05)
    assert not within_bound(1.0501, 1.0, share=0.05)


def test_non_positive_spice_delay_refused():
    with pytest.raises(PathError, match="ngspice path delay 0 ns is not positive"):
        within_bound(0.2, 0.0)


def test_references_in_both_orders():
    assert late_reference(0.31, 0.35) == 0.35
    assert late_reference(0.35, 0.31) == 0.35
    assert early_reference(0.31, 0.35) == 0.31
    assert early_reference(0.35, 0.31) == 0.31


# -- Receiver class bound -----------------------------------------------------

def test_receiver_spread_over_the_faster_run_in_both_orders():
    assert receiver_spread(1.0, 1.139) == pytest.approx(0.139, abs=1e-12)
    assert receiver_spread(1.139, 1.0) == pytest.approx(0.139, abs=1e-12)
    assert receiver_spread(0.5, 0.5) == 0.0


@pytest.mark.parametrize("held_ns, switching_ns", [(0.0, 1.0), (1.0, -0.2), (float("nan"), 1.0),
                                                   (1.0, float("inf"))])
def test_receiver_spread_of_a_bad_run_refused(held_ns, switching_ns):
    with pytest.raises(PathError, match="is not positive"):
        receiver_spread(held_ns, switching_ns)


@pytest.mark.parametrize("spreads", [[0.139, 0.05], [0.05, 0.139]])
def test_receiver_bound_takes_the_widest_spread_in_both_orders(spreads):
    # 10% plus half of 13.9% is 16.95%, up to 17%
    assert receiver_bound(spreads) == 0.17


def test_receiver_bound_just_inside_and_past_each_step():
    assert receiver_bound([0.1398]) == 0.17
    assert receiver_bound([0.14]) == 0.17
    assert receiver_bound([0.1402]) == 0.18
    assert receiver_bound([0.0]) == 0.10
    assert receiver_bound([0.20]) == 0.20
    with pytest.raises(PathError, match="bound of 21%, past the 20% allowed"):
        receiver_bound([0.2002])


@pytest.mark.parametrize("spreads, message", [([], "no held and switching pair"),
                                              ([0.1, float("nan")], "is not a share"),
                                              ([-0.01], "is not a share")])
def test_receiver_bound_of_no_or_bad_spread_refused(spreads, message):
    with pytest.raises(PathError, match=message):
        receiver_bound(spreads)
