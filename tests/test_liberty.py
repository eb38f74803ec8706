# -----------------------------------------------------------------------------
# test_liberty.py
# Liberty writer checks
# -----------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from hence_aged import kit, liberty, netlist, power, stress
from hence_aged.liberty import LibertyError

CASES  = Path(__file__).parent / "cases" / "liberty"
CORNER = "typ_1p20V_25C"
NOTE   = "hence-aged build --corner typ_1p20V_25C"
SAMPLE = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_buf_8"]


# -- Records and parsing ------------------------------------------------------

def record(cell: str) -> dict:
    return json.loads((CASES / f"{cell}.json").read_text())


def restated(records: list, corner: str = CORNER, state: str = "fresh") -> list:
    for entry in records:
        entry["corner"] = corner
        entry["state"] = state
    return records


def made_up_record(cell: str, corner: str = CORNER) -> dict:
    """Record for any kit cell, every arc and power group holding the inv_1 case tables."""
    source = record("sg13g2_inv_1")
    kit_cell = kit.kit_cell(corner, cell)
    arcs = [{"output": group.output, "related_pin": group.related_pin, "when": group.when,
             "tables": copy.deepcopy(source["arcs"][0]["tables"])} for group in kit_cell.timing]
    pins = {pin: copy.deepcopy(source["pins"]["A"]) for pin in kit_cell.inputs}

    # Input-pin groups have no related pin and are left out, as the build does
    energy = source["power"][0]["tables"]
    written = [{"pin": group.pin, "related_pin": group.related_pin, "when": group.when,
                "tables": {name: copy.deepcopy(energy[name]) for name in group.tables}}
               for group in kit_cell.power if group.related_pin is not None]
    left_out = [{"group": group.key, "reason": "input-pin internal power is not built"}
                for group in kit_cell.power if group.related_pin is None]

    leakage = [{"when": power.when_text(vector), "watts": 4e-11 + 1e-12 * count}
               for count, vector in enumerate(stress.vectors(kit_cell.inputs))]
    return {"cell": cell, "corner": corner, "state": "fresh", "arcs": arcs, "pins": pins,
            "left_out": [], "power": written, "power_left_out": left_out, "leakage": leakage}


def write(tmp_path, records, state="fresh", corner=CORNER, name="library.lib"):
    return liberty.write_library(tmp_path / name, corner, state, records, NOTE)


def sample(tmp_path):
    return write(tmp_path, [record(cell) for cell in SAMPLE])


def parsed(path):
    return parse_liberty(Path(path).read_text())


def cell_group(library, name):
    return library.get_group("cell", name)


def pin_group(cell, name):
    return cell.get_group("pin", name)


def timing_key(group) -> tuple:
    when = group.get("when")
    return (kit.unquote(group.get("related_pin")), kit.unquote(when) if when is not None else None)


def values(group) -> list:
    return group.get_array("values").tolist()


def arc_of(entry: dict, pin: str, when=None) -> dict:
    return next(arc for arc in entry["arcs"] if arc["related_pin"] == pin and arc["when"] == when)


def power_of(entry: dict, pin: str) -> dict:
    return next(item for item in entry["power"] if item["related_pin"] == pin)


def internal_groups(cell, output: str, related_pin: str) -> list:
    return [group for group in pin_group(cell, output).get_groups("internal_power")
            if kit.unquote(group.get("related_pin")) == related_pin]


def leakage_states(cell) -> list:
    return [(kit.unquote(group.get("when")), float(group.get("value")))
            for group in cell.get_groups("leakage_power")]


# -- Header -------------------------------------------------------------------

def test_library_name_and_generated_comment(tmp_path):
    path = sample(tmp_path)
    text = path.read_text()
    library = parsed(path)

    assert library.args[0] == "sg13g2_stdcell_typ_1p20V_25C_fresh"
    comment = kit.unquote(library.get("comment"))
    assert "hence-aged" in comment and NOTE in comment
    assert library.get("date") is None and library.get("revision") is None

    preamble = text[:text.index("library (")]
    assert preamble.startswith("/*") and preamble.rstrip().endswith("*/")
    assert NOTE in preamble and "Do not edit" in preamble


def test_aged_state_names_the_library(tmp_path):
    records = restated([record(cell) for cell in SAMPLE], state="aged_10y_skewed")
    library = parsed(write(tmp_path, records, state="aged_10y_skewed"))
    assert library.args[0] == "sg13g2_stdcell_typ_1p20V_25C_aged_10y_skewed"


def test_header_is_copied_from_the_kit(tmp_path):
    library = parsed(sample(tmp_path))
    shipped = kit.read_liberty(CORNER)
    names = ["time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
             "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
             "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
             "delay_model", "default_operating_conditions"]
    for name in names:
        assert library.get(name) is not None, name
        assert str(library.get(name)) == str(shipped.get(name)), name

    kit_conditions = shipped.get_group("operating_conditions")
    conditions = library.get_group("operating_conditions")
    assert conditions.args == kit_conditions.args
    for name in ("process", "voltage", "temperature"):
        assert conditions.get(name) == kit_conditions.get(name)

    for kind in ("lu_table_template", "power_lut_template"):
        for template in shipped.get_groups(kind):
            copied = library.get_group(kind, template.args[0])
            assert [(a.name, str(a.value)) for a in copied.attributes] == \
                   [(a.name, str(a.value)) for a in template.attributes]


def test_no_wire_load_is_defined(tmp_path):
    path = sample(tmp_path)
    library = parsed(path)
    assert not library.get_groups("wire_load")
    assert not library.get_groups("wire_load_selection")
    assert not [a.name for a in library.attributes if a.name.startswith("default_wire_load")]
    assert "wire_load" not in path.read_text()


def test_no_kit_default_figures(tmp_path):
    library = parsed(sample(tmp_path))
    defaults = [a.name for a in library.attributes if a.name.startswith("default_")]
    assert defaults == ["default_operating_conditions"]


def test_voltage_map_and_pg_pins(tmp_path):
    library = parsed(sample(tmp_path))
    maps = [attribute.value for attribute in library.attributes if attribute.name == "voltage_map"]
    assert [[str(item) for item in entry] for entry in maps] == [["VDD", "1.2"], ["VSS", "0"]]

    for name in SAMPLE:
        cell = cell_group(library, name)
        supplies = {group.args[0]: group for group in cell.get_groups("pg_pin")}
        assert set(supplies) == {"VDD", "VSS"}
        assert str(supplies["VDD"].get("pg_type")) == "primary_power"
        assert str(supplies["VSS"].get("pg_type")) == "primary_ground"
        assert str(supplies["VDD"].get("voltage_name")) == "VDD"
        assert str(supplies["VSS"].get("voltage_name")) == "VSS"
        for pin in cell.get_groups("pin"):
            assert str(pin.get("related_power_pin")) == "VDD"
            assert str(pin.get("related_ground_pin")) == "VSS"


def test_voltage_map_follows_the_corner(tmp_path):
    records = restated([record(cell) for cell in SAMPLE], corner="slow_1p08V_125C")
    library = parsed(write(tmp_path, records, corner="slow_1p08V_125C"))
    maps = [attribute.value for attribute in library.attributes if attribute.name == "voltage_map"]
    assert [str(item) for item in maps[0]] == ["VDD", "1.08"]
    assert library.get_group("operating_conditions").args == ["sg13g2_stdcell_slow_1p08V_125C"]


def test_other_supply_ports_fail(tmp_path, monkeypatch):
    original = netlist.kit_subcircuit

    def renamed(cell):
        subcircuit = original(cell)
        subcircuit.ports = [{"VDD": "VPWR"}.get(port, port) for port in subcircuit.ports]
        return subcircuit

    monkeypatch.setattr(netlist, "kit_subcircuit", renamed)
    with pytest.raises(LibertyError, match="supply ports"):
        write(tmp_path, [record("sg13g2_inv_1")])


def test_units_other_than_ns_and_pf_fail(tmp_path, monkeypatch):
    shipped = parse_liberty(kit.liberty_path(CORNER).read_text())
    for attribute in shipped.attributes:
        if attribute.name == "time_unit":
            attribute.value = '"1ps"'
    monkeypatch.setattr(kit, "read_liberty", lambda corner: shipped)
    with pytest.raises(LibertyError, match="1ns and 1pf"):
        write(tmp_path, [record("sg13g2_inv_1")])


# -- Changed kit header -------------------------------------------------------

KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"


def changed_kit(monkeypatch, change) -> None:
    shipped = copy.deepcopy(kit.read_liberty(CORNER))
    change(shipped)
    monkeypatch.setattr(kit, "read_liberty", lambda corner: shipped)
    # Read kit cells past the cache, so that the changed copy never lands in it.
    monkeypatch.setattr(kit, "kit_cell", kit.kit_cell.__wrapped__)


def kit_template(library, name: str):
    return next(group for group in library.get_groups("lu_table_template")
                if group.args[0] == name)


def added_template(library, name: str):
    group = copy.deepcopy(kit_template(library, KIT_TEMPLATE))
    group.args = [name]
    library.groups.append(group)
    return group


def test_kit_header_lacking_an_attribute_fails(tmp_path, monkeypatch):
    def drop(library):
        library.attributes = [attribute for attribute in library.attributes
                              if attribute.name != "slew_upper_threshold_pct_fall"]

    changed_kit(monkeypatch, drop)
    with pytest.raises(LibertyError, match="typ_1p20V_25C lacks slew_upper_threshold_pct_fall"):
        write(tmp_path, [record("sg13g2_inv_1")])


def test_kit_template_with_swapped_variables_fails(tmp_path, monkeypatch):
    def swap(library):
        variables = {attribute.name: attribute
                     for attribute in kit_template(library, KIT_TEMPLATE).attributes}
        first, second = variables["variable_1"], variables["variable_2"]
        first.value, second.value = second.value, first.value

    changed_kit(monkeypatch, swap)
    with pytest.raises(LibertyError,
                       match=f"template {KIT_TEMPLATE} has variables .*, not slew and load"):
        write(tmp_path, [record("sg13g2_inv_1")])


def test_refined_template_named_in_the_kit_header_fails(tmp_path, monkeypatch):
    changed_kit(monkeypatch, lambda library: added_template(library, "TIMING_DELAY_3x3"))
    with pytest.raises(LibertyError,
                       match="template TIMING_DELAY_3x3 already exists in the kit header"):
        write(tmp_path, [record("sg13g2_inv_1")])


def test_one_refined_template_for_two_kit_templates_fails(tmp_path, monkeypatch):
    def split(library):
        added_template(library, "TIMING_DELAY_7x7ds2")
        timing = library.get_group("cell", "sg13g2_inv_1").get_group("pin", "Y").get_group("timing")
        for name in ("cell_fall", "fall_transition"):
            timing.get_group(name).args = ["TIMING_DELAY_7x7ds2"]

    changed_kit(monkeypatch, split)
    with pytest.raises(LibertyError,
                       match="template TIMING_DELAY_3x3 would stand for two kit templates"):
        write(tmp_path, [record("sg13g2_inv_1")])


# -- Cells and pins -----------------------------------------------------------

def test_tables_round_trip(tmp_path):
    library = parsed(sample(tmp_path))
    for name in SAMPLE:
        entry = record(name)
        cell = cell_group(library, name)
        for arc in entry["arcs"]:
            groups = [group for group in pin_group(cell, arc["output"]).get_groups("timing")
                      if timing_key(group) == (arc["related_pin"], arc["when"])]
            assert len(groups) == 1
            for table_name, table in arc["tables"].items():
                written = groups[0].get_group(table_name)
                assert kit.parse_index(written.get("index_1")) == table["index_1"]
                assert kit.parse_index(written.get("index_2")) == table["index_2"]
                assert values(written) == table["values"]


def test_templates_match_table_sizes(tmp_path):
    library = parsed(sample(tmp_path))
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    cell = cell_group(library, "sg13g2_nand2_1")
    timing = pin_group(cell, "Y").get_groups("timing")[0]
    assert timing.get_group("cell_rise").args == ["TIMING_DELAY_3x3"]
    assert timing.get_group("cell_fall").args == ["TIMING_DELAY_4x3"]
    for table in ("cell_rise", "cell_fall"):
        group = timing.get_group(table)
        template = templates[group.args[0]]
        assert len(kit.parse_index(template.get("index_1"))) == len(kit.parse_index(group.get("index_1")))
        assert len(kit.parse_index(template.get("index_2"))) == len(kit.parse_index(group.get("index_2")))
        assert str(template.get("variable_1")) == "input_net_transition"
        assert str(template.get("variable_2")) == "total_output_net_capacitance"


def test_kit_template_kept_where_sizes_agree(tmp_path):
    entry = record("sg13g2_inv_1")
    slews = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.5]
    loads = [0.001, 0.002, 0.01, 0.03, 0.08, 0.15, 0.3]
    table = {"index_1": slews, "index_2": loads,
             "values": [[0.1 + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]}
    for name in entry["arcs"][0]["tables"]:
        entry["arcs"][0]["tables"][name] = copy.deepcopy(table)
    library = parsed(write(tmp_path, [entry]))
    timing = pin_group(cell_group(library, "sg13g2_inv_1"), "Y").get_group("timing")
    assert timing.get_group("cell_rise").args == ["TIMING_DELAY_7x7ds1"]
    assert kit.parse_index(timing.get_group("cell_rise").get("index_1")) == slews
    assert not library.get_groups("lu_table_template", "TIMING_DELAY_7x7")


def test_timing_structure_is_the_kits(tmp_path):
    library = parsed(write(tmp_path, [made_up_record("sg13g2_xnor2_1"),
                                      made_up_record("sg13g2_mux2_1")]))
    for name in ("sg13g2_xnor2_1", "sg13g2_mux2_1"):
        kit_cell = kit.kit_cell(CORNER, name)
        cell = cell_group(library, name)
        assert str(cell.get("area")) == str(kit_cell.group.get("area"))
        assert str(cell.get("cell_footprint")) == str(kit_cell.group.get("cell_footprint"))
        for kit_pin in kit_cell.group.get_groups("pin"):
            pin = pin_group(cell, kit_pin.args[0])
            for attribute in ("direction", "function"):
                assert str(pin.get(attribute)) == str(kit_pin.get(attribute))
            kit_timing = [[(a.name, str(a.value)) for a in group.attributes]
                          for group in kit_pin.get_groups("timing")]
            timing = [[(a.name, str(a.value)) for a in group.attributes]
                      for group in pin.get_groups("timing")]
            assert timing == kit_timing
    assert any(group.when for group in kit.kit_cell(CORNER, "sg13g2_mux2_1").timing)


def test_pin_limits_come_from_the_grid(tmp_path):
    library = parsed(sample(tmp_path))
    inverter = cell_group(library, "sg13g2_inv_1")
    assert pin_group(inverter, "Y").get("max_capacitance") == 0.3
    assert pin_group(inverter, "Y").get("min_capacitance") == 0.001
    assert pin_group(inverter, "A").get("max_transition") == 2.5
    buffer = cell_group(library, "sg13g2_buf_8")
    assert pin_group(buffer, "X").get("max_capacitance") == 2.4


def test_pin_limits_follow_a_wider_grid(tmp_path):
    entry = record("sg13g2_inv_1")
    for table in entry["arcs"][0]["tables"].values():
        table["index_1"][-1] = 2.51
        table["index_2"][-1] = 0.31
        table["index_2"][0] = 0.0011
    library = parsed(write(tmp_path, [entry]))
    inverter = cell_group(library, "sg13g2_inv_1")
    assert pin_group(inverter, "Y").get("max_capacitance") == 0.31
    assert pin_group(inverter, "Y").get("min_capacitance") == 0.0011
    assert pin_group(inverter, "A").get("max_transition") == 2.51


@pytest.mark.parametrize("axis, first, second", [
    ("index_2", 0.3, 0.31), ("index_2", 0.31, 0.3),
    ("index_1", 2.5, 2.51), ("index_1", 2.51, 2.5),
])
def test_tables_ending_apart_fail(tmp_path, axis, first, second):
    entry = record("sg13g2_inv_1")
    tables = entry["arcs"][0]["tables"]
    tables["cell_rise"][axis][-1] = first
    tables["cell_fall"][axis][-1] = second
    with pytest.raises(LibertyError, match="differs between tables"):
        write(tmp_path, [entry])


def test_input_capacitance(tmp_path):
    library = parsed(sample(tmp_path))
    for name in SAMPLE:
        entry = record(name)
        cell = cell_group(library, name)
        for pin, wanted in entry["pins"].items():
            group = pin_group(cell, pin)
            mean = 0.5 * (wanted["rise_capacitance"] + wanted["fall_capacitance"])
            assert group.get("capacitance") == float(f"{mean:.6g}")
            assert group.get("rise_capacitance") == wanted["rise_capacitance"]
            assert group.get("fall_capacitance") == wanted["fall_capacitance"]
            assert group.get("rise_capacitance_range") == wanted["rise_capacitance_range"]
            assert group.get("fall_capacitance_range") == wanted["fall_capacitance_range"]


def test_written_attributes_and_no_kit_numbers(tmp_path):
    path = sample(tmp_path)
    text = path.read_text()
    library = parsed(path)
    input_attributes = {"direction", "related_power_pin", "related_ground_pin", "max_transition",
                        "capacitance", "rise_capacitance", "fall_capacitance",
                        "rise_capacitance_range", "fall_capacitance_range"}
    output_attributes = {"direction", "function", "related_power_pin", "related_ground_pin",
                         "min_capacitance", "max_capacitance"}
    for name in SAMPLE:
        kit_cell = kit.kit_cell(CORNER, name)
        cell = cell_group(library, name)
        assert {a.name for a in cell.attributes} == {"area", "cell_footprint",
                                                     "cell_leakage_power"}
        assert {group.group_name for group in cell.groups} == {"leakage_power", "pg_pin", "pin"}
        for pin in cell.get_groups("pin"):
            if pin.args[0] in kit_cell.inputs:
                assert {a.name for a in pin.attributes} == input_attributes
                assert not pin.groups
            else:
                assert {a.name for a in pin.attributes} == output_attributes
                assert {group.group_name for group in pin.groups} == {"timing", "internal_power"}

    # kit figures of nand2_1: pin A capacitance, first cell_rise, leakage and rise_power entries
    for figure in ("0.00288593", "0.022718", "81.2456", "49.0589", "0.00166701"):
        assert figure not in text, figure


def test_cells_in_the_order_given(tmp_path):
    library = parsed(write(tmp_path, [record(cell) for cell in reversed(SAMPLE)]))
    assert [group.args[0] for group in library.get_groups("cell")] == list(reversed(SAMPLE))


def test_left_out_arc_is_not_written(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["arcs"] = [arc for arc in entry["arcs"] if arc["related_pin"] != "B"]
    entry["left_out"] = [{"arc": "B->Y:default", "reason": "cell_rise missed 4% after round 5"}]
    library = parsed(write(tmp_path, [entry]))
    cell = cell_group(library, "sg13g2_nand2_1")
    assert [timing_key(group) for group in pin_group(cell, "Y").get_groups("timing")] == [("A", None)]
    assert pin_group(cell, "B").get("capacitance") is not None


# -- Internal power -----------------------------------------------------------

def test_internal_power_round_trip(tmp_path):
    library = parsed(sample(tmp_path))
    for name in SAMPLE:
        entry = record(name)
        cell = cell_group(library, name)
        kit_cell = kit.kit_cell(CORNER, name)
        assert [(group.pin, group.related_pin) for group in kit_cell.power] == \
               [(item["pin"], item["related_pin"]) for item in entry["power"]]
        for item in entry["power"]:
            groups = internal_groups(cell, item["pin"], item["related_pin"])
            assert len(groups) == 1
            assert groups[0].get("when") is None
            rise, fall = item["tables"]["rise_power"], item["tables"]["fall_power"]
            assert rise["values"] != fall["values"]
            for table_name, table in (("rise_power", rise), ("fall_power", fall)):
                written = groups[0].get_group(table_name)
                assert kit.parse_index(written.get("index_1")) == table["index_1"]
                assert kit.parse_index(written.get("index_2")) == table["index_2"]
                assert values(written) == table["values"]
        for pin in kit_cell.inputs:
            assert not pin_group(cell, pin).get_groups("internal_power")


def test_internal_power_structure_is_the_kits(tmp_path):
    library = parsed(write(tmp_path, [made_up_record("sg13g2_mux2_1"),
                                      made_up_record("sg13g2_a221oi_1")]))
    for name in ("sg13g2_mux2_1", "sg13g2_a221oi_1"):
        kit_cell = kit.kit_cell(CORNER, name)
        cell = cell_group(library, name)
        for kit_pin in kit_cell.group.get_groups("pin"):
            pin = pin_group(cell, kit_pin.args[0])
            kit_groups = [group for group in kit_pin.get_groups("internal_power")
                          if group.get("related_pin") is not None]
            groups = pin.get_groups("internal_power")
            assert [[(a.name, str(a.value)) for a in group.attributes] for group in groups] == \
                   [[(a.name, str(a.value)) for a in group.attributes] for group in kit_groups]
            assert [[table.group_name for table in group.groups] for group in groups] == \
                   [[table.group_name for table in group.groups] for group in kit_groups]
    assert any(group.when for group in kit.kit_cell(CORNER, "sg13g2_mux2_1").power
               if group.related_pin is not None)


def test_refined_power_table_names_its_own_template(tmp_path):
    entry = record("sg13g2_inv_1")
    slews = [0.02, 0.1, 0.5, 2.5]
    loads = [0.001, 0.01, 0.05, 0.15, 0.3]
    for offset, name in ((0.004, "rise_power"), (0.002, "fall_power")):
        entry["power"][0]["tables"][name] = {
            "index_1": slews, "index_2": loads,
            "values": [[offset + 0.0001 * i + 0.00001 * j for j in range(5)] for i in range(4)]}
    library = parsed(write(tmp_path, [entry]))

    energy = internal_groups(cell_group(library, "sg13g2_inv_1"), "Y", "A")[0]
    assert energy.get_group("rise_power").args == ["POWER_4x5"]
    assert energy.get_group("fall_power").args == ["POWER_4x5"]
    template = library.get_group("power_lut_template", "POWER_4x5")
    assert str(template.get("variable_1")) == "input_transition_time"
    assert str(template.get("variable_2")) == "total_output_net_capacitance"
    assert kit.parse_index(template.get("index_1")) == slews
    assert kit.parse_index(template.get("index_2")) == loads
    assert not library.get_groups("lu_table_template", "TIMING_DELAY_4x5")
    timing_template = library.get_group("lu_table_template", "TIMING_DELAY_3x3")
    assert str(timing_template.get("variable_1")) == "input_net_transition"


def test_kit_power_template_kept_where_sizes_agree(tmp_path):
    entry = record("sg13g2_inv_1")
    slews = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.5]
    loads = [0.001, 0.002, 0.01, 0.03, 0.08, 0.15, 0.3]
    for offset, name in ((0.004, "rise_power"), (0.002, "fall_power")):
        entry["power"][0]["tables"][name] = {
            "index_1": slews, "index_2": loads,
            "values": [[offset + 0.0001 * i + 0.00001 * j for j in range(7)] for i in range(7)]}
    library = parsed(write(tmp_path, [entry]))

    energy = internal_groups(cell_group(library, "sg13g2_inv_1"), "Y", "A")[0]
    assert energy.get_group("rise_power").args == ["POWER_7x7ds1"]
    assert energy.get_group("fall_power").args == ["POWER_7x7ds1"]
    assert kit.parse_index(energy.get_group("rise_power").get("index_2")) == loads
    assert not library.get_groups("power_lut_template", "POWER_7x7")


def test_left_out_power_group_is_not_written(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["power"] = [item for item in entry["power"] if item["related_pin"] != "B"]
    entry["power_left_out"] = [{"group": "power:B->Y:default", "reason": "fall_power missed 4%"}]
    library = parsed(write(tmp_path, [entry]))
    cell = cell_group(library, "sg13g2_nand2_1")
    written = pin_group(cell, "Y").get_groups("internal_power")
    assert [kit.unquote(group.get("related_pin")) for group in written] == ["A"]
    assert len(pin_group(cell, "Y").get_groups("timing")) == 2


# -- Leakage ------------------------------------------------------------------

def test_leakage_states_in_the_header_unit(tmp_path):
    library = parsed(sample(tmp_path))
    assert kit.unquote(library.get("leakage_power_unit")) == "1pW"
    for name in SAMPLE:
        entry = record(name)
        cell = cell_group(library, name)
        wanted = [(item["when"], float(f"{item['watts'] / 1e-12:.6g}"))
                  for item in entry["leakage"]]
        assert leakage_states(cell) == wanted
        assert len(wanted) == 2 ** len(kit.kit_cell(CORNER, name).inputs)
        mean = math.fsum(item["watts"] for item in entry["leakage"]) / len(entry["leakage"])
        assert cell.get("cell_leakage_power") == pytest.approx(mean / 1e-12, rel=1e-6)


def test_leakage_by_hand(tmp_path):
    entry = record("sg13g2_inv_1")
    assert entry["leakage"] == [{"when": "!A", "watts": 8.2e-11}, {"when": "A", "watts": 4.6e-11}]
    cell = cell_group(parsed(write(tmp_path, [entry])), "sg13g2_inv_1")
    assert leakage_states(cell) == [("!A", 82.0), ("A", 46.0)]
    assert cell.get("cell_leakage_power") == 64


def test_leakage_just_above_zero_is_written(tmp_path):
    entry = record("sg13g2_inv_1")
    entry["leakage"][1]["watts"] = 1e-18
    cell = cell_group(parsed(write(tmp_path, [entry])), "sg13g2_inv_1")
    assert leakage_states(cell) == [("!A", 82.0), ("A", 1e-06)]


# -- Bad records --------------------------------------------------------------

def test_arc_matching_no_kit_group_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    arc_of(entry, "B")["related_pin"] = "C"
    with pytest.raises(LibertyError, match="matches no timing group"):
        write(tmp_path, [entry])


def test_arc_with_a_when_the_kit_lacks_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    arc_of(entry, "B")["when"] = "A"
    with pytest.raises(LibertyError, match="matches no timing group"):
        write(tmp_path, [entry])


def test_missing_table_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    del arc_of(entry, "A")["tables"]["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition"):
        write(tmp_path, [entry])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="unknown corner"):
        write(tmp_path, [record("sg13g2_inv_1")], corner="nokit_1p20V_25C")


def test_unknown_cell_fails(tmp_path):
    entry = record("sg13g2_inv_1")
    entry["cell"] = "sg13g2_nokit_1"
    with pytest.raises(kit.KitError, match="unknown cell"):
        write(tmp_path, [entry])


def test_kit_arc_neither_written_nor_left_out_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["arcs"] = [arc for arc in entry["arcs"] if arc["related_pin"] != "B"]
    with pytest.raises(LibertyError, match="B->Y:default"):
        write(tmp_path, [entry])


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.update(corner="slow_1p08V_125C"), "corner"),
    (lambda entry: entry.update(state="aged_10y_uniform"), "state"),
    (lambda entry: entry.update(arcs=[]), "no arcs"),
    (lambda entry: entry["arcs"].append(copy.deepcopy(entry["arcs"][0])), "twice"),
    (lambda entry: entry["pins"].pop("B"), "pin B"),
    (lambda entry: entry["pins"].update(C=entry["pins"]["A"]), "not kit inputs"),
    (lambda entry: entry["pins"]["A"].update(rise_capacitance_range=[0.0013, 0.001]),
     "down to"),
    (lambda entry: entry["pins"]["A"].update(fall_capacitance=0.0), "positive"),
    (lambda entry: entry["pins"]["A"].update(rise_capacitance="garbled"), "not a number"),
    (lambda entry: entry["arcs"][0]["tables"]["cell_rise"].update(index_1=[0.02, 2.5, 0.3]),
     "increasing"),
    (lambda entry: entry["arcs"][0]["tables"]["cell_rise"]["values"].pop(), "index sizes"),
    (lambda entry: entry["arcs"][0]["tables"]["cell_rise"]["values"][0].__setitem__(1, "nan"),
     "finite"),
    (lambda entry: entry["left_out"].append({"arc": "C->Y:default", "reason": "none"}),
     "left-out arc"),
])
def test_garbled_record_fails(tmp_path, change, message):
    entry = record("sg13g2_nand2_1")
    change(entry)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, [entry])


@pytest.mark.parametrize("state", ["", "aged", "aged_", "worn_10y", "fresh "])
def test_garbled_state_fails(tmp_path, state):
    with pytest.raises(LibertyError, match="state"):
        write(tmp_path, restated([record("sg13g2_inv_1")], state=state), state=state)


@pytest.mark.parametrize("note", ["", "two\nlines", 'say "this"', "ends */ early"])
def test_garbled_note_fails(tmp_path, note):
    with pytest.raises(LibertyError, match="note"):
        liberty.write_library(tmp_path / "library.lib", CORNER, "fresh",
                              [record("sg13g2_inv_1")], note)


def test_duplicate_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="twice"):
        write(tmp_path, [record("sg13g2_inv_1"), record("sg13g2_inv_1")])


def test_arc_written_and_left_out_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["left_out"] = [{"arc": "A->Y:default", "reason": "cell_rise missed 4% after round 5"}]
    with pytest.raises(LibertyError, match="arc A->Y:default is both written and left out"):
        write(tmp_path, [entry])


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_table_with_one_index_point_fails(tmp_path, axis):
    entry = record("sg13g2_inv_1")
    for table in entry["arcs"][0]["tables"].values():
        table[axis] = table[axis][:1]
        if axis == "index_1":
            table["values"] = table["values"][:1]
        else:
            table["values"] = [row[:1] for row in table["values"]]
    with pytest.raises(LibertyError, match=f"cell_rise: {axis} needs at least two points"):
        write(tmp_path, [entry])


def test_output_without_a_timing_arc_fails(tmp_path):
    cell, kept = "sg13g2_dlhr_1", "D->Q:default"
    entry = made_up_record(cell)
    entry["arcs"] = [arc for arc in entry["arcs"]
                     if (arc["related_pin"], arc["output"]) == ("D", "Q")]
    keys = dict.fromkeys(group.key for group in kit.kit_cell(CORNER, cell).timing)
    entry["left_out"] = [{"arc": key, "reason": "not characterised"}
                         for key in keys if key != kept]
    with pytest.raises(LibertyError, match="sg13g2_dlhr_1 output Q_N has no timing arc left"):
        write(tmp_path, [entry])


# -- Bad power records --------------------------------------------------------

def test_power_for_a_pin_without_a_kit_group_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    power_of(entry, "B")["related_pin"] = "C"
    with pytest.raises(LibertyError, match=re.escape(
            "sg13g2_nand2_1 internal power power:C->Y:default matches no internal_power group")):
        write(tmp_path, [entry])


def test_power_group_twice_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["power"].append(copy.deepcopy(power_of(entry, "A")))
    with pytest.raises(LibertyError, match="internal power power:A->Y:default appears twice"):
        write(tmp_path, [entry])


def test_kit_power_group_neither_written_nor_left_out_fails(tmp_path):
    entry = record("sg13g2_nor3_1")
    entry["power"] = [item for item in entry["power"] if item["related_pin"] != "C"]
    with pytest.raises(LibertyError,
                       match="sg13g2_nor3_1 record neither holds nor leaves out "
                             "power:C->Y:default"):
        write(tmp_path, [entry])


def test_power_group_written_and_left_out_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["power_left_out"] = [{"group": "power:A->Y:default", "reason": "rise_power missed 4%"}]
    with pytest.raises(LibertyError,
                       match="internal power power:A->Y:default is both written and left out"):
        write(tmp_path, [entry])


def test_left_out_power_naming_no_kit_group_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["power_left_out"] = [{"group": "power:C->Y:default", "reason": "none"}]
    with pytest.raises(LibertyError,
                       match="left-out internal power power:C->Y:default matches no "
                             "internal_power group"):
        write(tmp_path, [entry])


def test_power_tables_without_rise_power_fail(tmp_path):
    entry = record("sg13g2_nand2_1")
    del power_of(entry, "B")["tables"]["rise_power"]
    with pytest.raises(LibertyError, match=re.escape(
            "internal power power:B->Y:default: tables missing ['rise_power']")):
        write(tmp_path, [entry])


@pytest.mark.parametrize("change", [
    lambda entry: entry.pop("leakage"),
    lambda entry: entry.update(leakage=[]),
])
def test_missing_leakage_fails(tmp_path, change):
    entry = record("sg13g2_nand2_1")
    change(entry)
    with pytest.raises(LibertyError, match="sg13g2_nand2_1 record has no leakage states"):
        write(tmp_path, [entry])


@pytest.mark.parametrize("when", ["A&&B", "A|B"])
def test_garbled_leakage_when_fails(tmp_path, when):
    entry = record("sg13g2_nand2_1")
    entry["leakage"][3]["when"] = when
    with pytest.raises(LibertyError, match=re.escape(
            f"sg13g2_nand2_1 leakage: when {when!r} is not a product of input levels")):
        write(tmp_path, [entry])


def test_leakage_when_naming_the_output_fails(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["leakage"][3]["when"] = "A&B&Y"
    with pytest.raises(LibertyError, match="names Y, which is not an input"):
        write(tmp_path, [entry])


def test_two_leakage_entries_for_one_vector_fail(tmp_path):
    entry = record("sg13g2_nand2_1")
    entry["leakage"][2]["when"] = "B&!A"
    with pytest.raises(LibertyError,
                       match="leakage states '!A&B' and 'B&!A' are the same vector"):
        write(tmp_path, [entry])


def test_leakage_one_vector_short_fails(tmp_path):
    entry = record("sg13g2_nor3_1")
    entry["leakage"].pop(5)
    with pytest.raises(LibertyError, match="sg13g2_nor3_1 has 7 leakage states, not one for "
                                           "each of the 8 input vectors"):
        write(tmp_path, [entry])


@pytest.mark.parametrize("watts", [0.0, 0, -4.3e-11, float("nan"), "4.3e-11", True])
def test_leakage_that_is_not_positive_watts_fails(tmp_path, watts):
    entry = record("sg13g2_nand2_1")
    entry["leakage"][2]["watts"] = watts
    with pytest.raises(LibertyError, match=re.escape(
            f"sg13g2_nand2_1 leakage at A&!B must be a positive number of watts: {watts!r}")):
        write(tmp_path, [entry])


# -- Input-pin power ----------------------------------------------------------

def select_record(points: int) -> dict:
    """mux2_1 record whose pin S groups hold slew-only tables of all-different values."""
    entry = made_up_record("sg13g2_mux2_1")
    slews = [0.0186 * 2.2 ** step for step in range(points)]
    entry["power_left_out"] = []
    for number, group in enumerate(kit.kit_cell(CORNER, "sg13g2_mux2_1").power):
        if group.related_pin is not None:
            continue
        entry["power"].append({
            "pin": "S", "related_pin": None, "when": group.when,
            "tables": {name: {"index_1": slews,
                              "values": [offset + 0.001 * number + 0.0001 * step
                                         for step in range(points)]}
                       for offset, name in ((0.004, "rise_power"), (0.007, "fall_power"))}})
    return entry


def test_select_pin_power_is_written_slew_only(tmp_path):
    entry = select_record(8)
    library = parsed(write(tmp_path, [entry]))
    pin = pin_group(cell_group(library, "sg13g2_mux2_1"), "S")
    groups = pin.get_groups("internal_power")
    assert len(groups) == 3
    assert all(group.get("related_pin") is None for group in groups)
    assert sorted(kit.unquote(group.get("when")) for group in groups if group.get("when")) == \
        ["(!A0 * !A1)", "(A0 * A1)"]

    written = {kit.unquote(group.get("when")) if group.get("when") else None: group
               for group in groups}
    for item in entry["power"]:
        if item["related_pin"] is not None:
            continue
        group = written[item["when"]]
        for name in ("rise_power", "fall_power"):
            table = group.get_group(name)
            assert table.args == ["passive_POWER_8x1"]
            assert kit.parse_index(table.get("index_1")) == pytest.approx(item["tables"][name]["index_1"], rel=1e-5)
            assert table.get_array("values").tolist()[0] == pytest.approx(item["tables"][name]["values"])
    template = library.get_group("power_lut_template", "passive_POWER_8x1")
    assert str(template.get("variable_1")) == "input_transition_time"
    assert template.get("variable_2") is None and template.get("index_2") is None


def test_select_pin_power_keeps_the_kit_template_at_seven_slews(tmp_path):
    library = parsed(write(tmp_path, [select_record(7)]))
    pin = pin_group(cell_group(library, "sg13g2_mux2_1"), "S")
    for group in pin.get_groups("internal_power"):
        assert group.get_group("rise_power").args == ["passive_POWER_7x1ds1"]
    assert not library.get_groups("power_lut_template", "passive_POWER_7x1")


def test_select_pin_power_with_a_load_axis_refused(tmp_path):
    entry = select_record(8)
    table = next(item for item in entry["power"] if item["related_pin"] is None)["tables"]
    table["rise_power"]["index_2"] = [0.001, 0.3]
    with pytest.raises(LibertyError, match="rise_power: a slew-only table has no index_2"):
        write(tmp_path, [entry])
