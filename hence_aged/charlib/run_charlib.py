#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_charlib.py
# One CharLib run, inside the peer environment
# -----------------------------------------------------------------------------
#
# This file runs under the peer environment's Python and imports nothing of
# hence_aged, so the two environments never share a package.

import argparse
import json
import sys
import time
import traceback
from importlib import metadata
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pyspice_patch  # noqa: E402


class FunctionMismatch(RuntimeError):
    pass


# -- Function check -----------------------------------------------------------

def vector_states(function, output: str, vector: list) -> dict:
    """Pin states of one CharLib test vector, mapped the way CharLib maps them."""
    return dict(zip([*function.operands, output], vector))


def check_function(cell: str, output: str, function, expected: dict) -> list:
    """CharLib's own evaluation and test vectors of one output against the kit function."""
    faults = []
    for row in expected["rows"]:
        levels = {pin: row["levels"][pin] for pin in function.operands}
        got = int(function.eval(**levels))
        if got != row["output"]:
            shown = " ".join(f"{pin}={level}" for pin, level in sorted(row["levels"].items()))
            faults.append(f"{cell} {output}={function}: CharLib gives {got} at {shown}, "
                          f"the kit {row['output']}")

    # Every vector has to move the output as the kit function does, and together
    # they have to cover every side state under which a pin moves the output
    covered = set()
    for vector in function.test_vectors:
        states = vector_states(function, output, vector)
        moving = [pin for pin in function.operands if len(states[pin]) == 2]
        if len(moving) != 1 or len(states[output]) != 2:
            faults.append(f"{cell} {output}: test vector {vector} moves {moving}")
            continue
        pin = moving[0]
        side = {other: int(states[other]) for other in function.operands if other != pin}
        before = _row(expected, {**side, pin: int(states[pin][0])})
        after = _row(expected, {**side, pin: int(states[pin][1])})
        if states[output] != f"{before}{after}":
            faults.append(f"{cell} {output}: test vector {vector} expects {output} "
                          f"{states[output]}, the kit function gives {before}{after}")
        covered.add((pin, tuple(sorted(side.items())), states[pin]))
    for entry in expected["sensitising"]:
        for edge in ("01", "10"):
            key = (entry["pin"], tuple(sorted(entry["side"].items())), edge)
            if key not in covered:
                shown = " ".join(f"{pin}={level}" for pin, level in key[1])
                faults.append(f"{cell} {output}: CharLib never moves {entry['pin']} {edge} "
                              f"with {shown or 'no side input'}")
    return faults


def _row(expected: dict, levels: dict) -> int:
    for row in expected["rows"]:
        if all(row["levels"][pin] == level for pin, level in levels.items()):
            return row["output"]
    raise FunctionMismatch(f"no kit row for {levels}")


# -- Hooks --------------------------------------------------------------------

def install_hooks(record: dict, expected: dict) -> None:
    from charlib.characterizer import Characterizer, TestManager

    plain_characterize = Characterizer.Characterizer.characterize
    plain_delay = TestManager.CombinationalTestManager._run_delay_trial
    plain_capacitance = TestManager.TestManager._run_input_capacitance
    plain_find = TestManager.find_harness_by_arc

    # Function check before any simulation
    def characterize(self):
        faults = []
        for test in self.tests:
            cell = test.cell.name
            for pin in test.out_ports:
                wanted = expected.get(cell, {}).get(pin.name)
                if wanted is None:
                    faults.append(f"{cell} {pin.name}: no kit function to check against")
                    continue
                found = check_function(cell, pin.name, pin.function, wanted)
                record["checks"].append({"cell": cell, "output": pin.name,
                                         "function": str(pin.function), "faults": found})
                faults += found
        if faults:
            raise FunctionMismatch("; ".join(faults))
        return plain_characterize(self)

    # Timings and chosen harnesses
    def run_delay_trial(self, settings, harness, slew, load):
        wall, cpu = time.perf_counter(), time.process_time()
        try:
            return plain_delay(self, settings, harness, slew, load)
        except Exception as error:
            raise RuntimeError(f"{self.cell.name} {harness.short_str()} at slew {slew} load "
                               f"{load}: {type(error).__name__}: {error}") from error
        finally:
            record["transients"].append({"cell": self.cell.name, "vector": harness.short_str(),
                                         "slew": slew, "load": load,
                                         "wall": time.perf_counter() - wall,
                                         "cpu": time.process_time() - cpu})

    def run_input_capacitance(self, settings, target_pin):
        wall, cpu = time.perf_counter(), time.process_time()
        try:
            return plain_capacitance(self, settings, target_pin)
        finally:
            record["capacitance_runs"].append({"cell": self.cell.name, "pin": target_pin,
                                               "wall": time.perf_counter() - wall,
                                               "cpu": time.process_time() - cpu})

    def find_harness_by_arc(harness_list, in_port, out_port, out_direction):
        harness = plain_find(harness_list, in_port, out_port, out_direction)
        record["harnesses"].append({
            "pin":       harness.target_in_port.pin.name,
            "output":    harness.target_out_port.pin.name,
            "in_edge":   harness.in_direction,
            "out_edge":  harness.out_direction,
            "side":      {port.pin.name: int(port.state) for port in harness.stable_in_ports},
            "vector":    harness.short_str(),
        })
        return harness

    Characterizer.Characterizer.characterize = characterize
    TestManager.CombinationalTestManager._run_delay_trial = run_delay_trial
    TestManager.TestManager._run_input_capacitance = run_input_capacitance
    TestManager.find_harness_by_arc = find_harness_by_arc


# -- Run ----------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description="run CharLib on one configuration folder")
    parser.add_argument("folder", help="folder holding the CharLib YAML")
    parser.add_argument("setup", help="ngspice set-up sourced once before CharLib's decks")
    parser.add_argument("expected", help="kit truth tables and sensitising states, JSON")
    parser.add_argument("record", help="JSON file for timings, harnesses and the outcome")
    args = parser.parse_args()

    record = {"versions": {name: metadata.version(name) for name in ("charlib", "PySpice")},
              "transients": [], "capacitance_runs": [], "harnesses": [], "checks": [],
              "notes": pyspice_patch.notes, "refused": None, "error": None, "trace": None}
    # CharLib run
    wall, cpu = time.perf_counter(), time.process_time()
    status = 0
    try:
        import charlib.characterizer.run as charlib_run
        pyspice_patch.apply()
        pyspice_patch.load_setup(Path(args.setup))
        install_hooks(record, json.loads(Path(args.expected).read_text()))
        charlib_run.run_charlib(argparse.Namespace(library=args.folder, debug=False,
                                                   multithreaded=False, comparewith=""))
    except FunctionMismatch as error:
        record["refused"] = str(error)
        status = 3
    except Exception as error:
        record["error"] = f"{type(error).__name__}: {error}"
        record["trace"] = traceback.format_exc()
        status = 1

    # Record
    record["wall"] = time.perf_counter() - wall
    record["cpu"] = time.process_time() - cpu
    Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
