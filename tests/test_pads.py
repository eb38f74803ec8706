# -----------------------------------------------------------------------------
# test_pads.py
# IO corners, flat netlists, stress rule and leakage
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from hence_aged import kit, nbti, spice
from hence_aged.pads import flat, report, stress
from hence_aged.profile import load_profile

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "io"
TYP     = "typ_1p2V_3p3V_25C"
UNIFORM = ROOT / "profiles" / "10y_uniform.toml"
PAD_LOW = CASES / "profile_pad_low.toml"


# -- Corners ------------------------------------------------------------------

@pytest.mark.parametrize("name, sections, vdd, iovdd, temp", [
    ("typ_1p2V_3p3V_25C",    ("mos_tt", "res_typ", "dio_tt"), 1.2,  3.3, 25.0),
    ("typ_1p5V_3p3V_25C",    ("mos_tt", "res_typ", "dio_tt"), 1.5,  3.3, 25.0),
    ("slow_1p08V_3p0V_125C", ("mos_ss", "res_wcs", "dio_ss"), 1.08, 3.0, 125.0),
    ("slow_1p35V_3p0V_125C", ("mos_ss", "res_wcs", "dio_ss"), 1.35, 3.0, 125.0),
    ("fast_1p32V_3p6V_m40C", ("mos_ff", "res_bcs", "dio_ff"), 1.32, 3.6, -40.0),
    ("fast_1p65V_3p6V_m40C", ("mos_ff", "res_bcs", "dio_ff"), 1.65, 3.6, -40.0),
])
def test_io_corner_has_both_supplies_and_four_sections(name, sections, vdd, iovdd, temp):
    corner = kit.io_corner(name)
    assert (corner.mos_section, corner.res_section, corner.dio_section) == sections
    assert (corner.vdd, corner.iovdd, corner.temp) == (vdd, iovdd, temp)
    assert corner.supply("vdd") == vdd and corner.supply("iovdd") == iovdd


def test_unknown_io_corner_is_refused():
    with pytest.raises(kit.KitError, match="unknown IO corner 'nokit_1p2V_3p3V_25C'"):
        kit.io_corner("nokit_1p2V_3p3V_25C")


def test_io_library_has_fifteen_cells():
    assert len(kit.io_cells(TYP)) == 15


def test_deck_loads_the_corner_sections_of_all_four_model_files(tmp_path):
    corner = kit.io_corner("slow_1p08V_3p0V_125C")
    cell = kit.io_cell(corner.name, "sg13g2_IOPadIn")
    flat_cell = flat.flatten(cell.name)
    members = list(enumerate(stress.states(cell, load_profile(UNIFORM))))
    deck, _ = stress._group_deck(cell, corner, "in.sp", flat_cell, ("pad",), members,
                                 ["pad"], [])
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".lib cornerMOShv.lib mos_ss" in deck
    assert ".lib cornerRES.lib res_wcs" in deck and ".lib cornerDIO.lib dio_ss" in deck
    assert "Vvdd   vdd   0 DC 1.08" in deck and "Viovdd iovdd 0 DC 3" in deck
    assert "alter VIN_pad dc = 3" in deck and ".temp 125" in deck


# -- Flat netlists ------------------------------------------------------------

def test_iopadin_devices_are_named_by_instance_path():
    flat_cell = flat.flatten("sg13g2_IOPadIn")
    names = [device.name for device in flat_cell.devices]
    assert "Xleveldown.Xp_hvinv" in names
    assert "Xleveldown.Xsecondprot.XR" in names
    assert "Xdcndiode.Xdcdiode[1]" in names
    hvinv = flat_cell.device("Xleveldown.Xp_hvinv")
    assert (hvinv.drain, hvinv.gate, hvinv.source, hvinv.bulk) == (
        "vdd", "Xleveldown.padres", "Xleveldown.padres_n", "vdd")


@pytest.mark.parametrize("cell", kit.io_cells(TYP))
def test_every_io_cell_flattens_with_sub_tied_to_iovss(cell):
    flat_cell = flat.flatten(cell)
    fresh = flat.netlist_text(flat_cell)
    shifts = {device.name: (0.5, 0.05) for device in flat_cell.pmos}
    aged = flat.netlist_text(flat_cell, shifts)
    assert "sub!" not in fresh and "sub!" not in aged
    for device in flat_cell.devices:
        if device.model == "rppd":
            assert device.nodes[2] == "iovss"
    assert aged.count("VNBTI.") == len(flat_cell.pmos)


def test_flat_device_counts_of_iopadout4ma():
    counts = flat.device_count(flat.flatten("sg13g2_IOPadOut4mA"))
    assert counts == {"sg13_hv_nmos": 8, "sg13_hv_pmos": 10, "sg13_lv_nmos": 2,
                      "sg13_lv_pmos": 2, "dantenna": 3, "dpantenna": 3}


LIBRARY = """\
.subckt leaf a b sub
Xn a b sub sub sg13_hv_nmos l=0.45um w=1um
.ends leaf
.subckt top vss iovss x
Xa x vss iovss leaf
Xr x vss sub! rppd l=2um w=1um
.ends top
"""


def test_small_library_flattens_and_ties_sub():
    flat_cell = flat.flatten("top", flat.parse_library(LIBRARY))
    assert [device.name for device in flat_cell.devices] == ["Xa.Xn", "Xr"]
    assert flat_cell.device("Xr").nodes == ["x", "vss", "iovss"]


@pytest.mark.parametrize("text, refusal", [
    (LIBRARY.replace("Xa x vss iovss leaf", "Xa x vss iovss nowhere"), r"calls nowhere, which is"),
    (LIBRARY.replace("Xa x vss iovss leaf", "Xa x vss leaf"), r"gives leaf 2 nodes for 3 ports"),
    (LIBRARY.replace(".ends top\n", ""), r"subcircuit top has no \.ends"),
    (LIBRARY.replace("Xr x vss sub! rppd", "Xr x sub! rppd"), r"gives rppd 2 nodes, not 3"),
    (LIBRARY.replace("Xr x vss", "R1 x vss"), r"is not a subcircuit call"),
    (LIBRARY.replace("Xr x vss sub! rppd l=2um w=1um", "Xa x vss iovss leaf"),
     r"instance paths Xa\.Xn repeat"),
    (LIBRARY.replace("Xa x vss iovss leaf", "Xa x vss iovss leaf m=2"), r"passes parameters"),
    (LIBRARY + ".subckt loop iovss\nXl iovss loop\n.ends loop\n", None),
])
def test_garbled_library_is_refused(text, refusal):
    if refusal is None:
        with pytest.raises(flat.FlatError, match=r"loop calls itself"):
            flat.flatten("loop", flat.parse_library(text))
        return
    with pytest.raises(flat.FlatError, match=refusal):
        flat.flatten("top", flat.parse_library(text))


def test_cell_without_iovss_is_refused():
    text = LIBRARY.replace("top vss iovss x", "top vss gnd x").replace("x vss iovss leaf",
                                                                      "x vss gnd leaf")
    with pytest.raises(flat.FlatError, match="no port iovss"):
        flat.flatten("top", flat.parse_library(text))


def test_aged_copy_shifts_only_a_stressed_pmos():
    flat_cell = flat.flatten("sg13g2_IOPadIn")
    text = flat.netlist_text(flat_cell, {"Xleveldown.Xp_hvinv": (0.5, 0.0799),
                                         "Xleveldown.Xp_lvinv": (0.0, 0.0)})
    assert ("Xleveldown.Xp_hvinv vdd nbti.Xleveldown.Xp_hvinv Xleveldown.padres_n vdd "
            "sg13_hv_pmos" in text)
    assert "VNBTI.Xleveldown.Xp_hvinv nbti.Xleveldown.Xp_hvinv Xleveldown.padres DC 0.0799" in text
    assert "Xleveldown.Xp_lvinv p2c Xleveldown.padres_n vdd vdd" in text
    with pytest.raises(flat.FlatError, match="not a PMOS"):
        flat.netlist_text(flat_cell, {"Xleveldown.Xn_hvinv": (0.5, 0.05)})
    with pytest.raises(flat.FlatError, match="only protection devices"):
        flat.netlist_text(flat_cell, dropped=("sg13_hv_pmos",))


# -- States -------------------------------------------------------------------

def test_bidirectional_pad_is_held_only_while_its_driver_is_off():
    cell = kit.io_cell(TYP, "sg13g2_IOPadInOut4mA")
    found = stress.states(cell, load_profile(UNIFORM))
    held = [state.held for state in found]
    assert len(held) == 6
    assert {"c2p": 1, "c2p_en": 1} in held and {"c2p": 0, "c2p_en": 1} in held
    assert all("pad" in state for state in held if state["c2p_en"] == 0)
    assert math.isclose(math.fsum(state.probability for state in found), 1.0, abs_tol=1e-12)


def test_three_state_pad_is_held_while_disabled():
    cell = kit.io_cell(TYP, "sg13g2_IOPadTriOut4mA")
    held = [state.held for state in stress.states(cell, load_profile(UNIFORM))]
    assert {"c2p": 0, "c2p_en": 0, "pad": 1} in held and {"c2p": 1, "c2p_en": 1} in held
    assert len(held) == 6


def test_pad_probability_follows_the_profile():
    cell = kit.io_cell(TYP, "sg13g2_IOPadIn")
    found = stress.states(cell, load_profile(PAD_LOW))
    assert [(state.held, state.probability) for state in found] == [
        ({"pad": 0}, 0.9), ({"pad": 1}, pytest.approx(0.1))]


# -- Stress rule --------------------------------------------------------------

def _device(bulk="vdd", source="vdd"):
    return flat.FlatDevice("Xp", ["out", "g", source, bulk], "sg13_hv_pmos", [])


@pytest.mark.parametrize("gate_v, stressed", [(0.599, True), (0.601, False)])
def test_vdd_device_threshold_is_half_of_vdd(gate_v, stressed):
    corner = kit.io_corner(TYP)
    volts = {"out": 0.0, "g": gate_v, "vdd": 1.2}
    rows = stress.classify([_device()], corner, [("s", 1.0, volts)], 3.15576e8)
    assert (rows[0].alpha == 1.0) is stressed
    assert rows[0].supply == "vdd"


@pytest.mark.parametrize("gate_v, stressed", [(1.649, True), (1.651, False)])
def test_iovdd_device_threshold_is_half_of_iovdd(gate_v, stressed):
    corner = kit.io_corner(TYP)
    volts = {"out": 0.0, "g": gate_v, "iovdd": 3.3}
    rows = stress.classify([_device("iovdd", "iovdd")], corner, [("s", 1.0, volts)], 3.15576e8)
    assert (rows[0].alpha == 1.0) is stressed


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_duty_sums_the_stressed_states_in_either_order(first, second):
    corner = kit.io_corner(TYP)
    on, off = {"out": 0.0, "g": 0.0, "vdd": 1.2}, {"out": 0.0, "g": 1.2, "vdd": 1.2}
    rows = stress.classify([_device()], corner, [("a", first, on), ("b", second, off)], 1.0)
    assert rows[0].alpha == pytest.approx(first)
    assert rows[0].stressed_states == ["a"]


def test_bulk_off_the_supplies_is_refused():
    corner = kit.io_corner(TYP)
    with pytest.raises(stress.PadError, match="bulk on net7"):
        stress.classify([_device("net7")], corner, [("s", 1.0, {"out": 0, "g": 0, "vdd": 1.2})],
                        1.0)


def test_missing_net_voltage_is_refused():
    corner = kit.io_corner(TYP)
    with pytest.raises(stress.PadError, match="no voltage for net g"):
        stress.classify([_device()], corner, [("s", 1.0, {"out": 0.0, "vdd": 1.2})], 1.0)


def test_iopadin_hand_classification_at_pad_low_and_high(tmp_path):
    # Pad low: padres at 0 V puts Xp_hvinv's gate 1.2 V below its vdd source,
    # 0.6 V past half of vdd; padres_n high turns Xp_lvinv off. Pad high: the
    # other way round, with Xp_hvinv's gate at 3.3 V far above its source.
    corner = kit.io_corner(TYP)
    profile = load_profile(PAD_LOW)
    record = stress.cell_record("sg13g2_IOPadIn", corner, profile, tmp_path)
    rows = {row["device"]: row for row in record["stress"]}
    assert set(rows) == {"Xleveldown.Xp_hvinv", "Xleveldown.Xp_lvinv"}

    hvinv, lvinv = rows["Xleveldown.Xp_hvinv"], rows["Xleveldown.Xp_lvinv"]
    assert (hvinv["model"], hvinv["supply"]) == ("sg13_hv_pmos", "vdd")
    assert hvinv["stressed_states"] == ["pad=0"] and lvinv["stressed_states"] == ["pad=1"]
    assert hvinv["alpha"] == pytest.approx(0.9) and lvinv["alpha"] == pytest.approx(0.1)
    assert hvinv["margin_v"] == pytest.approx(0.6, abs=1e-3)
    assert lvinv["margin_v"] == pytest.approx(0.6, abs=1e-3)

    # b (alpha t)^n by hand: 3.9e-3 * (0.9 * 3.15576e8 s)^0.16 = 87.82 mV
    assert hvinv["shift_v"] == pytest.approx(0.08782, abs=2e-5)
    assert hvinv["shift_v"] == pytest.approx(nbti.threshold_shift(0.9, profile.lifetime_s))

    low, high = record["fresh"]
    assert low["levels"] == {"pad": 0, "p2c": 0} and high["levels"] == {"pad": 1, "p2c": 1}
    cards = [line for line in (tmp_path / "sg13g2_IOPadIn_aged_pad_low.sp").read_text()
             .splitlines() if not line.startswith("*")]
    assert any(card.startswith("VNBTI.Xleveldown.Xp_hvinv ") for card in cards)
    assert not any("sub!" in card for card in cards)


def test_iopadin_leakage_against_a_second_netlist(tmp_path):
    corner = kit.io_corner(TYP)
    record = stress.cell_record("sg13g2_IOPadIn", corner, load_profile(UNIFORM), tmp_path / "a")
    netlist = CASES / "iopadin_hand.sp"
    deck = (CASES / "iopadin_leakage.sp").read_text().replace("{netlist}", str(netlist))
    second = spice.run_deck(tmp_path / "b", "hand", deck,
                            ["low_vdd", "low_iovdd", "high_vdd", "high_iovdd"])
    low, high = record["fresh"]
    assert low["watts"]["vdd"] == pytest.approx(second["low_vdd"], rel=1e-4)
    assert high["watts"]["vdd"] == pytest.approx(second["high_vdd"], rel=1e-4)
    assert low["watts"]["iovdd"] == pytest.approx(second["low_iovdd"], rel=1e-4)
    assert 250e-12 < low["watts"]["vdd"] < 350e-12


def test_operating_point_that_needed_the_fallback_is_an_error(tmp_path):
    corner = kit.io_corner(TYP)
    cell = kit.io_cell(TYP, "sg13g2_IOPadIn")
    flat_cell = flat.flatten(cell.name)
    resistor = flat_cell.device("Xleveldown.Xsecondprot.XR")
    resistor.nodes[2] = "floating_substrate"
    path = flat.write_netlist(tmp_path / "floating.sp", flat_cell, "sub! left floating")
    with pytest.raises(spice.SpiceError, match="needed ngspice's fallback") as caught:
        stress.state_runs(cell, corner, load_profile(UNIFORM), tmp_path, path, flat_cell,
                          "floating")
    assert "floating_0.sp" in str(caught.value) and "floating_0.log" in str(caught.value)


@pytest.mark.parametrize("text", ["Warning: singular matrix:  check node x",
                                  "Note: Starting dynamic gmin stepping",
                                  "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_each_fallback_note_fails_the_run(tmp_path, text):
    for suffix, body in ((".sp", ""), (".log", "ok\n"), (".err", text + "\n")):
        (tmp_path / f"run{suffix}").write_text(body)
    with pytest.raises(spice.SpiceError, match="fallback"):
        stress.check_no_fallback(tmp_path, "run")


def test_missing_error_file_fails_the_fallback_check(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    with pytest.raises(spice.SpiceError, match="no log or error file"):
        stress.check_no_fallback(tmp_path, "run")


# -- Leakage groups -----------------------------------------------------------

def test_leakage_groups_by_hand():
    corner = kit.io_corner(TYP)
    cell = kit.io_cell(TYP, "sg13g2_IOPadInOut4mA")
    point = stress.StatePoint(stress.State({"c2p": 1, "c2p_en": 0, "pad": 1}, 0.125), {},
                              {"Vvdd": -1e-9, "Viovdd": -2e-11, "VIN_c2p": -1e-12,
                               "VIN_c2p_en": -5e-12, "VIN_pad": -3e-10})
    groups = stress.leakage_groups(cell, corner, point)
    # vdd 1.2 * (1e-9 + 1e-12), c2p_en held low adds nothing; iovdd 3.3 * 2e-11
    assert groups["vdd"] == pytest.approx(1.2012e-9)
    assert groups["iovdd"] == pytest.approx(6.6e-11)
    assert groups["pad"] == pytest.approx(9.9e-10)


def test_kit_leakage_takes_the_most_specific_entry():
    cell = kit.io_cell(TYP, "sg13g2_IOPadTriOut4mA")
    assert stress.kit_leakage(cell, {"c2p": 0, "c2p_en": 0, "pad": 1}, "vdd") == 1427.49
    assert stress.kit_leakage(cell, {"c2p": 1, "c2p_en": 1, "pad": 1}, "iovdd") == 62.7147
    assert stress.kit_leakage(cell, {"c2p": 1, "c2p_en": 1, "pad": 0}, "iovdd") is None
    assert stress.kit_default_leakage(cell, "iovdd") == 52.021


def test_disagreeing_kit_entries_are_refused():
    cell = kit.io_cell(TYP, "sg13g2_IOPadIn")
    twin = kit.IOCell(cell.name, cell.pins, cell.pg_pins,
                      [kit.IOLeakage("pad", "vdd", 1.0), kit.IOLeakage("p2c", "vdd", 2.0)])
    with pytest.raises(stress.PadError, match="disagree"):
        stress.kit_leakage(twin, {"pad": 1, "p2c": 1}, "vdd")


@pytest.mark.parametrize("when", ["pad&&p2c", "pad|p2c", "pad&pad"])
def test_garbled_when_is_refused(when):
    with pytest.raises(stress.PadError):
        stress.when_literals(when)


# -- Report -------------------------------------------------------------------

def _record(tmp_path, **changes):
    corner = kit.io_corner(TYP)
    cell = stress.cell_record("sg13g2_IOPadIn", corner, load_profile(UNIFORM), tmp_path / "run")
    record = {"command": "hence-aged io --cells sg13g2_IOPadIn", "corner": TYP,
              "profile": "10y_uniform", "lifetime_s": 3.15576e8, "commit": "0" * 40,
              "changed": False, "cells": [cell]}
    record.update(changes)
    path = tmp_path / "io.json"
    path.write_text(json.dumps(record))
    return path, record


def test_report_gives_stress_and_leakage_against_the_kit(tmp_path):
    path, _ = _record(tmp_path)
    text = report.write_report(path, tmp_path / "io.md").read_text()
    assert "| Xleveldown.Xp_hvinv | sg13_hv_pmos | vdd | 0.500 |" in text
    assert "| sg13g2_IOPadIn | !pad&!p2c | 300.8 |" in text
    assert "306.0" in text and "not modelled apart" in text


def test_report_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(report.IOReportError, match="is missing"):
        report.read_record(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(report.IOReportError, match="not JSON"):
        report.read_record(tmp_path / "bad.json")


def test_report_refuses_a_record_without_its_commit(tmp_path):
    path, record = _record(tmp_path)
    del record["commit"]
    path.write_text(json.dumps(record))
    with pytest.raises(report.IOReportError, match="lacks commit"):
        report.read_record(path)


def test_report_refuses_a_state_without_leakage(tmp_path):
    path, record = _record(tmp_path)
    record["cells"][0]["aged"][1]["watts"]["iovdd"] = None
    path.write_text(json.dumps(record))
    with pytest.raises(report.IOReportError, match="iovdd leakage None"):
        report.read_record(path)


def test_report_refuses_a_diagnosis_gap_without_its_reason(tmp_path):
    path, record = _record(tmp_path)
    record["cells"][0]["no_diodes"][0] = None
    path.write_text(json.dumps(record))
    with pytest.raises(report.IOReportError, match="without saying why"):
        report.read_record(path)


@pytest.mark.parametrize("probabilities", [(0.5, 0.5 + 2e-9), (0.5 + 2e-9, 0.5)])
def test_mean_refuses_probabilities_off_one(probabilities):
    states = [{"probability": p, "watts": {"vdd": 1.0}} for p in probabilities]
    with pytest.raises(report.IOReportError, match="sum to"):
        report.mean_watts(states, "vdd")


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_mean_weights_each_state_by_its_probability(first, second):
    states = [{"probability": 0.25, "watts": {"vdd": first}},
              {"probability": 0.75, "watts": {"vdd": second}}]
    assert report.mean_watts(states, "vdd") == pytest.approx(0.25 * first + 0.75 * second)


def _state(levels, vdd_pw, iovdd_pw, bare_iovdd_pw=0.0):
    fresh = {"held": {"pad": levels["pad"]}, "levels": levels, "probability": 0.5,
             "watts": {"vdd": vdd_pw * 1e-12, "iovdd": iovdd_pw * 1e-12, "pad": 0.0}}
    bare = dict(fresh, watts={"vdd": vdd_pw * 1e-12, "iovdd": bare_iovdd_pw * 1e-12, "pad": 0.0})
    return fresh, bare


@pytest.mark.parametrize("low_vdd, high_vdd, worst", [
    (306.047 * 1.01, 209.155 * 0.97, ("pad&p2c", -0.03)),
    (306.047 * 0.97, 209.155 * 1.01, ("!pad&!p2c", -0.03)),
])
def test_agreement_picks_the_worst_vdd_state_in_either_order(low_vdd, high_vdd, worst):
    low, low_bare = _state({"pad": 0, "p2c": 0}, low_vdd, 100.0, 20.0)
    high, high_bare = _state({"pad": 1, "p2c": 1}, high_vdd, 0.0, 0.0)
    record = {"corner": TYP, "cells": [{"cell": "sg13g2_IOPadIn", "fresh": [low, high],
                                        "no_diodes": [low_bare, high_bare]}]}
    found = report.agreement(record, 1e-12)
    error, cell, state = found["worst"]
    assert (state, cell) == (worst[0], "sg13g2_IOPadIn")
    assert error == pytest.approx(worst[1])
    # iovdd mean 50 pW fresh against 10 pW bare: the diodes draw 80%
    assert found["least_share"][0] == pytest.approx(0.8)
    # the kit's 0 pW lies between bare and fresh at pad high only
    assert found["between"] == (1, 2)


def test_agreement_without_a_comparable_state_fails():
    low, low_bare = _state({"pad": 0, "p2c": 0}, 300.0, 100.0)
    record = {"corner": TYP, "cells": [{"cell": "sg13g2_IOPadIn", "fresh": [low],
                                        "no_diodes": [None]}]}
    with pytest.raises(report.IOReportError, match="no state to compare"):
        report.agreement(record, 1e-12)
