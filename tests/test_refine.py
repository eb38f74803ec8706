# -----------------------------------------------------------------------------
# test_refine.py
# Grid refinement on synthetic surfaces
# -----------------------------------------------------------------------------

import math

import pytest

from hence_aged.refine import (Bound, Miss, Refinement, SlewRefinement, low_end_points, midpoint,
                               rounded)

BOUND = Bound(share=0.05, absolute=2e-3)


def drive(refinement, surface):
    """Run the refinement protocol against a surface of (slew, load)."""
    while not refinement.finished:
        for point in refinement.wanted():
            refinement.supply(point, {"t": surface(*point)})
        refinement.advance()
    return refinement


def flat_plane(slew, load):
    return 0.1 + 0.2 * slew + 3.0 * load


def bend_in_slew(slew, load):
    return 0.1 + 3.0 * load + 0.5 * math.sqrt(slew)


def bend_in_both(slew, load):
    return 0.1 + 0.5 * math.sqrt(slew) + 2.0 * math.sqrt(load)


def test_plane_needs_no_point():
    refinement = drive(Refinement([0.1, 1.0, 2.0], [0.01, 0.1, 0.3], {"t": BOUND}), flat_plane)
    assert refinement.phase == "done"
    assert refinement.slews == [0.1, 1.0, 2.0]
    assert refinement.loads == [0.01, 0.1, 0.3]
    assert refinement.rounds == 0


def test_missing_axis_gains_a_point():
    refinement = Refinement([0.01, 2.0], [0.01, 0.3], {"t": BOUND})
    drive(refinement, bend_in_slew)
    assert refinement.phase == "done"
    assert len(refinement.slews) > 2
    assert refinement.loads == [0.01, 0.3]


def test_first_round_splits_only_the_slew_axis():
    refinement = Refinement([0.01, 2.0], [0.01, 0.3], {"t": BOUND})
    for _ in range(3):
        for point in refinement.wanted():
            refinement.supply(point, {"t": bend_in_slew(*point)})
        refinement.advance()
    assert refinement.phase == "grid"
    assert refinement.slews == [0.01, midpoint(0.01, 2.0), 2.0]
    assert refinement.loads == [0.01, 0.3]


def test_both_axes_gain_when_both_miss():
    refinement = Refinement([0.01, 2.0], [0.001, 0.3], {"t": BOUND})
    for _ in range(3):
        for point in refinement.wanted():
            refinement.supply(point, {"t": bend_in_both(*point)})
        refinement.advance()
    assert refinement.slews == [0.01, midpoint(0.01, 2.0), 2.0]
    assert refinement.loads == [0.001, midpoint(0.001, 0.3), 0.3]


def root_in_slew(ratio):
    """Surface whose first slew interval misses by ratio and halves its error by 0.707."""
    error = math.sqrt(0.5) - 0.5
    return Bound(share=0.0, absolute=error / ratio), lambda slew, load: math.sqrt(slew)


def test_round_limit_holds():
    bound, surface = root_in_slew(8.0)
    refinement = drive(Refinement([0.0, 1.0], [0.0, 1.0], {"t": bound}, max_rounds=5), surface)
    assert refinement.phase == "failed"
    assert refinement.rounds == 5
    assert refinement.stop == "5 rounds"
    assert refinement.worst_miss().ratio > 0.8


def test_slow_steady_convergence_is_not_cut_off():
    bound, surface = root_in_slew(2.5)
    refinement = drive(Refinement([0.0, 1.0], [0.0, 1.0], {"t": bound}), surface)
    assert refinement.phase == "done"
    assert refinement.rounds == 4
    assert all(later < earlier for earlier, later in zip(refinement.ratios, refinement.ratios[1:]))
    assert refinement.loads == [0.0, 1.0]


def test_surface_that_never_converges_stops_after_one_round():
    def step(slew, load):
        return 1.0 if slew < 0.5003 else 2.0
    bound = Bound(share=0.0, absolute=0.05)
    refinement = drive(Refinement([0.0, 1.0], [0.0, 1.0], {"t": bound}), step)
    assert refinement.phase == "failed"
    assert refinement.rounds == 1
    assert refinement.stop.startswith("round 1 did not lower the worst ratio 10.00")
    assert refinement.worst_miss().ratio == pytest.approx(10.0)


def test_axis_count_bound_holds():
    bound, surface = root_in_slew(8.0)
    refinement = drive(Refinement([0.0, 1.0], [0.0, 1.0], {"t": bound}, max_slews=3), surface)
    assert refinement.phase == "failed"
    assert refinement.slews == [0.0, 0.5, 1.0]
    assert "4 slews" in refinement.stop
    assert refinement.worst_miss() is not None


def test_points_are_not_simulated_twice():
    seen = []

    def counting(slew, load):
        seen.append((slew, load))
        return bend_in_both(slew, load)
    drive(Refinement([0.01, 2.0], [0.001, 0.3], {"t": BOUND}), counting)
    assert len(seen) == len(set(seen))


def bend_in_load(slew, load):
    return 0.1 + 0.2 * slew + 2.0 * math.sqrt(load)


def first_split(refinement, surface):
    for _ in range(3):
        for point in refinement.wanted():
            refinement.supply(point, {"t": surface(*point)})
        refinement.advance()
    assert refinement.phase == "grid"
    return refinement


def test_first_round_splits_only_the_load_axis():
    refinement = first_split(Refinement([0.01, 2.0], [0.001, 0.3], {"t": BOUND}), bend_in_load)
    assert refinement.slews == [0.01, 2.0]
    assert refinement.loads == [0.001, midpoint(0.001, 0.3), 0.3]


def parabolas(slew_error, load_error):
    """Sum of one bump per axis; bilinear error at the centre is the sum of the two."""
    def surface(slew, load):
        return 4.0 * slew_error * slew * (1 - slew) + 4.0 * load_error * load * (1 - load)
    return surface


@pytest.mark.parametrize("slew_error, load_error, slews, loads", [
    (0.56, 0.40, [0.0, 0.5, 1.0], [0.0, 1.0]),
    (0.40, 0.56, [0.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_centre_miss_without_edge_miss_halves_the_larger_axis(slew_error, load_error,
                                                              slews, loads):
    bound = Bound(share=0.0, absolute=1.0)
    refinement = first_split(Refinement([0.0, 1.0], [0.0, 1.0], {"t": bound}),
                             parabolas(slew_error, load_error))
    assert refinement.slews == slews
    assert refinement.loads == loads


def test_no_check_keeps_the_grid():
    refinement = drive(Refinement([0.01, 2.0], [0.001, 0.3], {"t": BOUND}, check=False), bend_in_both)
    assert refinement.phase == "done"
    assert refinement.slews == [0.01, 2.0]


# -- Margin and bound ---------------------------------------------------------

def centre_error(error):
    """Two by two grid of zeros except a centre that misses by error."""
    refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": Bound(share=0.05, absolute=1.0)})
    for point in refinement.wanted():
        refinement.supply(point, {"t": 0.0})
    refinement.advance()
    for point in refinement.wanted():
        refinement.supply(point, {"t": error})
    refinement.advance()
    return refinement


def test_just_inside_margin_passes():
    assert centre_error(0.8 - 1e-9).phase == "done"


def test_just_past_margin_flags():
    assert centre_error(0.8 + 1e-9).phase == "edges"


def test_bound_takes_the_larger_figure():
    assert BOUND.limit(0.01) == pytest.approx(2e-3)
    assert BOUND.limit(1.0) == pytest.approx(0.05)
    assert BOUND.limit(-1.0) == pytest.approx(0.05)


def test_worst_miss_in_both_orders():
    small = Miss("a", (0.0, 0.0), 1.0, 1.1, 0.1)
    large = Miss("b", (0.0, 0.0), 1.0, 1.3, 0.1)
    for order in ([small, large], [large, small]):
        refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": BOUND})
        refinement.misses = list(order)
        assert refinement.worst_miss() is large


def test_energy_miss_names_its_unit():
    refinement = Refinement([0.0, 1.0], [0.0, 1.0],
                            {"e": Bound(share=0.0, absolute=0.5e-3, unit="pJ")})
    for point in refinement.wanted():
        refinement.supply(point, {"e": 0.004})
    refinement.advance()
    centre = refinement.wanted()[0]
    refinement.supply(centre, {"e": 0.005})
    refinement.advance()
    text = refinement.worst_miss().describe()
    assert "interpolated 0.004 pJ against 0.005 pJ simulated" in text
    assert "(-20.00%, 2.00 of the bound)" in text


def centre_against_plane(simulated):
    """Grid of ones, so the bilinear prediction at the centre is 1.0."""
    refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": Bound(share=0.05, absolute=0.0)})
    for point in refinement.wanted():
        refinement.supply(point, {"t": 1.0})
    refinement.advance()
    for point in refinement.wanted():
        refinement.supply(point, {"t": simulated})
    refinement.advance()
    return refinement


def test_simulated_value_sets_the_bound():
    # 0.961 misses 0.8 of 5% of itself but would pass 0.8 of 5% of the prediction
    assert centre_against_plane(0.961).phase == "edges"
    # 1.041 passes 0.8 of 5% of itself but would miss 0.8 of 5% of the prediction
    assert centre_against_plane(1.041).phase == "done"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "0.1"])
def test_value_that_is_not_finite_refused(value):
    refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": BOUND})
    for point in refinement.wanted()[:-1]:
        refinement.supply(point, {"t": 0.1})
    with pytest.raises(ValueError, match=r"table t at slew 1 load 1 was given"):
        refinement.supply((1.0, 1.0), {"t": value})
    assert (1.0, 1.0) not in refinement.values


def test_missing_table_refused():
    refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": BOUND, "u": BOUND})
    with pytest.raises(ValueError, match=r"lacks tables \['u'\]"):
        refinement.supply((0.0, 0.0), {"t": 1.0})


def test_advance_without_points_refused():
    refinement = Refinement([0.0, 1.0], [0.0, 1.0], {"t": BOUND})
    with pytest.raises(ValueError, match="4 wanted points were not supplied"):
        refinement.advance()


def test_low_end_points_and_rounding():
    assert low_end_points([0.001, 0.0234], 2) == [0.00286, 0.008181]
    assert low_end_points([0.0186, 0.0966], 1) == [0.04239]
    assert rounded(0.123456) == 0.1235
    assert rounded(0.0) == 0.0
    assert rounded(1.0) == 1.0
    assert midpoint(0.0186, 0.0966) == 0.0576


# -- Slew-only refinement -----------------------------------------------------

ENERGY = Bound(share=0.0, absolute=0.5e-3, unit="pJ")


def drive_slews(refinement, curve):
    while not refinement.finished:
        for slew in refinement.wanted():
            refinement.supply(slew, {"e": curve(slew)})
        refinement.advance()
    return refinement


def test_straight_slew_table_needs_no_point():
    refinement = drive_slews(SlewRefinement([0.02, 0.1, 0.5, 2.5], {"e": ENERGY}),
                             lambda slew: 0.002 + 0.003 * slew)
    assert refinement.phase == "done" and refinement.slews == [0.02, 0.1, 0.5, 2.5]
    assert refinement.rounds == 0


def test_bent_slew_table_gains_midpoints_until_it_meets_the_bound():
    refinement = drive_slews(SlewRefinement([0.0, 1.0, 2.0], {"e": ENERGY}),
                             lambda slew: 0.004 * slew ** 2)
    assert refinement.phase == "done"
    assert len(refinement.slews) > 3 and refinement.rounds >= 1
    for low, high in refinement.intervals():
        centre = midpoint(low, high)
        assert abs(0.004 * centre ** 2 - 0.002 * (low ** 2 + high ** 2)) <= 0.8 * 0.5e-3


def test_slew_centre_just_past_the_margin_is_flagged():
    # straight line with its centre raised just past and just inside 0.8 of 0.5 fJ
    for offset, flagged in ((0.4001e-3, True), (0.3999e-3, False)):
        refinement = SlewRefinement([0.0, 1.0], {"e": ENERGY}, max_rounds=0)
        for slew in refinement.wanted():
            refinement.supply(slew, {"e": 0.002})
        refinement.advance()
        refinement.supply(0.5, {"e": 0.002 + offset})
        refinement.advance()
        assert (refinement.phase == "failed") is flagged
        if flagged:
            assert "e at slew 0.5: interpolated 0.002 pJ" in refinement.worst_miss().describe()


def test_slew_refinement_stops_when_a_round_does_not_help():
    # A step stays half a step off at the centre of whatever interval holds it
    def step(slew):
        return 0.002 + (0.004 if slew > 1.0 / 3.0 else 0.0)
    refinement = drive_slews(SlewRefinement([0.0, 0.8, 1.6], {"e": ENERGY}), step)
    assert refinement.phase == "failed"
    assert refinement.stop == "round 1 did not lower the worst ratio 4.00"


def test_slew_axis_count_bound_holds():
    refinement = drive_slews(SlewRefinement([0.0, 1.0], {"e": ENERGY}, max_slews=3),
                             lambda slew: 0.1 * slew ** 4)
    assert refinement.phase == "failed"
    assert "past 3" in refinement.stop and len(refinement.slews) <= 3


def test_slew_refinement_refuses_bad_values():
    refinement = SlewRefinement([0.0, 1.0], {"e": ENERGY})
    with pytest.raises(ValueError, match="lacks tables"):
        refinement.supply(0.0, {})
    with pytest.raises(ValueError, match="not a finite number"):
        refinement.supply(0.0, {"e": float("nan")})
    with pytest.raises(ValueError, match="2 wanted slews were not supplied"):
        refinement.advance()
    with pytest.raises(ValueError, match="at least two points"):
        SlewRefinement([1.0], {"e": ENERGY})
