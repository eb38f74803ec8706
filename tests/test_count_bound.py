# -----------------------------------------------------------------------------
# test_count_bound.py
# Accepted time point bound of every ngspice transient
# -----------------------------------------------------------------------------

import json
import subprocess
from pathlib import Path

import pytest

from hence_aged import peer, spice
from hence_aged.spice import SpiceError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "count_bound"

# Accepted points of counted.sp and of each transient of several.sp
COUNTED_POINTS = 211

# Accepted points of resumed.sp before its pause and in all
PAUSED_POINTS  = 112
RESUMED_POINTS = 214


def case(name: str, **values) -> str:
    return (CASES / name).read_text().format_map(values)


def bound_lines(text: str, command: str = "tran") -> list:
    lines = text.splitlines()
    return [(lines[index - 1].strip(), line.strip()) for index, line in enumerate(lines)
            if line.split()[:1] == [command]]


# -- Deck text ----------------------------------------------------------------

def test_stop_after_precedes_every_tran_on_its_own_line():
    text = ".control\nop\n  tran 1p 10n\nTRAN 1p 20n 0 1p\n.endc\n"
    bounded = spice.bound_transients(text, 5000)
    assert bounded == ".control\nop\n  stop after 5000\n  tran 1p 10n\nstop after 5000\n" \
                      "TRAN 1p 20n 0 1p\n.endc\n"


def test_stop_after_precedes_every_resume():
    text = ".control\ntran 1p 10n\ndelete all\nif 1\n  resume\nend\nRESUME\n.endc\n"
    bounded = spice.bound_transients(text, 5000)
    assert bounded == ".control\nstop after 5000\ntran 1p 10n\ndelete all\nif 1\n" \
                      "  stop after 5000\n  resume\nend\nstop after 5000\nRESUME\n.endc\n"


@pytest.mark.parametrize("name", ["arc_point.spi", "pin_power_point.spi"])
def test_point_fragment_bounds_its_resumed_run(name):
    fragment = spice.template(name)
    bounded = spice.bound_transients(f".control\n{fragment}{fragment}.endc\n", 5000)
    assert bound_lines(bounded, "resume") == [("stop after 5000", "resume")] * 2


@pytest.mark.parametrize("name", ["arc_point.spi", "pin_power_point.spi", "reference_point.spi"])
def test_point_fragment_keeps_its_stop_when_before_the_bound(name):
    fragment = spice.template(name)
    bounded = spice.bound_transients(f".control\n{fragment}{fragment}.endc\n", 5000)
    pairs = bound_lines(bounded)
    assert len(pairs) == 2
    assert all(before == "stop after 5000" for before, _ in pairs)
    lines = bounded.splitlines()
    stops = [index for index, line in enumerate(lines) if line.startswith("stop when")]
    assert [lines[index + 1] for index in stops] == ["stop after 5000"] * 2


@pytest.mark.parametrize("start", ["0", "0.0", "0n", "uic"])
def test_zero_start_time_accepted(start):
    text = f".control\ntran 1p 10n {start}\n.endc\n"
    assert "stop after 10" in spice.bound_transients(text, 10)


@pytest.mark.parametrize("text, refusal", [
    ("* rc\nR1 a 0 1k\n.tran 1p 10n\n.end\n",                     r"\.tran card"),
    ("* rc\nR1 a 0 1k\n.TRAN 1p 10n\n.control\nrun\n.endc\n.end\n", r"\.tran card"),
    (".control\ntran 1p 10n 9n\n.endc\n",                          r"starts recording at 9n"),
    (".control\ntran 1p 10n 1e-12 1p\n.endc\n",                    r"starts recording at 1e-12"),
    (".control\ntran 1p 10n $start\n.endc\n",                      r"start time '\$start' is not a number"),
    (".options interp\n.control\ntran 1p 10n\n.endc\n",            r"sets interp"),
    (".control\noption interp\ntran 1p 10n\n.endc\n",              r"sets interp"),
])
def test_transient_the_bound_cannot_hold_is_refused(text, refusal):
    with pytest.raises(SpiceError, match=refusal):
        spice.bound_transients(text, 5000)


@pytest.mark.parametrize("limit", [0, -1])
def test_limit_below_one_refused(limit):
    with pytest.raises(SpiceError, match=f"point limit {limit} is below one"):
        spice.bound_transients(".control\ntran 1p 10n\n.endc\n", limit)


# -- ngspice runs -------------------------------------------------------------

def test_stalled_transient_fails_at_the_project_bound(tmp_path):
    with pytest.raises(SpiceError) as caught:
        spice.run_deck(tmp_path / "w0", "stall", case("stall.sp"), ["end_time"])
    message = str(caught.value)
    assert f"bound of {spice.POINT_LIMIT} accepted time points" in message
    assert str(tmp_path / "w0" / "stall.sp") in message
    assert str(tmp_path / "w0" / "stall.log") in message
    assert "tran simulation interrupted" in (tmp_path / "w0" / "stall.err").read_text()


def test_transient_just_under_the_bound_passes(tmp_path):
    values = spice.run_deck(tmp_path / "w0", "counted", case("counted.sp"), ["points"],
                            point_limit=COUNTED_POINTS + 1)
    assert values["points"] == COUNTED_POINTS


@pytest.mark.parametrize("limit", [COUNTED_POINTS, COUNTED_POINTS - 1])
def test_transient_at_or_past_the_bound_fails(tmp_path, limit):
    with pytest.raises(SpiceError, match=f"bound of {limit} accepted time points") as caught:
        spice.run_deck(tmp_path / "w0", "counted", case("counted.sp"), ["points"],
                       point_limit=limit)
    assert "counted.sp" in str(caught.value) and "counted.log" in str(caught.value)


def test_met_stop_when_is_not_an_error(tmp_path):
    values = spice.run_deck(tmp_path / "w0", "stop_when", case("stop_when.sp"),
                            ["end_time", "points"])
    assert values["end_time"] < 2e-9
    assert values["points"] < COUNTED_POINTS
    assert "condition met: stop  when" in (tmp_path / "w0" / "stop_when.err").read_text()
    deck = (tmp_path / "w0" / "stop_when.sp").read_text()
    assert bound_lines(deck) == [(f"stop after {spice.POINT_LIMIT}", "tran 10p 2n 0 10p")]


def test_resumed_transient_just_under_the_bound_passes(tmp_path):
    values = spice.run_deck(tmp_path / "w0", "resumed", case("resumed.sp"), ["paused", "points"],
                            point_limit=RESUMED_POINTS + 1)
    assert values == {"paused": PAUSED_POINTS, "points": RESUMED_POINTS}


@pytest.mark.parametrize("limit", [RESUMED_POINTS, PAUSED_POINTS + 1])
def test_resumed_transient_at_or_past_the_bound_fails(tmp_path, limit):
    # the pause clears every stop, so the bound holds only if it is set again
    with pytest.raises(SpiceError, match=f"bound of {limit} accepted time points"):
        spice.run_deck(tmp_path / "w0", "resumed", case("resumed.sp"), ["paused", "points"],
                       point_limit=limit)


def test_refused_deck_does_not_run(tmp_path):
    with pytest.raises(SpiceError, match=r"\.tran card") as caught:
        spice.run_deck(tmp_path / "w0", "card", "* rc\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10n\n.end\n",
                       ["x"])
    assert "card.sp" in str(caught.value)
    assert not (tmp_path / "w0" / "card.log").exists()


@pytest.mark.parametrize("between", ["delete all", "* breakpoints kept"])
def test_each_transient_of_a_deck_counts_on_its_own(tmp_path, between):
    names = ["points_1", "points_2", "points_3"]
    values = spice.run_deck(tmp_path / "w0", "several", case("several.sp", between=between),
                            names, point_limit=COUNTED_POINTS + 1)
    assert values == {name: COUNTED_POINTS for name in names}


@pytest.mark.parametrize("between", ["delete all", "* breakpoints kept"])
def test_each_transient_of_a_deck_is_stopped(tmp_path, between):
    with pytest.raises(SpiceError, match="bound of 100 accepted time points"):
        spice.run_deck(tmp_path / "w0", "several", case("several.sp", between=between),
                       ["points_1"], point_limit=100)
    log = (tmp_path / "w0" / "several.log").read_text()
    assert spice.parse_results(log, ["points_1", "points_2", "points_3"]) == \
        {"points_1": 100, "points_2": 100, "points_3": 100}
    errors = (tmp_path / "w0" / "several.err").read_text()
    assert errors.count("tran simulation interrupted") == 3


def test_count_met_on_a_last_point_fails_the_deck(tmp_path):
    with pytest.raises(SpiceError, match=f"bound of {COUNTED_POINTS} accepted time points"):
        spice.run_deck(tmp_path / "w0", "several", case("several.sp", between="delete all"),
                       ["points_1"], point_limit=COUNTED_POINTS)

    # ngspice cuts the transient after it to one point without a message
    log = (tmp_path / "w0" / "several.log").read_text()
    assert spice.parse_results(log, ["points_1", "points_2"]) == \
        {"points_1": COUNTED_POINTS, "points_2": 1}


# -- CharLib runs -------------------------------------------------------------

CHARLIB_SCRIPT = """\
import json, sys
sys.path.insert(0, sys.argv[1])
import pyspice_patch
pyspice_patch.apply()
from PySpice.Spice.Netlist import Circuit

def transient(limit, step, end):
    circuit = Circuit("count bound")
    circuit.PieceWiseLinearVoltageSource(1, "a", circuit.gnd, values=[(0, 0), (100e-12, 1)])
    circuit.R(1, "a", "b", 1e3)
    circuit.C(1, "b", circuit.gnd, 1e-12)
    pyspice_patch.POINT_LIMIT = limit
    simulator = circuit.simulator(simulator="ngspice-shared")
    try:
        analysis = simulator.transient(step_time=step, end_time=end, start_time=0, max_time=step)
    except pyspice_patch.PointLimitError as error:
        return str(error)
    return len(analysis.time)

# A count met on the last point of a transient leaves a pause pending in
# ngspice, which stops the next transient at its first point, so that run is last
project = pyspice_patch.POINT_LIMIT
under, past, at = (int(limit) for limit in sys.argv[2:])
runs = {"under": transient(under, 10e-12, 2e-9),
        "past":  transient(past, 10e-12, 2e-9),
        "stall": transient(project, 1e-15, 1e-3),
        "at":    transient(at, 10e-12, 2e-9)}
print(json.dumps({"limit": project, "runs": runs}))
"""


@pytest.fixture(scope="module")
def charlib_runs(tmp_path_factory):
    peer.check_peer_python(peer.PEER_PYTHON)
    limits = [COUNTED_POINTS + 1, COUNTED_POINTS - 1, COUNTED_POINTS]
    completed = subprocess.run([str(peer.PEER_PYTHON), "-c", CHARLIB_SCRIPT,
                                str(peer.runner_path().parent), *map(str, limits)],
                               capture_output=True, text=True, env=peer.peer_environment(),
                               cwd=tmp_path_factory.mktemp("charlib"))
    assert completed.returncode == 0, completed.stderr
    return json.loads(completed.stdout.splitlines()[-1])


def test_charlib_limit_is_the_project_limit(charlib_runs):
    assert charlib_runs["limit"] == spice.POINT_LIMIT


def test_charlib_transient_just_under_the_bound_passes(charlib_runs):
    assert charlib_runs["runs"]["under"] == COUNTED_POINTS


@pytest.mark.parametrize("run, limit", [("at", COUNTED_POINTS), ("past", COUNTED_POINTS - 1)])
def test_charlib_transient_at_or_past_the_bound_fails(charlib_runs, run, limit):
    assert charlib_runs["runs"][run] == \
        f"a transient reached the bound of {limit} accepted time points and was stopped"


def test_charlib_stalled_transient_fails_at_the_project_bound(charlib_runs):
    assert charlib_runs["runs"]["stall"] == (f"a transient reached the bound of "
                                             f"{spice.POINT_LIMIT} accepted time points and "
                                             f"was stopped")
