# -----------------------------------------------------------------------------
# test_sta_user_design.py
# hence-aged sta on a design file of the user
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from hence_aged import cli, mapping
from hence_aged.sta import design
from hence_aged.sta.design import PathCheck, PathsError
from liberty_cases import without_cell

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases" / "user_design"
SAMPLE  = ROOT / "libraries" / "sample"
BUILT   = ROOT / "build" / "sample" / "lib"
CORNER  = "typ_1p20V_25C"
STATE   = "aged_10y_skewed"
PROFILE = ROOT / "profiles" / "10y_skewed.toml"

ADDER   = str(CASES / "adder2.v")
STAGES  = str(CASES / "stages.v")
XNOR    = str(CASES / "xnor_pair.v")


def build_of(folder: Path, libraries: Path) -> Path:
    """Build folder whose lib/ is the given folder of libraries."""
    build = folder / "build"
    build.mkdir()
    (build / "lib").symlink_to(libraries)
    return build


def sta(build: Path, *words) -> list:
    return ["sta", *words, "--build", str(build), "--corner", CORNER, "--profile", str(PROFILE),
            "--jobs", "2"]


# -- Front end with the committed sample libraries ----------------------------

def front_end(tmp_path, monkeypatch, given: str, top: str = None) -> tuple:
    """run_design up to its path checks, which are recorded instead of simulated."""
    checked = []

    def record(setting, label, timed, library, states):
        checked.append((label, timed, setting.netlist))
        return PathCheck(label, "longest" if timed.kind == "max" else "shortest",
                         timed.startpoint, timed.endpoint, timed.start_edge, len(timed.stages),
                         timed.arrival_ns, timed.arrival_ns, {}, timed.arrival_ns)

    monkeypatch.setattr(design, "check_path", record)
    build = build_of(tmp_path, SAMPLE)
    summary = design.run_design(given, build, CORNER, STATE, tmp_path / "runs", top=top)
    return summary, checked


def test_rtl_design_is_mapped_under_its_file_stem(tmp_path, monkeypatch):
    summary, checked = front_end(tmp_path, monkeypatch, ADDER)
    assert summary["design"] == "adder2" and summary["file"] == ADDER
    assert design.summary_path(tmp_path, CORNER, summary["design"], STATE).name == \
        "paths_typ_1p20V_25C_adder2_10y_skewed.json"
    for run in design.RUNS:
        assert (tmp_path / "runs" / CORNER / "adder2" / run / "map" / "adder2_mapped.v").is_file()
        assert summary["sdf"][run]["passed"]

    # The longest path runs on through the middle carry, an output port
    assert [label for label, _, _ in checked] == ["fresh", "fresh", "aged", "aged", "late",
                                                  "early"]
    for _, timed, netlist in checked:
        assert netlist.top == "adder2"
        if timed.kind == "max":
            nets = [stage.output_net for stage in timed.stages]
            assert "carry_mid" in nets[:-1]


def test_structural_design_under_a_named_top(tmp_path, monkeypatch):
    summary, checked = front_end(tmp_path, monkeypatch, STAGES, top="nand_nor")
    assert summary["design"] == "nand_nor" and summary["file"] == STAGES
    folder = tmp_path / "runs" / CORNER / "nand_nor"
    assert not any(folder.glob("*/map"))
    for _, timed, netlist in checked:
        assert netlist.top == "nand_nor" and netlist.path == Path(STAGES)
        if timed.kind == "max":
            assert [stage.instance for stage in timed.stages] == ["u_nand", "u_nor", "u_buf"]


@pytest.mark.parametrize("name, structural", [("compare4", False), ("mission_path", True),
                                              ("xnor_chain8", True)])
def test_short_names_keep_their_designs(name, structural):
    found = design.resolve_design(name)
    assert found.name == name and found.file == f"designs/{name}.v"
    assert found.source == ROOT / "designs" / f"{name}.v" and found.source.is_file()
    assert found.structural is structural


def test_foreign_cell_of_a_mapped_design_is_left_to_the_mapping(tmp_path):
    found = design.resolve_design(str(ROOT / "tests" / "cases" / "mapping" / "foreign_cell.v"))
    assert not found.structural
    libraries = design.design_libraries(build_of(tmp_path, SAMPLE), CORNER, STATE)
    with pytest.raises(PathsError, match="mapped netlist of foreign_cell .*sg13g2_nokit_1"):
        design.timed_runs(found, libraries, CORNER, tmp_path / "runs")


# -- Structural rule ----------------------------------------------------------

def module(name: str, cells: dict, blackbox: bool = False):
    return mapping.Module(name, cells, blackbox)


def test_structural_rule():
    half = module("half", {"$and": 1, "$not": 1})
    odd = module("sg13g2_nokit_1", {}, blackbox=True)
    cases = [
        (module("top", {"sg13g2_inv_1": 2}),             True),
        (module("top", {}),                              False),
        (module("top", {"sg13g2_inv_1": 1, "$and": 1}), False),
        (module("top", {"half": 2}),                     False),
        (module("top", {"sg13g2_nokit_1": 1}),           True),
    ]
    for top, expected in cases:
        modules = {"top": top, "half": half, "sg13g2_nokit_1": odd}
        assert design.is_structural(top, modules) is expected, top


def test_black_box_is_no_top():
    with pytest.raises(PathsError, match="has no module sg13g2_nokit_1; it defines foreign_cell$"):
        design.resolve_design(str(ROOT / "tests" / "cases" / "mapping" / "foreign_cell.v"),
                              top="sg13g2_nokit_1")


def test_garbled_design_file_fails():
    with pytest.raises(PathsError, match=r"Yosys cannot read .*garbled\.v"):
        design.resolve_design(str(CASES / "garbled.v"))


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setattr(mapping, "YOSYS", "nokit-yosys")
    with pytest.raises(PathsError, match="nokit-yosys is not on PATH"):
        design.resolve_design(ADDER)


# -- Refusals of the command --------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["--design", str(CASES / "nokit_adder.v")],
     f"design file {CASES / 'nokit_adder.v'} is missing"),
    (["--design", STAGES],
     f"design file {STAGES} has no module stages; it defines inverter_pair, nand_nor"),
    (["--design", STAGES, "--top", "nokit_top"],
     f"design file {STAGES} has no module nokit_top; it defines inverter_pair, nand_nor"),
    (["--design", "compare4", str(ROOT / "designs" / "compare4.v")],
     f"designs compare4 and {ROOT / 'designs' / 'compare4.v'} share the top module compare4"),
], ids=["missing_file", "stem_not_a_module", "unknown_top", "shared_top"])
def test_design_refused_before_any_run(tmp_path, capsys, words, message):
    build = build_of(tmp_path, SAMPLE)
    assert cli.main(sta(build, *words)) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"hence-aged: {message}")
    assert not (build / "runs").exists() and not (build / "report").exists()


def test_structural_cell_outside_the_library_refused(tmp_path, capsys):
    build = build_of(tmp_path, SAMPLE)
    assert cli.main(sta(build, "--design", XNOR)) == 1
    printed = capsys.readouterr().out
    library = build / "lib" / f"sg13g2_stdcell_{CORNER}_fresh.lib"
    assert printed == (f"STA FAIL {CORNER} xnor_pair: netlist {XNOR} of xnor_pair holds cells "
                       f"that are not in {library}: sg13g2_xnor2_1\n")
    assert not (build / "runs" / "sta" / CORNER / "xnor_pair").exists()
    assert not (build / "report").exists()


def test_structural_cell_missing_from_one_library_refused(tmp_path):
    folder = tmp_path / "libraries"
    folder.mkdir()
    for library in SAMPLE.glob(f"*_{CORNER}_*.lib"):
        (folder / library.name).symlink_to(library)
    aged = folder / f"sg13g2_stdcell_{CORNER}_{STATE}.lib"
    aged.unlink()
    without_cell(SAMPLE / aged.name, "sg13g2_inv_1", aged)
    libraries = design.design_libraries(build_of(tmp_path, folder), CORNER, STATE)

    design.refuse_foreign_cells(design.resolve_design(STAGES, "nand_nor"), libraries)
    with pytest.raises(PathsError, match=f"inverter_pair holds cells that are not in "
                                         f".*{aged.name}: sg13g2_inv_1$"):
        design.refuse_foreign_cells(design.resolve_design(STAGES, "inverter_pair"), libraries)


# -- Sample build -------------------------------------------------------------

def sample_run(folder: Path, key: str, *words) -> tuple:
    """hence-aged sta with the sample build's typ libraries, and the summary it wrote."""
    libraries = [BUILT / f"sg13g2_stdcell_{CORNER}_{state}.lib"
                 for state in ("fresh", STATE, "late_10y_skewed", "early_10y_skewed")]
    missing = [path.name for path in libraries if not path.is_file()]
    assert not missing, (f"{', '.join(missing)} missing from {BUILT.relative_to(ROOT)}; "
                         "build the sample first (make check)")

    # Transistor netlists are found under build/netlists of the working folder, and
    # the shortest paths read the stored records beside the libraries
    build = build_of(folder, BUILT)
    (build / "data").symlink_to(BUILT.parent / "data")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        status = cli.main(sta(build, *words))
    summary_file = build / "report" / f"paths_{CORNER}_{key}_10y_skewed.json"
    assert summary_file.is_file(), f"hence-aged sta wrote no {summary_file.name}"
    return status, json.loads(summary_file.read_text())


@pytest.fixture(scope="module")
def adder_run(tmp_path_factory):
    return sample_run(tmp_path_factory.mktemp("adder"), "adder2", "--design", ADDER)


def test_user_design_timed_on_the_sample_build(adder_run):
    _, summary = adder_run
    assert summary["design"] == "adder2" and summary["file"] == ADDER
    assert summary["command"].startswith(f"hence-aged sta --design {ADDER} --build ")
    assert all(summary["sdf"][run]["passed"] for run in design.RUNS)
    assert [(check["library"], check["path"]) for check in summary["checks"]] == [
        ("fresh", "longest"), ("fresh", "shortest"), ("aged", "longest"),
        ("aged", "shortest"), ("late", "longest"), ("early", "shortest")]
    for run in design.RUNS:
        assert summary["sta"][run]["longest_path"].endswith(" -> sum[1]")


def test_user_design_paths_pass_on_the_sample_build(adder_run):
    status, summary = adder_run
    missed = [f"{check['library']} {check['path']}" for check in summary["checks"]
              if not check["passed"]]
    assert not missed and summary["passed"] and status == 0, f"missed {', '.join(missed)}"


def test_structural_design_timed_on_the_sample_build(tmp_path):
    status, summary = sample_run(tmp_path, "nand_nor", "--design", STAGES, "--top", "nand_nor")
    assert summary["design"] == "nand_nor" and summary["file"] == STAGES
    assert summary["command"].startswith(f"hence-aged sta --design {STAGES} --top nand_nor ")
    assert summary["passed"] and status == 0
