# -----------------------------------------------------------------------------
# test_bench.py
# Benchmark ratios from hand-made build and CharLib figures
# -----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import pytest

from hence_aged import bench, cli, peer
from hence_aged.bench import BenchError, stage_figures, whole_overhead
from hence_aged.build import Builder, report_path
from hence_aged.profile import load_profile

ROOT = Path(__file__).resolve().parent.parent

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




# -- One run of the build and CharLib -----------------------------------------

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
LOAD  = [6.5, 7.25, 7.5]


def run_report(grid_cpu=75.75, grid_seconds=10.0):
    # The project's transients are 320 in 80.0 s of ngspice CPU, 0.25 s each
    stages = [stage("stress", 1, 2, 0.25, 0.25),
              stage("leakage", 2, 0, 0.25, 0.25),
              stage("grid step 0", 4, 200, grid_seconds, grid_cpu),
              stage("centres step 1", 4, 118, 1.0, 4.0),
              stage("records and Liberty", 0, 0, 0.5, 0.0)]
    return {"corner": "typ_1p20V_25C", "states": ["fresh", "aged_10y_uniform"], "jobs": 8,
            "seconds": sum(item["seconds"] for item in stages),
            "machine": {"cores": 8, "load": LOAD},
            "grids": {cell: {} for cell in CELLS}, "stages": stages}


def project_tool(report):
    ran = [item for item in report["stages"] if item["tasks"] and item["transients"]]
    jobs = {"stress": 1, "leakage": 1}
    return {"tool": "project", "transients": sum(item["transients"] for item in ran),
            "wall": sum(item["seconds"] * jobs.get(item["name"], report["jobs"])
                        for item in ran),
            "cpu": sum(item["cpu_seconds"] for item in ran), "note": "one index point"}


def peer_record(report_path, report, charlib_wall=40.0, charlib_cpu=80.0, **changes) -> dict:
    record = {"command": "hence-aged peer --corner typ_1p20V_25C", "corner": "typ_1p20V_25C",
              "cells": list(CELLS), "jobs": 8, "charlib_wall": charlib_wall,
              "build_report": str(report_path), "build_seconds": report["seconds"],
              "machine": {"cores": 8, "load": [7.0, 7.5, 7.75]},
              "tools": [{"tool": "CharLib", "transients": 100, "wall": 81.0, "cpu": charlib_cpu,
                         "note": "one PySpice transient"},
                        project_tool(report)]}
    record.update(changes)
    return record


def run_files(tmp_path, report=None, **changes):
    report = report or run_report()
    tmp_path.mkdir(parents=True, exist_ok=True)
    report_path = tmp_path / "typ_1p20V_25C_aged_10y_uniform.json"
    report_path.write_text(json.dumps(report))
    speed = tmp_path / "speed.json"
    speed.write_text(json.dumps(peer_record(report_path, report, **changes)))
    return report_path, speed


def benchmark_text(tmp_path, report=None, **changes) -> str:
    report_path, speed = run_files(tmp_path, report, **changes)
    bench.write_benchmark(report_path, tmp_path / "out", "hence-aged bench", "b", RUN, speed)
    return (tmp_path / "out" / "benchmark.md").read_text()


def target_rows(text) -> dict:
    """Targets table of a benchmark as limit, figures, ratio and verdict by target."""
    table = re.split(r"^## \d+ Targets$", text, flags=re.MULTILINE)[1].split("\n## ")[0]
    rows = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "Target":
            rows[cells[0]] = tuple(cells[1:])
    return rows


def verdict(text, target) -> str:
    return target_rows(text)[target][-1]


# -- Ratio targets ------------------------------------------------------------

def test_overhead_either_side_of_five_percent(tmp_path):
    # 102 s of wall on 8 jobs give 816 core-seconds, the stages other than the grid 4.5 s of CPU
    met = run_report(grid_cpu=770.78, grid_seconds=100.0)
    missed = run_report(grid_cpu=770.62, grid_seconds=100.0)
    assert 1 - 775.28 / 816 == pytest.approx(0.0499, abs=5e-6)
    assert 1 - 775.12 / 816 == pytest.approx(0.0501, abs=5e-6)
    assert target_rows(benchmark_text(tmp_path / "met", met))["Job overhead"][2:] == \
        ("4.99%", "met")
    assert target_rows(benchmark_text(tmp_path / "missed", missed))["Job overhead"][2:] == \
        ("5.01%", "missed")


def test_library_ratio_either_side_of_half(tmp_path):
    # The build took 12.0 s of wall
    met = benchmark_text(tmp_path / "met", charlib_wall=24.0)
    missed = benchmark_text(tmp_path / "missed", charlib_wall=23.9952)
    assert target_rows(met)["Cost of the whole library"][2:] == ("0.5000", "met")
    assert target_rows(missed)["Cost of the whole library"][2:] == ("0.5001", "missed")


def test_transient_ratio_either_side_of_0_4(tmp_path):
    # A project transient took 0.25 s of ngspice CPU, so CharLib's 100 take 62.5 s at 0.4
    met = benchmark_text(tmp_path / "met", charlib_cpu=62.5)
    missed = benchmark_text(tmp_path / "missed", charlib_cpu=62.4843)
    assert target_rows(met)["Cost of a transient"][2:] == ("0.4000", "met")
    assert target_rows(missed)["Cost of a transient"][2:] == ("0.4001", "missed")


def test_ratios_by_hand(tmp_path):
    text = benchmark_text(tmp_path)
    rows = target_rows(text)

    # 80.25 s of ngspice CPU in 12 s on 8 jobs leave 15.75 of 96 core-seconds
    assert rows["Job overhead"] == ("below 5%", "80.2 s of ngspice CPU in 12.0 s of wall on 8 jobs",
                                    "16.41%", "missed")

    # 12 s of build over 40 s of CharLib
    assert rows["Cost of the whole library"] == (
        "at most 0.5", "build 12.0 s against CharLib 40.0 s for the 2 fresh cells, both on 8 jobs",
        "0.3000", "met")

    # 80 s over 320 transients against 80 s over 100
    assert rows["Cost of a transient"] == (
        "at most 0.4", "250.0 ms of ngspice CPU against 800.0 ms of CharLib's whole process",
        "0.3125", "met")

    report_path, speed = run_files(tmp_path / "again")
    result = bench.write_benchmark(report_path, tmp_path / "again" / "out", "c", "b", RUN, speed)
    values = {ratio.key: ratio.value for ratio in result.ratios}
    assert values == pytest.approx({"overhead": 0.1640625, "library": 0.3,
                                    "transient": 0.3125}, rel=1e-12)


def test_missed_ratios_as_pending_rows(tmp_path):
    report_path, speed = run_files(tmp_path, charlib_wall=20.0, charlib_cpu=50.0)
    result = bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)
    label = bench.run_label("0123456789abcdef", False, "build/bench")
    assert [ratio.key for ratio in result.missed] == ["overhead", "library", "transient"]
    assert result.pending_rows(label) == [
        "hence-aged:bench:overhead             job overhead of the 2-cell typ_1p20V_25C build "
        "16.41%, 80.2 s of ngspice CPU in 12.0 s of wall on 8 jobs, target below 5% "
        "(hence-aged bench at 0123456 on build/bench)",
        "hence-aged:bench:library              wall time of the 2-cell typ_1p20V_25C build over "
        "CharLib's 0.6000, build 12.0 s against CharLib 20.0 s for the 2 fresh cells, both on "
        "8 jobs, target at most 0.5 (hence-aged bench at 0123456 on build/bench)",
        "hence-aged:bench:transient            CPU time of a project transient over a CharLib "
        "one 0.5000, 250.0 ms of ngspice CPU against 500.0 ms of CharLib's whole process, "
        "target at most 0.4 (hence-aged bench at 0123456 on build/bench)"]
    assert bench.run_label("0123456789abcdef", True, "build/bench") == \
        "hence-aged bench at 0123456 with uncommitted changes on build/bench"


def test_met_ratios_give_no_pending_row(tmp_path):
    report_path, speed = run_files(tmp_path, run_report(grid_cpu=770.78, grid_seconds=100.0),
                                   charlib_wall=204.0, charlib_cpu=700.0)
    result = bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)
    assert [ratio.met for ratio in result.ratios] == [True, True, True]
    assert result.pending_rows("run") == []


def test_wall_time_and_points_are_information_not_targets(tmp_path):
    text = benchmark_text(tmp_path)
    assert set(target_rows(text)) == {"Job overhead", "Cost of the whole library",
                                      "Cost of a transient"}
    assert "in 12.0 s of wall time. When it ended the machine had 8 cores at load averages " \
           "of 6.50, 7.25 and 7.50 over 1, 5 and 15 minutes." in text
    assert "simulated 79.5 points" in text and "the 49 grid points" in text
    assert "When it ended the machine had 8 cores at load averages of 7.00, 7.50 and 7.75" in text

    report_path, speed = run_files(tmp_path / "again")
    result = bench.write_benchmark(report_path, tmp_path / "again" / "out", "c", "b", RUN, speed)
    summary = result.summary()
    assert summary[0] == ("build     12.0 s of wall on 8 jobs, 79.5 points a run against the "
                          "kit grid's 49, 8 cores at load averages of 6.50, 7.25 and 7.50 over "
                          "1, 5 and 15 minutes when the build ended")
    assert summary[1].startswith("CharLib   40.0 s of wall on 8 jobs, 8 cores at load averages "
                                 "of 7.00")
    assert summary[2:] == ["overhead    16.41%  below 5%     missed",
                           "library     0.3000  at most 0.5  met",
                           "transient   0.3125  at most 0.4  met"]


def test_stages_longer_than_the_build_refused(tmp_path):
    report = run_report()
    report["seconds"] = 11.99
    with pytest.raises(BenchError, match=r"the stages take 12\.00 s of wall, more than the "
                                         r"build's 11\.99 s"):
        benchmark_text(tmp_path, report)
    assert "Job overhead" in benchmark_text(tmp_path, run_report())


def test_points_per_run_against_the_kit():
    figures = stage_figures(hand_report())
    assert bench.points_per_run(figures) == pytest.approx(300 / 4)


# -- Missing and garbled figures ----------------------------------------------

def test_missing_and_garbled_report_files(tmp_path):
    with pytest.raises(BenchError, match=r"build report .*none\.json is missing"):
        bench.write_benchmark(tmp_path / "none.json", tmp_path, "c", "b", RUN)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ stages")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.write_benchmark(garbled, tmp_path, "c", "b", RUN)
    garbled.write_text("[]")
    with pytest.raises(BenchError, match="holds a JSON list, not an object"):
        bench.write_benchmark(garbled, tmp_path, "c", "b", RUN)
    assert benchmark_text(tmp_path).startswith("# Build benchmark\n")


def test_benchmark_without_charlib_record_fails(tmp_path):
    report_path, _ = run_files(tmp_path)
    with pytest.raises(BenchError, match="no CharLib speed record was given, so the library "
                                         "and transient ratios cannot be taken"):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN)
    assert not (tmp_path / "out" / "benchmark.md").exists()


def test_missing_and_garbled_peer_record(tmp_path):
    report_path, speed = run_files(tmp_path)
    with pytest.raises(BenchError, match="none.json is missing"):
        bench.write_benchmark(report_path, tmp_path, "c", "b", RUN, tmp_path / "none.json")
    speed.write_text("{ tools")
    with pytest.raises(BenchError, match="cannot be read"):
        bench.write_benchmark(report_path, tmp_path, "c", "b", RUN, speed)


def without(record, key):
    del record[key]
    return record


def without_charlib(record):
    record["tools"] = record["tools"][1:]
    return record


@pytest.mark.parametrize("change, refusal", [
    (lambda record: without(record, "charlib_wall"),
     r"speed\.json lacks charlib_wall, CharLib's wall time"),
    (without_charlib, r"speed\.json lacks the CharLib figures")])
def test_missing_charlib_figure_fails(tmp_path, change, refusal):
    report_path, speed = run_files(tmp_path)
    speed.write_text(json.dumps(change(json.loads(speed.read_text()))))
    with pytest.raises(BenchError, match=refusal):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)
    assert not (tmp_path / "out" / "benchmark.md").exists()


@pytest.mark.parametrize("change, refusal", [
    ({"charlib_wall": "fast"}, r"charlib_wall is 'fast', not a finite number"),
    ({"charlib_wall": float("nan")}, r"charlib_wall is nan, not a finite number"),
    ({"charlib_wall": -40.0}, r"charlib_wall is -40\.0, which is negative"),
    ({"charlib_wall": 0.0}, r"gives CharLib no wall time"),
    ({"tools": "CharLib"}, r"gives tools 'CharLib', not a list"),
    ({"tools": ["CharLib", "project"]}, r"gives tool entry 'CharLib', not an object"),
    ({"cells": ["sg13g2_inv_1"]}, r"ran CharLib on \['sg13g2_inv_1'\], the build characterised "
                                  r"\['sg13g2_inv_1', 'sg13g2_nand2_1'\]"),
    ({"build_seconds": 11.0}, r"taken against a build of 11\.00 s, the build report gives "
                              r"12\.00 s")])
def test_garbled_charlib_figure_fails(tmp_path, change, refusal):
    report_path, speed = run_files(tmp_path, **change)
    with pytest.raises(BenchError, match=refusal):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)


@pytest.mark.parametrize("tool, key, value, refusal", [
    (0, "cpu", "fast", r"CharLib CPU is 'fast', not a finite number"),
    (0, "transients", 0, r"CharLib ran 0 transients"),
    (0, "cpu", 0.0, r"CharLib took no time")])
def test_peer_record_without_time_is_refused(tmp_path, tool, key, value, refusal):
    report_path, speed = run_files(tmp_path)
    record = json.loads(speed.read_text())
    record["tools"][tool][key] = value
    speed.write_text(json.dumps(record))
    with pytest.raises(BenchError, match=refusal):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)


@pytest.mark.parametrize("key, value, refusal", [
    ("transients", 321, r"gives the project 321 transients in 88\.25 s of wall and 80\.00 s "
                        r"of CPU, the build report 320 in 88\.25 s and 80\.00 s"),
    ("cpu", 40.0, r"gives the project 320 transients in 88\.25 s of wall and 40\.00 s")])
def test_record_of_an_earlier_build_fails(tmp_path, key, value, refusal):
    report_path, speed = run_files(tmp_path)
    record = json.loads(speed.read_text())
    record["tools"][1][key] = value
    speed.write_text(json.dumps(record))
    with pytest.raises(BenchError, match=refusal):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)


def test_charlib_given_twice_fails(tmp_path):
    report_path, speed = run_files(tmp_path)
    record = json.loads(speed.read_text())
    record["tools"].append(dict(record["tools"][0], cpu=20.0))
    speed.write_text(json.dumps(record))
    with pytest.raises(BenchError, match="speed.json gives CharLib twice"):
        bench.write_benchmark(report_path, tmp_path / "out", "c", "b", RUN, speed)


def test_peer_record_of_another_build_is_refused(tmp_path):
    report_path, speed = run_files(tmp_path, build_report=str(tmp_path / "other.json"))
    with pytest.raises(BenchError, match="was taken against"):
        bench.write_benchmark(report_path, tmp_path, "c", "b", RUN, speed)


def test_peer_record_on_other_jobs_is_refused(tmp_path):
    report_path, speed = run_files(tmp_path, jobs=4)
    with pytest.raises(BenchError, match="on 4 jobs, the build at typ_1p20V_25C on 8"):
        bench.write_benchmark(report_path, tmp_path, "c", "b", RUN, speed)


# -- Machine figures ----------------------------------------------------------

@pytest.mark.parametrize("machine, refusal", [
    (None, "gives no machine figures"),
    ({"cores": 0, "load": LOAD}, "gives 0 cores, not a count of one or more"),
    ({"cores": None, "load": LOAD}, "gives None cores"),
    ({"cores": 8, "load": [6.5, 7.25]}, r"gives load \[6\.5, 7\.25\], not the 1, 5 and 15"),
    ({"cores": 8, "load": [6.5, "high", 7.5]}, "load average is 'high', not a finite number")])
def test_missing_or_garbled_machine_figures_fail(tmp_path, machine, refusal):
    for side in ("build", "peer"):
        report = run_report()
        if side == "build":
            report["machine"] = machine
        report_path, speed = run_files(tmp_path / side, report)
        if side == "peer":
            record = json.loads(speed.read_text())
            record["machine"] = machine
            speed.write_text(json.dumps(record))
        what = "build report" if side == "build" else r"peer speed record .*speed\.json"
        with pytest.raises(BenchError, match=f"{what} {refusal}"):
            bench.write_benchmark(report_path, tmp_path / side / "out", "c", "b", RUN, speed)


def test_machine_state_of_this_machine(monkeypatch):
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(bench.os, "getloadavg", lambda: (6.5, 7.25, 7.5))
    assert bench.machine_state() == {"cores": 8, "load": [6.5, 7.25, 7.5]}


def test_build_report_carries_the_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.os, "getloadavg", lambda: (6.5, 7.25, 7.5))
    profile = load_profile(ROOT / "profiles" / "10y_uniform.toml")
    builder = Builder("typ_1p20V_25C", [profile], ["sg13g2_inv_1"], jobs=2, out=tmp_path,
                      command="hence-aged build (test)", netlist_root=tmp_path / "netlists")
    builder._write_report(0.0)
    stored = json.loads(report_path(tmp_path, "typ_1p20V_25C", ["aged_10y_uniform"]).read_text())
    assert stored["machine"] == {"cores": os.cpu_count(), "load": [6.5, 7.25, 7.5]}


def test_speed_record_carries_the_machine_and_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.os, "getloadavg", lambda: (7.0, 7.5, 7.75))
    report = run_report()
    built = tmp_path / "typ_1p20V_25C_aged_10y_uniform.json"
    built.write_text(json.dumps(report))
    project = project_tool(report)
    speeds = [peer.Speed("CharLib", 100, 81.0, 80.0, "one PySpice transient"),
              peer.Speed("project", project["transients"], project["wall"], project["cpu"],
                         "one index point", str(built), report["seconds"])]
    result = peer.PeerResult("typ_1p20V_25C", list(CELLS), tmp_path / "fresh.lib", tmp_path, {},
                             {}, 40.0, None, {}, [], speeds, {}, 8)
    record = peer.speed_record(result, "hence-aged peer --corner typ_1p20V_25C")
    assert record["machine"] == {"cores": os.cpu_count(), "load": [7.0, 7.5, 7.75]}

    speed = tmp_path / "speed.json"
    speed.write_text(json.dumps(record))
    read = bench.read_peer(speed, built, report)
    assert read["machine"] == bench.Machine(os.cpu_count(), (7.0, 7.5, 7.75))
    assert read["charlib_wall"] == 40.0


# -- Command ------------------------------------------------------------------

def command_build(tmp_path, report, **changes):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "sg13g2_stdcell_typ_1p20V_25C_fresh.lib").write_text(
        "/*\n * Generated by hence-aged with: hence-aged build --out build/bench\n */\n")
    (build / "report").mkdir()
    built = build / "report" / "typ_1p20V_25C_aged_10y_uniform.json"
    built.write_text(json.dumps(report))
    speed = build / "speed.json"
    speed.write_text(json.dumps(peer_record(built, report, **changes)))
    return build, speed


def test_command_prints_missed_ratios_and_fails(tmp_path, capsys):
    build, speed = command_build(tmp_path, run_report(), charlib_wall=20.0)
    status = cli.main(["bench", "--build", str(build), "--out", str(tmp_path / "out"),
                       "--peer", str(speed)])
    printed = capsys.readouterr()
    assert status == 1
    rows = [line for line in printed.out.splitlines() if line.startswith("hence-aged:bench:")]
    assert [row.split()[0] for row in rows] == ["hence-aged:bench:overhead",
                                                "hence-aged:bench:library"]
    assert re.search(rf"target at most 0\.5 \(hence-aged bench at [0-9a-f]{{7}}"
                     rf"( with uncommitted changes)? on {re.escape(str(build))}\)$", rows[1])
    assert "hence-aged: 2 of 3 benchmark ratios missed" in printed.err
    assert (tmp_path / "out" / "benchmark.md").is_file()


def test_command_with_every_ratio_met_passes(tmp_path, capsys):
    build, speed = command_build(tmp_path, run_report(grid_cpu=770.78, grid_seconds=100.0),
                                 charlib_wall=204.0, charlib_cpu=700.0)
    status = cli.main(["bench", "--build", str(build), "--out", str(tmp_path / "out"),
                       "--peer", str(speed)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    assert "hence-aged:bench:" not in printed.out
    assert printed.out.splitlines()[-3:] == ["overhead     4.99%  below 5%     met",
                                             "library     0.5000  at most 0.5  met",
                                             "transient   0.3460  at most 0.4  met"]


def test_command_without_charlib_record_fails(tmp_path, capsys):
    build, _ = command_build(tmp_path, run_report())
    status = cli.main(["bench", "--build", str(build), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "no CharLib speed record was given" in capsys.readouterr().err
    assert not (tmp_path / "out" / "benchmark.md").exists()
