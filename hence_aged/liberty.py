# -----------------------------------------------------------------------------
# liberty.py
# Liberty writer for fresh and aged libraries
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from hence_aged import kit, netlist, power
from hence_aged.characterize import HELD_SHARE
from hence_aged.table import SlewTable, Table, TableError

TABLE_NAMES    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_NAMES    = ("rise_power", "fall_power")
TIMING_KEYS    = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")
POWER_PIN      = "VDD"
GROUND_PIN     = "VSS"
SLEW_VARIABLE  = "input_net_transition"
POWER_VARIABLE = "input_transition_time"
LOAD_VARIABLE  = "total_output_net_capacitance"

# Template kind and the name prefix of templates made for refined grids
SHAPED_PREFIX = {
    "lu_table_template":  "TIMING_DELAY",
    "power_lut_template": "POWER",
}

CAPACITANCE_NOTE = (f"Pin capacitance is the charge into the pin over the swing. A pin that other "
                    f"inputs can hold lies {100 * HELD_SHARE:g}% of the way from its charge with "
                    f"the output switching to its charge with the output held, so that one figure "
                    f"serves nets whose receivers switch and nets whose receivers are held.")

_STATE = re.compile(r"^(fresh|(aged|late|early)_[A-Za-z0-9][A-Za-z0-9_.-]*)$")

_HEADER_NAMES = {
    "delay_model",
    "in_place_swap_mode",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
}
_HEADER_REQUIRED = (
    "time_unit", "capacitive_load_unit", "voltage_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
)


class LibertyError(ValueError):
    pass


def library_name(corner_name: str, state: str) -> str:
    return f"{kit.LIBRARY_PREFIX}_{corner_name}_{state}"


def number(value: float) -> str:
    return f"{float(value):.6g}"


def _numbers(values) -> str:
    return ", ".join(number(value) for value in values)


# -- Header -------------------------------------------------------------------

def _kept(name: str) -> bool:
    # The kit's default_* figures are its own design numbers, so none is copied.
    # default_operating_conditions is written after the group it names.
    return (name in _HEADER_NAMES
            or name.endswith("_unit")
            or "_threshold_pct_" in name)


def _attribute_line(attribute, indent: str) -> str:
    if isinstance(attribute.value, list):
        return f"{indent}{attribute.name} ({', '.join(str(item) for item in attribute.value)});"
    return f"{indent}{attribute.name} : {attribute.value};"


def _group_lines(group, indent: str) -> list:
    lines = [f"{indent}{group.group_name} ({', '.join(str(arg) for arg in group.args)}) {{"]
    lines += [_attribute_line(attribute, indent + "  ") for attribute in group.attributes]
    for child in group.groups:
        lines += _group_lines(child, indent + "  ")
    lines.append(f"{indent}}}")
    return lines


def _check_units(library, corner_name: str) -> None:
    names = {attribute.name for attribute in library.attributes}
    missing = [name for name in _HEADER_REQUIRED if name not in names]
    if missing:
        raise LibertyError(f"kit Liberty of {corner_name} lacks {', '.join(missing)}")
    time_unit = kit.unquote(library.get("time_unit")).lower()
    load_unit = [str(item).strip().lower() for item in library.get("capacitive_load_unit")]
    if time_unit != "1ns" or load_unit not in (["1", "pf"], ["1.0", "pf"]):
        raise LibertyError(f"kit Liberty of {corner_name} has time unit {time_unit} and load "
                           f"unit {load_unit}; the writer needs 1ns and 1pf")

    # Internal energy is written in pJ, the product of these two units
    voltage_unit = kit.unquote(library.get("voltage_unit")).lower()
    if voltage_unit != "1v":
        raise LibertyError(f"kit Liberty of {corner_name} has voltage unit {voltage_unit}; "
                           f"the writer needs 1V")


def leakage_scale(library, corner_name: str) -> float:
    """Watts in the kit header's leakage_power_unit."""
    unit = library.get("leakage_power_unit")
    if unit is None:
        raise LibertyError(f"kit Liberty of {corner_name} lacks leakage_power_unit")
    try:
        return power.unit_watts(kit.unquote(unit))
    except power.PowerError as error:
        raise LibertyError(f"kit Liberty of {corner_name}: {error}") from None


def _templates(library) -> dict:
    return {group.args[0]: group for group in library.groups
            if group.group_name in ("lu_table_template", "power_lut_template")}


def _header_lines(library, corner_name: str, name: str, note: str, remarks: list,
                  shapes: dict) -> list:
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise LibertyError(f"kit Liberty of {corner_name} has no operating_conditions")
    vdd = kit.corner(corner_name).vdd

    lines = [
        "/*",
        f" * {name}",
        f" * Generated by hence-aged with: {note}",
        *[f" * {remark[:1].upper()}{remark[1:]}." for remark in remarks],
        f" * {CAPACITANCE_NOTE}",
        " * Do not edit. Rebuild it with the same command instead.",
        " */",
        "",
        f"library ({name}) {{",
        f'  comment : "Generated by hence-aged with: {note}";',
    ]
    lines += [_attribute_line(attribute, "  ") for attribute in library.attributes
              if _kept(attribute.name)]

    # Operating conditions and supplies
    for group in conditions:
        lines += _group_lines(group, "  ")
    default_conditions = library.get("default_operating_conditions")
    if default_conditions is not None:
        lines.append(f"  default_operating_conditions : {default_conditions};")
    lines.append(f"  voltage_map ({POWER_PIN}, {number(vdd)});")
    lines.append(f"  voltage_map ({GROUND_PIN}, 0);")

    # Templates
    for group in library.groups:
        if group.group_name in ("lu_table_template", "power_lut_template"):
            lines += _group_lines(group, "  ")
    for template, (group, index_1, index_2) in shapes.items():
        lines += [f"  {group.group_name} ({template}) {{",
                  f"    variable_1 : {kit.unquote(group.get('variable_1'))};"]
        if index_2 is not None:
            lines.append(f"    variable_2 : {kit.unquote(group.get('variable_2'))};")
        lines.append(f'    index_1 ("{_numbers(index_1)}");')
        if index_2 is not None:
            lines.append(f'    index_2 ("{_numbers(index_2)}");')
        lines.append("  }")
    return lines


# -- Record checks ------------------------------------------------------------

def _supply_ports(cell: str, kit_cell) -> None:
    ports = netlist.kit_subcircuit(cell).ports
    supplies = sorted(port for port in ports if port not in kit_cell.inputs + kit_cell.outputs)
    if supplies != sorted((POWER_PIN, GROUND_PIN)):
        raise LibertyError(f"{cell} has supply ports {supplies}; the writer needs exactly "
                           f"{POWER_PIN} and {GROUND_PIN}")


def _arc_key(output: str, related_pin: str, when) -> str:
    return f"{related_pin}->{output}:{when if when else 'default'}"


def _record_tables(cell: str, what: str, tables, kit_tables: dict, names: tuple,
                   templates: dict, shapes: dict) -> dict:
    if not isinstance(tables, dict):
        raise LibertyError(f"{cell} {what} has no tables")
    expected = [name for name in names if name in kit_tables]
    if set(tables) != set(expected):
        missing = sorted(set(expected) - set(tables))
        extra = sorted(set(tables) - set(expected))
        raise LibertyError(f"{cell} {what}: tables missing {missing}, not in the kit {extra}")

    checked = {}
    for name in expected:
        template = kit_tables[name]["template"]
        group = templates.get(template)
        if group is None:
            raise LibertyError(f"{cell} {what} {name}: kit template {template} is not in the header")
        slew_variable = SLEW_VARIABLE if group.group_name == "lu_table_template" else POWER_VARIABLE
        slew_only = kit_tables[name]["index_2"] is None
        variables = (kit.unquote(group.get("variable_1")),
                     kit.unquote(group.get("variable_2")) if group.get("variable_2") else None)
        expected_variables = (slew_variable, None if slew_only else LOAD_VARIABLE)
        if variables != expected_variables:
            raise LibertyError(f"{cell} {what} {name}: template {template} has variables "
                               f"{variables}, not {'slew alone' if slew_only else 'slew and load'}")
        try:
            table = (SlewTable if slew_only else Table).from_json(tables[name])
        except (KeyError, TypeError, TableError) as error:
            raise LibertyError(f"{cell} {what} {name}: {error}") from None
        checked[name] = (_shaped_template(group, table, templates, shapes), table)
    return checked


def _shaped_template(group, table: Table, templates: dict, shapes: dict) -> str:
    """Name of a template with as many points as the table on each axis.

    ABC's Liberty reader asserts that a table's own index_1 and index_2 have as
    many points as its template, so a refined grid cannot name the kit's 7x7
    template. The kit template is kept where the sizes agree.
    """
    if isinstance(table, SlewTable):
        if len(table.index_1) == len(kit.parse_index(group.get("index_1"))):
            return group.args[0]
        name = f"passive_{SHAPED_PREFIX[group.group_name]}_{len(table.index_1)}x1"
        index_2 = None
    else:
        size = (len(table.index_1), len(table.index_2))
        if size == (len(kit.parse_index(group.get("index_1"))),
                    len(kit.parse_index(group.get("index_2")))):
            return group.args[0]
        name = f"{SHAPED_PREFIX[group.group_name]}_{size[0]}x{size[1]}"
        index_2 = table.index_2
    if name in templates:
        raise LibertyError(f"template {name} already exists in the kit header")
    if name not in shapes:
        shapes[name] = (group, table.index_1, index_2)
    elif shapes[name][0] is not group:
        raise LibertyError(f"template {name} would stand for two kit templates")
    return name


def _pin_capacitance(cell: str, pin: str, entry) -> dict:
    names = ("rise_capacitance", "fall_capacitance",
             "rise_capacitance_range", "fall_capacitance_range")
    if not isinstance(entry, dict) or any(name not in entry for name in names):
        raise LibertyError(f"{cell} pin {pin} lacks one of {', '.join(names)}")
    values = {}
    for name in names:
        value = entry[name]
        items = value if name.endswith("_range") else [value]
        if name.endswith("_range") and len(items) != 2:
            raise LibertyError(f"{cell} pin {pin} {name} needs two values")
        try:
            items = [float(item) for item in items]
        except (TypeError, ValueError):
            raise LibertyError(f"{cell} pin {pin} {name} is not a number: {value!r}") from None
        if any(not math.isfinite(item) or item <= 0.0 for item in items):
            raise LibertyError(f"{cell} pin {pin} {name} must be positive: {value!r}")
        if name.endswith("_range") and items[0] > items[1]:
            raise LibertyError(f"{cell} pin {pin} {name} runs from {items[0]} down to {items[1]}")
        values[name] = items if name.endswith("_range") else items[0]
    return values


def _power_groups(cell: str, record: dict, kit_cell, templates: dict, shapes: dict) -> dict:
    """Internal power tables by kit group key; every kit group is written or left out."""
    kit_groups = {group.key: group for group in kit_cell.power}
    written = {}
    for entry in record.get("power") or []:
        if not isinstance(entry, dict):
            raise LibertyError(f"{cell} has an internal power entry that is not a mapping")
        key = kit.InternalPowerGroup(entry.get("pin"), entry.get("related_pin"),
                                     entry.get("when")).key
        if key not in kit_groups:
            raise LibertyError(f"{cell} internal power {key} matches no internal_power group "
                               f"of the kit")
        if key in written:
            raise LibertyError(f"{cell} internal power {key} appears twice")
        written[key] = _record_tables(cell, f"internal power {key}", entry.get("tables"),
                                      kit_groups[key].tables, POWER_NAMES, templates, shapes)
    left_out = set()
    for entry in record.get("power_left_out") or []:
        key = entry.get("group") if isinstance(entry, dict) else None
        if key not in kit_groups:
            raise LibertyError(f"{cell} left-out internal power {key} matches no internal_power "
                               f"group of the kit")
        if key in written:
            raise LibertyError(f"{cell} internal power {key} is both written and left out")
        left_out.add(key)
    unaccounted = [key for key in kit_groups if key not in written and key not in left_out]
    if unaccounted:
        raise LibertyError(f"{cell} record neither holds nor leaves out {', '.join(unaccounted)}")
    return written


def _leakage(cell: str, record: dict, kit_cell, scale: float) -> list:
    """Leakage of every input vector in the header's unit, as (when, value) pairs."""
    entries = record.get("leakage")
    if not isinstance(entries, list) or not entries:
        raise LibertyError(f"{cell} record has no leakage states")
    states, seen = [], {}
    for entry in entries:
        if not isinstance(entry, dict) or "when" not in entry or "watts" not in entry:
            raise LibertyError(f"{cell} leakage entry {entry!r} needs a when and watts")
        try:
            vector = power.parse_when(entry["when"], kit_cell.inputs)
        except power.PowerError as error:
            raise LibertyError(f"{cell} leakage: {error}") from None
        levels = tuple(vector.values())
        if levels in seen:
            raise LibertyError(f"{cell} leakage states {seen[levels]!r} and {entry['when']!r} "
                               f"are the same vector")
        seen[levels] = entry["when"]
        watts = entry["watts"]
        if isinstance(watts, bool) or not isinstance(watts, (int, float)) \
                or not math.isfinite(watts) or watts <= 0.0:
            raise LibertyError(f"{cell} leakage at {entry['when']} must be a positive number "
                               f"of watts: {watts!r}")
        states.append((power.when_text(vector), watts / scale))
    if len(states) != 2 ** len(kit_cell.inputs):
        raise LibertyError(f"{cell} has {len(states)} leakage states, not one for each of the "
                           f"{2 ** len(kit_cell.inputs)} input vectors")
    return states


def _single(values: set, what: str):
    if len(values) != 1:
        raise LibertyError(f"{what} differs between tables: {sorted(values)}")
    return values.pop()


# -- Cells --------------------------------------------------------------------

def _cell_lines(record: dict, corner_name: str, state: str, templates: dict,
                shapes: dict, scale: float) -> list:
    cell = record.get("cell")
    if not cell:
        raise LibertyError("a cell record has no cell name")
    if record.get("corner") != corner_name:
        raise LibertyError(f"{cell} record is for corner {record.get('corner')}, "
                           f"not {corner_name}")
    if record.get("state") != state:
        raise LibertyError(f"{cell} record is for state {record.get('state')}, not {state}")

    kit_cell = kit.kit_cell(corner_name, cell)
    _supply_ports(cell, kit_cell)

    # Arcs against the kit's timing groups
    kit_groups = {group.key: group for group in kit_cell.timing}
    written = {}
    for arc in record.get("arcs") or []:
        key = _arc_key(arc.get("output"), arc.get("related_pin"), arc.get("when"))
        if key not in kit_groups:
            raise LibertyError(f"{cell} arc {key} matches no timing group of the kit")
        if key in written:
            raise LibertyError(f"{cell} arc {key} appears twice")
        written[key] = _record_tables(cell, f"arc {key}", arc.get("tables"),
                                      kit_groups[key].tables, TABLE_NAMES, templates, shapes)
    if not written:
        raise LibertyError(f"{cell} record has no arcs")

    # Arcs the build left out
    left_out = {}
    for entry in record.get("left_out") or []:
        key = entry.get("arc") if isinstance(entry, dict) else None
        if key not in kit_groups:
            raise LibertyError(f"{cell} left-out arc {key} matches no timing group of the kit")
        if key in written:
            raise LibertyError(f"{cell} arc {key} is both written and left out")
        left_out[key] = entry
    unaccounted = [key for key in kit_groups if key not in written and key not in left_out]
    if unaccounted:
        raise LibertyError(f"{cell} record neither holds nor leaves out {', '.join(unaccounted)}")

    # Pin limits from the grid
    tables = [table for arc in written.values() for _, table in arc.values()]
    max_transition = _single({table.index_1[-1] for table in tables},
                             f"{cell} last slew index")
    load_limits = {}
    for output in kit_cell.outputs:
        own = [table for key, arc in written.items() if kit_groups[key].output == output
               for _, table in arc.values()]
        if not own:
            raise LibertyError(f"{cell} output {output} has no timing arc left")
        load_limits[output] = (_single({table.index_2[0] for table in own},
                                       f"{cell} {output} first load index"),
                               _single({table.index_2[-1] for table in own},
                                       f"{cell} {output} last load index"))

    # Input capacitance
    pins = record.get("pins") or {}
    unknown = sorted(set(pins) - set(kit_cell.inputs))
    if unknown:
        raise LibertyError(f"{cell} record has capacitance for pins {unknown}, "
                           f"which are not kit inputs")
    capacitance = {pin: _pin_capacitance(cell, pin, pins.get(pin)) for pin in kit_cell.inputs}

    # Internal power and leakage
    internal = _power_groups(cell, record, kit_cell, templates, shapes)
    leakage = _leakage(cell, record, kit_cell, scale)

    # Cell group
    lines = [f"  cell ({cell}) {{"]
    lines += [_attribute_line(attribute, "    ") for attribute in kit_cell.group.attributes
              if attribute.name in ("area", "cell_footprint")]
    mean = math.fsum(value for _, value in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {number(mean)};")
    for when, value in leakage:
        lines += ["    leakage_power () {",
                  f"      value : {number(value)};",
                  f'      when : "{when}";',
                  "    }"]
    for supply, kind in ((POWER_PIN, "primary_power"), (GROUND_PIN, "primary_ground")):
        lines += [f"    pg_pin ({supply}) {{",
                  f"      pg_type : {kind};",
                  f"      voltage_name : {supply};",
                  "    }"]

    for pin_group in kit_cell.group.get_groups("pin"):
        pin = pin_group.args[0]
        lines.append(f"    pin ({pin}) {{")
        lines += [_attribute_line(attribute, "      ") for attribute in pin_group.attributes
                  if attribute.name in ("direction", "function")]
        lines.append(f"      related_power_pin : {POWER_PIN};")
        lines.append(f"      related_ground_pin : {GROUND_PIN};")

        if pin in capacitance:
            values = capacitance[pin]
            mean = 0.5 * (values["rise_capacitance"] + values["fall_capacitance"])
            lines += [
                f"      max_transition : {number(max_transition)};",
                f"      capacitance : {number(mean)};",
                f"      rise_capacitance : {number(values['rise_capacitance'])};",
                f"      rise_capacitance_range ({_numbers(values['rise_capacitance_range'])});",
                f"      fall_capacitance : {number(values['fall_capacitance'])};",
                f"      fall_capacitance_range ({_numbers(values['fall_capacitance_range'])});",
            ]
        else:
            low, high = load_limits[pin]
            lines.append(f"      min_capacitance : {number(low)};")
            lines.append(f"      max_capacitance : {number(high)};")

        for timing in pin_group.get_groups("timing"):
            when = timing.get("when")
            key = _arc_key(pin, kit.unquote(timing.get("related_pin")),
                           kit.unquote(when) if when is not None else None)
            if key not in written:
                continue
            lines.append("      timing () {")
            lines += [_attribute_line(attribute, "        ") for attribute in timing.attributes
                      if attribute.name in TIMING_KEYS]
            for name, (template, table) in written[key].items():
                lines += _table_lines(name, template, table, "        ")
            lines.append("      }")

        for entry in pin_group.get_groups("internal_power"):
            when = entry.get("when")
            related = entry.get("related_pin")
            key = kit.InternalPowerGroup(
                pin, kit.unquote(related) if related is not None else None,
                kit.unquote(when) if when is not None else None).key
            if key not in internal:
                continue
            lines.append("      internal_power () {")
            lines += [_attribute_line(attribute, "        ") for attribute in entry.attributes
                      if attribute.name in ("related_pin", "when")]
            for name, (template, table) in internal[key].items():
                lines += _table_lines(name, template, table, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _table_lines(name: str, template: str, table, indent: str) -> list:
    inner = indent + "  "
    if isinstance(table, SlewTable):
        return [f"{indent}{name} ({template}) {{",
                f'{inner}index_1 ("{_numbers(table.index_1)}");',
                f'{inner}values ("{_numbers(table.values)}");',
                f"{indent}}}"]
    lines = [f"{indent}{name} ({template}) {{",
             f'{inner}index_1 ("{_numbers(table.index_1)}");',
             f'{inner}index_2 ("{_numbers(table.index_2)}");',
             f"{inner}values ( \\"]
    rows = [f'{inner}  "{_numbers(row)}"' for row in table.values]
    lines += [row + ", \\" for row in rows[:-1]] + [rows[-1] + " \\"]
    lines += [f"{inner});", f"{indent}}}"]
    return lines


# -- Library ------------------------------------------------------------------

def write_library(path, corner_name: str, state: str, cells: list, note: str,
                  remarks: list = ()) -> Path:
    """Write one corner and state of the library; cells are build records."""
    kit.check_corner(corner_name)
    if not _STATE.match(state or ""):
        raise LibertyError(f"state {state!r} is neither fresh nor aged_, late_ or "
                           f"early_<profile>")
    for text in (note, *remarks):
        if not text or "\n" in text or '"' in text or "*/" in text:
            raise LibertyError("note and remarks must be one line without double quotes or */")
    if not cells:
        raise LibertyError("no cells to write")
    if any(not isinstance(record, dict) for record in cells):
        raise LibertyError("every cell record must be a mapping")
    names = [record.get("cell") for record in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell appears twice in {names}")

    library = kit.read_liberty(corner_name)
    _check_units(library, corner_name)
    scale = leakage_scale(library, corner_name)
    templates = _templates(library)
    name = library_name(corner_name, state)

    shapes, body = {}, []
    for record in cells:
        body += _cell_lines(record, corner_name, state, templates, shapes, scale)
    lines = _header_lines(library, corner_name, name, note, list(remarks), shapes) + body + ["}"]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
