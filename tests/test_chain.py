# -----------------------------------------------------------------------------
# test_chain.py
# Inverter chain against summed library delays
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from hence_aged import chain
from hence_aged.chain import ChainError, check_chain, extended, within_bound
from hence_aged.table import Table

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "chain"
CORNER   = "typ_1p20V_25C"
FRESH    = "sg13g2_stdcell_typ_1p20V_25C_fresh"
AGED     = "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed"

PIN_CAPACITANCE = re.compile(r"^(\s*(?:rise_|fall_)?capacitance(?:_range)?\s*[:(])([^;]*);$",
                             re.MULTILINE)


def sample(name: str) -> tuple:
    library = ROOT / "build" / "sample" / "lib" / f"{name}.lib"
    netlist = ROOT / "build" / "netlists" / name / "sg13g2_inv_1.sp"
    for path in (library, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is missing: build the CI sample first (make sample)")
    return library, netlist


def doubled_copy(source: Path, target: Path) -> Path:
    text = source.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    end = text.find("\n  cell (", start)
    end = len(text) if end < 0 else end

    def double(match):
        numbers = re.sub(r"[0-9.eE+-]+", lambda number: f"{2 * float(number.group(0)):.6g}",
                         match.group(2))
        return f"{match.group(1)}{numbers};"
    block, count = PIN_CAPACITANCE.subn(double, text[start:end])
    assert count == 5, f"expected five pin capacitance lines in sg13g2_inv_1, found {count}"
    target.write_text(text[:start] + block + text[end:])
    return target


# -- Runs on the CI sample ----------------------------------------------------

@pytest.mark.parametrize("name", [FRESH, AGED])
def test_sample_chain_within_bound(tmp_path, name):
    library, netlist = sample(name)
    edges = check_chain(library, netlist, CORNER, tmp_path)
    lines, passed = chain.report(edges)
    print("\n".join(lines))
    assert [edge.in_edge for edge in edges] == ["rise", "fall"]
    assert passed, "\n".join(lines)


def test_doubled_capacitance_fails(tmp_path):
    library, netlist = sample(FRESH)
    copy = doubled_copy(library, tmp_path / f"{FRESH}.lib")
    edges = check_chain(copy, netlist, CORNER, tmp_path)
    lines, passed = chain.report(edges)
    print("\n".join(lines))
    assert not passed
    assert all(edge.error > chain.BOUND_SHARE for edge in edges), "\n".join(lines)


# -- Judgement ----------------------------------------------------------------

def test_bound_just_inside_and_past():
    assert within_bound(1.0999, 1.0)
    assert not within_bound(1.1001, 1.0)
    assert within_bound(0.9001, 1.0)
    assert not within_bound(0.8999, 1.0)


def test_non_positive_ngspice_delay_refused():
    with pytest.raises(ChainError, match="ngspice chain delay 0 ns is not positive"):
        within_bound(0.2, 0.0)


@pytest.mark.parametrize("slew, load, expected", [
    (3.0, 30.0, 10.25),     # inside, last interval of both axes
    (1.5, 15.0, 2.75),      # inside, first interval of both axes
    (0.5, 15.0, 0.25),      # below the first slew
    (3.0, 50.0, 15.75),     # past the last load
    (5.0, 5.0, 5.0),        # past the last slew and below the first load
])
def test_lookup_continues_edge_interval(slew, load, expected):
    table = Table([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], [[1.0, 2.0, 4.0],
                                                         [3.0, 5.0, 9.0],
                                                         [6.0, 10.0, 17.0]])
    assert extended(table, slew, load) == pytest.approx(expected)


# -- Libraries the check refuses ----------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(ChainError, match=r"library .*none\.lib is missing"):
        check_chain(tmp_path / "none.lib", tmp_path / "none.sp", CORNER, tmp_path)


def test_library_without_inv_1_fails(tmp_path):
    with pytest.raises(ChainError, match="has no cell sg13g2_inv_1"):
        check_chain(CASES / "no_inv_1.lib", tmp_path / "none.sp", CORNER, tmp_path)


def test_library_without_cell_fall_fails(tmp_path):
    with pytest.raises(ChainError, match="lacks sg13g2_inv_1 A to Y cell_fall"):
        check_chain(CASES / "no_cell_fall.lib", tmp_path / "none.sp", CORNER, tmp_path)


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(ChainError,
                       match=r"pin A rise_capacitance '3\.744ff' is not a number"):
        check_chain(CASES / "garbled_capacitance.lib", tmp_path / "none.sp", CORNER, tmp_path)


def test_missing_netlist_fails(tmp_path):
    library, _ = sample(FRESH)
    with pytest.raises(ChainError, match=r"netlist .*none\.sp is missing"):
        check_chain(library, tmp_path / "none.sp", CORNER, tmp_path)
