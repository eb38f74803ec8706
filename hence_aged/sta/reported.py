# -----------------------------------------------------------------------------
# reported.py
# Timed paths as OpenSTA reports them
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

EDGES = ("rise", "fall")

# -- Design constraints -------------------------------------------------------

# The input transition is the 20% to 80% time of the ramp at every primary
# input, and the output load is the only capacitance on every primary output.
CLOCK_PERIOD_NS     = 10.0
INPUT_TRANSITION_NS = 0.05
OUTPUT_LOAD_PF      = 0.01


class PathError(RuntimeError):
    pass


def checked_transition(transition_ns: float) -> float:
    """An input transition in ns, refused unless it is a positive number."""
    if not (math.isfinite(transition_ns) and transition_ns > 0.0):
        raise PathError(f"input transition {transition_ns} ns is not positive")
    return transition_ns


@dataclass
class Stage:
    """One cell of a timed path, from its input pin to its output pin."""
    instance:      str
    cell:          str
    input_pin:     str
    output_pin:    str
    input_net:     str
    output_net:    str
    in_edge:       str
    out_edge:      str
    input_slew_ns: float
    load_pf:       float
    delay_ns:      float
    arrival_ns:    float

    def __post_init__(self):
        for edge in (self.in_edge, self.out_edge):
            if edge not in EDGES:
                raise PathError(f"stage {self.instance} has edge {edge!r}, not rise or fall")


@dataclass
class TimedPath:
    """Longest (max) or shortest (min) path from a primary input to a primary output."""
    kind:       str
    startpoint: str
    endpoint:   str
    start_edge: str
    arrival_ns: float
    stages:     list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in ("max", "min"):
            raise PathError(f"path kind {self.kind!r} is neither max nor min")
        if self.start_edge not in EDGES:
            raise PathError(f"path start edge {self.start_edge!r} is neither rise nor fall")
        if not self.stages:
            raise PathError(f"{self.kind} path from {self.startpoint} to {self.endpoint} has no "
                            f"stage")
