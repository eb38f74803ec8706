# -----------------------------------------------------------------------------
# test_sta_sensitised.py
# Path-based OpenSTA arrival of one sensitised path
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hence_aged import libread
from hence_aged.sta import sensitised, opensta
from hence_aged.sta.reported import (CLOCK_PERIOD_NS, INPUT_TRANSITION_NS, OUTPUT_LOAD_PF, PathError,
                                Stage)
from hence_aged.table import Table

ROOT   = Path(__file__).resolve().parents[1]
TYP    = ROOT / "libraries" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
SAMPLE = ROOT / "libraries" / "sample" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
XNOR   = "sg13g2_xnor2_1"
INV    = "sg13g2_inv_1"
NAND2  = "sg13g2_nand2_1"
OTHER  = {"rise": "fall", "fall": "rise"}


def chain(cells, start_edge="rise", inverting=True) -> list:
    """Stages of (cell, input pin, output pin), each driving the next."""
    stages, edge = [], start_edge
    for index, (cell, input_pin, output_pin) in enumerate(cells):
        out_edge = OTHER[edge] if inverting else edge
        stages.append(Stage(f"u{index}", cell, input_pin, output_pin,
                            "in" if index == 0 else f"n{index - 1}", f"n{index}",
                            edge, out_edge, 0.0, 0.0, 0.0, 0.0))
        edge = out_edge
    return stages


def next_loads(stages, extra=None) -> list:
    """Fanout of every stage output net, the next stage and any extra loads."""
    extra = extra or {}
    loads = [[(after.cell, after.input_pin)] for after in stages[1:]] + [[]]
    return [loads[index] + extra.get(index, []) for index in range(len(stages))]


def end_ports(stages, extra=None) -> list:
    """Output ports of the design on every stage output net, the end port y and any extra."""
    extra = extra or {}
    ports = [[] for _ in stages[:-1]] + [["y"]]
    return [ports[index] + extra.get(index, []) for index in range(len(stages))]


def xnor_chain(start_edge="rise"):
    stages = chain([(XNOR, "B", "Y")] * 8, start_edge)
    sides = [{"A": 0}] * 8
    groups = [("B", "Y", "!A")] * 8
    return stages, sides, groups


def graph_arrival(library: Path, netlist: Path, folder: Path, stages, sides, start_edge: str,
                  kind: str, loaded=(sensitised.END_PORT,)) -> float:
    """Ordinary OpenSTA arrival of the path netlist with its original cells."""
    folder.mkdir(parents=True, exist_ok=True)
    original = folder / "graph.v"
    original.write_text(re.sub(r"\b(sg13g2_\w+?)_stage\d+\b", r"\1", netlist.read_text()))
    cases = "\n".join(f"set_case_analysis {level} [get_ports {sensitised.side_port(index, pin)}]"
                      for index, state in enumerate(sides) for pin, level in state.items())
    loads = "\n".join(f"set_load {OUTPUT_LOAD_PF} [get_ports {port}]" for port in loaded)
    end_edge = stages[-1].out_edge
    script = folder / "graph.tcl"
    script.write_text(f"""read_liberty {library}
read_verilog {original}
link_design path
create_clock -name path_clock -period {CLOCK_PERIOD_NS}
set_input_delay 0 -clock path_clock [get_ports {sensitised.START_PORT}]
set_output_delay 0 -clock path_clock [get_ports {sensitised.END_PORT}]
set_input_transition {INPUT_TRANSITION_NS} [get_ports {sensitised.START_PORT}]
{loads}
{cases}
set ends [find_timing_paths -path_delay {kind} \\
  -{start_edge}_from [get_ports {sensitised.START_PORT}] -{end_edge}_to [get_ports {sensitised.END_PORT}]]
puts "graph paths [llength $ends]"
puts "graph arrival [[lindex $ends 0] data_arrival_time]"
""")
    output = subprocess.run([opensta.STA, *opensta.STA_OPTIONS, str(script)],
                            capture_output=True, text=True, timeout=60).stdout
    assert opensta.problem_lines(output, sensitised.REPORT_LINES) == []
    lines = output.split("\n")
    assert "graph paths 1" in lines, output
    (arrival,) = [line.split()[-1] for line in lines if line.startswith("graph arrival ")]
    return float(arrival) / sensitised.TIME_UNIT


def run_path(tmp_path, library, stages, sides, groups, fanouts, kind="max",
             netlist_library=None, name="path_copy", outputs=None):
    outputs = end_ports(stages) if outputs is None else outputs
    copy = sensitised.path_library(library, stages, groups, tmp_path / f"{name}.lib")
    netlist = sensitised.path_netlist(stages, sides, fanouts, outputs, tmp_path / f"{name}.v",
                                      library=netlist_library)
    result = sensitised.path_arrival(copy, netlist, stages, sides, outputs,
                                     tmp_path / f"{name}_{kind}", stages[0].in_edge, kind)
    return result, netlist


def fake_sta(monkeypatch, folder: Path, body: str) -> None:
    """Executable standing in for OpenSTA, which runs the real one wherever the body says STA."""
    real = shutil.which(opensta.STA)
    assert real is not None, f"{opensta.STA} is not on PATH"
    path = folder / "fake_sta"
    path.write_text("#!/bin/sh\n" + body.replace("STA", real) + "\n")
    path.chmod(0o755)
    monkeypatch.setattr(opensta, "STA", str(path))


# -- Library copy -------------------------------------------------------------

def test_copy_keeps_one_group_per_stage(tmp_path):
    stages, _, groups = xnor_chain()
    copy = sensitised.path_library(TYP, stages, groups, tmp_path / "xnor_path.lib")
    source, written = libread.read_liberty(TYP), libread.read_liberty(copy)

    assert written.name == "xnor_path"
    assert set(written.cells) == set(source.cells) | {f"{XNOR}_stage{k}" for k in range(8)}
    for index in range(8):
        cell = written.cells[f"{XNOR}_stage{index}"]
        assert [(arc.related_pin, arc.output, arc.when) for arc in cell.timing] == [
            ("B", "Y", "!A")]
        assert cell.pins == source.cells[XNOR].pins
        assert len(cell.power) == len(source.cells[XNOR].power)
    for name, cell in source.cells.items():
        assert written.cells[name] == cell


def test_copy_of_default_and_spaced_when_groups(tmp_path):
    stages = chain([("sg13g2_mux2_1", "S", "X")] * 3, inverting=False)
    groups = [("S", "X", None), ("S", "X", "(A0*!A1)"), ("S", "X", "( !A0 * A1 )")]
    written = libread.read_liberty(sensitised.path_library(TYP, stages, groups,
                                                        tmp_path / "mux_path.lib"))
    picked = [[(arc.when, arc.timing_sense) for arc in written.cells[f"sg13g2_mux2_1_stage{k}"]
               .timing] for k in range(3)]
    assert picked == [[(None, "non_unate")], [("(A0 * !A1)", "negative_unate")],
                      [("(!A0 * A1)", "positive_unate")]]


def scaled(arc, share: float) -> dict:
    """Tables of an arc on its own grid, every entry scaled, so each corner differs."""
    return {name: Table(table.index_1, table.index_2,
                        [[float(f"{value * share:.5g}") for value in row] for row in table.values])
            for name, table in arc.tables.items()}


def test_copy_takes_the_given_tables(tmp_path):
    stages = chain([(NAND2, "A", "Y")] * 2)
    (arc,) = [arc for arc in libread.read_liberty(SAMPLE).cells[NAND2].timing
              if arc.related_pin == "A"]
    given = scaled(arc, 0.9)
    copy = sensitised.path_library(SAMPLE, stages, [("A", "Y", None)] * 2,
                                   tmp_path / "nand_path.lib", [given, None])
    written = libread.read_liberty(copy)
    (first,) = written.cells[f"{NAND2}_stage0"].timing
    (second,) = written.cells[f"{NAND2}_stage1"].timing
    assert {name: table.values for name, table in first.tables.items()} == \
        {name: table.values for name, table in given.items()}
    assert second.tables == arc.tables
    assert written.cells[NAND2] == libread.read_liberty(SAMPLE).cells[NAND2]
    assert " * Given tables replace the written ones in sg13g2_nand2_1_stage0.\n" in \
        copy.read_text()


def other_grid(arc) -> dict:
    tables = scaled(arc, 1.0)
    tables["cell_rise"] = Table([value * 2 for value in tables["cell_rise"].index_1],
                                tables["cell_rise"].index_2, tables["cell_rise"].values)
    return tables


@pytest.mark.parametrize("change, message", [
    (lambda arc: {**scaled(arc, 0.9), "cell_rise": None},
     r"A->Y:default cell_rise given is no table of slew and load"),
    (lambda arc: {name: table for name, table in scaled(arc, 0.9).items()
                  if name != "fall_transition"},
     r"tables \['cell_fall', 'cell_rise', 'rise_transition'\] given for A->Y:default are not "
     r"its cell_fall, cell_rise, fall_transition, rise_transition"),
    (lambda arc: [0.1, 0.2],
     r"tables \[0.1, 0.2\] given for A->Y:default are not its"),
    (other_grid,
     r"A->Y:default cell_rise given is on another grid than the library's"),
])
def test_garbled_given_tables_are_refused(tmp_path, change, message):
    stages = chain([(NAND2, "A", "Y")])
    (arc,) = [arc for arc in libread.read_liberty(SAMPLE).cells[NAND2].timing
              if arc.related_pin == "A"]
    with pytest.raises(PathError, match=r"stage 0 \(u0, sg13g2_nand2_1\): " + message):
        sensitised.path_library(SAMPLE, stages, [("A", "Y", None)], tmp_path / "bad.lib",
                                [change(arc)])
    with pytest.raises(PathError, match="2 table sets for 1 stages"):
        sensitised.path_library(SAMPLE, stages, [("A", "Y", None)], tmp_path / "bad.lib",
                                [None, None])
    assert not (tmp_path / "bad.lib").exists()


def test_missing_group_is_refused(tmp_path):
    stages, _, groups = xnor_chain()
    groups[3] = ("B", "Y", "!B")
    with pytest.raises(PathError, match=r"stage 3 \(u3, sg13g2_xnor2_1\): sg13g2_xnor2_1 has no "
                                        r"timing groups B->Y when '!B' \(held: when 'A', "
                                        r"default, when '!A'\)"):
        sensitised.path_library(TYP, stages, groups, tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_group_of_other_pin_is_refused(tmp_path):
    stages, _, groups = xnor_chain()
    groups[5] = ("A", "Y", "!B")
    with pytest.raises(PathError, match=r"stage 5 \(u5, sg13g2_xnor2_1\) runs from B to Y but "
                                        r"its timing group is A->Y"):
        sensitised.path_library(TYP, stages, groups, tmp_path / "bad.lib")


def test_cell_missing_from_library_is_refused(tmp_path):
    stages = chain([(INV, "A", "Y"), (XNOR, "B", "Y")])
    with pytest.raises(PathError, match=r"stage 1 \(u1, sg13g2_xnor2_1\): library .*sample.* "
                                        r"has no cell sg13g2_xnor2_1"):
        sensitised.path_library(SAMPLE, stages, [("A", "Y", None), ("B", "Y", "!A")],
                             tmp_path / "bad.lib")


def test_group_count_must_match_stages(tmp_path):
    stages, _, groups = xnor_chain()
    with pytest.raises(PathError, match="7 timing groups for 8 stages"):
        sensitised.path_library(TYP, stages, groups[:7], tmp_path / "bad.lib")


def test_copy_file_name_must_be_a_name(tmp_path):
    stages, _, groups = xnor_chain()
    with pytest.raises(PathError, match="library copy file name 'xnor.path'"):
        sensitised.path_library(TYP, stages, groups, tmp_path / "xnor.path.lib")


def test_garbled_library_is_refused(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = SAMPLE.read_text()
    garbled.write_text(text.replace("cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1) ", 1))
    with pytest.raises(PathError, match="cannot be parsed"):
        sensitised.path_library(garbled, chain([(INV, "A", "Y")]), [("A", "Y", None)],
                             tmp_path / "copy.lib")
    with pytest.raises(PathError, match="is missing"):
        sensitised.path_library(tmp_path / "none.lib", chain([(INV, "A", "Y")]),
                             [("A", "Y", None)], tmp_path / "copy.lib")


def test_copy_over_its_source_is_refused(tmp_path):
    source = tmp_path / "source.lib"
    source.write_text(SAMPLE.read_text())
    with pytest.raises(PathError, match="would overwrite its source"):
        sensitised.path_library(source, chain([(INV, "A", "Y")]), [("A", "Y", None)], source)
    assert source.read_text() == SAMPLE.read_text()


def test_side_state_must_be_a_dict(tmp_path):
    stages, sides, _ = xnor_chain()
    sides[1] = [("A", 0)]
    with pytest.raises(PathError, match=r"stage 1 .* side state \[\('A', 0\)\] is not a dict"):
        sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                tmp_path / "bad.v")


# -- Path netlist -------------------------------------------------------------

def test_netlist_of_the_xnor_chain(tmp_path):
    stages, sides, _ = xnor_chain()
    netlist = sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                      tmp_path / "chain.v")
    lines = netlist.read_text().splitlines()
    assert lines[1] == ("module path (path_start, path_end, "
                        + ", ".join(f"side{k}_A" for k in range(8)) + ");")
    assert "  sg13g2_xnor2_1_stage0 stage0 (.B(path_start), .Y(net0), .A(side0_A));" in lines
    assert "  sg13g2_xnor2_1_stage7 stage7 (.B(net6), .Y(path_end), .A(side7_A));" in lines
    assert not any(" load" in line for line in lines)


def test_netlist_fanout_with_library_ports(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    fanouts = next_loads(stages, {0: [(NAND2, "A")], 1: [(NAND2, "B"), (INV, "A")]})
    netlist = sensitised.path_netlist(stages, [{}, {}], fanouts, end_ports(stages),
                                      tmp_path / "inv.v", library=SAMPLE)
    text = netlist.read_text()
    assert "  sg13g2_nand2_1 load0_0 (.A(net0), .B(load0_0_B));" in text
    assert "  sg13g2_nand2_1 load1_0 (.B(path_end), .A(load1_0_A));" in text
    assert "  sg13g2_inv_1 load1_1 (.A(path_end));" in text
    assert "  input  load0_0_B;" in text and "  input  load1_0_A;" in text


def test_netlist_output_ports_on_path_nets(tmp_path):
    stages = chain([(INV, "A", "Y")] * 3)
    outputs = end_ports(stages, {0: ["w[0]"], 2: ["y_copy"]})
    netlist = sensitised.path_netlist(stages, [{}] * 3, next_loads(stages), outputs,
                                      tmp_path / "inv.v")
    lines = netlist.read_text().splitlines()
    assert lines[1] == "module path (path_start, path_end, out0_0, out2_1);"
    assert "  output out0_0;" in lines and "  output out2_1;" in lines
    assert "  assign out0_0 = net0;" in lines
    assert "  assign out2_1 = path_end;" in lines
    assert not any("out1_" in line for line in lines)


@pytest.mark.parametrize("outputs, message", [
    ([[], ["y"]],
     r"2 output port lists for 3 stages"),
    ([[], [], ["y"], []],
     r"4 output port lists for 3 stages"),
    ([[], [], []],
     r"stage 2 \(u2, sg13g2_inv_1\) drives the end of the path, but its net n2 lists no "
     r"output port"),
    ([[], "w", ["y"]],
     r"stage 1 \(u1, sg13g2_inv_1\) output ports 'w' are not a list of port names"),
    ([[], [None], ["y"]],
     r"stage 1 \(u1, sg13g2_inv_1\) output port None is not a port name"),
    ([["y"], [], ["y"]],
     r"stage 2 \(u2, sg13g2_inv_1\) output port y is listed on two path nets"),
])
def test_garbled_output_ports_are_refused(tmp_path, outputs, message):
    stages = chain([(INV, "A", "Y")] * 3)
    with pytest.raises(PathError, match=message):
        sensitised.path_netlist(stages, [{}] * 3, next_loads(stages), outputs,
                                tmp_path / "bad.v")
    assert not (tmp_path / "bad.v").exists()
    copy = sensitised.path_library(SAMPLE, stages, [("A", "Y", None)] * 3, tmp_path / "inv.lib")
    netlist = sensitised.path_netlist(stages, [{}] * 3, next_loads(stages), end_ports(stages),
                                      tmp_path / "inv.v")
    with pytest.raises(PathError, match=message):
        sensitised.path_arrival(copy, netlist, stages, [{}] * 3, outputs, tmp_path / "run",
                                "rise")
    assert not (tmp_path / "run").exists()


def test_netlist_fanout_without_next_stage_is_refused(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    with pytest.raises(PathError, match=r"stage 0 \(u0, sg13g2_inv_1\) net n0 lists no "
                                        r"sg13g2_inv_1 pin A of the next stage"):
        sensitised.path_netlist(stages, [{}, {}], [[(NAND2, "A")], []], end_ports(stages),
                                tmp_path / "bad.v")


def test_netlist_fanout_pin_not_in_library_is_refused(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    with pytest.raises(PathError, match=r"fanout sg13g2_nand2_1 pin Y is no input pin"):
        sensitised.path_netlist(stages, [{}, {}], next_loads(stages, {0: [(NAND2, "Y")]}),
                                end_ports(stages), tmp_path / "bad.v", library=SAMPLE)


@pytest.mark.parametrize("state, message", [
    ({"A": 2},    r"side pin A is held at 2, not 0 or 1"),
    ({"A": -1},   r"side pin A is held at -1, not 0 or 1"),
    ({"A": True}, r"side pin A is held at True, not 0 or 1"),
    ({"B": 0},    r"holds its path pin B as a side input"),
])
def test_bad_side_state_is_refused(tmp_path, state, message):
    stages, sides, _ = xnor_chain()
    sides = sides[:2] + [state] + sides[3:]
    with pytest.raises(PathError, match=rf"stage 2 \(u2, sg13g2_xnor2_1\) {message}"):
        sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                tmp_path / "bad.v")


def test_broken_chain_is_refused(tmp_path):
    stages, sides, _ = xnor_chain()
    stages[4].input_net = "elsewhere"
    with pytest.raises(PathError, match=r"stage 4 \(u4, sg13g2_xnor2_1\) is driven by net "
                                        r"elsewhere, not by net n3"):
        sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                tmp_path / "bad.v")
    stages, sides, _ = xnor_chain()
    stages[4].in_edge = "fall"
    with pytest.raises(PathError, match=r"stage 4 .* takes a fall edge but the stage before "
                                        r"gives a rise edge"):
        sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                tmp_path / "bad.v")


# -- Path arrival -------------------------------------------------------------

@pytest.mark.parametrize("start_edge", ["rise", "fall"])
def test_xnor_chain_is_no_later_than_graph(tmp_path, start_edge):
    stages, sides, groups = xnor_chain(start_edge)
    late, netlist = run_path(tmp_path, TYP, stages, sides, groups, next_loads(stages), "max")
    early, _ = run_path(tmp_path, TYP, stages, sides, groups, next_loads(stages), "min")
    graph_late = graph_arrival(TYP, netlist, tmp_path / "graph_max", stages, sides,
                               start_edge, "max")
    graph_early = graph_arrival(TYP, netlist, tmp_path / "graph_min", stages, sides,
                                start_edge, "min")
    print(f"\n{XNOR} x8 {start_edge} start: max path {late.arrival_ns * 1e3:.1f} ps, "
          f"graph {graph_late * 1e3:.1f} ps; min path {early.arrival_ns * 1e3:.1f} ps, "
          f"graph {graph_early * 1e3:.1f} ps")

    assert late.arrival_ns <= graph_late
    assert early.arrival_ns >= graph_early
    assert early.arrival_ns < late.arrival_ns
    for result in (late, early):
        assert len(result.stage_delays_ns) == 8
        assert all(delay > 0 for delay in result.stage_delays_ns)
        assert sum(result.stage_delays_ns) == pytest.approx(result.arrival_ns, abs=1e-9)
        assert result.log.is_file()


@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("start_edge", ["rise", "fall"])
def test_inverter_path_matches_graph(tmp_path, kind, start_edge):
    stages = chain([(INV, "A", "Y")] * 2, start_edge)
    result, netlist = run_path(tmp_path, SAMPLE, stages, [{}, {}], [("A", "Y", None)] * 2,
                               next_loads(stages), kind)
    graph = graph_arrival(SAMPLE, netlist, tmp_path / "graph", stages, [{}, {}], start_edge,
                          kind)
    assert result.arrival_ns == pytest.approx(graph, abs=1e-6)
    assert result.arrival_ns > 0


def test_fanout_load_slows_the_stage(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    groups = [("A", "Y", None)] * 2
    bare, _ = run_path(tmp_path, SAMPLE, stages, [{}, {}], groups, next_loads(stages),
                       name="bare")
    fanouts = next_loads(stages, {0: [(NAND2, "A"), ("sg13g2_nor3_1", "C")]})
    loaded, netlist = run_path(tmp_path, SAMPLE, stages, [{}, {}], groups, fanouts,
                               netlist_library=SAMPLE, name="loaded")
    graph = graph_arrival(SAMPLE, netlist, tmp_path / "graph", stages, [{}, {}], "rise", "max")

    assert loaded.stage_delays_ns[0] > bare.stage_delays_ns[0]
    assert loaded.arrival_ns > bare.arrival_ns
    assert loaded.arrival_ns == pytest.approx(graph, abs=1e-6)


def test_output_port_load_slows_its_stage(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    groups = [("A", "Y", None)] * 2
    bare, _ = run_path(tmp_path, SAMPLE, stages, [{}, {}], groups, next_loads(stages),
                       name="bare")
    middle, middle_netlist = run_path(tmp_path, SAMPLE, stages, [{}, {}], groups,
                                      next_loads(stages), name="middle",
                                      outputs=end_ports(stages, {0: ["w"]}))
    doubled, doubled_netlist = run_path(tmp_path, SAMPLE, stages, [{}, {}], groups,
                                        next_loads(stages), name="doubled",
                                        outputs=end_ports(stages, {1: ["y_copy"]}))
    print(f"\ninv_1 x2: bare {bare.arrival_ns * 1e3:.1f} ps, port in the middle "
          f"{middle.arrival_ns * 1e3:.1f} ps, two ports at the end "
          f"{doubled.arrival_ns * 1e3:.1f} ps")

    assert middle.stage_delays_ns[0] > bare.stage_delays_ns[0]
    assert doubled.stage_delays_ns[0] == pytest.approx(bare.stage_delays_ns[0], abs=1e-9)
    assert doubled.stage_delays_ns[1] > bare.stage_delays_ns[1]
    loaded = [sensitised.END_PORT, sensitised.output_port(0, 0)]
    assert middle.arrival_ns == pytest.approx(
        graph_arrival(SAMPLE, middle_netlist, tmp_path / "graph_middle", stages, [{}, {}],
                      "rise", "max", loaded), abs=1e-6)
    loaded = [sensitised.END_PORT, sensitised.output_port(1, 1)]
    assert doubled.arrival_ns == pytest.approx(
        graph_arrival(SAMPLE, doubled_netlist, tmp_path / "graph_doubled", stages, [{}, {}],
                      "rise", "max", loaded), abs=1e-6)


def test_side_inputs_match_graph_for_unate_cells(tmp_path):
    stages = chain([(NAND2, "A", "Y"), ("sg13g2_nor3_1", "B", "Y")], "fall")
    sides = [{"B": 1}, {"A": 0, "C": 0}]
    groups = [("A", "Y", None), ("B", "Y", None)]
    result, netlist = run_path(tmp_path, SAMPLE, stages, sides, groups, next_loads(stages))
    graph = graph_arrival(SAMPLE, netlist, tmp_path / "graph", stages, sides, "fall", "max")
    assert result.arrival_ns == pytest.approx(graph, abs=1e-6)


def test_side_state_against_the_group_finds_no_path(tmp_path):
    stages, sides, groups = xnor_chain()
    sides[6] = {"A": 1}
    with pytest.raises(PathError, match=r"OpenSTA finds 0 max paths through the 8 stages"):
        run_path(tmp_path, TYP, stages, sides, groups, next_loads(stages))


def test_missing_side_pin_is_refused(tmp_path):
    stages = chain([(NAND2, "A", "Y"), ("sg13g2_nor3_1", "B", "Y")])
    sides = [{"B": 1}, {"A": 0}]
    with pytest.raises(PathError, match=r"stage 1 \(u1, sg13g2_nor3_1\) has side pins A but "
                                        r"sg13g2_nor3_1 has the other inputs A, C"):
        run_path(tmp_path, SAMPLE, stages, sides, [("A", "Y", None), ("B", "Y", None)],
                 next_loads(stages))


def test_start_edge_must_match_first_stage(tmp_path):
    stages, sides, groups = xnor_chain("rise")
    copy = sensitised.path_library(TYP, stages, groups, tmp_path / "copy.lib")
    netlist = sensitised.path_netlist(stages, sides, next_loads(stages), end_ports(stages),
                                      tmp_path / "copy.v")
    outputs = end_ports(stages)
    with pytest.raises(PathError, match="takes a rise edge but the path starts with a fall"):
        sensitised.path_arrival(copy, netlist, stages, sides, outputs, tmp_path / "run", "fall")
    with pytest.raises(PathError, match="path kind 'late' is neither max nor min"):
        sensitised.path_arrival(copy, netlist, stages, sides, outputs, tmp_path / "run", "rise",
                                "late")
    with pytest.raises(PathError, match=r"path netlist .*none\.v is missing"):
        sensitised.path_arrival(copy, tmp_path / "none.v", stages, sides, outputs,
                                tmp_path / "run", "rise")


# -- OpenSTA output -----------------------------------------------------------

@pytest.fixture
def inverter_inputs(tmp_path):
    stages = chain([(INV, "A", "Y")] * 2)
    copy = sensitised.path_library(SAMPLE, stages, [("A", "Y", None)] * 2, tmp_path / "inv.lib")
    netlist = sensitised.path_netlist(stages, [{}, {}], next_loads(stages), end_ports(stages),
                                      tmp_path / "inv.v")
    return copy, netlist, stages


def arrival(inputs, folder):
    copy, netlist, stages = inputs
    return sensitised.path_arrival(copy, netlist, stages, [{}, {}], end_ports(stages), folder,
                                   "rise")


@pytest.mark.parametrize("body, message", [
    ('STA "$@" | grep -v "^path_arrival end"',
     "no closing line"),
    ('STA "$@" | sed "s/^path_arrival point stage0\\/Y v/path_arrival point stage0\\/Y x/"',
     r"lines the path run does not expect .*\npath_arrival point stage0/Y x"),
    ('STA "$@" | sed "s/^path_arrival arrival .*/path_arrival arrival nan/"',
     r"path arrival 'nan' is not finite"),
    ('STA "$@" | sed "s/^path_arrival paths 1/path_arrival paths 2/"',
     r"finds 2 max paths"),
    ('STA "$@" | sed "/^path_arrival point stage1\\/A/d"',
     r"path runs through path_start rise, stage0/A rise, stage0/Y fall, stage1/Y rise, "
     r"path_end rise, not through"),
    ('STA "$@"; echo "Warning: 9999 nokit.lib line 1, made-up library warning."',
     r"errors or warnings .*\nWarning: 9999 nokit\.lib"),
    ('STA "$@"; echo "path_arrival units 1e-09 1e-12"',
     r"lines the path run does not expect .*\npath_arrival units"),
    ('STA "$@" | sed "s/^path_arrival units [^ ]*/path_arrival units 1e-12/"',
     r"time unit is 1e-12, not 1e-09"),
    ('STA "$@"; exit 3',
     "ended with exit 3"),
    ('true',
     "no closing line"),
])
def test_bad_report_fails(tmp_path, monkeypatch, inverter_inputs, body, message):
    fake_sta(monkeypatch, tmp_path, body)
    with pytest.raises(PathError, match=message):
        arrival(inverter_inputs, tmp_path / "run")


def test_unfaked_report_passes(tmp_path, monkeypatch, inverter_inputs):
    fake_sta(monkeypatch, tmp_path, 'STA "$@"')
    result = arrival(inverter_inputs, tmp_path / "run")
    assert result.log.read_text().splitlines()[-1] == "path_arrival end"


def test_missing_sta_fails(tmp_path, monkeypatch, inverter_inputs):
    monkeypatch.setattr(opensta, "STA", str(tmp_path / "no_sta"))
    with pytest.raises(PathError, match="no_sta is not on PATH"):
        arrival(inverter_inputs, tmp_path / "run")
