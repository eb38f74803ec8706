# -----------------------------------------------------------------------------
# cli.py
# The hence-aged command
# -----------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
from pathlib import Path

from hence_aged import kit
from hence_aged.chain import ChainError
from hence_aged.characterize import CharacterizationError
from hence_aged.profile import ProfileError, load_profile

DEFAULT_PROFILE = Path(__file__).resolve().parent.parent / "profiles" / "10y_uniform.toml"


def _cell_name(name: str) -> str:
    return name if name.startswith("sg13g2_") else f"sg13g2_{name}"


def _shown_path(path: str) -> str:
    resolved = Path(path).resolve()
    for base in (Path.cwd(), DEFAULT_PROFILE.parent.parent):
        if resolved.is_relative_to(base):
            return str(resolved.relative_to(base))
    return path


def canonical_command(args, cells: list, corner: str | None = None) -> str:
    """Command line as written into the library header, without --jobs."""
    words = ["hence-aged", "build", "--corner", corner or args.corner,
             "--profile", *[_shown_path(path) for path in args.profile],
             "--cells", *cells, "--out", args.out]
    if args.rebuild:
        words += ["--rebuild", _cell_name(args.rebuild)]
    return " ".join(shlex.quote(word) for word in words)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="hence-aged",
                                  description="Fresh and NBTI-aged Liberty for IHP SG13G2 cells")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise fresh and aged libraries of one corner")
    build.add_argument("--corner", default=kit.DEFAULT_CORNER,
                       help="kit corner, or all for every kit corner in turn (default %(default)s)")
    build.add_argument("--profile", nargs="+", default=[str(DEFAULT_PROFILE)],
                       help="mission profile TOML, one aged library each")
    build.add_argument("--cells", nargs="+", default=kit.DEFAULT_CELLS, help="cells of the library")
    build.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")
    build.add_argument("--out", default="build", help="build folder (default %(default)s)")
    build.add_argument("--rebuild", metavar="CELL",
                       help="characterise only this cell's aged state on the stored grid, "
                            "without centre checks, and rewrite the aged library")

    reference = commands.add_parser("reference",
                                    help="compare the aged library with a delvto second simulation")
    reference.add_argument("--corner", default=kit.DEFAULT_CORNER)
    reference.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")
    reference.add_argument("--out", default="build", help="build folder holding lib/")
    reference.add_argument("--cells", nargs="+", help="cells to compare (default: every cell)")

    chain = commands.add_parser("chain",
                                help="time eight sg13g2_inv_1 in a row against the library tables")
    chain.add_argument("--corner", default=kit.DEFAULT_CORNER)
    chain.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")
    chain.add_argument("--out", default="build", help="build folder holding lib/")

    check = commands.add_parser("check", help="compare written internal power, pin capacitance "
                                              "and leakage with direct ngspice runs")
    check.add_argument("--lib", nargs="+", required=True, help="written libraries")
    check.add_argument("--netlists", default=str(Path("build") / "netlists"),
                       help="folder of the simulated netlists (default %(default)s)")
    check.add_argument("--out", default="build", help="folder for report/ and runs/")
    check.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")

    report = commands.add_parser("report", help="write the markdown report and kit error "
                                                "histograms of a built corner")
    report.add_argument("--build", required=True,
                        help="build folder holding lib/, report/ and stress/")
    report.add_argument("--signoff", required=True,
                        help="signoff output folder of the same libraries")
    report.add_argument("--out", default="reports",
                        help="folder for the report (default %(default)s)")
    report.add_argument("--corner",
                        help="corner of the build folder, or all for each corner it holds "
                             "(default: its only corner)")
    report.add_argument("--name", metavar="STEM",
                        help="file stem of the report in place of the corner name")

    merge = commands.add_parser("merge", help="write the late and early libraries of a built "
                                              "corner and profile")
    merge.add_argument("--build", default="build", help="build folder holding lib/ and data/")
    merge.add_argument("--corner", default=kit.DEFAULT_CORNER)
    merge.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")

    readers = commands.add_parser("readers", help="map designs/compare4.v onto each late library "
                                                  "with Yosys and link it in OpenSTA with the "
                                                  "early one")
    readers.add_argument("--build", default="build", help="build folder holding lib/")
    readers.add_argument("--corner", nargs="+", default=[kit.DEFAULT_CORNER])
    readers.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")

    sta = commands.add_parser("sta", help="time a design on the fresh, aged and late with early "
                                          "libraries, round-trip its SDF and check its longest "
                                          "and shortest paths in ngspice")
    sta.add_argument("--design", nargs="+", default=["compare4"],
                     help="Verilog file of each design, or compare4, mission_path or "
                          "xnor_chain8 of designs/ (default %(default)s)")
    sta.add_argument("--top", help="top module of the design (default: the file's stem)")
    sta.add_argument("--build", default="build", help="build folder holding lib/ and report/")
    sta.add_argument("--corner", nargs="+", default=[kit.DEFAULT_CORNER])
    sta.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")
    sta.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")

    paths_report = commands.add_parser("paths-report", help="write reports/paths.md from the "
                                                            "path summaries of builds")
    paths_report.add_argument("--build", nargs="+", required=True,
                              help="build folders holding report/paths_*.json")
    paths_report.add_argument("--out", default="reports",
                              help="folder for the report (default %(default)s)")

    size = commands.add_parser("size", help="PMOS width factor at which a cell's aged rise delay "
                                            "meets its fresh one, with its cost and an alter "
                                            "check")
    size.add_argument("--cell", required=True)
    size.add_argument("--corner", default=kit.DEFAULT_CORNER)
    size.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")
    size.add_argument("--out", default=str(Path("build") / "sizing"),
                      help="folder for runs/ and report/ (default %(default)s)")
    size.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")

    size_report = commands.add_parser("size-report", help="write reports/sizing.md from the "
                                                          "sizing summaries")
    size_report.add_argument("--build", default=str(Path("build") / "sizing"))
    size_report.add_argument("--out", default="reports",
                             help="folder for the report (default %(default)s)")

    peer = commands.add_parser("peer", help="run CharLib on the fresh kit netlists and compare "
                                            "its tables with a fresh library of the project")
    peer.add_argument("--corner", default=kit.DEFAULT_CORNER)
    peer.add_argument("--cells", nargs="+", required=True)
    peer.add_argument("--lib", required=True, help="the project's fresh library of the corner")
    peer.add_argument("--build", required=True,
                      help="build folder holding the build report of that library")
    peer.add_argument("--out", default="build",
                      help="folder for peer/<corner>/ (default %(default)s)")
    peer.add_argument("--report", help="folder for peer.md and its histograms")
    peer.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                      help="CharLib processes and ngspice workers")

    bench = commands.add_parser("bench", help="write reports/benchmark.md from a build and a "
                                              "CharLib run")
    bench.add_argument("--build", required=True, help="build folder of one corner")
    bench.add_argument("--out", default="reports", help="folder for the report (default %(default)s)")
    bench.add_argument("--peer", help="speed record of the peer run against the same build, "
                                      "without which the benchmark fails")
    pads = commands.add_parser("io", help="stress and leakage of the IO cells on two supplies, "
                                          "fresh and aged, from flat netlists")
    pads.add_argument("--corner", default=kit.DEFAULT_IO_CORNER,
                      help="kit IO corner (default %(default)s)")
    pads.add_argument("--profile", default=str(DEFAULT_PROFILE), help="mission profile TOML")
    pads.add_argument("--cells", nargs="+", help="IO cells (default every cell of the kit's "
                                                 "IO Liberty)")
    pads.add_argument("--out", default=str(Path("build") / "io"),
                      help="folder for <corner>/ (default %(default)s)")
    pads.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")

    pads_report = commands.add_parser("io-report", help="write reports/io.md from an IO record")
    pads_report.add_argument("--record", required=True, help="record written by hence-aged io")
    pads_report.add_argument("--out", default=str(Path("reports") / "io.md"),
                             help="report file (default %(default)s)")
    return top


def _io(args) -> int:
    from hence_aged.pads import flat, report, stress
    from hence_aged.spice import SpiceError
    from hence_aged.stress import StressError

    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    kit.check_io_corner(args.corner)
    cells = [_cell_name(cell) for cell in args.cells] if args.cells else kit.io_cells(args.corner)
    for cell in cells:
        kit.io_cell(args.corner, cell)
    profile = load_profile(args.profile)
    words = ["hence-aged", "io", "--corner", args.corner, "--profile", _shown_path(args.profile),
             "--out", args.out]
    if args.cells:
        words += ["--cells", *cells]
    try:
        path = report.run(cells, args.corner, profile, Path(args.out), args.jobs,
                          " ".join(shlex.quote(word) for word in words))
    except (report.IOReportError, stress.PadError, flat.FlatError, SpiceError,
            StressError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _io_report(args) -> int:
    from hence_aged.pads import report, stress
    from hence_aged.power import PowerError
    from hence_aged.report import ReportError

    try:
        path = report.write_report(Path(args.record), Path(args.out))
    except (report.IOReportError, stress.PadError, PowerError, ReportError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _build(args) -> int:
    from hence_aged.build import Builder, build_corners, expand_corners

    cells = [_cell_name(cell) for cell in args.cells]
    profiles = [load_profile(path) for path in args.profile]
    corners = expand_corners(args.corner)
    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    if args.rebuild and len(corners) > 1:
        raise SystemExit("hence-aged: --rebuild takes one corner")
    if len(corners) == 1:
        report = Builder(corners[0], profiles, cells, args.jobs, Path(args.out),
                         rebuild=_cell_name(args.rebuild) if args.rebuild else None,
                         command=canonical_command(args, cells)).run()
        _print_build(report)
        return 0

    # Each corner writes its libraries under the command that builds that corner alone
    def make_builder(corner):
        return Builder(corner, profiles, cells, args.jobs, Path(args.out),
                       command=canonical_command(args, cells, corner))

    reports, failures = build_corners(corners, make_builder, Path(args.out),
                                      [profile.state for profile in profiles])
    for corner, report in reports.items():
        print(f"-- {corner}")
        _print_build(report)
    for corner, error in failures.items():
        print(f"-- {corner} failed: {error}")
    return 1 if failures else 0


def _print_build(report) -> None:
    print(f"build mode: {report.mode}")
    for stage in report.stages:
        print(f"stage {stage.name:<22} {stage.tasks:>5} runs {stage.transients:>6} transients "
              f"{stage.seconds:8.1f} s")
    for library, misses in report.misses.items():
        print(f"{library}: {len(misses)} left out")
        for miss in misses:
            print(f"  {miss}")
    for state, path in report.libraries.items():
        print(f"wrote {path}")
    print(f"build took {report.seconds:.1f} s")


def _reference(args) -> int:
    from hence_aged import reference

    profile = load_profile(args.profile)
    library = Path(args.out) / "lib" / f"{kit.LIBRARY_PREFIX}_{args.corner}_{profile.state}.lib"
    cells = [_cell_name(cell) for cell in args.cells] if args.cells else None
    comparisons, mismatches = reference.check_library(library, args.profile, args.corner,
                                                      Path(args.out) / "runs" / "reference", cells)
    lines, passed = reference.report(comparisons, mismatches)
    print("\n".join(lines))
    return 0 if passed else 1


def _chain(args) -> int:
    from hence_aged import chain
    from hence_aged.build import NETLIST_ROOT, netlist_path
    from hence_aged.liberty import library_name

    profile = load_profile(args.profile)
    passed = True
    for state in ("fresh", profile.state):
        library = library_name(args.corner, state)
        edges = chain.check_chain(Path(args.out) / "lib" / f"{library}.lib",
                                  netlist_path(library, chain.CELL, NETLIST_ROOT), args.corner,
                                  Path(args.out) / "runs" / "chain")
        lines, state_passed = chain.report(edges)
        print("\n".join(lines))
        passed = passed and state_passed
    return 0 if passed else 1


def _check(args) -> int:
    from hence_aged import checks

    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    report = checks.check_libraries(args.lib, Path(args.netlists), Path(args.out), args.jobs)
    print("\n".join(report.lines()))
    for path in checks.write_report(report, Path(args.out)):
        print(f"wrote {path}")
    return 0 if report.passed else 1


def _report(args) -> int:
    from hence_aged import report

    words = ["hence-aged", "report", "--build", args.build, "--signoff", args.signoff,
             "--out", args.out]
    if args.corner:
        words += ["--corner", args.corner]
    if args.name:
        words += ["--name", args.name]
    command = " ".join(shlex.quote(word) for word in words)
    try:
        written = report.write_reports(args.build, args.signoff, args.out, command,
                                       args.corner, args.name)
    except report.ReportError as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    for item in written:
        for path in item.paths:
            print(f"wrote {path}")
    failed = [item for item in written if item.failure is not None]
    for item in failed:
        print(f"hence-aged: the build of corner {item.corner} failed, so {item.paths[0]} "
              f"states only its failure", file=sys.stderr)
    return 1 if failed else 0


def _merge(args) -> int:
    from hence_aged import merge

    state = load_profile(args.profile).state
    command = " ".join(shlex.quote(word) for word in
                       ["hence-aged", "merge", "--build", args.build, "--corner", args.corner,
                        "--profile", _shown_path(args.profile)])
    try:
        summary = merge.merge_build(Path(args.build), args.corner, state, command)
    except merge.MergeError as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print("\n".join(merge.summary_lines(summary)))
    return 0


def _readers(args) -> int:
    from hence_aged import merge
    from hence_aged.sta import opensta

    profile = load_profile(args.profile).state[len("aged_"):]
    pairs = [(merge.merged_path(Path(args.build), corner, "late", profile),
              merge.merged_path(Path(args.build), corner, "early", profile))
             for corner in args.corner]
    try:
        lines = opensta.read_all(pairs, Path(args.build) / "runs" / "readers")
    except opensta.TimingError as error:
        print("\n".join(error.lines or [str(error)]))
        return 1
    print("\n".join(lines))
    return 0


def _sta(args) -> int:
    from hence_aged.sta import design, opensta
    from hence_aged.sta.reported import PathError

    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    state = load_profile(args.profile).state
    try:
        designs = design.resolve_designs(args.design, args.top)
    except design.PathsError as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 2

    passed = True
    for corner in args.corner:
        for item in designs:
            top = ["--top", args.top] if args.top else []
            command = " ".join(shlex.quote(word) for word in
                               ["hence-aged", "sta", "--design", item.given, *top,
                                "--build", args.build, "--corner", corner,
                                "--profile", _shown_path(args.profile)])
            try:
                summary = design.run_design(item, Path(args.build), corner, state,
                                           Path(args.build) / "runs" / "sta", args.jobs, command)
            except (design.PathsError, PathError, opensta.TimingError) as error:
                print(f"STA FAIL {corner} {item.name}: {error}")
                passed = False
                continue
            print("\n".join(design.summary_lines(summary)))
            print(f"wrote {design.write_summary(summary, Path(args.build))}")
            passed = passed and summary["passed"]
    return 0 if passed else 1


def _paths_report(args) -> int:
    from hence_aged import report
    from hence_aged.sta import report as paths_report

    command = " ".join(shlex.quote(word) for word in
                       ["hence-aged", "paths-report", "--build", *args.build, "--out", args.out])
    try:
        path = paths_report.write_report([Path(build) for build in args.build], Path(args.out),
                                         command)
    except (paths_report.PathsReportError, report.ReportError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _size(args) -> int:
    from hence_aged import sizing

    if args.jobs < 1:
        raise SystemExit("hence-aged: --jobs must be at least 1")
    cell = _cell_name(args.cell)
    command = sizing.size_command(cell, args.corner, _shown_path(args.profile), args.out)
    try:
        summary = sizing.size_cell(cell, args.corner, args.profile, Path(args.out), args.jobs,
                                   command)
    except sizing.SizingError as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print("\n".join(sizing.summary_lines(summary)))
    print(f"wrote {summary['path']}")
    return 0 if summary["passed"] else 1


def _size_report(args) -> int:
    from hence_aged import report, sizing

    command = " ".join(shlex.quote(word) for word in
                       ["hence-aged", "size-report", "--build", args.build, "--out", args.out])
    try:
        path = sizing.write_report(sizing.read_summaries(Path(args.build)), Path(args.out),
                                   command)
    except (sizing.SizingError, report.ReportError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def _bench(args) -> int:
    import datetime

    from hence_aged import bench, report

    build = Path(args.build)
    reports = sorted((build / "report").glob("*.json"))
    if len(reports) != 1:
        print(f"hence-aged: {build / 'report'} holds {len(reports)} build reports, not one",
              file=sys.stderr)
        return 1
    words = ["hence-aged", "bench", "--build", args.build, "--out", args.out]
    if args.peer:
        words += ["--peer", args.peer]
    command = " ".join(shlex.quote(word) for word in words)
    try:
        corner = report.chosen_corners(build, None)[0]
        fresh = build / "lib" / f"{kit.LIBRARY_PREFIX}_{corner}_fresh.lib"
        build_command = report.library_command(fresh)
        commit, changed = report.git_state(Path.cwd(), report.output_folder(args.out, Path.cwd()))
        result = bench.write_benchmark(reports[0], args.out, command, build_command,
                                       bench.run_rows(build_command, commit, changed,
                                                      datetime.date.today()), args.peer)
    except (bench.BenchError, report.ReportError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {result.path}")
    print("\n".join(result.summary()))
    rows = result.pending_rows(bench.run_label(commit, changed, args.build))
    if rows:
        print("missed ratios as rows for signoff/pending:")
        print("\n".join(rows))
        print(f"hence-aged: {len(rows)} of {len(result.ratios)} benchmark ratios missed",
              file=sys.stderr)
        return 1
    return 0


def _peer(args) -> int:
    from hence_aged import peer

    return peer.run_command(args)


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        if args.command == "build":
            return _build(args)
        if args.command == "reference":
            return _reference(args)
        if args.command == "chain":
            return _chain(args)
        if args.command == "check":
            return _check(args)
        if args.command == "report":
            return _report(args)
        if args.command == "merge":
            return _merge(args)
        if args.command == "readers":
            return _readers(args)
        if args.command == "sta":
            return _sta(args)
        if args.command == "paths-report":
            return _paths_report(args)
        if args.command == "size":
            return _size(args)
        if args.command == "size-report":
            return _size_report(args)
        if args.command == "bench":
            return _bench(args)
        if args.command == "peer":
            return _peer(args)
        if args.command == "io":
            return _io(args)
        if args.command == "io-report":
            return _io_report(args)
    except (ProfileError, kit.KitError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 2
    except (CharacterizationError, ChainError) as error:
        print(f"hence-aged: {error}", file=sys.stderr)
        return 1
    return 1
