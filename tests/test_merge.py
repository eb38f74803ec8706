# -----------------------------------------------------------------------------
# test_merge.py
# Late and early libraries from hand-made states
# -----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hence_aged import kit, liberty, merge
from hence_aged.build import record_path
from hence_aged.libread import read_liberty
from hence_aged.liberty import library_name
from hence_aged.merge import MergeError

ROOT    = Path(__file__).resolve().parent.parent
CORNER  = kit.DEFAULT_CORNER
PROFILE = "aged_10y_hand"
CELLS   = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1")
SLEWS   = [0.01, 0.1, 0.5]
LOADS   = [0.001, 0.01]
COMMAND = "hence-aged build --corner typ_1p20V_25C --out hand"


# -- Hand-made states ---------------------------------------------------------

def slowest_value(state: str, index: int, i: int, j: int) -> float:
    """Entries of the two states cross within one table: each is larger at every other point."""
    base = 0.1 * (index + 1) + 0.2 * i + 3.0 * j
    swing = 0.01 if (i + j) % 2 == 0 else -0.01
    return round(base + (swing if state == "fresh" else -swing), 4)


def fastest_value(state: str, index: int, i: int, j: int) -> float:
    """Fastest side state, below the slowest, crossing the other way."""
    swing = 0.005 if (i + j) % 2 == 0 else -0.005
    return round(slowest_value("fresh", index, i, j) - 0.05 - (swing if state == "fresh"
                                                               else -swing), 4)


def grid_json(value) -> dict:
    return {"index_1": SLEWS, "index_2": LOADS,
            "values": [[value(i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]}


def hand_record(cell: str, state: str) -> dict:
    kit_cell = kit.kit_cell(CORNER, cell)
    sign = 1.0 if state == "fresh" else -1.0
    record = {"cell": cell, "corner": CORNER, "state": state, "arcs": [], "left_out": [],
              "pins": {}, "power": [], "power_left_out": [], "leakage": [], "failed": None,
              "stress": []}
    for index, group in enumerate(kit_cell.timing):
        names = [name for name in merge.DELAY_TABLES if name in group.tables]
        arc = {"output": group.output, "related_pin": group.related_pin, "when": group.when,
               "tables": {name: grid_json(lambda i, j, k=index * 4 + n:
                                          slowest_value(state, k, i, j))
                          for n, name in enumerate(names)}}
        if group.when is None:
            arc["fastest"] = {name: grid_json(lambda i, j, k=index * 4 + n:
                                              fastest_value(state, k, i, j))
                              for n, name in enumerate(names)}
        record["arcs"].append(arc)
    for number, pin in enumerate(kit_cell.inputs):
        rise = round(0.003 + 0.0001 * number + sign * 0.0002, 6)
        fall = round(0.003 + 0.0001 * number - sign * 0.0002, 6)
        record["pins"][pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                               "rise_capacitance_range": [round(rise - 0.0001, 6),
                                                          round(rise + sign * 0.0001 + 0.0002, 6)],
                               "fall_capacitance_range": [round(fall - 0.0001 + sign * 0.00005, 6),
                                                          round(fall + 0.0001, 6)]}
    for index, group in enumerate(kit_cell.power):
        tables = {}
        for n, name in enumerate(merge.POWER_NAMES):
            if name not in group.tables:
                continue
            if group.related_pin is None:
                tables[name] = {"index_1": SLEWS,
                                "values": [round(0.001 * (index + n + 1) + 0.0005 * i
                                                 + sign * (0.0002 if i % 2 else -0.0002), 6)
                                           for i in range(len(SLEWS))]}
            else:
                tables[name] = grid_json(lambda i, j, k=index + n:
                                         round(0.002 * (k + 1) + 0.001 * i + 0.01 * j + sign
                                               * (0.0003 if (i + j) % 2 else -0.0003), 6))
        record["power"].append({"pin": group.pin, "related_pin": group.related_pin,
                                "when": group.when, "tables": tables})
    vectors = [dict(zip(kit_cell.inputs, (number >> shift & 1 for shift in
                                          reversed(range(len(kit_cell.inputs))))))
               for number in range(2 ** len(kit_cell.inputs))]
    for number, vector in enumerate(vectors):
        watts = (50.0 + 10.0 * number + sign * (5.0 if number % 2 else -5.0)) * 1e-12
        record["leakage"].append({"when": "&".join(pin if level else f"!{pin}"
                                                   for pin, level in vector.items()),
                                  "watts": watts})
    return record


def write_state(build: Path, state: str, records: list) -> Path:
    name = library_name(CORNER, state)
    for record in records:
        path = record_path(build, name, record["cell"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))
    return liberty.write_library(build / "lib" / f"{name}.lib", CORNER, state, records, COMMAND)


def hand_build(tmp_path: Path, swapped: bool = False, cells=CELLS, aged_cells=CELLS) -> Path:
    """Fresh and aged states of the hand cells; swapped trades their values."""
    build = tmp_path / "build"
    first, second = ("fresh", PROFILE) if not swapped else (PROFILE, "fresh")
    for state, values, chosen in (("fresh", first, cells), (PROFILE, second, aged_cells)):
        records = []
        for cell in chosen:
            record = hand_record(cell, "fresh" if values == "fresh" else "aged")
            record["state"] = state
            records.append(record)
        write_state(build, state, records)
    return build


def merged(build: Path) -> dict:
    merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    return {kind: read_liberty(merge.merged_path(build, CORNER, kind, "10y_hand"))
            for kind in merge.KINDS}


def inputs(build: Path) -> dict:
    return {state: read_liberty(build / "lib" / f"{library_name(CORNER, state)}.lib")
            for state in ("fresh", PROFILE)}


# -- Rules --------------------------------------------------------------------

@pytest.mark.parametrize("swapped", [False, True])
def test_merge_rules_in_both_orders(tmp_path, swapped):
    build = hand_build(tmp_path, swapped)
    libraries = merged(build)
    fresh, aged = inputs(build).values()
    crossed = {"late": 0, "early": 0}

    for cell in CELLS:
        late, early = libraries["late"].cells[cell], libraries["early"].cells[cell]
        a, b = fresh.cells[cell], aged.cells[cell]
        records = [json.loads(record_path(build, library_name(CORNER, state), cell).read_text())
                   for state in ("fresh", PROFILE)]

        # Delay and transition tables
        for arc_late, arc_early, arc_a, arc_b in zip(late.timing, early.timing, a.timing,
                                                     b.timing):
            assert arc_late.key == arc_early.key == arc_a.key == arc_b.key
            fastest = [next(item["fastest"] for item in record["arcs"]
                            if item["related_pin"] == arc_a.related_pin and item["when"] is None)
                       for record in records] if arc_a.when is None else None
            for name, table in arc_a.tables.items():
                other = arc_b.tables[name].values
                assert arc_late.tables[name].values == [
                    [max(x, y) for x, y in zip(row, row_other)]
                    for row, row_other in zip(table.values, other)]
                if fastest is None:
                    early_expected = [[min(x, y) for x, y in zip(row, row_other)]
                                      for row, row_other in zip(table.values, other)]
                else:
                    early_expected = [[min(x, y) for x, y in zip(row, row_other)]
                                      for row, row_other in zip(fastest[0][name]["values"],
                                                                fastest[1][name]["values"])]
                assert arc_early.tables[name].values == early_expected
                crossed["late"] += len({x > y for row, row_other in zip(table.values, other)
                                        for x, y in zip(row, row_other)}) == 2
                crossed["early"] += len({x < y for row, row_other in zip(table.values, other)
                                         for x, y in zip(row, row_other)}) == 2

        # Pin capacitance and ranges
        for pin in kit.kit_cell(CORNER, cell).inputs:
            for name in merge.CAPACITANCES:
                values = (getattr(a.pins[pin], name), getattr(b.pins[pin], name))
                assert values[0] != values[1]
                assert getattr(late.pins[pin], name) == max(values)
                assert getattr(early.pins[pin], name) == min(values)
            for name in merge.RANGES:
                low = (getattr(a.pins[pin], name)[0], getattr(b.pins[pin], name)[0])
                high = (getattr(a.pins[pin], name)[1], getattr(b.pins[pin], name)[1])
                assert getattr(late.pins[pin], name) == (max(low), max(high))
                assert getattr(early.pins[pin], name) == (min(low), min(high))

        # Internal power and leakage, the larger in both
        for library in (late, early):
            for group, group_a, group_b in zip(library.power, a.power, b.power):
                assert group.key == group_a.key == group_b.key
                for name, table in group.tables.items():
                    first, second = group_a.tables[name].values, group_b.tables[name].values
                    if isinstance(first[0], list):
                        expected = [[max(x, y) for x, y in zip(r, s)]
                                    for r, s in zip(first, second)]
                    else:
                        expected = [max(x, y) for x, y in zip(first, second)]
                    assert table.values == expected
            assert [when for when, _ in library.leakage] == [when for when, _ in a.leakage]
            assert [value for _, value in library.leakage] == pytest.approx(
                [max(value, other) for (_, value), (_, other) in zip(a.leakage, b.leakage)],
                rel=1e-6)
            assert library.cell_leakage_power == pytest.approx(
                sum(value for _, value in library.leakage) / len(library.leakage), rel=1e-5)

    assert crossed["late"] > 0 and crossed["early"] > 0


def test_merged_header_names_inputs_rules_and_corner(tmp_path):
    libraries = merged(hand_build(tmp_path))
    for kind, library in libraries.items():
        assert library.name == f"sg13g2_stdcell_{CORNER}_{kind}_10y_hand"
        assert library.path.stem == library.name
        text = library.path.read_text()
        head = " ".join(text[:text.index("library (")].lower().split())
        assert (f"{kind} library of sg13g2_stdcell_{CORNER}_fresh.lib, built by "
                f"{COMMAND}").lower() in head
        assert f"sg13g2_stdcell_{CORNER}_aged_10y_hand.lib, built by {COMMAND}".lower() in head
        assert ("the larger of the fresh and the aged entry" if kind == "late"
                else "the smaller of the fresh and the aged entry") in head
        assert "internal power and leakage take the larger" in head
        assert f"operating_conditions ({kit.LIBRARY_PREFIX}_{CORNER})" in text


def test_merge_summary_counts_sources(tmp_path):
    build = hand_build(tmp_path)
    summary = merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    counts = summary["tables"]["cell_rise"]
    assert counts["entries"] > 0
    assert 0 < counts["late_fresh"] < counts["entries"]
    assert 0 < counts["early_aged"] < counts["entries"]
    assert counts["late_equal"] == 0 and counts["early_equal"] == 0
    assert counts["largest_gap"] > 0 and "at slew" in counts["where"]
    assert json.loads(merge.report_path(build, CORNER, "10y_hand").read_text()) == summary


def test_swapped_min_and_max_fail_the_rules(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "hence_aged", copy / "hence_aged",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    patch = ROOT / "tests" / "faults" / "merge_min_max_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
    completed = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
         "tests/test_merge.py::test_merge_rules_in_both_orders"],
        cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
        capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert completed.returncode == 1, completed.stdout[-2000:]
    assert "2 failed" in completed.stdout


def test_equal_tables_count_as_equal(tmp_path):
    build = tmp_path / "build"
    for state in ("fresh", PROFILE):
        records = []
        for cell in CELLS:
            record = hand_record(cell, "fresh")
            record["state"] = state
            records.append(record)
        write_state(build, state, records)

    summary = merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    for name in merge.DELAY_TABLES:
        counts = summary["tables"][name]
        assert counts["entries"] > 0, name
        assert (counts["late_fresh"], counts["late_equal"]) == (0, counts["entries"]), name
        assert (counts["early_aged"], counts["early_equal"]) == (0, counts["entries"]), name


def test_summary_lines_pass_over_a_table_without_entries():
    where = "sg13g2_inv_1 A->Y:default cell_rise at slew 0.1 ns load 0.01 pF"
    summary = {"libraries": {"late": "late.lib", "early": "early.lib"},
               "left_out": ["sg13g2_mux2_1: left out, not in the aged_10y_hand library"],
               "tables": {"cell_rise": {"entries": 4, "late_fresh": 1, "late_equal": 1,
                                        "early_aged": 3, "early_equal": 0,
                                        "largest_gap": 0.0125, "where": where},
                          "cell_fall": vars(merge.Counts())}}
    assert merge.summary_lines(summary) == [
        "wrote late.lib", "wrote early.lib",
        f"cell_rise: 4 entries, late from fresh 25.0%, early from aged 75.0%, largest gap "
        f"12.50 ps at {where}",
        "left out of both: sg13g2_mux2_1: left out, not in the aged_10y_hand library"]


# -- Cells in one state and refused inputs ------------------------------------

def test_cell_in_one_state_left_out_of_both(tmp_path):
    build = hand_build(tmp_path, aged_cells=CELLS[:3])
    summary = merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    assert summary["left_out"] == [f"sg13g2_mux2_1: left out, not in the {PROFILE} library"]
    for kind in merge.KINDS:
        library = read_liberty(merge.merged_path(build, CORNER, kind, "10y_hand"))
        assert list(library.cells) == list(CELLS[:3])


def test_arc_left_out_of_one_state_left_out_of_both(tmp_path):
    build = hand_build(tmp_path)
    aged_name = library_name(CORNER, PROFILE)
    record = hand_record("sg13g2_xnor2_1", "aged")
    record["state"] = PROFILE
    arc = next(item for item in record["arcs"] if item["related_pin"] == "B"
               and item["when"] == "A")
    record["arcs"].remove(arc)
    record["left_out"].append({"arc": "B->Y:A", "reason": "cell_rise missed its bound"})
    records = [record if cell == "sg13g2_xnor2_1" else
               json.loads(record_path(build, aged_name, cell).read_text()) for cell in CELLS]
    write_state(build, PROFILE, records)

    summary = merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    assert summary["left_out"] == [f"sg13g2_xnor2_1 B->Y:A: left out, {PROFILE}: cell_rise "
                                   f"missed its bound"]
    for kind in merge.KINDS:
        library = read_liberty(merge.merged_path(build, CORNER, kind, "10y_hand"))
        keys = [arc.key for arc in library.cells["sg13g2_xnor2_1"].timing]
        assert "B->Y:A" not in keys and "B->Y:!A" in keys


def test_grids_that_differ_refused(tmp_path):
    build = hand_build(tmp_path)
    aged_name = library_name(CORNER, PROFILE)
    records = [json.loads(record_path(build, aged_name, cell).read_text()) for cell in CELLS]
    for arc in records[1]["arcs"]:
        for table in list(arc["tables"].values()) + list(arc["fastest"].values()):
            table["index_2"] = [0.001, 0.02]
    for group in records[1]["power"]:
        for table in group["tables"].values():
            table["index_2"] = [0.001, 0.02]
    write_state(build, PROFILE, records)
    with pytest.raises(MergeError, match=r"sg13g2_nand2_1 A->Y:default \w+ has another grid in "
                                         r"the fresh and the aged library"):
        merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    assert not list((build / "lib").glob("*_late_*.lib"))


def test_input_without_inverter_refused(tmp_path):
    build = hand_build(tmp_path, aged_cells=CELLS[1:])
    with pytest.raises(MergeError, match=rf"{PROFILE} input .* lacks sg13g2_inv_1$"):
        merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")
    assert not list((build / "lib").glob("*_early_*.lib"))


def test_input_that_is_no_liberty_refused(tmp_path):
    build = hand_build(tmp_path)
    (build / "lib" / f"{library_name(CORNER, 'fresh')}.lib").write_text("not a library {\n")
    with pytest.raises(MergeError, match=r"fresh input .*_fresh\.lib: "):
        merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")


def test_record_without_fastest_tables_refused(tmp_path):
    build = hand_build(tmp_path)
    path = record_path(build, library_name(CORNER, PROFILE), "sg13g2_inv_1")
    record = json.loads(path.read_text())
    del record["arcs"][0]["fastest"]
    path.write_text(json.dumps(record))
    with pytest.raises(MergeError, match=rf"{PROFILE} sg13g2_inv_1 A->Y:default: the stored "
                                         r"record holds no fastest side state tables"):
        merge.merge_build(build, CORNER, PROFILE, "hence-aged merge (test)")


# -- Committed sample ---------------------------------------------------------

SAMPLE = ROOT / "libraries" / "sample"


def sample_cell(corner: str, state: str, cell: str):
    library = parse_liberty((SAMPLE / f"sg13g2_stdcell_{corner}_{state}.lib").read_text())
    return next(group for group in library.get_groups("cell") if group.args[0] == cell)


def timing_entry(cell_group, table: str, i: int, j: int) -> float:
    pin = next(group for group in cell_group.get_groups("pin") if group.args[0] in ("Y", "X"))
    arc = pin.get_groups("timing")[0]
    return float(arc.get_groups(table)[0].get_array("values")[i][j])


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p65V_m40C"])
def test_one_entry_of_each_merged_sample(corner):
    states = {state: sample_cell(corner, state, "sg13g2_inv_1")
              for state in ("fresh", "aged_10y_skewed", "late_10y_skewed", "early_10y_skewed")}
    fresh, aged = (timing_entry(states[state], "cell_fall", 2, 3)
                   for state in ("fresh", "aged_10y_skewed"))
    assert fresh != aged
    assert timing_entry(states["late_10y_skewed"], "cell_fall", 2, 3) == max(fresh, aged)
    assert timing_entry(states["early_10y_skewed"], "cell_fall", 2, 3) == \
        pytest.approx(min(fresh, aged), rel=1e-5)

    # Pin capacitance and leakage of the same cell
    rise = {state: float(next(pin for pin in group.get_groups("pin")
                              if pin.args[0] == "A").get("rise_capacitance"))
            for state, group in states.items()}
    assert rise["late_10y_skewed"] == max(rise["fresh"], rise["aged_10y_skewed"])
    assert rise["early_10y_skewed"] == min(rise["fresh"], rise["aged_10y_skewed"])
    leakage = {state: max(float(entry.get("value")) for entry in group.get_groups("leakage_power"))
               for state, group in states.items()}
    assert leakage["late_10y_skewed"] == leakage["early_10y_skewed"] == \
        pytest.approx(max(leakage["fresh"], leakage["aged_10y_skewed"]), rel=1e-5)
