# -----------------------------------------------------------------------------
# test_build.py
# Stored grids, rebuilds and the written records
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from hence_aged import kit
from hence_aged.build import Builder, ageing_ratios, grid_path, record_path
from hence_aged.characterize import CharacterizationError
from hence_aged.profile import load_profile

ROOT   = Path(__file__).resolve().parent.parent
CORNER = kit.DEFAULT_CORNER
CELL   = "sg13g2_inv_1"


def kit_axes():
    table = kit.kit_cell(CORNER, CELL).timing[0].tables["cell_rise"]
    return {"slews": table["index_1"], "loads": table["index_2"], "rounds": 0, "phase": "done"}


def builder(tmp_path, rebuild=None):
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    return Builder(CORNER, profile, [CELL], jobs=2, out=tmp_path / "out", rebuild=rebuild,
                   command="hence-aged build (test)", netlist_root=tmp_path / "netlists")


def test_stored_grid_is_only_a_start(tmp_path):
    stored = {f"A->Y:{edge}": kit_axes() for edge in ("rise", "fall")}
    path = grid_path(tmp_path / "out", CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(stored))

    report = builder(tmp_path).run()

    centres = [stage for stage in report.stages if stage.name.startswith("centres")]
    assert centres and centres[0].transients > 0
    refined = json.loads(path.read_text())
    for key, axes in refined.items():
        assert len(axes["slews"]) > 7 or len(axes["loads"]) > 7, key
        assert axes["phase"] == "done"

    record = json.loads(record_path(tmp_path / "out", f"sg13g2_stdcell_{CORNER}_fresh", CELL).read_text())
    assert record["failed"] is None and not record["left_out"]
    assert record["pins"]["A"]["rise_capacitance"] > 0.0
    assert (tmp_path / "netlists" / f"sg13g2_stdcell_{CORNER}_aged_10y_uniform" / f"{CELL}.sp").is_file()


def test_rebuild_needs_a_stored_grid(tmp_path):
    with pytest.raises(CharacterizationError):
        builder(tmp_path, rebuild=CELL).run()


def test_unknown_cell_refused(tmp_path):
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    with pytest.raises(kit.KitError):
        Builder(CORNER, profile, ["sg13g2_nokit_1"], jobs=1, out=tmp_path)


def record(values):
    table = {"index_1": [0.1, 1.0], "index_2": [0.01, 0.1], "values": values}
    return {"cell": CELL, "failed": None,
            "arcs": [{"related_pin": "A", "when": None, "tables": {"cell_rise": table}}]}


def test_ageing_ratios_in_both_orders():
    fresh = {CELL: record([[1.0, 2.0], [4.0, 5.0]])}
    aged = {CELL: record([[1.1, 1.8], [4.4, 5.0]])}
    row = ageing_ratios(fresh, aged)[0]
    assert row["least"] == pytest.approx(0.9) and row["greatest"] == pytest.approx(1.1)
    assert row["aged_faster"] == 1 and row["entries"] == 4

    swapped = ageing_ratios(aged, fresh)[0]
    assert swapped["least"] == pytest.approx(1.0 / 1.1)
    assert swapped["greatest"] == pytest.approx(2.0 / 1.8)
    assert swapped["aged_faster"] == 2


def test_ageing_ratios_skip_a_failed_cell():
    failed = dict(record([[1.0, 2.0], [4.0, 5.0]]), failed="run failed")
    assert ageing_ratios({CELL: failed}, {CELL: record([[1.0, 2.0], [4.0, 5.0]])}) == []
