# -----------------------------------------------------------------------------
# refine.py
# Index grid refinement by interval-centre checks
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from hence_aged.table import bilinear, linear

MARGIN     = 0.8
MAX_ROUNDS = 5

# With the energy tables in the refinement, the eight cells needed up to 14 slews
# and 16 loads at fast_1p65V_m40C, so the bounds leave four points above that. An
# interpolation that never converges is stopped by the rule that a round must
# lower the worst ratio, one round before a second full split would pass them.
MAX_SLEWS  = 18
MAX_LOADS  = 20


def rounded(value: float, digits: int = 4) -> float:
    """Round a new index point so that Liberty prints it exactly."""
    if value == 0.0:
        return 0.0
    exponent = math.floor(math.log10(abs(value)))
    return round(value, digits - 1 - exponent)


def midpoint(low: float, high: float) -> float:
    return rounded(0.5 * (low + high))


def low_end_points(axis: list, count: int) -> list:
    """Geometric points inside the first interval, where the bend sits."""
    low, high = axis[0], axis[1]
    ratio = high / low
    return [rounded(low * ratio ** (step / (count + 1))) for step in range(1, count + 1)]


def unsimulated(points: list, values: dict) -> list:
    """Points not simulated yet, each once, in their order."""
    unique = []
    for point in points:
        if point not in values and point not in unique:
            unique.append(point)
    return unique


def checked_tables(bounds: dict, tables: dict, where: str) -> dict:
    """Tables of one point, refused unless every bounded one holds a finite number."""
    missing = set(bounds) - set(tables)
    if missing:
        raise ValueError(f"{where} lacks tables {sorted(missing)}")
    for name in bounds:
        value = tables[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"table {name} at {where} was given {value!r}, which is not a "
                             f"finite number")
    return dict(tables)


@dataclass(frozen=True)
class Bound:
    """Accuracy bound, the larger of a share of the value and an absolute figure."""
    share:    float
    absolute: float
    unit:     str = "ns"

    def limit(self, value: float) -> float:
        return max(self.share * abs(value), self.absolute)


@dataclass
class Miss:
    table:     str
    point:     tuple
    simulated: float
    predicted: float
    limit:     float
    unit:      str = "ns"

    @property
    def ratio(self) -> float:
        return abs(self.predicted - self.simulated) / self.limit

    def describe(self) -> str:
        error = self.predicted - self.simulated
        share = 100.0 * error / self.simulated if self.simulated else math.inf
        unit = self.unit
        where = f"slew {self.point[0]:g}" + (f" load {self.point[1]:g}" if len(self.point) > 1 else "")
        return (f"{self.table} at {where}: "
                f"interpolated {self.predicted:.6g} {unit} against {self.simulated:.6g} {unit} "
                f"simulated ({share:+.2f}%, {self.ratio:.2f} of the bound)")


class Rounds:
    """Centre checks and round stops shared by both refinements.

    The class holding it keeps bounds, values, margin, misses, ratios,
    rounds, max_rounds, phase and stop.
    """

    @property
    def finished(self) -> bool:
        return self.phase in ("done", "failed")

    def worst_miss(self):
        return max(self.misses, key=lambda miss: miss.ratio) if self.misses else None

    def centre_misses(self, point, where: tuple, predict) -> list:
        """Tables whose interpolation at a simulated centre misses the margin."""
        misses = []
        for name, bound in self.bounds.items():
            simulated = self.values[point][name]
            predicted = predict(name)
            limit = bound.limit(simulated)
            if abs(predicted - simulated) > self.margin * limit:
                misses.append(Miss(name, where, simulated, predicted, limit, bound.unit))
        return misses

    def round_stop(self, worst: float) -> str:
        """Reason to give up after a round whose worst centre ratio is worst, or none."""
        # A halving is expected to cut the worst ratio to about 0.6, so a round
        # that does not lower it shows an error that more points will not cure.
        if self.ratios and worst >= self.ratios[-1]:
            return f"round {self.rounds} did not lower the worst ratio {self.ratios[-1]:.2f}"
        if self.rounds >= self.max_rounds:
            return f"{self.max_rounds} rounds"
        return ""


@dataclass
class Refinement(Rounds):
    """One grid shared by every table of a run group.

    Values are supplied per point as a dict of table name to value. The
    caller asks for wanted() points, supplies them and calls advance(),
    until the phase is done or failed.
    """
    slews:      list
    loads:      list
    bounds:     dict
    check:      bool  = True
    margin:     float = MARGIN
    max_rounds: int   = MAX_ROUNDS
    max_slews:  int   = MAX_SLEWS
    max_loads:  int   = MAX_LOADS
    values:     dict  = field(default_factory=dict)
    checked:    set   = field(default_factory=set)
    flagged:    list  = field(default_factory=list)
    misses:     list  = field(default_factory=list)
    ratios:     list  = field(default_factory=list)
    rounds:     int   = 0
    phase:      str   = "grid"
    stop:       str   = ""

    def __post_init__(self):
        self.slews = sorted(set(self.slews))
        self.loads = sorted(set(self.loads))

    # -- Geometry --------------------------------------------------------------

    def grid_points(self) -> list:
        return [(slew, load) for slew in self.slews for load in self.loads]

    def intervals(self) -> list:
        return [(x0, x1, y0, y1)
                for x0, x1 in zip(self.slews, self.slews[1:])
                for y0, y1 in zip(self.loads, self.loads[1:])]

    @staticmethod
    def centre(interval) -> tuple:
        x0, x1, y0, y1 = interval
        return (midpoint(x0, x1), midpoint(y0, y1))

    @staticmethod
    def edge_points(interval) -> tuple:
        x0, x1, y0, y1 = interval
        return (midpoint(x0, x1), y0), (x0, midpoint(y0, y1))

    # -- Protocol --------------------------------------------------------------

    def wanted(self) -> list:
        if self.phase == "grid":
            points = self.grid_points()
        elif self.phase == "centres":
            points = [self.centre(interval) for interval in self.intervals()
                      if interval not in self.checked]
        elif self.phase == "edges":
            points = [point for interval in self.flagged for point in self.edge_points(interval)]
        else:
            points = []
        return unsimulated(points, self.values)

    def supply(self, point: tuple, tables: dict) -> None:
        self.values[point] = checked_tables(self.bounds, tables,
                                            f"slew {point[0]:g} load {point[1]:g}")

    def advance(self) -> None:
        left = self.wanted()
        if left:
            raise ValueError(f"{len(left)} wanted points were not supplied, first {left[0]}")
        if self.phase == "grid":
            self.phase = "centres" if self.check else "done"
        elif self.phase == "centres":
            self._check_centres()
        elif self.phase == "edges":
            self._split()

    # -- Checks ----------------------------------------------------------------

    def table(self, name: str) -> list:
        return [[self.values[(slew, load)][name] for load in self.loads] for slew in self.slews]

    def _predicted(self, name: str, point: tuple) -> float:
        return bilinear(self.slews, self.loads, self.table(name), *point)

    def interval_misses(self, interval) -> list:
        point = self.centre(interval)
        return self.centre_misses(point, point, lambda name: self._predicted(name, point))

    def _check_centres(self) -> None:
        self.flagged, self.misses = [], []
        for interval in self.intervals():
            if interval in self.checked:
                continue
            misses = self.interval_misses(interval)
            if misses:
                self.flagged.append(interval)
                self.misses.extend(misses)
            else:
                self.checked.add(interval)
        if not self.flagged:
            self.phase = "done"
            return

        worst = self.worst_miss().ratio
        self.stop = self.round_stop(worst)
        self.phase = "failed" if self.stop else "edges"
        self.ratios.append(worst)

    def _edge_ratio(self, start: tuple, end: tuple, point: tuple, along: int) -> float:
        """Largest error at an edge midpoint over every table, in units of the margin."""
        ratio = 0.0
        for name, bound in self.bounds.items():
            simulated = self.values[point][name]
            axis = [start[along], end[along]]
            predicted = linear(axis, [self.values[start][name], self.values[end][name]],
                               point[along])
            ratio = max(ratio, abs(predicted - simulated) / (self.margin * bound.limit(simulated)))
        return ratio

    def _split(self) -> None:
        new_slews, new_loads = set(), set()
        for interval in self.flagged:
            x0, x1, y0, y1 = interval
            slew_edge, load_edge = self.edge_points(interval)
            slew_ratio = self._edge_ratio((x0, y0), (x1, y0), slew_edge, 0)
            load_ratio = self._edge_ratio((x0, y0), (x0, y1), load_edge, 1)

            # Where the centre misses and neither edge does, the errors of the
            # two axes add up at the centre, and the larger one is halved.
            if max(slew_ratio, load_ratio) <= 1.0:
                slew_misses = slew_ratio >= load_ratio
                load_misses = load_ratio >= slew_ratio
            else:
                slew_misses = slew_ratio > 1.0
                load_misses = load_ratio > 1.0
            if slew_misses:
                new_slews.add(slew_edge[0])
            if load_misses:
                new_loads.add(load_edge[1])

        slews = sorted(set(self.slews) | new_slews)
        loads = sorted(set(self.loads) | new_loads)
        if len(slews) > self.max_slews or len(loads) > self.max_loads:
            self.stop = (f"the grid would grow to {len(slews)} slews and {len(loads)} loads, "
                         f"past {self.max_slews} and {self.max_loads}")
            self.phase = "failed"
            return
        self.slews, self.loads = slews, loads
        self.flagged = []
        self.rounds += 1
        self.phase = "grid"


# -- Slew-only tables ----------------------------------------------------------

@dataclass
class SlewRefinement(Rounds):
    """One slew axis shared by every slew-only table of a run group.

    The protocol is that of Refinement with plain slews for points. A
    flagged interval gains its midpoint directly, as there is no second axis
    to choose.
    """
    slews:      list
    bounds:     dict
    check:      bool  = True
    margin:     float = MARGIN
    max_rounds: int   = MAX_ROUNDS
    max_slews:  int   = MAX_SLEWS
    values:     dict  = field(default_factory=dict)
    checked:    set   = field(default_factory=set)
    misses:     list  = field(default_factory=list)
    ratios:     list  = field(default_factory=list)
    rounds:     int   = 0
    phase:      str   = "grid"
    stop:       str   = ""

    def __post_init__(self):
        self.slews = sorted(set(self.slews))
        if len(self.slews) < 2:
            raise ValueError("a slew axis needs at least two points")

    def intervals(self) -> list:
        return list(zip(self.slews, self.slews[1:]))

    def wanted(self) -> list:
        if self.phase == "grid":
            points = list(self.slews)
        elif self.phase == "centres":
            points = [midpoint(*interval) for interval in self.intervals()
                      if interval not in self.checked]
        else:
            points = []
        return unsimulated(points, self.values)

    def supply(self, point: float, tables: dict) -> None:
        self.values[point] = checked_tables(self.bounds, tables, f"slew {point:g}")

    def advance(self) -> None:
        left = self.wanted()
        if left:
            raise ValueError(f"{len(left)} wanted slews were not supplied, first {left[0]}")
        if self.phase == "grid":
            self.phase = "centres" if self.check else "done"
        elif self.phase == "centres":
            self._check_centres()

    @property
    def loads(self) -> list:
        return []

    def table(self, name: str) -> list:
        return [self.values[slew][name] for slew in self.slews]

    def _check_centres(self) -> None:
        flagged, self.misses = [], []
        for interval in self.intervals():
            if interval in self.checked:
                continue
            point = midpoint(*interval)
            misses = self.centre_misses(point, (point,),
                                        lambda name: linear(self.slews, self.table(name), point))
            if misses:
                flagged.append(interval)
                self.misses.extend(misses)
            else:
                self.checked.add(interval)
        if not flagged:
            self.phase = "done"
            return

        worst = self.worst_miss().ratio
        slews = sorted(set(self.slews) | {midpoint(*interval) for interval in flagged})
        self.stop = self.round_stop(worst)
        if not self.stop and len(slews) > self.max_slews:
            self.stop = f"the axis would grow to {len(slews)} slews, past {self.max_slews}"
        if self.stop:
            self.phase = "failed"
        else:
            self.slews = slews
            self.rounds += 1
            self.phase = "grid"
        self.ratios.append(worst)
