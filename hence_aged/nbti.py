# -----------------------------------------------------------------------------
# nbti.py
# Long-term NBTI threshold shift of a PMOS
# -----------------------------------------------------------------------------

import math

# Prediction model constants, a fit to a predictive technology model and not
# to SG13G2 data. The shift carries no temperature dependence.
COEFFICIENT_B = 3.9e-3          # V * s^(-1/6)
EXPONENT_N    = 0.16


class ShiftError(ValueError):
    pass


def threshold_shift(alpha: float, lifetime_s: float) -> float:
    """Threshold shift in volts for a stress duty and a lifetime in seconds."""
    if alpha is None or lifetime_s is None:
        raise ShiftError("threshold shift needs both a duty cycle and a lifetime")
    if not math.isfinite(alpha) or not 0.0 <= alpha <= 1.0:
        raise ShiftError(f"duty cycle {alpha!r} lies outside [0, 1]")
    if not math.isfinite(lifetime_s) or lifetime_s < 0.0:
        raise ShiftError(f"lifetime {lifetime_s!r} s is negative or not finite")
    if alpha == 0.0:
        return 0.0
    return COEFFICIENT_B * (alpha * lifetime_s) ** EXPONENT_N
