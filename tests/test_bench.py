# -----------------------------------------------------------------------------
# test_bench.py
# Benchmark figures from hand-made stage times
# -----------------------------------------------------------------------------

import json

import pytest

from hence_aged import bench
from hence_aged.bench import BenchError, stage_figures, whole_overhead

RUN = [("Build", "`hence-aged build --out build/bench`"), ("Commit", "`0000000`"),
       ("Report date", "2026-12-20")]


def stage(name, tasks, transients, seconds, cpu_seconds):
    return {"name": name, "tasks": tasks, "transients": transients, "seconds": seconds,
            "cpu_seconds": cpu_seconds}


def hand_report(grid_cpu=76.0, seconds=12.0):
    # 8 jobs over a 10 s grid step give 80 core-seconds, of which ngspice used grid_cpu
    return {"corner": "typ_1p20V_25C", "states": ["fresh", "aged_10y_uniform"], "jobs": 8,
            "seconds": seconds, "grids": {"sg13g2_inv_1": {}},
            "stages": [stage("stress", 1, 2, 0.5, 0.45),
                       stage("leakage", 2, 0, 0.5, 0.4),
                       stage("grid step 0", 4, 200, 10.0, grid_cpu),
                       stage("centres step 1", 4, 100, 1.0, 7.6),
                       stage("records and Liberty", 0, 0, 0.1, 0.0)]}


def test_stage_overhead_by_hand():
    figures = {stage.name: stage for stage in stage_figures(hand_report())}
    assert set(figures) == {"stress", "leakage", "grid step 0", "centres step 1"}
    assert figures["grid step 0"].overhead == pytest.approx(1 - 76.0 / 80.0)
    assert figures["centres step 1"].overhead == pytest.approx(1 - 7.6 / 8.0)
    assert figures["stress"].jobs == 1
    assert figures["stress"].overhead == pytest.approx(0.1)


def test_whole_overhead_by_hand():
    figures = stage_figures(hand_report())
    total_cpu = 0.45 + 0.4 + 76.0 + 7.6
    assert whole_overhead(figures, 12.0, 8) == pytest.approx(1 - total_cpu / 96.0)


def test_overhead_target_just_past_and_just_inside():
    # 10 s of wall on 8 jobs: ngspice 71.99 s leaves just over 10% for the grid step
    past = stage_figures(hand_report(grid_cpu=71.99))
    inside = stage_figures(hand_report(grid_cpu=72.01))
    grid_past = next(item for item in past if item.name == "grid step 0")
    grid_inside = next(item for item in inside if item.name == "grid step 0")
    assert grid_past.overhead > bench.OVERHEAD_TARGET > grid_inside.overhead


def test_whole_build_target_verdicts():
    met = bench.document(hand_report(grid_cpu=79.9, seconds=10.5), "hence-aged bench", "b", RUN)
    missed = bench.document(hand_report(grid_cpu=40.0, seconds=700.0), "hence-aged bench", "b",
                            RUN)
    targets_met = met.split("## 3 Targets")[1]
    targets_missed = missed.split("## 3 Targets")[1]
    assert targets_met.count("| met") == 2
    assert targets_missed.count("| missed") == 2
    assert "11.7 min on 8 jobs" in targets_missed


def test_points_per_run_against_the_kit():
    figures = stage_figures(hand_report())
    assert bench.points_per_run(figures) == pytest.approx(300 / 4)
    text = bench.document(hand_report(), "hence-aged bench", "b", RUN)
    assert "simulated 75.0 points" in text and "the 49 grid points" in text


def test_missing_stage_key_refused():
    report = hand_report()
    del report["stages"][2]["cpu_seconds"]
    with pytest.raises(BenchError, match="stage 2 of the build report lacks cpu_seconds"):
        stage_figures(report)


def test_missing_grid_stage_refused():
    report = hand_report()
    report["stages"] = [item for item in report["stages"] if not item["name"].startswith("grid")]
    with pytest.raises(BenchError, match="has no grid stage"):
        stage_figures(report)


@pytest.mark.parametrize("jobs", [0, None, True, 2.5])
def test_bad_job_count_refused(jobs):
    report = hand_report()
    report["jobs"] = jobs
    with pytest.raises(BenchError, match="not a count of one or more"):
        stage_figures(report)


@pytest.mark.parametrize("value, refusal", [
    ("fast", "not a finite number"), (float("nan"), "not a finite number"), (-1.0, "negative")])
def test_garbled_stage_figure_refused(value, refusal):
    report = hand_report()
    report["stages"][2]["seconds"] = value
    with pytest.raises(BenchError, match=f"stage grid step 0 seconds is .*{refusal}"):
        stage_figures(report)


def test_stage_without_wall_time_refused():
    report = hand_report()
    report["stages"][2]["seconds"] = 0.0
    figures = stage_figures(report)
    with pytest.raises(BenchError, match="stage grid step 0 has no wall time"):
        next(item for item in figures if item.name == "grid step 0").overhead


def test_missing_and_garbled_report_files(tmp_path):
    with pytest.raises(BenchError, match=r"build report .*none\.json is missing"):
        bench.write_benchmark(tmp_path / "none.json", tmp_path, "c", "b", RUN)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ stages")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.write_benchmark(garbled, tmp_path, "c", "b", RUN)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(hand_report()))
    path = bench.write_benchmark(good, tmp_path / "reports", "hence-aged bench", "b", RUN)
    assert path.read_text().startswith("# Build benchmark\n")
