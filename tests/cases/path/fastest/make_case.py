# -----------------------------------------------------------------------------
# make_case.py
# Writes the small fresh and aged mux2_1 build
# -----------------------------------------------------------------------------

import json
from pathlib import Path

HERE  = Path(__file__).resolve().parent
SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]

# -- Tables -------------------------------------------------------------------

# Slowest (written) and fastest side state of A0->X, and the when group of S,
# on a 2x2 grid. Every corner of a fastest table differs from the slowest one,
# and the aged state differs from the fresh one at every corner as well.
STATES = {
    "fresh": {
        "slowest": {"cell_rise":       [[0.110, 0.150], [0.130, 0.170]],
                    "cell_fall":       [[0.100, 0.140], [0.120, 0.160]],
                    "rise_transition": [[0.020, 0.060], [0.030, 0.070]],
                    "fall_transition": [[0.018, 0.050], [0.026, 0.058]]},
        "fastest": {"cell_rise":       [[0.104, 0.147], [0.125, 0.162]],
                    "cell_fall":       [[0.097, 0.133], [0.116, 0.155]],
                    "rise_transition": [[0.019, 0.057], [0.028, 0.066]],
                    "fall_transition": [[0.017, 0.048], [0.024, 0.055]]},
        "select":  {"cell_rise":       [[0.200, 0.240], [0.220, 0.260]],
                    "cell_fall":       [[0.190, 0.230], [0.210, 0.250]],
                    "rise_transition": [[0.021, 0.061], [0.031, 0.071]],
                    "fall_transition": [[0.019, 0.051], [0.027, 0.059]]},
    },
    "aged_10y_skewed": {
        "slowest": {"cell_rise":       [[0.121, 0.162], [0.142, 0.183]],
                    "cell_fall":       [[0.111, 0.152], [0.132, 0.173]],
                    "rise_transition": [[0.022, 0.064], [0.033, 0.075]],
                    "fall_transition": [[0.020, 0.054], [0.029, 0.063]]},
        "fastest": {"cell_rise":       [[0.115, 0.158], [0.137, 0.176]],
                    "cell_fall":       [[0.107, 0.146], [0.128, 0.167]],
                    "rise_transition": [[0.021, 0.061], [0.031, 0.071]],
                    "fall_transition": [[0.019, 0.052], [0.027, 0.060]]},
        "select":  {"cell_rise":       [[0.212, 0.253], [0.233, 0.274]],
                    "cell_fall":       [[0.201, 0.242], [0.222, 0.263]],
                    "rise_transition": [[0.023, 0.065], [0.034, 0.076]],
                    "fall_transition": [[0.021, 0.055], [0.030, 0.064]]},
    },
}

CELL   = "sg13g2_mux2_1"
CORNER = "typ_1p20V_25C"
WHEN   = "(!A0*A1)"


def library_name(state: str) -> str:
    return f"sg13g2_stdcell_{CORNER}_{state}"


def grid(values) -> dict:
    return {"index_1": SLEWS, "index_2": LOADS, "values": values}


# -- Liberty ------------------------------------------------------------------

def numbers(values) -> str:
    return ", ".join(f"{value:g}" for value in values)


def table_lines(name: str, values) -> list:
    rows = ", ".join(f'"{numbers(row)}"' for row in values)
    return [f"        {name} (delay_2x2) {{",
            f'          index_1 ("{numbers(SLEWS)}");',
            f'          index_2 ("{numbers(LOADS)}");',
            f"          values ({rows});",
            "        }"]


def timing_lines(related: str, sense: str, when, tables: dict) -> list:
    lines = ["      timing () {", f'        related_pin : "{related}";',
             f"        timing_sense : {sense};"]
    if when is not None:
        lines.append(f'        when : "{when}";')
    for name, values in tables.items():
        lines += table_lines(name, values)
    return lines + ["      }"]


def liberty_text(state: str) -> str:
    tables = STATES[state]
    inputs = [line for pin in ("A0", "A1", "S")
              for line in (f"    pin ({pin}) {{", "      direction : input;",
                           "      capacitance : 0.003;", "    }")]
    lines = ["/*", f" * {library_name(state)}",
             " * Written by make_case.py beside it. Do not edit.", " */", "",
             f"library ({library_name(state)}) {{",
             '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);",
             "  lu_table_template (delay_2x2) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(SLEWS)}");', f'    index_2 ("{numbers(LOADS)}");', "  }",
             f"  cell ({CELL}) {{", "    area : 12.7;", *inputs,
             "    pin (X) {", "      direction : output;", '      function : "(!S*A0)+(S*A1)";',
             *timing_lines("A0", "positive_unate", None, tables["slowest"]),
             *timing_lines("S", "positive_unate", WHEN, tables["select"]),
             "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


# -- Records ------------------------------------------------------------------

def record(state: str) -> dict:
    tables = STATES[state]
    return {"note": "Written by make_case.py in tests/cases/path/fastest. Do not edit.",
            "cell": CELL, "corner": CORNER, "state": state, "failed": None,
            "arcs": [{"output": "X", "related_pin": "A0", "when": None,
                      "tables": {name: grid(values) for name, values in tables["slowest"].items()},
                      "fastest": {name: grid(values)
                                  for name, values in tables["fastest"].items()}},
                     {"output": "X", "related_pin": "S", "when": WHEN,
                      "tables": {name: grid(values)
                                 for name, values in tables["select"].items()}}]}


if __name__ == "__main__":
    for state in STATES:
        library = HERE / "lib" / f"{library_name(state)}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(liberty_text(state))
        stored = HERE / "data" / library_name(state) / f"{CELL}.json"
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps(record(state), indent=1) + "\n")
