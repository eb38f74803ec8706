# -----------------------------------------------------------------------------
# test_libread.py
# Written Liberty read into tables
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from hence_aged import libread
from hence_aged.libread import LibertyReadError, read_arrays, read_liberty
from hence_aged.table import SlewTable, Table

ROOT    = Path(__file__).resolve().parent.parent
FRESH   = ROOT / "libraries" / "sample" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
CASES   = ROOT / "tests" / "cases" / "libread"
LIBRARY = "sg13g2_stdcell_typ_1p20V_25C_fresh"
INV     = "sg13g2_inv_1"
NAND    = "sg13g2_nand2_1"
CELLS   = [INV, NAND, "sg13g2_nor3_1", "sg13g2_buf_8"]


def cell_text(cell: str) -> str:
    """Text of one cell group of the committed library, up to the next cell."""
    text = FRESH.read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start)
    return text[start:] if end < 0 else text[start:end]


def found(pattern: str, cell: str = INV) -> tuple:
    match = re.search(pattern, cell_text(cell))
    assert match is not None, pattern
    return match.groups()


def numbers(text: str) -> list:
    return [float(item) for item in text.split(",")]


def edited(tmp_path: Path, old: str, new: str, source: Path = FRESH) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# -- Committed library --------------------------------------------------------

@pytest.fixture(scope="module")
def fresh() -> libread.Liberty:
    return read_liberty(FRESH)


def test_library_header(fresh):
    assert fresh.name == LIBRARY and fresh.path == FRESH
    assert list(fresh.cells) == CELLS
    assert fresh.attributes["leakage_power_unit"] == "1pW"
    assert fresh.attributes["time_unit"] == "1ns"
    assert fresh.group.group_name == "library"


def test_cell_rise_entry(fresh):
    index_1, index_2, first, second = found(
        r'cell_rise \(\S+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*'
        r'values \( \\\s*"([^"]*)", \\\s*"([^"]*)"')
    arc = fresh.cells[INV].timing[0]
    assert (arc.key, arc.timing_sense, arc.timing_type) == ("A->Y:default", "negative_unate",
                                                            "combinational")
    table = arc.tables["cell_rise"]
    assert isinstance(table, Table)
    assert table.index_1 == numbers(index_1) and table.index_2 == numbers(index_2)
    assert table.values[1][3] == float(second.split(",")[3])
    assert table.values[0] == numbers(first)


def test_rise_power_entry(fresh):
    second = found(r'rise_power \(\S+\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*'
                   r'values \( \\\s*"[^"]*", \\\s*"([^"]*)"')[0]
    group = fresh.cells[INV].power[0]
    assert (group.key, group.pin, group.related_pin, group.when) == ("power:A->Y:default", "Y",
                                                                     "A", None)
    assert list(group.tables) == ["rise_power", "fall_power"]
    assert group.tables["rise_power"].values[1][2] == float(second.split(",")[2])


def test_pin_capacitance_and_range(fresh):
    capacitance, rise = found(r"pin \(B\) \{[^}]*?\n\s*capacitance : ([^;]+);\n\s*"
                              r"rise_capacitance : ([^;]+);", NAND)
    low, high = found(r"pin \(B\) \{[^}]*?fall_capacitance_range \(([^,]+), ([^)]+)\);", NAND)
    pin = fresh.cells[NAND].pins["B"]
    assert (pin.direction, pin.function) == ("input", None)
    assert pin.capacitance == float(capacitance) and pin.rise_capacitance == float(rise)
    assert pin.fall_capacitance_range == (float(low), float(high))
    assert fresh.cells[NAND].pins["Y"].function == found(r'function : "([^"]+)";', NAND)[0]


def test_leakage_state_and_cell_figures(fresh):
    value = found(r'value : ([^;]+);\n\s*when : "A&!B";', NAND)[0]
    cell = fresh.cells[NAND]
    assert ("A&!B", float(value)) in cell.leakage
    assert [when for when, _ in cell.leakage] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert cell.cell_leakage_power == float(found(r"cell_leakage_power : ([^;]+);", NAND)[0])
    assert cell.area == float(found(r"area : ([^;]+);", NAND)[0])


def test_timing_and_power_in_file_order(fresh):
    nor3 = fresh.cells["sg13g2_nor3_1"]
    assert [arc.related_pin for arc in nor3.timing] == re.findall(
        r'timing \(\) \{\s*related_pin : "(\w+)";', cell_text("sg13g2_nor3_1"))
    assert [group.key for group in nor3.power] == [f"power:{pin}->Y:default"
                                                   for pin in ("A", "B", "C")]


def test_input_pin_power_is_slew_only():
    cell = read_liberty(CASES / "input_power.lib").cells[INV]
    group = cell.power[0]
    assert (group.key, group.related_pin) == ("power:none->A:default", None)
    assert isinstance(group.tables["rise_power"], SlewTable)
    assert group.tables["fall_power"].values == [-0.000398, -0.000421]
    assert cell.pins["A"].rise_capacitance_range is None


def test_single_load_table_read_as_arrays_alone(tmp_path):
    path = edited(tmp_path, 'index_2 ("0.001, 0.008181");\n'
                            '          values ("0.0194019, 0.0402287", "0.0392556, 0.0726818");',
                  'index_2 ("0.001");\n          values ("0.0194019", "0.0392556");',
                  CASES / "input_power.lib")
    with pytest.raises(LibertyReadError, match=r"sg13g2_inv_1 A->Y cell_rise cannot be read: "
                                               r"index_2 needs at least two points"):
        read_liberty(path)
    arc = read_arrays(path).cells[INV].timing[0]
    assert arc.tables["cell_rise"] == ([0.0186, 0.0966], [0.001], [[0.0194019], [0.0392556]])


# -- Refused libraries --------------------------------------------------------

def test_input_pin_power_of_two_rows_refused(tmp_path):
    path = edited(tmp_path, 'values ("-0.000398, -0.000421");',
                  'values ("-0.000398, -0.000421", "-0.000398, -0.000421");',
                  CASES / "input_power.lib")
    with pytest.raises(LibertyReadError, match=r"edited\.lib sg13g2_inv_1 A input pin fall_power "
                                               r"cannot be read: values are not one row of 2, "
                                               r"as index_1 gives"):
        read_liberty(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(LibertyReadError, match=r"library .*none\.lib is missing"):
        read_liberty(tmp_path / "none.lib")


def test_garbled_text_refused(tmp_path):
    path = edited(tmp_path, f"cell ({INV}) {{", f"cell ({INV}) {{ {{")
    with pytest.raises(LibertyReadError, match=r"library .*edited\.lib cannot be parsed"):
        read_liberty(path)


def test_values_row_of_wrong_length_refused(tmp_path):
    path = edited(tmp_path, "0.513927, 0.844197", "0.513927")
    with pytest.raises(LibertyReadError, match=r"edited\.lib sg13g2_inv_1 A->Y cell_rise cannot "
                                               r"be read: values are not 9 rows of 10"):
        read_liberty(path)


def test_row_missing_refused(tmp_path):
    path = edited(tmp_path, '"0.00841142, 0.0134854, 0.0213729, 0.0292124, 0.0517885, '
                            '0.0743658, 0.120653, 0.197229, 0.325443, 0.539137, 0.895298", \\\n',
                  "")
    with pytest.raises(LibertyReadError, match=r"sg13g2_inv_1 A->Y fall_transition cannot be "
                                               r"read: values are not 10 rows of 11"):
        read_liberty(path)


def test_non_numeric_value_refused(tmp_path):
    path = edited(tmp_path, "0.0194019, 0.024964,", "0.0194019, 0.02x4964,")
    with pytest.raises(LibertyReadError, match=r"sg13g2_inv_1 A->Y cell_rise cannot be read: "
                                               r"values entry '0\.02x4964' is not a number"):
        read_liberty(path)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.00374704;", "capacitance : 0.0037x4704;",
     r"sg13g2_inv_1 pin A capacitance '0\.0037x4704' is not a number"),
    ("capacitance : 0.00374704;", "capacitance : inf;",
     r"sg13g2_inv_1 pin A capacitance 'inf' is not finite"),
    ("rise_capacitance_range (0.00372894, 0.00375212);", "rise_capacitance_range (0.00372894);",
     r"sg13g2_inv_1 pin A rise_capacitance_range '0\.00372894' is not two numbers"),
    ("value : 40.6588;", "value : 4o.6588;",
     r"sg13g2_inv_1 leakage_power value at !A '4o\.6588' is not a number"),
    ("cell_leakage_power : 60.0937;", "cell_leakage_power : 1e999;",
     r"sg13g2_inv_1 cell_leakage_power 'inf' is not finite"),
    ("area : 5.4432;", "area : 5.44um2;", r"sg13g2_inv_1 area '5\.44um2' is not a number"),
    ('cell_rise (TIMING_DELAY_9x10) {\n          index_1 ("0.0186, 0.04239,',
     'cell_rise (TIMING_DELAY_9x10) {\n          index_1 ("0.0186, nan,',
     r"sg13g2_inv_1 A->Y cell_rise cannot be read: index_1 entry 'nan' is not finite"),
], ids=["capacitance", "infinite capacitance", "range", "leakage", "cell leakage", "area",
        "index"])
def test_bad_number_refused(tmp_path, old, new, message):
    with pytest.raises(LibertyReadError, match=message):
        read_liberty(edited(tmp_path, old, new))


def test_cell_given_twice_refused(tmp_path):
    block = cell_text(INV)
    path = edited(tmp_path, block, block + "\n  " + block)
    with pytest.raises(LibertyReadError, match=r"edited\.lib holds sg13g2_inv_1 twice"):
        read_liberty(path)


def test_timing_group_without_related_pin_refused(tmp_path):
    path = edited(tmp_path, 'timing () {\n        related_pin : "A";', "timing () {")
    with pytest.raises(LibertyReadError, match=r"edited\.lib sg13g2_inv_1 pin Y has a timing "
                                               r"group without related_pin"):
        read_liberty(path)


def test_library_without_cell_refused(tmp_path):
    text = FRESH.read_text()
    path = tmp_path / "edited.lib"
    path.write_text(text[:text.index(f"  cell ({INV})")] + "}\n")
    with pytest.raises(LibertyReadError, match=r"library .*edited\.lib holds no cell"):
        read_liberty(path)
    with pytest.raises(LibertyReadError, match=r"holds no cell"):
        read_arrays(path)
