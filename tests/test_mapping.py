# -----------------------------------------------------------------------------
# test_mapping.py
# Yosys mapping of the timing design onto written libraries
# -----------------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

import pytest

from hence_aged import kit, liberty, mapping, power, stress
from hence_aged.mapping import MappingError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
BUILT  = ROOT / "build" / "sample" / "lib"
CORNER = "typ_1p20V_25C"
SAMPLE = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_buf_8"]


def record(cell: str) -> dict:
    return json.loads((CASES / "liberty" / f"{cell}.json").read_text())


def written(folder: Path, cells: list, name: str = "sample.lib") -> Path:
    return liberty.write_library(folder / name, CORNER, "fresh", [record(cell) for cell in cells],
                                 "hence-aged build --corner typ_1p20V_25C")


# Yosys prints this line when ABC refuses a library of a single cell.
ABC_FAILED = "ABC script did not complete successfully"


def kit_area(counts: dict) -> float:
    return sum(count * float(kit.kit_cell(CORNER, cell).group.get("area"))
               for cell, count in counts.items())


# -- Sample records -----------------------------------------------------------

def test_maps_with_the_sample_records(tmp_path):
    result = mapping.map_design(written(tmp_path, SAMPLE), tmp_path / "map")
    assert set(result.counts) <= set(SAMPLE)
    assert {"sg13g2_inv_1", "sg13g2_nand2_1"} <= set(result.counts)
    assert sum(result.counts.values()) >= 20
    assert result.area == pytest.approx(kit_area(result.counts), rel=1e-6)

    text = result.netlist.read_text()
    assert "module compare4" in text and "$_" not in text


def test_maps_with_the_eight_cells(tmp_path):
    records = []
    source = record("sg13g2_inv_1")
    for cell in kit.DEFAULT_CELLS:
        kit_cell = kit.kit_cell(CORNER, cell)
        records.append({
            "cell": cell, "corner": CORNER, "state": "fresh", "left_out": [],
            "arcs": [{"output": group.output, "related_pin": group.related_pin,
                      "when": group.when, "tables": source["arcs"][0]["tables"]}
                     for group in kit_cell.timing],
            "pins": {pin: source["pins"]["A"] for pin in kit_cell.inputs},
            "power": [],
            "power_left_out": [{"group": group.key, "reason": "mapping reads no power"}
                               for group in kit_cell.power],
            "leakage": [{"when": power.when_text(vector), "watts": 5e-11}
                        for vector in stress.vectors(kit_cell.inputs)],
        })
    path = liberty.write_library(tmp_path / "eight.lib", CORNER, "fresh", records,
                                 "hence-aged build --corner typ_1p20V_25C")
    result = mapping.map_design(path, tmp_path / "map")
    assert set(result.counts) <= set(kit.DEFAULT_CELLS)
    assert result.area == pytest.approx(kit_area(result.counts), rel=1e-6)


def test_buffer_alone_does_not_map(tmp_path):
    with pytest.raises(MappingError, match=ABC_FAILED):
        mapping.map_design(written(tmp_path, ["sg13g2_buf_8"]), tmp_path / "map")


def test_inverter_alone_does_not_map(tmp_path):
    with pytest.raises(MappingError, match=ABC_FAILED):
        mapping.map_design(written(tmp_path, ["sg13g2_inv_1"]), tmp_path / "map")


def test_cell_outside_the_library_fails(tmp_path):
    design = CASES / "mapping" / "foreign_cell.v"
    with pytest.raises(MappingError, match="sg13g2_nokit_1"):
        mapping.map_design(written(tmp_path, SAMPLE), tmp_path / "map",
                           design=design, top="foreign_cell")


def test_rewritten_library_is_read_again(tmp_path):
    path = written(tmp_path, SAMPLE)
    mapping.map_design(path, tmp_path / "first")
    shutil.copy(written(tmp_path, ["sg13g2_inv_1"], name="inverter.lib"), path)
    with pytest.raises(MappingError, match=ABC_FAILED):
        mapping.map_design(path, tmp_path / "second")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        mapping.map_design(tmp_path / "none.lib", tmp_path / "map")
    with pytest.raises(MappingError, match="missing"):
        mapping.map_design(written(tmp_path, SAMPLE), tmp_path / "map",
                           design=tmp_path / "none.v")


def test_garbled_liberty_fails(tmp_path):
    path = written(tmp_path, SAMPLE)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match=r"sample\.lib cannot be parsed"):
        mapping.map_design(path, tmp_path / "map")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "YOSYS", "nokit-yosys")
    with pytest.raises(MappingError, match="not on PATH"):
        mapping.map_design(written(tmp_path, SAMPLE), tmp_path / "map")


def test_problem_lines():
    log = "\n".join([
        "ABC: + strash",
        mapping.ABC_NOTE,
        "Warning: Replacing memory \\m with list of registers.",
        "ERROR: ABC script did not complete successfully",
        "Found and reported 0 problems.",
    ])
    assert mapping.problem_lines(log) == [
        "Warning: Replacing memory \\m with list of registers.",
        "ERROR: ABC script did not complete successfully",
    ]


def test_short_tmpdir():
    folder = mapping.short_tmpdir()
    try:
        assert Path(folder).parent == Path("/tmp") and Path(folder).is_dir()
        assert len(folder) <= mapping.TMPDIR_LENGTH
    finally:
        os.rmdir(folder)


def test_tmpdir_one_character_too_long_fails(monkeypatch):
    folder = mapping.short_tmpdir()
    os.rmdir(folder)
    monkeypatch.setattr(mapping, "TMPDIR_LENGTH", len(folder) - 1)
    with pytest.raises(MappingError, match="longer than") as error:
        mapping.short_tmpdir()
    refused = str(error.value).split()[2]
    assert refused.startswith("/tmp/ha") and not Path(refused).exists()


# -- Libraries of the build ---------------------------------------------------

def test_maps_with_every_built_library(tmp_path):
    libraries = sorted(BUILT.glob("*.lib"))
    assert libraries, (f"no Liberty file in {BUILT.relative_to(ROOT)}; "
                       "build the sample first (make check)")
    for path in libraries:
        result = mapping.map_design(path, tmp_path / path.stem)
        assert set(result.counts) <= mapping.library_cells(path)
