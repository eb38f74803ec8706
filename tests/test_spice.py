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
    with pytest.raises(SpiceError) as caught:
        parse_results(GOOD_LOG, ["delay_0", "charge_0"], deck, log)
    assert "charge_0" in str(caught.value)
    assert str(deck) in str(caught.value) and str(log) in str(caught.value)


@pytest.mark.parametrize("token", ["8.05x-11", "nan", "inf", "--"])
def test_garbled_number_names_deck_and_log(tmp_path, token):
    deck, log = tmp_path / "b.sp", tmp_path / "b.log"
    with pytest.raises(SpiceError) as caught:
        parse_results(f"delay_0 = {token}\n", ["delay_0"], deck, log)
    assert str(deck) in str(caught.value) and str(log) in str(caught.value)


def test_conflicting_repeats_refused():
    with pytest.raises(SpiceError):
        parse_results("delay_0 = 1e-10\ndelay_0 = 2e-10\n", ["delay_0"])


def test_run_folder_is_single_threaded(tmp_path):
    folder = spice.prepare_folder(tmp_path / "w0")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any("psp103.osdi" in line for line in lines)


def test_failed_run_names_deck_and_log(tmp_path):
    deck_text = "* failing deck\n.include no_such_file.sp\nX1 a b nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError) as caught:
        spice.run_deck(tmp_path / "w0", "broken", deck_text, ["x"])
    message = str(caught.value)
    assert "broken.sp" in message and "broken.log" in message
    assert (tmp_path / "w0" / "broken.log").is_file()


def test_successful_run(tmp_path):
    deck_text = ("* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n"
                 ".control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    values = spice.run_deck(tmp_path / "w0", "divider", deck_text, ["vb"])
    assert values["vb"] == pytest.approx(0.9)


def test_template_needs_every_value():
    with pytest.raises(SpiceError):
        spice.render("arc_point.spi", k=0)
