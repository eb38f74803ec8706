# -----------------------------------------------------------------------------
# test_table.py
# Bilinear interpolation off the grid
# -----------------------------------------------------------------------------

import pytest

from hence_aged.table import SlewTable, Table, TableError, bilinear, linear

# corners of every interval differ
SLEWS  = [0.1, 0.3, 1.1]
LOADS  = [0.002, 0.01, 0.05]
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


def hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    bottom = q00 + u * (q10 - q00)
    top = q01 + u * (q11 - q01)
    return bottom + v * (top - bottom)


def test_off_grid_first_interval():
    table = Table(SLEWS, LOADS, VALUES)
    expected = hand(0.1, 0.3, 0.002, 0.01, 1.0, 3.0, 2.0, 5.0, 0.15, 0.004)
    assert table.lookup(0.15, 0.004) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.0 + 0.25 * 2.0 + 0.25 * 1.0 + 0.25 * 0.25 * 1.0)


def test_off_grid_last_interval_both_axes():
    table = Table(SLEWS, LOADS, VALUES)
    expected = hand(0.3, 1.1, 0.01, 0.05, 5.0, 9.0, 11.0, 20.0, 0.9, 0.04)
    assert table.lookup(0.9, 0.04) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(15.3125)


def test_grid_points_and_last_corner():
    table = Table(SLEWS, LOADS, VALUES)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.lookup(slew, load) == VALUES[i][j]


def test_axes_not_swapped():
    table = Table(SLEWS, LOADS, VALUES)
    assert table.lookup(0.3, 0.002) == 3.0
    assert table.lookup(0.1, 0.01) == 2.0


def test_outside_refused():
    table = Table(SLEWS, LOADS, VALUES)
    with pytest.raises(TableError, match=r"index_1 1\.2 lies outside \[0\.1, 1\.1\]"):
        table.lookup(1.2, 0.01)
    with pytest.raises(TableError, match=r"index_2 0\.001 lies outside \[0\.002, 0\.05\]"):
        table.lookup(0.2, 0.001)


def test_garbled_tables_refused():
    with pytest.raises(TableError, match="index_1 is not strictly increasing"):
        Table([0.3, 0.1, 1.1], LOADS, VALUES)
    with pytest.raises(TableError, match="values do not match the index sizes"):
        Table(SLEWS, LOADS, VALUES[:2])
    with pytest.raises(TableError, match="values hold a number that is not finite"):
        Table(SLEWS, LOADS, [[1.0, 2.0, float("nan")]] + VALUES[1:])
    with pytest.raises(TableError, match="table holds an entry that is not a number"):
        Table(SLEWS, LOADS, [["1.0", "x", "7"]] + VALUES[1:])
    with pytest.raises(TableError, match="table holds an entry that is not a number"):
        Table([0.1, None, 1.1], LOADS, VALUES)


def test_linear_last_interval():
    assert linear([0.0, 1.0, 3.0], [2.0, 4.0, 10.0], 2.5) == pytest.approx(8.5)
    assert bilinear([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0], [2.0, 4.0]], 0.5, 0.5) == pytest.approx(1.75)


# -- Slew-only tables ---------------------------------------------------------

def test_slew_table_off_the_grid_and_in_the_last_interval():
    table = SlewTable([0.1, 0.3, 1.1], [2.0, 5.0, 13.0])
    assert table.lookup(0.2) == pytest.approx(3.5)
    assert table.lookup(0.9) == pytest.approx(5.0 + 8.0 * 0.6 / 0.8)
    assert table.lookup(1.1) == pytest.approx(13.0)


def test_slew_table_round_trip():
    table = SlewTable([0.1, 0.3], [2.0, 5.0])
    assert SlewTable.from_json(table.to_json()) == table


@pytest.mark.parametrize("data, refusal", [
    ({"index_1": [0.1], "values": [1.0]},                      "needs at least two points"),
    ({"index_1": [0.3, 0.1], "values": [1.0, 2.0]},            "not strictly increasing"),
    ({"index_1": [0.1, 0.3], "values": [1.0]},                 "do not match the index size"),
    ({"index_1": [0.1, 0.3], "values": [1.0, "x"]},            "not a number"),
    ({"index_1": [0.1, 0.3], "values": [1.0, float("nan")]},   "not finite"),
    ({"index_1": [0.1, 0.3], "index_2": [1.0], "values": [1.0, 2.0]}, "has no index_2"),
])
def test_garbled_slew_table_refused(data, refusal):
    with pytest.raises(TableError, match=refusal):
        SlewTable.from_json(data)


def test_slew_table_refuses_a_point_outside():
    with pytest.raises(TableError, match=r"index 1\.2 lies outside \[0\.1, 0\.3\]"):
        SlewTable([0.1, 0.3], [2.0, 5.0]).lookup(1.2)
