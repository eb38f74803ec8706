# -----------------------------------------------------------------------------
# test_held_receivers.py
# Whole paths whose fan-out receivers are held or switch
# -----------------------------------------------------------------------------

import itertools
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


def library_path(libraries: str, corner: str, state: str) -> Path:
    """The committed eight-cell library at typ, or the committed CI sample library."""
    suffix = "fresh" if state == "fresh" else f"{state}_10y_skewed"
    folder = ROOT / "libraries" if libraries == "eight" else ROOT / "libraries" / "sample"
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
    "held":                     (STAGES, HOLDING),
    "half":                     (STAGES, [SWITCHING[0], HOLDING[1], HOLDING[2], SWITCHING[3],
                                          HOLDING[4]]),
    "switching":                (STAGES, SWITCHING),
    "inverters":                (INVERTERS, [{}] * 5),
    "sample_held":              (SAMPLE_STAGES, SAMPLE_HOLDING),
    "sample_switching":         (SAMPLE_STAGES, SAMPLE_SWITCHING),
    "sample_held_loaded":       (SAMPLE_STAGES, SAMPLE_HOLDING),
    "sample_switching_loaded":  (SAMPLE_STAGES, SAMPLE_SWITCHING),
}

# Every receiver of a loaded path drives one sg13g2_inv_1
LOADED = ("sample_held_loaded", "sample_switching_loaded")

# Path, libraries and corner of each case. The eight-cell libraries are
# committed at typ_1p20V_25C only, and the CI sample at all three corners.
SAMPLE_PATHS = ("sample_held", "sample_switching") + LOADED
CASES = ([(name, "eight", TYP) for name in ("held", "half", "switching", "inverters",
                                              "sample_switching_loaded")]
         + [(name, "sample", corner) for corner in CORNERS for name in SAMPLE_PATHS])

# Paths of the same stages with held and with switching receivers
PAIRS = {"switching": "held", "sample_switching": "sample_held",
         "sample_switching_loaded": "sample_held_loaded"}

# Inverters have no holding state, so their paths keep the 10% of a whole path
RECEIVER_CLASS = tuple(name for name in PATHS if name != "inverters")


def design_text(name: str) -> str:
    stages, receivers = PATHS[name]
    wires = [f"n{index}" for index in range(1, len(stages))]
    cells = []
    driver = "a"
    for index, (cell, pin, sides) in enumerate(stages, 1):
        net = "y" if index == len(stages) else f"n{index}"
        pins = {pin: driver, **{other: f"1'b{level}" for other, level in sides.items()},
                "Y": net}
        cells.append(f"  {cell} u{index} ({pin_list(pins)});")
        if index < len(stages):
            cell_after, pin_after, _ = stages[index]
            for number in range(3):
                load = f"m{index}_{number}" if name in LOADED else ""
                pins = {pin_after: net,
                        **{other: f"1'b{level}" for other, level in receivers[index - 1].items()},
                        "Y": load}
                cells.append(f"  {cell_after} r{index}_{number} ({pin_list(pins)});")
                if load:
                    wires.append(load)
                    cells.append(f"  sg13g2_inv_1 l{index}_{number} (.A({load}), .Y());")
        driver = net
    lines = [f"module {name} (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire {wire};" for wire in wires] + cells + ["endmodule"]
    return "\n".join(lines) + "\n"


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


def path_error(name: str, libraries: str, corner: str, state: str, start_edge: str,
               transition_ns: float, folder: Path, netlists) -> tuple:
    """OpenSTA's arrival of the path on one library, and its ngspice reference."""
    design = folder / f"{name}.v"
    design.write_text(design_text(name))
    parsed = transistor.read_netlist(design, name, corner)
    timed = timed_path(name, start_edge)
    sides = [dict(sides) for _, _, sides in PATHS[name][0]]
    source = liberty(library_path(libraries, corner, state))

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


@pytest.mark.parametrize("name", ["held", "sample_held", "sample_held_loaded"])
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


def path_cases() -> list:
    cases = []
    for name, libraries, corner in CASES:
        # The eight-cell libraries are committed fresh and aged only
        for state in STATES if libraries == "sample" else ("fresh", "aged"):
            for start_edge in EDGES:
                for transition_ns in TRANSITIONS_NS:
                    cases.append(pytest.param(
                        name, libraries, corner, state, start_edge, transition_ns,
                        id=f"{name}-{libraries}-{corner}-{state}-{start_edge}-"
                           f"{1e3 * transition_ns:g}ps"))
    return cases


@pytest.mark.parametrize("name, libraries, corner, state, start_edge, transition_ns",
                         path_cases())
def test_path_within_bound(name, libraries, corner, state, start_edge, transition_ns,
                           netlists, tmp_path):
    share = (transistor.RECEIVER_BOUND_SHARE if name in RECEIVER_CLASS
             else transistor.BOUND_SHARE)
    sta_ns, spice_ns = path_error(name, libraries, corner, state, start_edge, transition_ns,
                                  tmp_path, netlists)
    error = (sta_ns - spice_ns) / spice_ns
    print(f"path {name} {libraries} {corner} {state} {start_edge} {1e3 * transition_ns:g} ps: "
          f"OpenSTA {sta_ns:.6f} ns, ngspice {spice_ns:.6f} ns, {100 * error:+.2f}%, "
          f"bound {100 * share:g}%")
    assert transistor.within_bound(sta_ns, spice_ns, share), (
        f"{name} path at {corner}, {libraries} {state} library, input {start_edge} at "
        f"{1e3 * transition_ns:g} ps: OpenSTA {sta_ns:.6f} ns against ngspice "
        f"{spice_ns:.6f} ns, {100 * error:+.2f}%, bound {100 * share:g}%")


# -- Class bound --------------------------------------------------------------

def test_receiver_bound_stands_on_its_spread(netlists, tmp_path):
    # The ngspice runs come from the cache where the path cases ran before. A
    # run that is missing is made through its path case, whose STA arrival
    # sizes the run.
    spreads = []
    for switching, held in PAIRS.items():
        libraries = "eight" if switching == "switching" else "sample"
        corners = (TYP,) if libraries == "eight" else CORNERS
        for corner, state, start_edge, transition_ns in itertools.product(
                corners, ("fresh", "aged"), EDGES, TRANSITIONS_NS):
            runs = {}
            for name in (held, switching):
                key = (name, corner, state, start_edge, transition_ns)
                if key not in SPICE_RUNS:
                    folder = tmp_path / "_".join(str(part) for part in key)
                    folder.mkdir()
                    path_error(name, libraries, corner, state, start_edge, transition_ns,
                               folder, netlists)
                runs[name] = SPICE_RUNS[key]
            spread = transistor.receiver_spread(runs[held], runs[switching])
            print(f"spread {switching} {corner} {state} {start_edge} "
                  f"{1e3 * transition_ns:g} ps: held {runs[held]:.6f} ns, switching "
                  f"{runs[switching]:.6f} ns, {100 * spread:.2f}%")
            spreads.append(spread)
    share = transistor.receiver_bound(spreads)
    print(f"widest spread {100 * max(spreads):.2f}%, class bound {100 * share:g}%")
    assert share == transistor.RECEIVER_BOUND_SHARE, (
        f"the widest held-to-switching spread, {100 * max(spreads):.2f}%, gives a bound of "
        f"{100 * share:g}% where {100 * transistor.RECEIVER_BOUND_SHARE:g}% is written")
