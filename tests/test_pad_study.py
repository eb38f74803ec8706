# -----------------------------------------------------------------------------
# test_pad_study.py
# IO pad transient study: stall case, spread and outcomes
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hence_aged import spice
from hence_aged.pads import study
from hence_aged.pads.study import (BOUND, CONVERGED, FAILED, TIMESTEP, Outcome, Run, Settling,
                                   StudyError)

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "io_stall" / "darea_ramp.sp"

DAREA = (".MODEL darea D (tnom=27 is=2.315E-019 n=1.009 ik=1.434E-007 rs=2.193E+005 "
         "cj0=9.371E-016 m=0.3036 vj=0.696 fc=0.5 bv=11.64 ibv=3.458E-007 tcv=0.001 nbv = 48.9 "
         "isr=7.413E-019 xti=5.039 trs=0 trs2=0 tt=7.009E-007)\n")
DPAREA = (".MODEL dparea D (tnom=27 is=8.569E-020 rs=1.728E+005 nbv=11.85 tt=1E-012)\n")


# -- Stall case ---------------------------------------------------------------

def test_stall_case_is_the_study_deck():
    assert CASE.read_text() == study.case_text(study.study_corner())


def test_stall_case_reads_the_kit_models_only():
    cards = [line for line in CASE.read_text().splitlines() if not line.startswith("*")]
    assert ".lib cornerDIO.lib dio_tt" in cards
    assert not any(line.startswith(".include") or "/" in line for line in cards)


def test_stall_case_ends_at_the_count_bound(tmp_path):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(tmp_path / "w0", "darea_ramp", CASE.read_text(), ["points", "end_time"],
                       point_limit=study.STEP_LIMIT)
    message = str(caught.value)
    assert f"bound of {study.STEP_LIMIT} accepted time points" in message
    assert str(tmp_path / "w0" / "darea_ramp.sp") in message
    assert str(tmp_path / "w0" / "darea_ramp.log") in message
    assert "Timestep too small" not in message


def test_stall_case_ends_at_the_project_bound(tmp_path):
    # Without a count the case needs 309,761 accepted points for its 8 ns, past
    # the project's bound, so the bound every build runs under stops it.
    assert spice.POINT_LIMIT < 309761
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(tmp_path / "w0", "darea_ramp", CASE.read_text(), ["points", "end_time"])
    message = str(caught.value)
    assert f"bound of {spice.POINT_LIMIT} accepted time points" in message
    assert str(tmp_path / "w0" / "darea_ramp.log") in message
    assert "Timestep too small" not in message


# -- Spread -------------------------------------------------------------------

def converged(delay: float) -> Outcome:
    return Outcome("run", CONVERGED, "a.sp", "a.log", 100, 1e-9, 0.1, 50, 1e-9, delay)


@pytest.mark.parametrize("order", [(1.0e-9, 1.1e-9, 1.2e-9), (1.2e-9, 1.1e-9, 1.0e-9)])
def test_spread_in_either_order(order):
    delays = dict(zip(study.VARIANTS, order))
    assert study.spread(delays) == pytest.approx(0.2e-9 / 1.1e-9)


def test_spread_of_equal_delays_is_zero():
    assert study.spread({"nbv": 2e-9, "tt": 2e-9, "rs": 2e-9}) == 0.0


def test_missing_variant_refused():
    outcomes = {"nbv": converged(1e-9), "tt": converged(1.1e-9)}
    with pytest.raises(StudyError, match="variant without rs has no result"):
        study.variant_delays(outcomes)


@pytest.mark.parametrize("status", [BOUND, TIMESTEP, FAILED])
def test_failed_variant_gets_no_default(status):
    failed = Outcome("run", status, "a.sp", "a.log", 100, 1e-9, 0.1, message="stalled")
    outcomes = {"nbv": converged(1e-9), "tt": failed, "rs": converged(1.1e-9)}
    with pytest.raises(StudyError, match=f"variant without tt did not converge \\({status}"):
        study.variant_delays(outcomes)


@pytest.mark.parametrize("order", [(-0.62e-9, -0.60e-9), (-0.60e-9, -0.62e-9)])
def test_spread_of_negative_delays_over_the_size_of_the_mean(order):
    assert study.spread(dict(zip(study.VARIANTS, order))) == pytest.approx(0.02 / 0.61)


def test_spread_with_a_zero_mean_refused():
    with pytest.raises(StudyError, match="mean is zero"):
        study.spread({"nbv": -1e-12, "tt": 1e-12})


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "1e-9", True])
def test_garbled_delay_refused(value):
    with pytest.raises(StudyError, match="is not a number"):
        study.spread({"nbv": 1e-9, "tt": value, "rs": 1.1e-9})


def test_spread_needs_two_delays():
    with pytest.raises(StudyError, match="needs two delays or more, not 1"):
        study.spread({"nbv": 1e-9})


# -- Plausibility -------------------------------------------------------------

def test_plausible_just_inside_and_past_the_share():
    delays = {"nbv": 1.00e-9, "tt": 1.02e-9, "rs": 1.04e-9}
    margin = 0.04 * 1.02e-9
    assert study.plausible(1.00e-9 - margin * 0.999, delays)
    assert not study.plausible(1.00e-9 - margin * 1.001, delays)
    assert study.plausible(1.04e-9 + margin * 0.999, delays)
    assert not study.plausible(1.04e-9 + margin * 1.001, delays)


def test_plausible_margin_is_at_least_the_absolute_bound():
    delays = {"nbv": 20e-12, "tt": 21e-12, "rs": 22e-12}
    assert study.plausible(22e-12 + 1.59e-12, delays)
    assert not study.plausible(22e-12 + 1.61e-12, delays)
    assert study.plausible(20e-12 - 1.59e-12, delays)
    assert not study.plausible(20e-12 - 1.61e-12, delays)


def test_plausible_about_negative_delays():
    delays = {"nbv": -0.62e-9, "tt": -0.60e-9}
    margin = 0.04 * 0.61e-9
    assert study.plausible(-0.60e-9 + margin * 0.999, delays)
    assert not study.plausible(-0.60e-9 + margin * 1.001, delays)
    assert not study.plausible(-0.62e-9 - margin * 1.001, delays)


def test_plausible_refuses_a_missing_delay():
    with pytest.raises(StudyError):
        study.plausible(None, {"nbv": 1e-9})
    with pytest.raises(StudyError, match="no variant delays"):
        study.plausible(1e-9, {})


def test_converged_run_is_judged_against_the_variants():
    reference = {"delays_ns": {"nbv": 74.02e-3, "tt": 74.02e-3, "rs": 74.52e-3}}
    assert study._judged(converged(74.0e-12), reference)["plausible"] is True
    assert study._judged(converged(70.48e-12), reference)["plausible"] is False
    assert study._judged(converged(74.0e-12), {"delays_ns": None})["plausible"] is None
    stalled = Outcome("run", BOUND, "a.sp", "a.log", 100, 1e-9, 0.1)
    assert "plausible" not in study._judged(stalled, reference)


# -- darea variants -----------------------------------------------------------

def card_keys(line: str) -> list:
    return re.findall(r"(\w+)\s*=", line)


@pytest.mark.parametrize("parameter", study.VARIANTS)
def test_variant_takes_out_one_darea_parameter(parameter):
    text = study.variant_models(DAREA + DPAREA, parameter)
    darea, dparea = text.splitlines()
    assert card_keys(darea) == [key for key in card_keys(DAREA) if key != parameter]
    assert dparea == DPAREA.strip()
    assert darea.rstrip().endswith(")")


def test_variant_of_a_missing_parameter_refused():
    with pytest.raises(StudyError, match="gives bv2 0 times, not once"):
        study.variant_models(DAREA, "bv2")


@pytest.mark.parametrize("text, count", [(DPAREA, 0), (DAREA + DAREA, 2)])
def test_variant_needs_one_darea_card(text, count):
    with pytest.raises(StudyError, match=f"hold {count} darea cards, not one"):
        study.variant_models(text, "tt")


def test_kit_card_gives_each_variant_parameter_once():
    text = study.diode_models().read_text()
    for parameter in study.VARIANTS:
        assert text != study.variant_models(text, parameter)


# -- Outcomes -----------------------------------------------------------------

def run(settling=Settling(3.3, 3.3), tstop=7e-9, limit=3000) -> Run:
    return Run("edge", "", tstop, limit, settling, folder=Path("w"))


CONVERGED_LOG = ("delay               =  1.314494e-09 targ=  2.33e-09 trig=  1.01e-09\n"
                 "points = 7.330000e+02\nend_time = 7.000000e-09\nend_level = 3.299000e+00\n")


def test_converged_run_gives_its_delay():
    outcome = study.classify(run(), CONVERGED_LOG, "", None, 0.5)
    assert outcome.status == CONVERGED
    assert outcome.delay == pytest.approx(1.314494e-09)
    assert outcome.points == 733


def test_too_small_timestep_names_time_and_node():
    errors = ('doAnalyses: TRAN:  Timestep too small; time = 2.46375e-09, timestep = 1.25e-23: '
              'trouble with node "d.xdut.xnclamp.xdgate.d1#internal"\n')
    outcome = study.classify(run(), "points = 2.61e+02\nend_time = 2.46375e-09\n", errors,
                             spice.SpiceError("ngspice exited with code 1"), 0.5)
    assert outcome.status == TIMESTEP
    assert outcome.end_time == pytest.approx(2.46375e-09)
    assert outcome.node == "d.xdut.xnclamp.xdgate.d1#internal"


def test_count_bound_is_its_own_outcome():
    errors = "1 : condition met: stop  after 3000\ndoAnalyses: pause requested\n"
    outcome = study.classify(run(), "points = 3e+03\nend_time = 1.43e-09\n", errors,
                             spice.SpiceError("a transient reached the bound"), 20.0)
    assert outcome.status == BOUND and outcome.points == 3000


def test_other_count_bound_is_a_failure():
    errors = "1 : condition met: stop  after 500\n"
    outcome = study.classify(run(), "points = 5e+02\n", errors, None, 1.0)
    assert outcome.status == FAILED and "not at the run's bound of 3000" in outcome.message


def test_run_short_of_its_window_is_a_failure():
    just_short = CONVERGED_LOG.replace("end_time = 7.000000e-09", "end_time = 6.99998e-09")
    assert study.classify(run(), just_short, "", None, 0.5).status == FAILED
    just_in = CONVERGED_LOG.replace("end_time = 7.000000e-09", "end_time = 6.999995e-09")
    assert study.classify(run(), just_in, "", None, 0.5).status == CONVERGED


def test_unsettled_output_is_a_failure():
    settled = CONVERGED_LOG.replace("3.299000e+00", f"{3.3 - 0.0199 * 3.3:.6e}")
    assert study.classify(run(), settled, "", None, 0.5).status == CONVERGED
    unsettled = CONVERGED_LOG.replace("3.299000e+00", f"{3.3 - 0.0201 * 3.3:.6e}")
    outcome = study.classify(run(), unsettled, "", None, 0.5)
    assert outcome.status == FAILED and "from its rail" in outcome.message


def test_missing_crossing_is_a_failure():
    no_delay = "\n".join(line for line in CONVERGED_LOG.splitlines()
                         if not line.startswith("delay"))
    outcome = study.classify(run(), no_delay, "", None, 0.5)
    assert outcome.status == FAILED and "did not cross" in outcome.message


def test_garbled_value_is_a_failure():
    garbled = CONVERGED_LOG.replace("1.314494e-09", "1.31x-09")
    outcome = study.classify(run(), garbled, "", None, 0.5)
    assert outcome.status == FAILED and "1.31x-09" in outcome.message


def test_run_error_is_a_failure():
    outcome = study.classify(run(), CONVERGED_LOG, "", spice.SpiceError("ngspice reported"), 0.5)
    assert outcome.status == FAILED and outcome.message == "ngspice reported"


# -- Reduction ----------------------------------------------------------------

def step_outcome(status, node=None) -> Outcome:
    return Outcome("step", status, "a.sp", "a.log", 100, 8e-9, 0.1, node=node)


def test_same_failure_needs_both_directions():
    bound, timestep = step_outcome(BOUND), step_outcome(TIMESTEP, "d.xdgate.d1#internal")
    assert study.fails_same_way(bound, timestep)
    assert not study.fails_same_way(step_outcome(CONVERGED), timestep)
    assert not study.fails_same_way(bound, step_outcome(TIMESTEP, "d.xdgate.d2#internal"))
    assert not study.fails_same_way(bound, step_outcome(BOUND))


def test_smallest_failing_step_is_the_last_that_fails():
    steps = study.STEPS[:3]
    outcomes = {}
    for step, fails in zip(steps, (True, True, False)):
        outcomes[f"step_{step.name}_gate_rising"] = step_outcome(BOUND if fails else CONVERGED)
        outcomes[f"step_{step.name}_gate_falling"] = step_outcome(TIMESTEP, "d1#internal")
    assert study.smallest_failing(steps, outcomes) == steps[1].name
    assert study.smallest_failing(list(reversed(steps)), outcomes) == steps[0].name


def test_no_failing_step_refused():
    steps = study.STEPS[:1]
    outcomes = {f"step_{steps[0].name}_gate_rising": step_outcome(CONVERGED),
                f"step_{steps[0].name}_gate_falling": step_outcome(CONVERGED)}
    with pytest.raises(StudyError, match="no reduction step fails"):
        study.smallest_failing(steps, outcomes)


# -- Kit tables and limits ----------------------------------------------------

TABLE = """library (nokit) {{
  cell (sg13g2_IOPadOut4mA) {{
    pin (pad) {{
      timing () {{
        related_pin : "c2p";
{tables}
      }}
    }}
  }}
}}
"""


def table_group(name: str) -> str:
    return (f'        {name} (t) {{\n          index_1 ("0.02, 0.1, 2.5");\n'
            f'          index_2 ("1, 3, 10");\n          values ("1, 2, 3", "4, 5, 6", '
            f'"7, 8, 9");\n        }}\n')


def test_kit_tables_need_both_pads():
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    library = parse_liberty(TABLE.format(tables="".join(table_group(name) for name in names)))
    with pytest.raises(StudyError, match="nokit has no sg13g2_IOPadIn cell_rise"):
        study.kit_tables(library, "nokit")


def test_kit_tables_of_the_kit():
    tables = study.read_kit_tables()
    assert tables[("sg13g2_IOPadOut4mA", "cell_rise")].at(0.02, 1) == pytest.approx(1.48454)
    assert tables[("sg13g2_IOPadIn", "cell_fall")].at(3.5, 0.24) == pytest.approx(2.38737)


def test_kit_table_lookup_and_points():
    table = study.KitTable([0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5], [1, 2, 3, 4, 7, 10],
                           [[row * 10 + column for column in range(6)] for row in range(7)])
    assert study.grid_points(table) == [("first", 0.02, 1), ("middle", 0.33, 3),
                                        ("last", 2.5, 10)]
    assert table.at(0.33, 3) == 32
    with pytest.raises(StudyError, match="slew 0.3 is not an index point"):
        table.at(0.3, 3)


def test_count_bound_scales_with_the_window():
    assert study.limit_for(8e-9, 10e-12) == 4 * 800 + 1000
    assert study.limit_for(8.001e-9, 10e-12) == 4 * 801 + 1000
    assert study.STEP_LIMIT == 4200
