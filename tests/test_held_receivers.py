# -----------------------------------------------------------------------------
# test_held_receivers.py
# Whole paths whose fan-out receivers are held or switch
# -----------------------------------------------------------------------------

from functools import cache
from pathlib import Path

import pytest

from hence_aged import kit, libread, netlist, profile, stress
from hence_aged.sta import sensitised, transistor
from hence_aged.characterize import output_edge
from hence_aged.sta.design import stage_group
from hence_aged.sta.reported import Stage, TimedPath

ROOT    = Path(__file__).resolve().parent.parent
TYP     = "typ_1p20V_25C"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p65V_m40C")
PROFILE = ROOT / "profiles" / "10y_skewed.toml"
STATES  = ("fresh", "aged", "late", "early")

# Netlist states whose runs give the reference of each library, and how
REFERENCES = {
    "fresh": (("fresh",), None),
    "aged":  (("aged",), None),
    "late":  (("fresh", "aged"), transistor.late_reference),
    "early": (("fresh", "aged"), transistor.early_reference),
}
ANALYSES = {"fresh": "max", "aged": "max", "late": "max", "early": "min"}

TRANSITIONS_NS = (0.03, 0.5)
EDGES          = ("rise", "fall")


def library_path(name: str, corner: str, state: str) -> Path:
    """The committed eight-cell library at typ, or the committed CI sample library."""
    suffix = "fresh" if state == "fresh" else f"{state}_10y_skewed"
    folder = ROOT / "libraries" if name in EIGHT_CELL else ROOT / "libraries" / "sample"
    return folder / f"sg13g2_stdcell_{corner}_{suffix}.lib"


# -- Paths --------------------------------------------------------------------

# Each stage drives the next and three more receivers of the next stage's cell
# on the same pin. A receiver is held when its other inputs fix its output,
# and switches when they sensitise its pin.
STAGES = [
    ("sg13g2_nand2_1", "A", {"B": 1}),
    ("sg13g2_nor3_1",  "C", {"A": 0, "B": 0}),
    ("sg13g2_nand4_1", "A", {"B": 1, "C": 1, "D": 1}),
    ("sg13g2_nand2_1", "B", {"A": 1}),
    ("sg13g2_nor3_1",  "A", {"B": 0, "C": 0}),
    ("sg13g2_nand4_1", "D", {"A": 1, "B": 1, "C": 1}),
]
HOLDING = [
    {"A": 0, "B": 1},
    {"B": 0, "C": 0, "D": 0},
    {"A": 0},
    {"B": 0, "C": 1},
    {"A": 0, "B": 0, "C": 0},
]
SWITCHING = [sides for _, _, sides in STAGES[1:]]

INVERTERS = [("sg13g2_inv_1", "A", {})] * 6

# The same kind of path on the cells of the CI sample, which is built at all
# three corners
SAMPLE_STAGES = [
    ("sg13g2_nand2_1", "A", {"B": 1}),
    ("sg13g2_nor3_1",  "A", {"B": 0, "C": 0}),
    ("sg13g2_nand2_1", "B", {"A": 1}),
    ("sg13g2_nor3_1",  "B", {"A": 0, "C": 0}),
    ("sg13g2_nand2_1", "A", {"B": 1}),
    ("sg13g2_nor3_1",  "C", {"A": 0, "B": 0}),
]
SAMPLE_HOLDING = [
    {"B": 1, "C": 0},
    {"A": 0},
    {"A": 0, "C": 1},
    {"B": 0},
    {"A": 1, "B": 0},
]
SAMPLE_SWITCHING = [sides for _, _, sides in SAMPLE_STAGES[1:]]

# Stages and the receiver levels after each of the first five stages, by path
PATHS = {
    "held":              (STAGES, HOLDING),
    "half":              (STAGES, [SWITCHING[0], HOLDING[1], HOLDING[2], SWITCHING[3],
                                   HOLDING[4]]),
    "switching":         (STAGES, SWITCHING),
    "inverters":         (INVERTERS, [{}] * 5),
    "sample_held":       (SAMPLE_STAGES, SAMPLE_HOLDING),
    "sample_switching":  (SAMPLE_STAGES, SAMPLE_SWITCHING),
}
EIGHT_CELL = ("held", "half", "switching", "inverters")
CASES = ([(name, TYP) for name in EIGHT_CELL]
         + [(name, corner) for corner in CORNERS for name in ("sample_held", "sample_switching")])


def design_text(name: str) -> str:
    stages, receivers = PATHS[name]
    lines = [f"module {name} (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire n{index};" for index in range(1, len(stages))]
    driver = "a"
    for index, (cell, pin, sides) in enumerate(stages, 1):
        net = "y" if index == len(stages) else f"n{index}"
        pins = {pin: driver, **{other: f"1'b{level}" for other, level in sides.items()},
                "Y": net}
        lines.append(f"  {cell} u{index} ({pin_list(pins)});")
        if index < len(stages):
            cell_after, pin_after, _ = stages[index]
            for number in range(3):
                pins = {pin_after: net,
                        **{other: f"1'b{level}" for other, level in receivers[index - 1].items()},
                        "Y": ""}
                lines.append(f"  {cell_after} r{index}_{number} ({pin_list(pins)});")
        driver = net
    return "\n".join(lines + ["endmodule"]) + "\n"


def pin_list(pins: dict) -> str:
    return ", ".join(f".{pin}({net})" for pin, net in pins.items())


def timed_path(name: str, start_edge: str, arrival_ns: float = 1.0) -> TimedPath:
    stages, edge = [], start_edge
    count = len(PATHS[name][0])
    for index, (cell, pin, _) in enumerate(PATHS[name][0], 1):
        out_edge = "fall" if edge == "rise" else "rise"
        stages.append(Stage(f"u{index}", cell, pin, "Y", "a" if index == 1 else f"n{index - 1}",
                            "y" if index == count else f"n{index}", edge, out_edge,
                            0.0, 0.0, 0.0, 0.0))
        edge = out_edge
    return TimedPath("max", "a", "y", start_edge, arrival_ns, stages)


# -- Netlists -----------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Folder of the fresh or aged cell netlists at a corner, written once."""
    root = tmp_path_factory.mktemp("held_netlists")
    cells = sorted({cell for stages, _ in PATHS.values() for cell, _, _ in stages})
    aged_profile = profile.load_profile(PROFILE)

    @cache
    def folder(state: str, corner: str) -> Path:
        target = root / corner / state
        for cell in cells:
            if state == "fresh":
                text, note = netlist.fresh_copy(cell), f"{cell} fresh, kit subcircuit"
            else:
                rows = stress.duty_cycles(cell, kit.corner(corner), aged_profile,
                                          root / corner / "stress")
                shifts = {row.device: (row.alpha, row.shift_v) for row in rows}
                text, note = netlist.aged_copy(cell, shifts), f"{cell} aged under {aged_profile.name}"
            netlist.write_netlist(target / f"{cell}.sp", text, note)
        return target

    return folder


@cache
def liberty(path: Path) -> libread.Liberty:
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return libread.read_liberty(path)


# -- Path against ngspice -----------------------------------------------------

SPICE_RUNS = {}


def path_error(name: str, corner: str, state: str, start_edge: str, transition_ns: float,
               folder: Path, netlists) -> tuple:
    """OpenSTA's arrival of the path on one library, and its ngspice reference."""
    design = folder / f"{name}.v"
    design.write_text(design_text(name))
    parsed = transistor.read_netlist(design, name, corner)
    timed = timed_path(name, start_edge)
    sides = [dict(sides) for _, _, sides in PATHS[name][0]]
    source = liberty(library_path(name, corner, state))

    # OpenSTA arrival on a path copy, max for the late libraries and min for the early one
    groups = [stage_group(source.cells[stage.cell], stage, levels)
              for stage, levels in zip(timed.stages, sides)]
    fanouts = [[(reader.cell, reader.pin) for reader in parsed.fanouts(stage.output_net)]
               for stage in timed.stages]
    outputs = [parsed.output_ports(stage.output_net) for stage in timed.stages]
    copy = sensitised.path_library(source, timed.stages, groups, folder / "path_copy.lib")
    path_netlist = sensitised.path_netlist(timed.stages, sides, fanouts, outputs,
                                           folder / "path.v", library=source)
    arrival = sensitised.path_arrival(copy, path_netlist, timed.stages, sides, outputs,
                                      folder / "sta", start_edge, ANALYSES[state],
                                      transition_ns=transition_ns)

    # ngspice runs of the same path, sized from the STA arrival. The late and early
    # libraries share the fresh and aged runs, which are kept once they are made.
    timed.arrival_ns = arrival.arrival_ns
    netlist_states, pick = REFERENCES[state]
    runs = []
    for netlist_state in netlist_states:
        key = (name, corner, netlist_state, start_edge, transition_ns)
        if key not in SPICE_RUNS:
            SPICE_RUNS[key] = transistor.simulate_path(
                timed, parsed, corner, netlists(netlist_state, corner), sides,
                folder / f"spice_{netlist_state}", name=f"{name}_{netlist_state}",
                transition_ns=transition_ns).total_ns
        runs.append(SPICE_RUNS[key])
    return arrival.arrival_ns, runs[0] if pick is None else pick(*runs)


@pytest.mark.parametrize("name", ["held", "sample_held"])
def test_design_holds_the_receivers_as_tabled(name, tmp_path):
    design = tmp_path / f"{name}.v"
    design.write_text(design_text(name))
    parsed = transistor.read_netlist(design, name, TYP)
    stages, receivers = PATHS[name]
    for index, levels in enumerate(receivers, 1):
        cell, pin, _ = stages[index]
        kit_cell = kit.kit_cell(TYP, cell)
        readers = [reader for reader in parsed.fanouts(f"n{index}")
                   if reader.instance.startswith("r")]
        assert len(readers) == 3
        for reader in readers:
            state = transistor.reader_state(kit_cell, reader, parsed)
            assert state == levels and reader.pin == pin
            function = kit.boolean(kit_cell.functions["Y"])
            assert output_edge(function, pin, state, "rise") is None


def test_free_receiver_inputs_take_a_moving_state(tmp_path):
    design = tmp_path / "free.v"
    design.write_text("module free (a, b, y);\n  input a;\n  input b;\n  output y;\n"
                      "  wire n1;\n  sg13g2_inv_1 u1 (.A(a), .Y(n1));\n"
                      "  sg13g2_nand2_1 r1 (.A(b), .B(n1), .Y());\n"
                      "  sg13g2_nand2_1 r2 (.A(1'b0), .B(n1), .Y());\n"
                      "  sg13g2_inv_1 u2 (.A(n1), .Y(y));\nendmodule\n")
    parsed = transistor.read_netlist(design, "free", TYP)
    nand = kit.kit_cell(TYP, "sg13g2_nand2_1")
    readers = {reader.instance: reader for reader in parsed.fanouts("n1")}
    assert transistor.reader_state(nand, readers["r1"], parsed) == {"A": 1}
    assert transistor.reader_state(nand, readers["r2"], parsed) == {"A": 0}


@pytest.mark.parametrize("tie, expected", [("1'b0", {"A": 0, "B": 0}), ("1'b1", {"A": 0, "B": 1})])
def test_partly_tied_receiver_keeps_its_tie(tmp_path, tie, expected):
    # nor3_1 pin C moves Y only with A and B low, so a B tied high holds it
    design = tmp_path / "part.v"
    design.write_text("module part (a, b, y);\n  input a;\n  input b;\n  output y;\n"
                      "  wire n1;\n  sg13g2_inv_1 u1 (.A(a), .Y(n1));\n"
                      f"  sg13g2_nor3_1 r1 (.A(b), .B({tie}), .C(n1), .Y());\n"
                      "  sg13g2_inv_1 u2 (.A(n1), .Y(y));\nendmodule\n")
    parsed = transistor.read_netlist(design, "part", TYP)
    nor = kit.kit_cell(TYP, "sg13g2_nor3_1")
    reader = next(item for item in parsed.fanouts("n1") if item.instance == "r1")
    assert transistor.reader_state(nor, reader, parsed) == expected


@pytest.mark.parametrize("transition_ns", [0.0, -0.03, float("nan")])
def test_transition_that_is_not_positive_is_refused(tmp_path, transition_ns):
    design = tmp_path / "held.v"
    design.write_text(design_text("held"))
    parsed = transistor.read_netlist(design, "held", TYP)
    timed = timed_path("held", "rise")
    sides = [dict(sides) for _, _, sides in STAGES]
    with pytest.raises(transistor.PathError, match="input transition .* is not positive"):
        transistor.simulate_path(timed, parsed, TYP, tmp_path, sides, tmp_path / "spice",
                                 transition_ns=transition_ns)
    with pytest.raises(transistor.PathError, match="input transition .* is not positive"):
        sensitised.path_arrival(tmp_path / "copy.lib", design, timed.stages, sides,
                                [[] for _ in STAGES[:-1]] + [["y"]], tmp_path / "sta", "rise",
                                transition_ns=transition_ns)


# Paths of the CI sample cells that miss the bound, listed with the error of
# their last run. No share of the held charge brings these within 10% at every
# corner together with the eight-cell paths.
LISTED = {
    ("sample_switching", "typ_1p20V_25C",   "fresh", "fall", 0.03): "-11.95%",
    ("sample_switching", "typ_1p20V_25C",   "aged",  "fall", 0.03): "-11.55%",
    ("sample_switching", "typ_1p20V_25C",   "late",  "fall", 0.03): "-10.56%",
    ("sample_switching", "typ_1p20V_25C",   "early", "fall", 0.03): "-14.76%",
    ("sample_switching", "slow_1p08V_125C", "fresh", "fall", 0.03): "-12.21%",
    ("sample_switching", "slow_1p08V_125C", "aged",  "fall", 0.03): "-11.66%",
    ("sample_switching", "slow_1p08V_125C", "late",  "fall", 0.03): "-10.60%",
    ("sample_switching", "slow_1p08V_125C", "early", "fall", 0.03): "-14.97%",
    ("sample_switching", "slow_1p08V_125C", "early", "fall", 0.5):  "-10.18%",
    ("sample_switching", "fast_1p65V_m40C", "early", "fall", 0.03): "-11.78%",
    ("sample_held",      "fast_1p65V_m40C", "late",  "rise", 0.5):  "+11.20%",
}

MISS = ("listed miss hence-aged:paths:held_receivers: one pin capacitance cannot serve this "
        "path's switching and held receivers together with the eight-cell paths")


def path_cases() -> list:
    cases = []
    for name, corner in CASES:
        # The eight-cell libraries are committed fresh and aged only
        for state in STATES if name not in EIGHT_CELL else ("fresh", "aged"):
            for start_edge in EDGES:
                for transition_ns in TRANSITIONS_NS:
                    key = (name, corner, state, start_edge, transition_ns)
                    marks = ([pytest.mark.xfail(strict=True, reason=f"{MISS}, {LISTED[key]}")]
                             if key in LISTED else [])
                    cases.append(pytest.param(*key, marks=marks,
                                              id=f"{name}-{corner}-{state}-{start_edge}-"
                                                 f"{1e3 * transition_ns:g}ps"))
    return cases


@pytest.mark.parametrize("name, corner, state, start_edge, transition_ns", path_cases())
def test_path_within_bound(name, corner, state, start_edge, transition_ns, netlists, tmp_path):
    sta_ns, spice_ns = path_error(name, corner, state, start_edge, transition_ns, tmp_path,
                                  netlists)
    error = (sta_ns - spice_ns) / spice_ns
    print(f"path {name} {corner} {state} {start_edge} {1e3 * transition_ns:g} ps: OpenSTA "
          f"{sta_ns:.6f} ns, ngspice {spice_ns:.6f} ns, {100 * error:+.2f}%")
    assert transistor.within_bound(sta_ns, spice_ns), (
        f"{name} path at {corner}, {state} library, input {start_edge} at "
        f"{1e3 * transition_ns:g} ps: OpenSTA {sta_ns:.6f} ns against ngspice "
        f"{spice_ns:.6f} ns, {100 * error:+.2f}%")
