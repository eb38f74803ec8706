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

_HEADER      = re.compile(r"^\s*Measurements for ")
_MEASUREMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)"
                          r"(?:[eE][-+]?\d+)?)(?:\s|$)")

_logger = logging.getLogger(__name__)

# Notes let through, kept for the run record
notes = []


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


def _run(self, analysis_method, *args, **kwargs):
    CircuitSimulator._run(self, analysis_method, *args, **kwargs)
    shared = self._ngspice_shared
    shared.destroy()
    shared.load_circuit(str(self))
    shared.run()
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
