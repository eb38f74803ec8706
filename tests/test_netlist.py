# -----------------------------------------------------------------------------
# test_netlist.py
# Fresh and aged subcircuit copies
# -----------------------------------------------------------------------------

import re

import pytest

from hence_aged import kit, netlist
from hence_aged.netlist import NetlistError, aged_copy, fresh_copy, parse_subcircuit

NOR3_SHIFTS = {"XP0": (0.9, 0.0869), "XP1": (0.099, 0.0612), "XP2": (0.009, 0.0417)}


def test_fresh_copy_equals_kit_subcircuit(tmp_path):
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_buf_8"):
        path = netlist.write_netlist(tmp_path / f"{cell}.sp", fresh_copy(cell), "fresh copy")
        written = netlist.subcircuit_block(path.read_text())
        kit_text = kit.spice_path().read_text()
        start = kit_text.index(f".subckt {cell} ")
        end = kit_text.index(".ends", start)
        assert written.rstrip("\n") == kit_text[start:end + len(".ends")]


def test_aged_copy_one_source_per_stressed_pmos():
    text = aged_copy("sg13g2_nor3_1", NOR3_SHIFTS)
    sources = [line for line in text.splitlines() if line.startswith("VNBTI_")]
    assert sorted(line.split()[0] for line in sources) == ["VNBTI_XP0", "VNBTI_XP1", "VNBTI_XP2"]
    aged = parse_subcircuit(text.replace("VNBTI_", "* VNBTI_"))
    for device in aged.devices:
        if device.is_nmos:
            assert not device.gate.startswith("nbti_")
        else:
            assert device.gate == f"nbti_{device.name}"
    line = next(line for line in sources if line.startswith("VNBTI_XP1"))
    assert line.split()[1:4] == ["nbti_XP1", "B", "DC"]
    assert float(line.split()[4]) == pytest.approx(0.0612)


def test_aged_copy_keeps_name_and_ports():
    text = aged_copy("sg13g2_nor3_1", NOR3_SHIFTS)
    assert text.splitlines()[0] == kit.subcircuit_text("sg13g2_nor3_1").splitlines()[0]
    assert re.search(r"^\.ends", text, re.MULTILINE)


def test_zero_duty_gets_no_source():
    text = aged_copy("sg13g2_nand2_1", {"XP0": (0.5, 0.08), "XP1": (0.0, 0.0)})
    assert "VNBTI_XP0" in text and "VNBTI_XP1" not in text
    assert "XP1 Y B VDD VDD" in text


def test_shift_on_nmos_refused():
    with pytest.raises(NetlistError, match="XN0 is not a PMOS, and NBTI shifts only PMOS"):
        aged_copy("sg13g2_inv_1", {"XN0": (0.5, 0.08)})


def test_unknown_device_refused():
    with pytest.raises(NetlistError, match="sg13g2_inv_1 has no device XP7"):
        aged_copy("sg13g2_inv_1", {"XP7": (0.5, 0.08)})


def test_garbled_subcircuit_refused():
    with pytest.raises(NetlistError, match=r"no \.subckt line in netlist text"):
        parse_subcircuit("XP0 Y A VDD VDD sg13_lv_pmos w=1u\n")
    with pytest.raises(NetlistError, match="XP0 uses model nokit_pmos, which is not a kit MOS device"):
        parse_subcircuit(".subckt bad Y A VDD VSS\nXP0 Y A VDD VDD nokit_pmos w=1u\n.ends\n")
    with pytest.raises(NetlistError, match="XP0 Y A VDD sg13_lv_pmos w=1u' is not a four-terminal MOS"):
        parse_subcircuit(".subckt bad Y A VDD VSS\nXP0 Y A VDD sg13_lv_pmos w=1u\n.ends\n")
    with pytest.raises(NetlistError, match="device line 'R1 Y A 1k' is not a subcircuit call"):
        parse_subcircuit(".subckt bad Y A VDD VSS\nR1 Y A 1k\n.ends\n")


def test_unknown_cell_refused():
    with pytest.raises(kit.KitError, match="unknown cell 'sg13g2_nokit_9': no subcircuit"):
        fresh_copy("sg13g2_nokit_9")
