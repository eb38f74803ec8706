# -----------------------------------------------------------------------------
# test_build.py
# Stored grids, rebuilds and the written records
# -----------------------------------------------------------------------------

import json
import time
from pathlib import Path

import pytest

from hence_aged import build, characterize, kit, netlist, power, spice
from hence_aged.build import REBUILD_NOTE, Builder, ageing_ratios, grid_path, record_path
from hence_aged.characterize import CharacterizationError
from hence_aged.nbti import ShiftError
from hence_aged.profile import ProfileError, load_profile
from hence_aged.table import TableError

ROOT   = Path(__file__).resolve().parent.parent
CORNER = kit.DEFAULT_CORNER
CELL   = "sg13g2_inv_1"


def kit_axes():
    table = kit.kit_cell(CORNER, CELL).timing[0].tables["cell_rise"]
    return {"slews": table["index_1"], "loads": table["index_2"], "rounds": 0, "phase": "done"}


def builder(tmp_path, rebuild=None):
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    return Builder(CORNER, [profile], [CELL], jobs=2, out=tmp_path / "out", rebuild=rebuild,
                   command="hence-aged build (test)", netlist_root=tmp_path / "netlists")


def test_stored_grid_is_only_a_start(tmp_path):
    stored = {f"A->Y:{edge}": kit_axes() for edge in ("rise", "fall")}
    path = grid_path(tmp_path / "out", CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(stored))

    report = builder(tmp_path).run()

    centres = [stage for stage in report.stages if stage.name.startswith("centres")]
    assert centres and centres[0].transients > 0

    # ngspice time of each stage that ran it, within the wall time of its jobs
    assert report.jobs == 2
    for stage in report.stages:
        if stage.tasks:
            assert 0.0 < stage.cpu_seconds <= stage.seconds * report.jobs, stage
    refined = json.loads(path.read_text())
    for key, axes in refined.items():
        assert len(axes["slews"]) > 7 or len(axes["loads"]) > 7, key
        assert axes["phase"] == "done"

    record = json.loads(record_path(tmp_path / "out", f"sg13g2_stdcell_{CORNER}_fresh", CELL).read_text())
    assert record["failed"] is None and not record["left_out"]
    assert record["pins"]["A"]["rise_capacitance"] > 0.0
    assert (tmp_path / "netlists" / f"sg13g2_stdcell_{CORNER}_aged_10y_uniform" / f"{CELL}.sp").is_file()


def test_rebuild_needs_a_stored_grid(tmp_path):
    with pytest.raises(CharacterizationError, match="no stored grid"):
        builder(tmp_path, rebuild=CELL).run()


def test_unknown_cell_refused(tmp_path):
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    with pytest.raises(kit.KitError, match="unknown cell 'sg13g2_nokit_1'"):
        Builder(CORNER, [profile], ["sg13g2_nokit_1"], jobs=1, out=tmp_path)


def test_other_supply_ports_refused(tmp_path, monkeypatch):
    text = kit.subcircuit_text(CELL).replace("VDD", "VPWR").replace("VSS", "VGND")
    monkeypatch.setattr(build.netlist, "kit_subcircuit",
                        lambda cell: netlist.parse_subcircuit(text))
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    with pytest.raises(CharacterizationError, match=f"{CELL} supplies are not VDD and VSS"):
        Builder(CORNER, [profile], [CELL], jobs=1, out=tmp_path)


# -- Failed runs, with a pool that answers from planes ------------------------

FAILING_RUN = {"cell": "sg13g2_nand2_1", "pin": "A", "out_edge": "rise"}
FAILING_STATE = "aged_10y_uniform"


class PlanePool:
    """Answers every task from plane surfaces, except one that runs a missing netlist."""

    def __init__(self, jobs, runs_root):
        self.folder = spice.prepare_folder(Path(runs_root) / "w0")
        self.child_seconds = 0.0

    def run(self, tasks, progress=None):
        for task in tasks:
            if progress is not None:
                progress.update(1)
            sign = -1.0 if task.side.in_edge == "rise" else 1.0
            if isinstance(task, characterize.PinPowerTask):
                yield task, {slew: {"charge": sign * 2.4e-15, "energy": 0.001 + 0.001 * slew}
                             for slew in task.points}, None
                continue
            failing = all(getattr(task, key) == value for key, value in FAILING_RUN.items())
            if failing and f"_{FAILING_STATE}_" in task.name:
                task.netlist = str(self.folder / "absent.sp")
                try:
                    characterize.measure(task, self.folder)
                except spice.SpiceError as error:
                    yield task, None, str(error)
                    continue
                raise AssertionError("a run with a missing netlist passed")
            yield task, {(slew, load): {"delay":      0.02 + 0.1 * slew + 3.0 * load,
                                        "transition": 0.01 + 0.2 * slew + 5.0 * load,
                                        "charge":     sign * 4.2e-15,
                                        "energy":     0.002 + 0.001 * slew + 0.01 * load}
                         for slew, load in task.points}, None

    def close(self):
        pass


def plane_build(tmp_path, monkeypatch, rebuild=None):
    monkeypatch.setattr(build, "Pool", PlanePool)
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    return Builder(CORNER, [profile], [CELL, "sg13g2_nand2_1"], jobs=1, out=tmp_path / "out",
                   rebuild=rebuild, command="hence-aged build (test)",
                   netlist_root=tmp_path / "netlists")


def test_failed_run_leaves_its_cell_out_of_both_states(tmp_path, monkeypatch, capsys):
    start = time.monotonic()
    report = plane_build(tmp_path, monkeypatch).run()
    wall = time.monotonic() - start
    printed = capsys.readouterr().err

    deck = tmp_path / "out" / "runs" / "w0"
    assert set(report.libraries) == {"fresh", "aged_10y_uniform"}
    for state, path in report.libraries.items():
        text = path.read_text()
        assert f"cell ({CELL})" in text, state
        assert "cell (sg13g2_nand2_1)" not in text, state
        misses = report.misses[path.stem]
        assert len(misses) == 1 and misses[0].startswith("sg13g2_nand2_1: left out"), misses
        assert f"deck {deck}" in misses[0] and f"log {deck}" in misses[0] and ".log" in misses[0]
    assert "sg13g2_nand2_1 left out of every state" in printed
    assert f"deck {deck}" in printed and ".log" in printed

    stored = json.loads((tmp_path / "out" / "report" / f"{CORNER}_aged_10y_uniform.json").read_text())
    assert "log" in stored["failures"]["sg13g2_nand2_1"]
    assert not grid_path(tmp_path / "out", CORNER, "sg13g2_nand2_1").exists()

    # Stage times
    assert 0.0 <= report.seconds <= wall
    for stage in report.stages:
        assert 0.0 <= stage.seconds <= report.seconds, stage


class StillClock:
    """A clock that moves only when a test moves it."""

    def __init__(self):
        self.now = 0.0

    def monotonic(self):
        return self.now


def test_build_seconds_cover_the_set_up(tmp_path, monkeypatch):
    clock = StillClock()
    monkeypatch.setattr(build, "time", clock)
    read_thresholds = build.thresholds

    # The set-up's reading of the kit Liberty takes 2.1 s on this clock
    def slow_thresholds(corner):
        clock.now += 2.1
        return read_thresholds(corner)
    monkeypatch.setattr(build, "thresholds", slow_thresholds)

    report = plane_build(tmp_path, monkeypatch).run()
    assert all(stage.seconds == 0.0 for stage in report.stages)
    assert report.seconds == pytest.approx(2.1)
    stored = build.report_path(tmp_path / "out", CORNER, ["aged_10y_uniform"])
    assert json.loads(stored.read_text())["seconds"] == pytest.approx(2.1)


def test_rebuild_says_its_centres_were_not_checked(tmp_path, monkeypatch):
    plane_build(tmp_path, monkeypatch).run()
    report = plane_build(tmp_path, monkeypatch, rebuild=CELL).run()
    assert REBUILD_NOTE in report.mode
    header = report.libraries["aged_10y_uniform"].read_text().split("*/")[0]
    assert "Grid taken from a stored build, interval centres not checked" in header
    assert set(report.libraries) == {"aged_10y_uniform"}
    assert not any(stage.name.startswith("centres") for stage in report.stages)


def test_two_profiles_share_one_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "Pool", PlanePool)
    profiles = [load_profile(ROOT / "profiles" / name)
                for name in ("10y_uniform.toml", "10y_skewed.toml")]
    report = Builder(CORNER, profiles, [CELL, "sg13g2_nor3_1"], jobs=1, out=tmp_path / "out",
                     command="hence-aged build (test)", netlist_root=tmp_path / "netlists").run()

    assert set(report.libraries) == {"fresh", "aged_10y_uniform", "aged_10y_skewed"}
    for state in report.libraries:
        assert (tmp_path / "netlists" / f"sg13g2_stdcell_{CORNER}_{state}" / f"{CELL}.sp").is_file()
    for state in ("aged_10y_uniform", "aged_10y_skewed"):
        assert (tmp_path / "out" / "stress" / f"sg13g2_stdcell_{CORNER}_{state}.csv").is_file()
    assert {row["state"] for row in report.ageing} == {"aged_10y_uniform", "aged_10y_skewed"}
    assert (tmp_path / "out" / "report" / f"{CORNER}_aged_10y_uniform_aged_10y_skewed.json").is_file()

    # each aged record holds its own profile's duty of nor3_1 XP0, which A alone drives
    duty = {}
    for state in ("aged_10y_uniform", "aged_10y_skewed"):
        data = json.loads(record_path(tmp_path / "out", f"sg13g2_stdcell_{CORNER}_{state}",
                                      "sg13g2_nor3_1").read_text())
        duty[state] = {row["device"]: row["alpha"] for row in data["stress"]}["XP0"]
    assert duty == {"aged_10y_uniform": pytest.approx(0.5), "aged_10y_skewed": pytest.approx(0.9)}
    fresh = json.loads(record_path(tmp_path / "out", f"sg13g2_stdcell_{CORNER}_fresh",
                                   "sg13g2_nor3_1").read_text())
    assert fresh["stress"] == []

    # default groups keep the fastest side state on the grid of the slowest
    assert fresh["arcs"] and all(arc["when"] is None for arc in fresh["arcs"])
    for arc in fresh["arcs"]:
        assert set(arc["fastest"]) == set(arc["tables"])
        for name, table in arc["fastest"].items():
            slowest = arc["tables"][name]
            assert (table["index_1"], table["index_2"]) == (slowest["index_1"], slowest["index_2"])


def test_profile_named_twice_refused(tmp_path):
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    with pytest.raises(CharacterizationError, match="each named once"):
        Builder(CORNER, [profile, profile], [CELL], jobs=1, out=tmp_path)
    with pytest.raises(CharacterizationError, match="each named once"):
        Builder(CORNER, [], [CELL], jobs=1, out=tmp_path)


def test_rebuild_takes_one_profile(tmp_path):
    profiles = [load_profile(ROOT / "profiles" / name)
                for name in ("10y_uniform.toml", "10y_skewed.toml")]
    with pytest.raises(CharacterizationError, match="a rebuild takes one profile"):
        Builder(CORNER, profiles, [CELL], jobs=1, out=tmp_path, rebuild=CELL)


def test_every_cell_failed_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "Pool", PlanePool)
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    only = Builder(CORNER, [profile], ["sg13g2_nand2_1"], jobs=1, out=tmp_path / "out",
                   command="hence-aged build (test)", netlist_root=tmp_path / "netlists")
    with pytest.raises(CharacterizationError, match="no cell is left to write"):
        only.run()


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

    assert row["no_ratio"] == 0

    swapped = ageing_ratios(aged, fresh)[0]
    assert swapped["least"] == pytest.approx(1.0 / 1.1)
    assert swapped["greatest"] == pytest.approx(2.0 / 1.8)
    assert swapped["aged_faster"] == 2


def test_ageing_ratios_count_delays_at_or_below_zero_without_a_ratio():
    fresh = {CELL: record([[-0.01, 0.0], [4.0, 5.0]])}
    aged = {CELL: record([[-0.02, 0.01], [4.4, 4.5]])}
    row = ageing_ratios(fresh, aged)[0]
    assert (row["entries"], row["no_ratio"], row["aged_faster"]) == (4, 2, 2)
    assert row["least"] == pytest.approx(0.9) and row["greatest"] == pytest.approx(1.1)


def test_ageing_ratios_skip_a_failed_cell():
    failed = dict(record([[1.0, 2.0], [4.0, 5.0]]), failed="run failed")
    assert ageing_ratios({CELL: failed}, {CELL: record([[1.0, 2.0], [4.0, 5.0]])}) == []


def test_build_writes_fresh_copies_equal_to_the_kit(tmp_path, monkeypatch):
    report = plane_build(tmp_path, monkeypatch).run()
    assert report.libraries
    for cell in (CELL, "sg13g2_nand2_1"):
        fresh = tmp_path / "netlists" / f"sg13g2_stdcell_{CORNER}_fresh" / f"{cell}.sp"
        aged = tmp_path / "netlists" / f"sg13g2_stdcell_{CORNER}_aged_10y_uniform" / f"{cell}.sp"
        assert netlist.subcircuit_block(fresh.read_text()) == kit.subcircuit_text(cell)
        aged_text = netlist.subcircuit_block(aged.read_text())
        assert aged_text != kit.subcircuit_text(cell)
        sources = [line.split()[0] for line in aged_text.splitlines() if line.startswith("VNBTI_")]
        assert sources == [f"VNBTI_{device.name}" for device in netlist.kit_subcircuit(cell).pmos]


# -- Every corner in turn -----------------------------------------------------

def test_all_names_the_six_kit_corners_in_turn():
    assert build.expand_corners("all") == list(kit.CORNER_SECTIONS)
    assert len(build.expand_corners("all")) == 6
    assert build.expand_corners("slow_1p08V_125C") == ["slow_1p08V_125C"]


def test_unknown_corner_refused_before_any_simulation(monkeypatch, capsys):
    from hence_aged import cli

    def no_builder(*args, **kwargs):
        raise AssertionError("a corner was built")
    monkeypatch.setattr(build, "Builder", no_builder)
    for corner in ("nokit", "typ_1p20V_99C"):
        assert cli.main(["build", "--corner", corner, "--cells", "inv_1", "--out", "x"]) == 2
        assert f"unknown corner '{corner}'" in capsys.readouterr().err


class CornerBuilder:
    """Builds a corner at once, or fails in run() for the corners named."""

    def __init__(self, corner, failing, recorded):
        self.corner, self.failing, self.recorded = corner, failing, recorded

    def run(self):
        if self.corner in self.failing:
            raise CharacterizationError(f"{self.corner}: no cell is left to write")
        return f"report of {self.corner}"

    def record_failure(self, error):
        self.recorded[self.corner] = error


def test_a_failed_corner_leaves_the_others_built(tmp_path):
    recorded = {}
    corners = build.expand_corners("all")
    failing = {"slow_1p08V_125C"}
    reports, failures = build.build_corners(
        corners, lambda corner: CornerBuilder(corner, failing, recorded), tmp_path,
        ["aged_10y_uniform"])
    assert set(failures) == failing and set(reports) == set(corners) - failing
    assert "CharacterizationError: slow_1p08V_125C: no cell is left" in failures["slow_1p08V_125C"]
    assert recorded == failures


def test_a_corner_that_cannot_start_keeps_its_error(tmp_path):
    def make_builder(corner):
        if corner == "fast_1p65V_m40C":
            raise kit.KitError("kit Liberty of fast_1p65V_m40C lacks voltage or temperature")
        return CornerBuilder(corner, set(), {})

    reports, failures = build.build_corners(["typ_1p20V_25C", "fast_1p65V_m40C"], make_builder,
                                            tmp_path, ["aged_10y_uniform"])
    assert list(reports) == ["typ_1p20V_25C"] and list(failures) == ["fast_1p65V_m40C"]
    stored = json.loads(build.report_path(tmp_path, "fast_1p65V_m40C",
                                          ["aged_10y_uniform"]).read_text())
    assert stored["failures"]["corner"].startswith("KitError: kit Liberty of fast_1p65V_m40C")


def corner_pool(failing, error):
    """Plane pool that raises the error in the runs of the failing corner."""

    class CornerPool(PlanePool):
        def run(self, tasks, progress=None):
            if any(task.corner.name == failing for task in tasks):
                raise error
            yield from super().run(tasks, progress)
    return CornerPool


CORNER_ERRORS = [
    netlist.NetlistError(f"{CELL} has no device XP9"),
    ShiftError("duty cycle 1.5 lies outside [0, 1]"),
    TableError("index_1 is not strictly increasing: [0.1, 0.05]"),
    ProfileError("profiles/10y_uniform.toml: years = 'ten' is not a number"),
    power.PowerError("when 'A&B' names B, which is not an input of ['A']"),
]


@pytest.mark.parametrize("error", CORNER_ERRORS, ids=lambda error: type(error).__name__)
def test_an_error_in_one_corner_leaves_the_next_built(tmp_path, monkeypatch, capsys, error):
    failing = "slow_1p08V_125C"
    monkeypatch.setattr(build, "Pool", corner_pool(failing, error))
    aged = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    out = tmp_path / "out"

    def make_builder(corner):
        return Builder(corner, [aged], [CELL], jobs=1, out=out, command="hence-aged build (test)",
                       netlist_root=tmp_path / "netlists")

    reports, failures = build.build_corners([failing, CORNER], make_builder, out,
                                            ["aged_10y_uniform"])
    text = f"{type(error).__name__}: {error}"
    assert failures == {failing: text} and list(reports) == [CORNER]
    assert f"corner {failing} failed, {text}" in capsys.readouterr().err

    # The corner after the failure
    for state in ("fresh", "aged_10y_uniform"):
        assert (out / "lib" / f"sg13g2_stdcell_{CORNER}_{state}.lib").is_file(), state
        assert not (out / "lib" / f"sg13g2_stdcell_{failing}_{state}.lib").exists(), state
    built = json.loads(build.report_path(out, CORNER, ["aged_10y_uniform"]).read_text())
    assert built["failures"] == {} and built["libraries"]

    # The failed corner's report, with the stages it reached
    stored = json.loads(build.report_path(out, failing, ["aged_10y_uniform"]).read_text())
    assert stored["failures"] == {"corner": text}
    assert [stage["name"] for stage in stored["stages"]] == ["stress", "leakage"]


def test_failed_run_keeps_what_the_corner_reached(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "Pool", PlanePool)
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")

    def make_builder(corner):
        return Builder(corner, [profile], ["sg13g2_nand2_1"], jobs=1, out=tmp_path / "out",
                       command="hence-aged build (test)", netlist_root=tmp_path / "netlists")

    reports, failures = build.build_corners([CORNER], make_builder, tmp_path / "out",
                                            ["aged_10y_uniform"])
    assert not reports and "no cell is left to write" in failures[CORNER]
    stored = json.loads((tmp_path / "out" / "report" / f"{CORNER}_aged_10y_uniform.json").read_text())
    assert stored["failures"]["corner"] == failures[CORNER]
    assert "sg13g2_nand2_1" in stored["failures"] and stored["stages"]
