# -----------------------------------------------------------------------------
# test_sizing.py
# Sized netlist, bisection, worst arc, check limit and report
# -----------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import pytest

from hence_aged import kit, netlist, sizing, spice
from hence_aged.characterize import SideState, Task, pin_runs, thresholds
from hence_aged.sizing import Bisection, Check, SizingError, bisect, worst_rise

CASES  = Path(__file__).resolve().parent / "cases" / "sizing"
CORNER = "typ_1p20V_25C"


def case(name: str) -> str:
    return (CASES / name).read_text()


def parameters(line: str) -> dict:
    return dict(token.split("=", 1) for token in line.split() if "=" in token)


def device_lines(text: str) -> dict:
    return {line.split()[0]: line for line in text.splitlines()
            if line and line.split()[0][0] == "X"}


# -- Sized netlist ------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.12u",     1.12e-6),
    ("130.00n",   130e-9),
    ("3.808e-13", 3.808e-13),
    ("2meg",      2e6),
    ("5",         5.0),
])
def test_spice_value(text, value):
    assert sizing.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.12uu", "u", "", "1.2.3", "w"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(SizingError, match="is not a SPICE number"):
        sizing.spice_value(text)


def test_every_pmos_width_and_junction_scaled_and_nmos_untouched():
    text = case("nokit_nand2_1.sp")
    subcircuit = netlist.parse_subcircuit(text)
    sized = sizing.scale_devices(text, subcircuit.pmos, 1.25)
    before, after = device_lines(text), device_lines(sized)

    # Fingers of 1.25 um, outer diffusions 0.34 um, shared ones 0.38 um
    expected = {"XP0": {"w": 1.25e-6, "ad": 4.25e-13, "as": 4.25e-13, "pd": 3.18e-6,
                        "ps": 3.18e-6},
                "XP1": {"w": 2.5e-6, "ad": 4.75e-13, "as": 8.5e-13, "pd": 3.26e-6,
                        "ps": 6.36e-6}}
    for name, values in expected.items():
        old, new = parameters(before[name]), parameters(after[name])
        for key, value in values.items():
            assert sizing.spice_value(new[key]) == pytest.approx(value, rel=1e-9), (name, key)
        for key in ("l", "ng", "m"):
            assert new[key] == old[key]
        assert before[name].split()[:6] == after[name].split()[:6]
    for name in ("XN0", "XN1"):
        assert after[name] == before[name]


def test_sized_copy_ages_the_scaled_subcircuit(monkeypatch):
    monkeypatch.setattr(kit, "subcircuit_text", lambda cell: case("nokit_nand2_1.sp"))
    shifts = {"XP0": (0.5, 0.080), "XP1": (0.0, 0.0)}
    sized = sizing.sized_copy("nokit_nand2_1", 1.5, shifts)
    lines = device_lines(sized)
    assert lines["XP0"].split()[2] == netlist.shifted_gate("XP0")
    assert lines["XP1"].split()[2] == "B"
    assert "VNBTI_XP0 nbti_XP0 A DC 0.08" in sized
    assert "VNBTI_XP1" not in sized
    assert sizing.spice_value(parameters(lines["XP0"])["w"]) == pytest.approx(1.5e-6)
    assert sizing.spice_value(parameters(lines["XP1"])["ps"]) == pytest.approx(7.36e-6)
    original = device_lines(case("nokit_nand2_1.sp"))
    assert lines["XN0"] == original["XN0"] and lines["XN1"] == original["XN1"]
    assert sized.rstrip().endswith(".ends")


def test_alter_values_match_the_sized_netlist(monkeypatch):
    monkeypatch.setattr(kit, "subcircuit_text", lambda cell: case("nokit_nand2_1.sp"))
    values = sizing.pmos_values("nokit_nand2_1", 1.5, {"XP1": (0.3, 0.060)})
    assert sorted(values) == ["XP0", "XP1"]
    assert values["XP1"]["as"] == pytest.approx(1.5 * 6.8e-13)
    assert values["XP1"]["delvto"] == pytest.approx(0.060)
    assert values["XP0"]["delvto"] == 0.0


# At 1.285 a kit finger of 1.12 um becomes 1.4392 um. Outer diffusions are
# 0.34 um long and those shared by two fingers 0.38 um.
@pytest.mark.parametrize("cell, device, expected", [
    ("sg13g2_inv_1", "XP0", {"w": 1.4392e-6, "ad": 4.89328e-13, "as": 4.89328e-13,
                             "pd": 3.5584e-6, "ps": 3.5584e-6}),
    ("sg13g2_buf_8", "XP0", {"w": 4.3176e-6, "ad": 1.036224e-12, "as": 1.036224e-12,
                             "pd": 7.1968e-6, "ps": 7.1968e-6}),
    ("sg13g2_buf_8", "XP1", {"w": 11.5136e-6, "ad": 2.18707e-12, "as": 2.61883e-12,
                             "pd": 14.5536e-6, "ps": 18.032e-6}),
], ids=["inv_1 XP0 one finger", "buf_8 XP0 three fingers", "buf_8 XP1 eight fingers"])
def test_sized_junctions_follow_the_kit_rule(cell, device, expected):
    # pd of inv_1 XP0 is 2 (1.4392 + 0.34) um. buf_8 XP1 has four shared drains,
    # so pd is 8 (1.4392 + 0.38) um, and two outer and three shared sources, so
    # ps is 4 (1.4392 + 0.34) + 6 (1.4392 + 0.38) um. Areas are the kit's times 1.285.
    sized = parameters(device_lines(sizing.sized_copy(cell, 1.285, {}))[device])
    altered = sizing.pmos_values(cell, 1.285, {})[device]
    for key, value in expected.items():
        assert sizing.spice_value(sized[key]) == pytest.approx(value, rel=1e-8), key
        assert altered[key] == pytest.approx(value, rel=1e-8), key


def test_pmos_whose_perimeter_breaks_the_kit_rule_is_refused(monkeypatch):
    text = case("off_rule_perimeter.sp")
    message = r"XP0 has pd = 3\.752e-06 where the kit's junction rule gives 2\.92e-06"
    with pytest.raises(SizingError, match=message):
        sizing.scale_devices(text, netlist.parse_subcircuit(text).pmos, 1.285)
    monkeypatch.setattr(kit, "subcircuit_text", lambda cell: text)
    with pytest.raises(SizingError, match=message):
        sizing.pmos_values("nokit_inv_1", 1.285, {})


# The kit prints its junction figures to four digits
@pytest.mark.parametrize("share, refused", [(0.9e-3, False), (1.1e-3, True), (-0.9e-3, False),
                                            (-1.1e-3, True)])
def test_junction_rule_share_just_inside_and_outside(share, refused):
    line = (f"XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 "
            f"pd=2.92e-06 ps={2.92e-6 * (1.0 + share):.9g} m=1")
    if refused:
        with pytest.raises(SizingError, match="XP0 has ps = .* where the kit's junction rule"):
            sizing.scaled_junctions(line, 1.285)
    else:
        assert sizing.scaled_junctions(line, 1.285)["ps"] == pytest.approx(
            2.92e-6 * (1.0 + share) + 2 * 0.285 * 1.12e-6, rel=1e-8)


def test_pmos_without_a_finger_count_fails():
    text = case("missing_fingers.sp")
    with pytest.raises(SizingError, match="XP0 gives no ng"):
        sizing.scale_devices(text, netlist.parse_subcircuit(text).pmos, 1.2)


def test_pmos_without_a_junction_figure_fails():
    text = case("missing_junction.sp")
    with pytest.raises(SizingError, match="XP0 lacks ps"):
        sizing.scale_devices(text, netlist.parse_subcircuit(text).pmos, 1.2)


def test_garbled_width_fails():
    text = case("garbled_width.sp")
    with pytest.raises(SizingError, match=re.escape("'1.12uu' is not a SPICE number")):
        sizing.scale_devices(text, netlist.parse_subcircuit(text).pmos, 1.2)


@pytest.mark.parametrize("factor", [0.0, -1.0, math.nan, math.inf, "1.2"])
def test_factor_that_is_not_positive_fails(factor):
    text = case("nokit_nand2_1.sp")
    with pytest.raises(SizingError, match="is not a positive number"):
        sizing.scale_devices(text, netlist.parse_subcircuit(text).pmos, factor)


def test_kit_cell_sized_by_one_is_the_aged_copy():
    shifts = {"XP0": (0.9, 0.1), "XP1": (0.1, 0.05)}
    sized = device_lines(sizing.sized_copy("sg13g2_nor3_1", 1.0, shifts))
    aged = device_lines(netlist.aged_copy("sg13g2_nor3_1", shifts))
    for name, line in aged.items():
        assert sized[name].split()[:6] == line.split()[:6]
        for key, value in parameters(line).items():
            assert sizing.spice_value(parameters(sized[name])[key]) == \
                pytest.approx(sizing.spice_value(value), rel=1e-12)


# -- Bisection ----------------------------------------------------------------

def falling(crossing: float):
    """Delay-like curve, 1 at the crossing and falling as the factor grows."""
    calls = []

    def evaluate(factor):
        calls.append(factor)
        return (crossing / factor) ** 0.8
    return evaluate, calls


@pytest.mark.parametrize("crossing", [1.0031, 1.2558, 1.6, 2.4977, 2.9969])
def test_bisection_finds_the_factor_within_tolerance(crossing):
    evaluate, calls = falling(crossing)
    result = bisect(evaluate, 1.0)
    assert abs(result.factor - crossing) <= sizing.TOLERANCE
    assert result.steps == sizing.steps_needed(sizing.FACTOR_LOW, sizing.FACTOR_HIGH,
                                               sizing.TOLERANCE) == 8
    assert len(calls) == 2 + result.steps <= 2 + sizing.MAX_STEPS
    assert result.bracket[0] <= crossing <= result.bracket[1]
    assert result.reason is None


def test_bisection_needing_more_steps_than_the_bound_is_refused():
    evaluate, calls = falling(1.5)
    with pytest.raises(SizingError, match="needs 8 steps to 0.005, more than the bound of 7"):
        bisect(evaluate, 1.0, max_steps=7)
    assert calls == []
    assert bisect(evaluate, 1.0, max_steps=8).factor == pytest.approx(1.5, abs=0.005)


def test_no_crossing_when_already_as_fast_gives_both_ends():
    evaluate, calls = falling(0.95)
    result = bisect(evaluate, 1.0)
    assert result.factor is None and result.refusal == "low"
    assert result.low == (1.0, pytest.approx(0.95 ** 0.8))
    assert result.high == (3.0, pytest.approx((0.95 / 3.0) ** 0.8))
    assert "already at or below the target at factor 1" in result.reason
    assert len(calls) == 2 and result.steps == 0


def test_no_crossing_when_still_slower_at_the_largest_factor_gives_both_ends():
    evaluate, calls = falling(3.2)
    result = bisect(evaluate, 1.0)
    assert result.factor is None and result.refusal == "high"
    assert result.low == (1.0, pytest.approx(3.2 ** 0.8))
    assert result.high == (3.0, pytest.approx((3.2 / 3.0) ** 0.8))
    assert "still above the target at factor 3, the largest tried" in result.reason
    assert len(calls) == 2


@pytest.mark.parametrize("value_at_low, found", [(1.0, False), (1.0 + 1e-9, True)])
def test_bisection_low_end_at_and_just_past_the_target(value_at_low, found):
    result = bisect(lambda factor: value_at_low if factor == 1.0 else 0.5, 1.0)
    assert (result.factor is not None) == found


@pytest.mark.parametrize("value_at_high, found", [(1.0, True), (1.0 + 1e-9, False)])
def test_bisection_high_end_at_and_just_past_the_target(value_at_high, found):
    result = bisect(lambda factor: value_at_high if factor == 3.0 else 2.0, 1.0)
    assert (result.factor is not None) == found


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.7"])
def test_bisection_value_that_is_not_a_number_fails(bad):
    with pytest.raises(SizingError, match="not a finite number"):
        bisect(lambda factor: bad if factor == 2.0 else 3.0 - factor, 1.0)


def test_bisection_takes_no_value_after_it_finished():
    search = Bisection(1.0)
    search.start(0.9, 0.5)
    assert search.next() is None
    with pytest.raises(SizingError, match="has finished"):
        search.supply(1.0)


def test_bisection_result_before_the_ends_fails():
    with pytest.raises(SizingError, match="has not finished"):
        Bisection(1.0).result()


# -- Worst over arcs and side states ------------------------------------------

@pytest.mark.parametrize("delays, label", [
    ({"A->Y B0C0_fall": 0.724, "B->Y A0C0_fall": 0.727}, "B->Y A0C0_fall"),
    ({"B->Y A0C0_fall": 0.727, "A->Y B0C0_fall": 0.724}, "B->Y A0C0_fall"),
    ({"S->X A00_rise": 0.41, "S->X A01_rise": 0.38}, "S->X A00_rise"),
    ({"S->X A01_rise": 0.38, "S->X A00_rise": 0.41}, "S->X A00_rise"),
])
def test_worst_rise_takes_the_largest_in_either_order(delays, label):
    assert worst_rise(delays) == (label, delays[label])


def test_worst_rise_of_nothing_fails():
    with pytest.raises(SizingError, match="no rise arc was simulated"):
        worst_rise({})


def test_worst_rise_with_a_missing_delay_fails():
    with pytest.raises(SizingError, match="rise delay of B->Y A0C0_fall is nan"):
        worst_rise({"A->Y B0C0_fall": 0.7, "B->Y A0C0_fall": math.nan})


def test_worst_rise_over_kit_side_states_of_a221oi():
    kit_cell = kit.kit_cell(CORNER, "sg13g2_a221oi_1")
    rise = [arc for arc in sizing.cell_arcs(kit_cell) if arc[2] == "rise"]
    assert len(rise) == 21
    assert {pin for pin, _, _, _ in rise} == set(kit_cell.inputs)


# -- Check limit --------------------------------------------------------------

# 1.25 with its 5% share, and 0.010 with 2 ps, give limits exact in binary
@pytest.mark.parametrize("fresh, sized, passed", [
    (1.25,  1.3124,  True),
    (1.25,  1.3126,  False),
    (1.25,  1.1876,  True),
    (1.25,  1.1874,  False),
    (0.010, 0.0119,  True),
    (0.010, 0.0121,  False),
    (0.010, 0.0081,  True),
    (0.010, 0.0079,  False),
], ids=["share above inside", "share above outside", "share below inside",
        "share below outside", "ps above inside", "ps above outside", "ps below inside",
        "ps below outside"])
def test_check_limit_just_inside_and_outside(fresh, sized, passed):
    assert Check(fresh, sized).passed == passed


def test_check_limit_takes_the_larger_bound():
    assert Check(1.25, 1.0).limit_ns == pytest.approx(0.0625)
    assert Check(0.010, 0.0).limit_ns == pytest.approx(0.002)


def test_alter_values_printed_off_are_mismatches():
    values = {"XP0": {"w": 1.4e-6, "delvto": 0.08}}
    assert sizing.parameter_mismatches("A", values, {"XP0": {"w": 1.4e-6 * (1 + 0.9e-6),
                                                             "delvto": 0.08 + 0.9e-6}}) == []
    found = sizing.parameter_mismatches("A", values, {"XP0": {"w": 1.4e-6 * (1 + 1.1e-6),
                                                              "delvto": 0.08 + 1.1e-6}})
    assert len(found) == 2 and "XP0 w" in found[0] and "XP0 delvto" in found[1]


# Near zero both figures and their difference are exact, so the printed value
# lies exactly one tolerance from the set one
@pytest.mark.parametrize("printed, mismatched", [
    (1e-6,                         False),
    (-1e-6,                        False),
    (math.nextafter(1e-6, 1.0),    True),
    (math.nextafter(-1e-6, -1.0),  True),
], ids=["at the tolerance above", "at the tolerance below", "just past above",
        "just past below"])
def test_delvto_exactly_at_the_tolerance_is_no_mismatch(printed, mismatched):
    assert abs(printed - 0.0) == sizing.DELVTO_TOLERANCE_V or mismatched
    values = {"XP1": {"w": 1.12e-6, "delvto": 0.0}}
    found = sizing.parameter_mismatches("A", values, {"XP1": {"w": 1.12e-6, "delvto": printed}})
    assert (found != []) == mismatched


# -- Cost figures -------------------------------------------------------------

def test_leakage_rows_and_mean():
    fresh = [{"when": "!A", "watts": 2e-9}, {"when": "A", "watts": 4e-9}]
    sized = [{"when": "A", "watts": 5e-9}, {"when": "!A", "watts": 1e-9}]
    rows, mean = sizing.leakage_rows(fresh, sized)
    assert {row["when"]: row["ratio"] for row in rows} == {"!A": 0.5, "A": 1.25}
    assert mean["ratio"] == pytest.approx(1.0)


def test_leakage_states_that_differ_fail():
    with pytest.raises(SizingError, match="leakage states differ"):
        sizing.leakage_rows([{"when": "A", "watts": 1e-9}], [{"when": "!A", "watts": 1e-9}])


@pytest.mark.parametrize("factor, sites", [(1.0, 5), (1.0 + 0.2 * 5.67 / 3.36 - 1e-6, 6),
                                           (1.0 + 0.2 * 5.67 / 3.36 + 1e-6, 7)])
def test_implied_area_rounds_up_to_whole_sites(factor, sites):
    # nor3_1: five sites, 2.31 um of NMOS and 3.36 um of PMOS
    area = sizing.implied_area(9.072, 1.8144, 2.31, 3.36, factor)
    assert area == pytest.approx(sites * 1.8144)


# -- Report -------------------------------------------------------------------

def summary(cell="nokit_nor2_1", profile="10y_skewed", factor=1.2) -> dict:
    slews, loads = [0.02, 0.3, 2.5], [0.001, 0.06, 0.3]
    points = {}
    for name, (i, j) in {"centre": (1, 1), "slew_min_load_min": (0, 0),
                         "slew_min_load_max": (0, 2), "slew_max_load_min": (2, 0),
                         "slew_max_load_max": (2, 2)}.items():
        refused = name == "slew_max_load_min"
        points[name] = {
            "slew_ns": slews[i], "load_pf": loads[j], "fresh_ns": 0.5, "fresh_arc": "A->Y",
            "aged_ns": 0.6, "aged_arc": "A->Y", "sized_ns": 0.5 if not refused else 0.7,
            "crossing": {"target": 0.5, "factor": None if refused else factor,
                         "low": [1.0, 0.6], "high": [3.0, 0.55 if refused else 0.3],
                         "bracket": [1.0, 3.0], "steps": 0 if refused else 8,
                         "refusal": "high" if refused else None,
                         "reason": "no crossing, still above the target at factor 3, the "
                                   "largest tried" if refused else None, "trail": []}}
    ratio = [[1.0, 1.0, 1.0], [0.97, 1.0, 1.02], [1.4, 1.1, 1.05]]
    return {
        "cell": cell, "corner": CORNER, "profile": profile, "profile_path": "p.toml",
        "command": f"hence-aged size --cell {cell}", "bracket": [1.0, 3.0], "tolerance": 0.005,
        "shifts": {"XP0": {"alpha": 0.5, "shift_v": 0.08}},
        "grid": {"slews": slews, "loads": loads}, "points": points, "factor": factor,
        "sized": {"factor": factor, "fresh_ns": ratio, "sized_ns": ratio, "ratio": ratio},
        "cost": {"point": [0.3, 0.06], "capacitance_point": [0.3, 0.001],
                 "leakage": [{"when": "!A&!B", "fresh_w": 2e-9, "sized_w": 1.5e-9, "ratio": 0.75}],
                 "leakage_mean": {"fresh_w": 2e-9, "sized_w": 1.5e-9, "ratio": 0.75},
                 "energy": [{"arc": "A->Y rise", "fresh_pj": 1e-3, "sized_pj": 1.1e-3,
                             "ratio": 1.1}],
                 "capacitance": [{"pin": "A", "fresh_pf": 2e-3, "sized_pf": 2.2e-3,
                                  "ratio": 1.1}],
                 "fall": [{"arc": "A->Y fall", "fresh_ns": 0.2, "sized_ns": 0.202,
                           "ratio": 1.01}],
                 "area": {"fresh_um2": 9.072, "sized_um2": 10.8864, "ratio": 1.2,
                          "nmos_width_um": 2.0, "pmos_width_um": 3.0}},
        "check": {"factor": factor, "point": [0.3, 0.06], "fresh_ns": 0.5, "sized_ns": 0.501,
                  "arc": "A->Y", "netlist_ns": 0.5, "limit_ns": 0.025, "error": 0.002,
                  "mismatches": [], "passed": True, "reason": None},
        "passed": True, "runs": 10, "transients": 100, "seconds": 5.0, "path": "s.json",
    }


def test_report_sections_and_figures():
    refused = summary("nokit_inv_1", factor=None)
    refused["points"]["centre"]["crossing"].update(
        factor=None, refusal="low", steps=0,
        reason="no crossing, already at or below the target at factor 1")
    refused.update(sized=None, cost=None, passed=False,
                   check={"factor": None, "passed": False,
                          "reason": "no factor at the centre, so the check did not run"})
    text = sizing.document([summary(), refused], "hence-aged size-report", "abc123", False,
                           "2000-01-01")
    headings = re.findall(r"^## (\d) ", text, flags=re.MULTILINE)
    assert headings == [str(number) for number in range(1, 9)]
    assert "Countering Aging Effects through Field Gate Sizing, Section 5.3" in text
    assert "`abc123`" in text
    assert "| 1.200 " in text and "none, slower at 3 (600.0 and 550.0 ps)" in text
    assert "none, faster at 1" in text
    assert "not run" in text
    assert "`hence-aged size --cell nokit_nor2_1`" in text
    assert re.search(r"\| 10y_skewed\s*\| nokit_nor2_1\s*\| 1\.200\s*\|\s+0\.9700 \| "
                     r"0\.3 ns, 1 fF\s*\|\s+1\.4000 \| 2\.5 ns, 1 fF", text)


def test_summaries_missing_a_key_or_garbled_fail(tmp_path):
    folder = tmp_path / "report"
    folder.mkdir()
    with pytest.raises(SizingError, match="holds no sizing summary"):
        sizing.read_summaries(tmp_path)
    data = summary()
    del data["check"]
    (folder / "sizing_a.json").write_text(json.dumps(data))
    with pytest.raises(SizingError, match="lacks check"):
        sizing.read_summaries(tmp_path)
    (folder / "sizing_a.json").write_text(case("garbled.json"))
    with pytest.raises(SizingError, match="cannot be read"):
        sizing.read_summaries(tmp_path)
    (folder / "sizing_a.json").write_text(json.dumps(summary()))
    assert [item["cell"] for item in sizing.read_summaries(tmp_path)] == ["nokit_nor2_1"]


def written(tmp_path, data: dict) -> Path:
    folder = tmp_path / "report"
    folder.mkdir(exist_ok=True)
    (folder / "sizing_a.json").write_text(json.dumps(data))
    return tmp_path


def garbled_check(**changes) -> dict:
    data = summary()
    data["check"].update(changes)
    return data


# 1.25 ns fresh gives a limit of 62.5 ps, exact in binary
@pytest.mark.parametrize("sized_ns, passed", [(1.3124, True), (1.3126, False), (1.1876, True),
                                              (1.1874, False)])
def test_summary_verdict_recomputed_just_inside_and_outside(tmp_path, sized_ns, passed):
    data = garbled_check(fresh_ns=1.25, sized_ns=sized_ns, limit_ns=0.0625,
                         error=(sized_ns - 1.25) / 1.25, passed=passed)
    data["passed"] = passed
    assert sizing.read_summaries(written(tmp_path, data))[0]["passed"] is passed
    data["check"]["passed"] = data["passed"] = not passed
    with pytest.raises(SizingError, match=f"stored passed {not passed}, recomputed {passed}"):
        sizing.read_summaries(written(tmp_path, data))


@pytest.mark.parametrize("data, message", [
    (garbled_check(sized_ns=0.53, error=0.06), "check stored passed True, recomputed False"),
    (garbled_check(mismatches=["A->Y XP0 w: printed 1.5e-06, set 1.4e-06"]),
     "check stored passed True, recomputed False"),
    (garbled_check(error=0.02), "check stored error 0.02, recomputed 0.002"),
    (garbled_check(error=-0.002), "check stored error -0.002, recomputed 0.002"),
    (garbled_check(limit_ns=0.002), "check stored limit_ns 0.002, recomputed 0.025"),
    (garbled_check(sized_ns=None), "check sized_ns is None, not a finite number"),
    (garbled_check(fresh_ns="0.5"), "check fresh_ns is '0.5', not a finite number"),
    (garbled_check(fresh_ns=0.0), "check fresh_ns 0 is not above zero"),
    (garbled_check(error=None), "check error is None, not a finite number"),
    (garbled_check(passed="yes"), "check passed is 'yes', not true or false"),
], ids=["passed with a delay miss", "passed with a mismatch", "error off", "error sign",
        "limit off", "sized delay null", "fresh delay text", "fresh delay zero", "error null",
        "passed text"])
def test_summary_with_a_stored_verdict_that_differs_fails(tmp_path, data, message):
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.read_summaries(written(tmp_path, data))


@pytest.mark.parametrize("key", ["fresh_ns", "sized_ns", "error", "limit_ns", "passed",
                                 "mismatches"])
def test_summary_check_missing_a_figure_fails(tmp_path, key):
    data = summary()
    del data["check"][key]
    with pytest.raises(SizingError, match=f"check lacks {key}"):
        sizing.read_summaries(written(tmp_path, data))


def test_summary_passed_that_differs_from_its_check_fails(tmp_path):
    data = summary()
    data["passed"] = False
    with pytest.raises(SizingError, match="stored passed False, recomputed True"):
        sizing.read_summaries(written(tmp_path, data))


def test_summary_without_a_factor_stored_as_passed_fails(tmp_path):
    data = summary(factor=None)
    data.update(sized=None, cost=None, passed=True,
                check={"factor": None, "passed": True, "reason": "no factor"})
    with pytest.raises(SizingError, match="check stored passed True, recomputed False"):
        sizing.read_summaries(written(tmp_path, data))
    data["check"]["passed"] = False
    with pytest.raises(SizingError, match="stored passed True, recomputed False"):
        sizing.read_summaries(written(tmp_path, data))
    data["passed"] = False
    assert sizing.read_summaries(written(tmp_path, data))[0]["passed"] is False


def test_failed_summary_stored_as_passed_fails(tmp_path):
    data = {"cell": "nokit_nor2_1", "corner": CORNER, "profile": "10y_skewed",
            "profile_path": "p.toml", "command": "size", "failed": "SpiceError", "passed": True}
    with pytest.raises(SizingError, match="stored passed True, recomputed False"):
        sizing.read_summaries(written(tmp_path, data))


def test_failed_run_replaces_the_earlier_summary(tmp_path, monkeypatch):
    profile = Path(__file__).resolve().parent.parent / "profiles" / "10y_skewed.toml"
    path = sizing.summary_path(tmp_path, CORNER, "10y_skewed", "sg13g2_nor3_1")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(summary("sg13g2_nor3_1")))

    def fail(self):
        raise spice.SpiceError("ngspice gave no value for 1 measurement(s): delay_0")
    monkeypatch.setattr(sizing.Sizing, "run", fail)
    with pytest.raises(SizingError, match="sg13g2_nor3_1 under 10y_skewed: SpiceError: ngspice "
                                          "gave no value"):
        sizing.size_cell("sg13g2_nor3_1", CORNER, profile, tmp_path, 1)
    found = sizing.read_summaries(tmp_path)
    assert len(found) == 1 and found[0]["passed"] is False
    assert "ngspice gave no value" in found[0]["failed"]
    text = sizing.document(found + [summary()], "hence-aged size-report", "abc123", False,
                           "2000-01-01")
    assert "The runs below failed and give no figures" in text
    assert "- typ_1p20V_25C sg13g2_nor3_1 under 10y_skewed: SpiceError" in text
    assert "sg13g2_nor3_1" not in text.split("## 2 ")[1]


class SlowPool:
    """Stand-in for the ngspice pool whose sized cell stays slower than fresh up to factor 3."""

    delays = {"fresh_grid": 0.5, "end_f1p": 0.6, "end_f3p": 0.55}

    def __init__(self, jobs, runs_root):
        self.child_seconds = 0.0

    def run(self, tasks):
        for task in tasks:
            delay = next(value for tag, value in self.delays.items() if f"_{tag}_" in task.name)
            yield task, {point: {"delay": delay} for point in task.points}, None

    def close(self):
        pass


def test_cell_without_a_factor_gives_a_failing_summary(tmp_path, monkeypatch):
    def stress(self):
        self.cpu = 0.0
        self.fresh_leakage = []
        self.shifts = {"XP0": (0.5, 0.08), "XP1": (0.5, 0.07), "XP2": (0.5, 0.06)}
    monkeypatch.setattr(sizing.Sizing, "stress", stress)
    monkeypatch.setattr(sizing, "Pool", SlowPool)
    profile = Path(__file__).resolve().parent.parent / "profiles" / "10y_skewed.toml"
    found = sizing.size_cell("sg13g2_nor3_1", CORNER, profile, tmp_path, 1)
    assert found["cell"] == "sg13g2_nor3_1" and found["passed"] is False
    assert found["factor"] is None and found["check"]["passed"] is False
    assert found["check"]["reason"].startswith("no factor at the centre")
    assert found["points"]["centre"]["crossing"]["refusal"] == "high"
    assert sizing.summary_lines(found)[-2].startswith("CHECK FAIL no factor at the centre")
    assert [item["cell"] for item in sizing.read_summaries(tmp_path)] == ["sg13g2_nor3_1"]


def test_jobs_below_one_refused():
    profile = Path(__file__).resolve().parent.parent / "profiles" / "10y_skewed.toml"
    with pytest.raises(SizingError, match="jobs 0 must be at least 1"):
        sizing.Sizing("sg13g2_nor3_1", CORNER, profile, Path("unused"), 0, "size")


def test_summary_lines_name_the_check():
    lines = sizing.summary_lines(summary())
    assert lines[0] == f"SIZE nokit_nor2_1 {CORNER} 10y_skewed"
    assert any(line.startswith("CHECK PASS factor 1.200") for line in lines)
    refused = copy.deepcopy(summary())
    refused.update(cost=None, check={"factor": None, "passed": False, "reason": "no factor"})
    assert sizing.summary_lines(refused)[-2] == "CHECK FAIL no factor"


# -- ngspice ------------------------------------------------------------------

@pytest.mark.parametrize("cell, output, shifts", [
    ("sg13g2_nor3_1", "Y", {"XP0": (0.9, 0.10), "XP1": (0.1, 0.05)}),
    ("sg13g2_buf_8",  "X", {"XP0": (0.5, 0.08), "XP1": (0.5, 0.08)}),
], ids=["nor3_1 one finger", "buf_8 three and eight fingers"])
def test_alter_route_matches_the_sized_netlist(tmp_path, cell, output, shifts):
    factor = 1.3
    corner = kit.corner(CORNER)
    kit_cell = kit.kit_cell(CORNER, cell)
    subcircuit = netlist.kit_subcircuit(cell)
    limits = thresholds(CORNER)
    side = pin_runs(kit_cell, "A", output)["rise"][0]
    slews, loads = sizing.kit_grid(kit_cell)
    point = (slews[3], loads[3])
    path = netlist.write_netlist(tmp_path / "netlists" / "sized.sp",
                                 sizing.sized_copy(cell, factor, shifts), "sized")
    task = Task("sized", cell, subcircuit.ports, str(path), corner, "A", output, side, "rise",
                [point], limits)
    values = sizing.pmos_values(cell, factor, shifts)
    check = sizing.AlterTask("alter", cell, subcircuit.ports, corner, limits, "A", output, side,
                             point, values, {device.name: device.model
                                             for device in subcircuit.pmos})
    by_netlist = task.run(tmp_path)[point]["delay"]
    by_alter = check.run(tmp_path)
    assert sizing.parameter_mismatches("A", values, by_alter["printed"]) == []
    assert by_alter["delay"] == pytest.approx(by_netlist, rel=0.005)
    assert isinstance(side, SideState)
