# -----------------------------------------------------------------------------
# test_ageing.py
# Aged rise slower than fresh on the CI sample
# -----------------------------------------------------------------------------

import csv
import re
from pathlib import Path

import pytest

from hence_aged import netlist, reference, stress
from hence_aged.reference import ReferenceError
from hence_aged.table import Table

ROOT   = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "build" / "sample"
FRESH  = SAMPLE / "lib" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
AGED   = SAMPLE / "lib" / "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.lib"
STRESS = SAMPLE / "stress" / "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.csv"

SLEWS = [0.02, 0.2, 2.0]
LOADS = [0.001, 0.01, 0.1]


class SampleError(RuntimeError):
    pass


def arc_name(key) -> str:
    cell, output, related, when = key
    name = f"{cell} {related}->{output}"
    return f"{name} when {when}" if when else name


# -- Sample files -------------------------------------------------------------

def rise_tables(path) -> dict:
    """cell_rise of every timing group, by cell, output, related pin and when."""
    return {(cell, output, related, when): Table(*entry)
            for (cell, related, output, when, name), entry in reference.read_tables(path).items()
            if name == "cell_rise"}


def stress_alphas(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"stress report {path} is missing; build the CI sample with make sample")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SampleError(f"stress report {path} has no rows")
    return {(row["cell"], row["device"]): float(row["alpha"]) for row in rows}


# -- Output pull-up -----------------------------------------------------------

def pull_up(cell: str, output: str) -> set:
    """PMOS on a channel path from the output to the supply through PMOS only."""
    subcircuit = netlist.kit_subcircuit(cell)
    supplies = [port for port in subcircuit.ports if port in stress.POWER_PORTS]
    if len(supplies) != 1:
        raise SampleError(f"{cell} has supply ports {supplies}, not one")
    found = set()

    def walk(net, devices, nets):
        if net == supplies[0]:
            found.update(devices)
            return
        for device in subcircuit.pmos:
            if device.name in devices or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other not in nets:
                walk(other, devices + [device.name], nets | {other})

    walk(output, [], {output})
    return found


# -- Centre comparison --------------------------------------------------------

def middle(axis) -> int:
    return (len(axis) - 1) // 2


def centre_ratio(fresh: Table, aged: Table, arc: str) -> float:
    """Aged over fresh cell_rise at the centre entry, refused unless aged is larger."""
    if fresh.index_1 != aged.index_1 or fresh.index_2 != aged.index_2:
        raise SampleError(f"{arc}: fresh and aged grids differ, index_1 {fresh.index_1} "
                          f"against {aged.index_1}, index_2 {fresh.index_2} against {aged.index_2}")
    row, column = middle(fresh.index_1), middle(fresh.index_2)
    before, after = fresh.values[row][column], aged.values[row][column]
    if not after > before:
        raise SampleError(f"{arc}: aged cell_rise {after:.5f} ns at slew {fresh.index_1[row]} ns, "
                          f"load {fresh.index_2[column]} pF is not larger than fresh {before:.5f} ns")
    return after / before


def small_table(values) -> Table:
    return Table(list(SLEWS), list(LOADS), values)


def test_centre_comparison_catches_aged_not_larger():
    fresh = small_table([[0.020, 0.030, 0.050],
                         [0.030, 0.040, 0.060],
                         [0.050, 0.060, 0.090]])
    quicker = small_table([[0.022, 0.033, 0.055],
                           [0.033, 0.039, 0.066],
                           [0.055, 0.066, 0.099]])

    # Every entry but the centre of the quicker table is larger
    with pytest.raises(SampleError, match=r"hand A->Y: aged cell_rise 0\.03900 ns .* "
                                          r"not larger than fresh 0\.04000 ns"):
        centre_ratio(fresh, quicker, "hand A->Y")
    assert centre_ratio(quicker, fresh, "hand A->Y") == pytest.approx(0.040 / 0.039)

    with pytest.raises(SampleError, match=r"0\.04000 ns .* not larger than fresh 0\.04000 ns"):
        centre_ratio(fresh, fresh, "hand A->Y")


def test_centre_comparison_refuses_other_grid():
    fresh = small_table([[0.02] * 3, [0.03] * 3, [0.05] * 3])
    aged = Table(list(SLEWS), [0.001, 0.02, 0.1], [[0.03] * 3] * 3)
    with pytest.raises(SampleError, match="fresh and aged grids differ"):
        centre_ratio(fresh, aged, "hand A->Y")


# -- Missing sample files -----------------------------------------------------

def test_missing_library_named(tmp_path):
    absent = tmp_path / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib"
    with pytest.raises(ReferenceError, match=f"library {re.escape(str(absent))} is missing"):
        rise_tables(absent)


def test_missing_stress_report_named(tmp_path):
    absent = tmp_path / "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed.csv"
    with pytest.raises(SampleError, match=f"stress report {re.escape(str(absent))} is missing"):
        stress_alphas(absent)


# -- Pull-up networks of the kit netlists -------------------------------------

@pytest.mark.parametrize("cell, output, devices", [
    ("sg13g2_inv_1",    "Y", {"XP0"}),
    ("sg13g2_nor3_1",   "Y", {"XP0", "XP1", "XP2"}),
    ("sg13g2_buf_8",    "X", {"XP1"}),
    ("sg13g2_mux2_1",   "X", {"XP5"}),
    ("sg13g2_xnor2_1",  "Y", {"XP2", "XP3", "XP4"}),
    ("sg13g2_a221oi_1", "Y", {"XP0", "XP1", "XP2", "XP3", "XP4"}),
])
def test_pull_up_from_kit_netlist(cell, output, devices):
    assert pull_up(cell, output) == devices


# -- CI sample ----------------------------------------------------------------

def test_aged_rise_slower_at_centre():
    fresh = rise_tables(FRESH)
    aged = rise_tables(AGED)
    alphas = stress_alphas(STRESS)

    checked, failures = 0, []
    for key, table in aged.items():
        cell, output = key[0], key[1]
        arc = arc_name(key)
        assert key in fresh, f"{FRESH} has no cell_rise for {arc}"

        devices = pull_up(cell, output)
        absent = sorted(device for device in devices if (cell, device) not in alphas)
        assert not absent, f"{STRESS} has no row for {cell} {' '.join(absent)}"
        stressed = sorted(device for device in devices if alphas[cell, device] > 0.0)
        if not stressed:
            print(f"{arc:28} pull-up {' '.join(sorted(devices))} unstressed, not compared")
            continue

        try:
            ratio = centre_ratio(fresh[key], table, arc)
        except SampleError as error:
            failures.append(str(error))
            continue
        checked += 1
        print(f"{arc:28} aged/fresh {ratio:.4f}  stressed pull-up {' '.join(stressed)}")

    assert not failures, "\n".join(failures)
    assert checked, f"{AGED} holds no rise arc with a stressed pull-up"
