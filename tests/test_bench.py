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


def hand_report(grid_cpu=76.0, seconds=12.5):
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


def grid_cpu_for(overhead, seconds=12.1):
    # The stage walls add up to 12.1 s, so a build of 12.1 s or more holds them all
    return seconds * 8 * (1.0 - overhead) - (0.45 + 0.4 + 7.6)


def targets_of(text):
    return text.split("## 3 Targets")[1]


def test_whole_build_verdict_either_side_of_the_target():
    verdicts = {}
    for overhead in (0.0999, 0.1001):
        report = hand_report(grid_cpu=grid_cpu_for(overhead), seconds=12.1)
        figures = stage_figures(report)
        assert all(0.0 <= stage.overhead for stage in figures)
        assert whole_overhead(figures, 12.1, 8) == pytest.approx(overhead)
        targets = targets_of(bench.document(report, "hence-aged bench", "b", RUN))
        rows = {line.split("|")[1].strip(): line.split("|")[-2].strip()
                for line in targets.splitlines() if line.startswith("| ")}
        verdicts[overhead] = (rows["Eight-cell corner, fresh and aged, on 8 cores"],
                              rows["Job overhead of the whole build"])
    assert verdicts == {0.0999: ("met", "met"), 0.1001: ("met", "missed")}


def test_wall_target_missed():
    targets = targets_of(bench.document(hand_report(grid_cpu=40.0, seconds=700.0),
                                        "hence-aged bench", "b", RUN))
    assert targets.count("| missed") == 2
    assert "11.7 min on 8 jobs" in targets


@pytest.mark.parametrize("grid_cpu", [500.0, 80.01])
def test_stage_cpu_above_wall_times_jobs_refused(grid_cpu):
    with pytest.raises(BenchError, match=rf"stage grid step 0 gives {grid_cpu:.2f} s of ngspice "
                                         r"CPU over 10\.00 s of wall on 8 jobs, more than the "
                                         r"80\.00 s they had"):
        stage_figures(hand_report(grid_cpu=grid_cpu))


def test_stage_cpu_equal_to_wall_times_jobs_taken():
    grid = next(item for item in stage_figures(hand_report(grid_cpu=80.0))
                if item.name == "grid step 0")
    assert grid.overhead == pytest.approx(0.0)


def test_stress_cpu_above_its_one_job_refused():
    report = hand_report()
    report["stages"][0]["cpu_seconds"] = 0.51
    with pytest.raises(BenchError, match=r"stage stress gives 0\.51 s of ngspice CPU over 0\.50 s "
                                         r"of wall on 1 job, more than the 0\.50 s they had"):
        stage_figures(report)


def test_build_cpu_above_wall_times_jobs_refused():
    # Each stage fits its own wall, but the build's 10.55 s on 8 jobs give 84.40 s for 84.45 s
    report = hand_report(seconds=10.55)
    figures = stage_figures(report)
    with pytest.raises(BenchError, match=r"the build gives 84\.45 s of ngspice CPU over 10\.55 s "
                                         r"of wall on 8 jobs, more than the 84\.40 s they had"):
        whole_overhead(figures, 10.55, 8)
    assert whole_overhead(figures, 10.57, 8) == pytest.approx(1 - 84.45 / 84.56)


def test_stages_longer_than_the_build_refused():
    with pytest.raises(BenchError, match=r"the stages take 12\.10 s of wall, more than the "
                                         r"build's 12\.09 s"):
        bench.document(hand_report(seconds=12.09), "hence-aged bench", "b", RUN)
    assert "Job overhead" in bench.document(hand_report(seconds=12.1), "hence-aged bench", "b", RUN)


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


@pytest.mark.parametrize("key, value, refusal", [
    ("tasks", None, r"stage records and Liberty tasks is None, not a finite number"),
    ("tasks", "none", r"stage records and Liberty tasks is 'none', not a finite number"),
    ("cpu_seconds", -0.1, r"stage records and Liberty cpu_seconds is -0\.1, which is negative"),
    ("cpu_seconds", 1.0, r"stage records and Liberty gives 1\.00 s of ngspice CPU over 0\.10 s")])
def test_stage_without_runs_is_checked_before_it_is_left_out(key, value, refusal):
    report = hand_report()
    report["stages"][4][key] = value
    with pytest.raises(BenchError, match=refusal):
        stage_figures(report)


def test_stage_without_wall_time_refused():
    report = hand_report()
    report["stages"][2]["seconds"] = 0.0
    with pytest.raises(BenchError, match=r"stage grid step 0 gives 76\.00 s of ngspice CPU over "
                                         r"0\.00 s of wall"):
        stage_figures(report)
    report["stages"][2]["cpu_seconds"] = 0.0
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


# -- CharLib side by side -----------------------------------------------------

def peer_record(report_path, **changes) -> dict:
    record = {"command": "hence-aged peer --corner typ_1p20V_25C", "corner": "typ_1p20V_25C",
              "cells": ["sg13g2_inv_1"], "jobs": 8, "charlib_wall": 60.0,
              "build_report": str(report_path), "build_seconds": 12.5,
              "tools": [{"tool": "CharLib", "transients": 100, "wall": 50.0, "cpu": 40.0,
                         "note": "one PySpice transient"},
                        {"tool": "project", "transients": 400, "wall": 40.0, "cpu": 32.0,
                         "note": "one index point"}]}
    record.update(changes)
    return record


def peer_files(tmp_path, **changes):
    report = tmp_path / "typ_1p20V_25C_aged_10y_uniform.json"
    report.write_text(json.dumps(hand_report()))
    speed = tmp_path / "speed.json"
    speed.write_text(json.dumps(peer_record(report, **changes)))
    return report, speed


def test_peer_ratio_by_hand(tmp_path):
    report, speed = peer_files(tmp_path)
    text = bench.write_benchmark(report, tmp_path / "out", "c", "b", RUN, speed).read_text()
    assert "## 4 CharLib side by side" in text
    # CharLib 0.5 s wall and 0.4 s CPU a transient, the project 0.1 s and 0.08 s
    assert "took 5.00 times the project's wall time and 5.00 times its CPU time" in text
    assert "| CharLib | 100        | 500.0" in text


def test_peer_record_of_another_build_is_refused(tmp_path):
    report, speed = peer_files(tmp_path, build_report=str(tmp_path / "other.json"))
    with pytest.raises(BenchError, match="was taken against"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, speed)


def test_peer_record_on_other_jobs_is_refused(tmp_path):
    report, speed = peer_files(tmp_path, jobs=4)
    with pytest.raises(BenchError, match="on 4 jobs, the build at typ_1p20V_25C on 8"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, speed)


def test_peer_record_without_time_or_tool_is_refused(tmp_path):
    report, speed = peer_files(tmp_path)
    record = json.loads(speed.read_text())
    record["tools"][1]["cpu"] = 0.0
    speed.write_text(json.dumps(record))
    with pytest.raises(BenchError, match="project took no time"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, speed)
    record["tools"] = record["tools"][:1]
    speed.write_text(json.dumps(record))
    with pytest.raises(BenchError, match="not CharLib and project"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, speed)


def test_missing_and_garbled_peer_record(tmp_path):
    report, speed = peer_files(tmp_path)
    with pytest.raises(BenchError, match="none.json is missing"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, tmp_path / "none.json")
    speed.write_text("{ tools")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.write_benchmark(report, tmp_path, "c", "b", RUN, speed)
