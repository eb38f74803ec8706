# -----------------------------------------------------------------------------
# pyspice_patch.py
# PySpice 1.5 result handling mended for ngspice 45
# -----------------------------------------------------------------------------
#
# PySpice 1.5 looks for .meas results among the vectors of the last plot, where
# older ngspice libraries left them. The ngspice 45 shared library prints them
# on standard output and keeps no vector, so CharLib finds no delay at all.
# The simulator's run is wrapped here to read the measurement lines it printed
# and hand them to the analysis by name.
#
# Each transient is stopped at a count of accepted time points, as every
# ngspice run of the project is, and a run that reaches the count fails.
#
# PySpice also counts every standard error line that is not a warning as an
# error and fails the command after it. ngspice writes its notes there too,
# which report no fault, so lines opening with "Note:" are let through here.
# Any other standard error line still fails the run, and its text is kept in
# the exception.

import logging
import re

from PySpice.Probe.WaveForm import Analysis
from PySpice.Spice.NgSpice import Shared
from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared, ffi_string_utf8
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
from PySpice.Spice.Simulation import CircuitSimulator

PYSPICE_VERSION = "1.5"

# The project's spice.POINT_LIMIT, repeated because this environment imports
# nothing of hence_aged
POINT_LIMIT = 200000

_HEADER      = re.compile(r"^\s*Measurements for ")
_MEASUREMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)"
                          r"(?:[eE][-+]?\d+)?)(?:\s|$)")
_COUNT_MET   = re.compile(r"condition met:\s*stop\s+after\s+(\d+)", re.IGNORECASE)

_logger = logging.getLogger(__name__)

# Notes let through, kept for the run record
notes = []


class PointLimitError(RuntimeError):
    pass


# -- Measurement lines --------------------------------------------------------

def measurements(lines) -> dict:
    """Name and value of each measurement line after a Measurements header."""
    found, inside = {}, False
    for line in lines:
        if _HEADER.match(line):
            inside = True
            continue
        if not inside:
            continue
        match = _MEASUREMENT.match(line)
        if match is not None:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def _get_item(self, name):
    measured = getattr(self, "measurements", {})
    if name in measured:
        return measured[name]
    return _plain_get_item(self, name)


# -- Point bound --------------------------------------------------------------

def count_met(shared) -> None:
    """Fail the run when its stop after breakpoint was met."""
    for line in [*shared._stderr, *shared._stdout]:
        match = _COUNT_MET.search(line)
        if match is not None:
            raise PointLimitError(f"a transient reached the bound of {match.group(1)} accepted "
                                  f"time points and was stopped")


# -- Runs ---------------------------------------------------------------------

def _run(self, analysis_method, *args, **kwargs):
    CircuitSimulator._run(self, analysis_method, *args, **kwargs)
    shared = self._ngspice_shared
    shared.destroy()
    shared.load_circuit(str(self))

    # ngspice keeps breakpoints with the circuit, so the one just loaded starts
    # without any and each transient gets its own bound
    if analysis_method == "transient":
        shared.exec_command(f"stop after {POINT_LIMIT}")

    # A count met on the last point of a transient leaves a pause pending that
    # stops the next transient at its first point, so the whole run fails here
    try:
        shared.run()
    except NgSpiceCommandError:
        count_met(shared)
        raise
    count_met(shared)
    printed = list(shared._stdout)
    self.reset_analysis()

    plot_name = shared.last_plot
    if plot_name == "const":
        raise NameError("Simulation failed")
    analysis = shared.plot(self, plot_name).to_analysis()
    analysis.measurements = measurements(printed)
    return analysis


# -- Standard error -----------------------------------------------------------

@staticmethod
def _send_char(message_c, ngspice_id, user_data):
    self = Shared.ffi.from_handle(user_data)
    message = ffi_string_utf8(message_c)
    prefix, _, content = message.partition(" ")
    if prefix == "stderr":
        self._stderr.append(content)
        if content.startswith("Warning:"):
            self._logger.warning(content)
        elif content.startswith("Note:"):
            notes.append(content.strip())
            _logger.info(content)
        else:
            self._error_in_stderr = True
            self._logger.error(content)
    else:
        self._stdout.append(content)
        if "error" in content.lower():
            self._error_in_stdout = True
    return self.send_char(message, ngspice_id)


def _exec_command(self, command, join_lines=True):
    try:
        return _plain_exec_command(self, command, join_lines)
    except NgSpiceCommandError as error:
        shown = " | ".join(line.strip() for line in self._stderr if line.strip())
        raise NgSpiceCommandError(f"{error}: {shown}" if shown else str(error)) from None


# -- Set-up -------------------------------------------------------------------

def load_setup(path) -> None:
    """Source the OSDI set-up once into the instance CharLib's simulators share."""
    NgSpiceShared.new_instance().exec_command(f"source {path}")


# -- Installation -------------------------------------------------------------

_plain_get_item     = Analysis._get_item
_plain_exec_command = NgSpiceShared.exec_command


def apply() -> None:
    """Install the mended handlers; call before the first simulator is made."""
    import PySpice
    if PySpice.__version__ != PYSPICE_VERSION:
        raise RuntimeError(f"the result patch is written for PySpice {PYSPICE_VERSION}, "
                           f"not {PySpice.__version__}")
    Analysis._get_item = _get_item
    NgSpiceSharedCircuitSimulator._run = _run
    NgSpiceShared._send_char = _send_char
    NgSpiceShared.exec_command = _exec_command
