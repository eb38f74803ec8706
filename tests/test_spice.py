# -----------------------------------------------------------------------------
# test_spice.py
# ngspice results, run folders and failures
# -----------------------------------------------------------------------------

import pytest

from hence_aged import spice
from hence_aged.spice import SpiceError, parse_results

GOOD_LOG = """\
Circuit: * hence-aged arc run
delay_0             =  8.052038e-11 targ=  1.160204e-10 trig=  3.550000e-11
first_0             =  9.326244e-11
second_0 = 1.491127e-10
"""


def test_parses_every_expected_value():
    values = parse_results(GOOD_LOG, ["delay_0", "first_0", "second_0"])
    assert values == {"delay_0": 8.052038e-11, "first_0": 9.326244e-11, "second_0": 1.491127e-10}


def test_missing_measurement_names_deck_and_log(tmp_path):
    deck, log = tmp_path / "a.sp", tmp_path / "a.log"
    with pytest.raises(SpiceError, match=r"no value for 1 measurement\(s\): charge_0") as caught:
        parse_results(GOOD_LOG, ["delay_0", "charge_0"], deck, log)
    assert "charge_0" in str(caught.value)
    assert str(deck) in str(caught.value) and str(log) in str(caught.value)


@pytest.mark.parametrize("token, refusal", [
    ("8.05x-11", r"delay_0 printed '8\.05x-11', which is not a number"),
    ("nan",      r"delay_0 printed 'nan'"),
    ("inf",      r"delay_0 printed 'inf'"),
    ("--",       r"delay_0 printed '--', which is not a number"),
])
def test_garbled_number_names_deck_and_log(tmp_path, token, refusal):
    deck, log = tmp_path / "b.sp", tmp_path / "b.log"
    with pytest.raises(SpiceError, match=refusal) as caught:
        parse_results(f"delay_0 = {token}\n", ["delay_0"], deck, log)
    assert str(deck) in str(caught.value) and str(log) in str(caught.value)


def test_conflicting_repeats_refused():
    with pytest.raises(SpiceError, match="delay_0 printed twice with different values"):
        parse_results("delay_0 = 1e-10\ndelay_0 = 2e-10\n", ["delay_0"])


def test_run_folder_is_single_threaded(tmp_path):
    folder = spice.prepare_folder(tmp_path / "w0")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any("psp103.osdi" in line for line in lines)


def test_failed_run_names_deck_and_log(tmp_path):
    deck_text = "* failing deck\n.include no_such_file.sp\nX1 a b nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice exited with code") as caught:
        spice.run_deck(tmp_path / "w0", "broken", deck_text, ["x"])
    message = str(caught.value)
    assert "broken.sp" in message and "broken.log" in message and "broken.err" in message
    assert (tmp_path / "w0" / "broken.log").is_file()
    assert "no_such_file" in (tmp_path / "w0" / "broken.err").read_text()


def test_successful_run(tmp_path):
    deck_text = ("* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n"
                 ".control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    values = spice.run_deck(tmp_path / "w0", "divider", deck_text, ["vb"])
    assert values["vb"] == pytest.approx(0.9)


def test_template_needs_every_value():
    with pytest.raises(SpiceError, match=r"deck template arc_point\.spi needs a value for"):
        spice.render("arc_point.spi", k=0)


# -- Templates ----------------------------------------------------------------

@pytest.mark.parametrize("name", ["arc.sp", "operating_point.sp", "reference.sp",
                                  "ac_capacitance.sp", "leakage_states.sp"])
def test_deck_title_comes_before_its_banner(name):
    lines = spice.template(name).splitlines()
    assert lines[0].startswith("* hence-aged ")
    assert lines[1].startswith("* ---") and lines[4].startswith("* ---")
    assert lines[2] == f"* {name}"


@pytest.mark.parametrize("name", ["arc_point.spi", "reference_point.spi"])
def test_point_fragment_drops_its_banner(name):
    text = spice.template(name)
    assert text.startswith("* point {k}\n")
    assert name not in text


def test_unclosed_banner_refused(monkeypatch, tmp_path):
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "broken.spi").write_text("* ---\n* broken.spi\n* point {k}\n")
    monkeypatch.setattr(spice.resources, "files", lambda package: tmp_path)
    with pytest.raises(SpiceError, match="broken.spi has an unclosed banner"):
        spice.template("broken.spi")
