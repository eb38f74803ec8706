# -----------------------------------------------------------------------------
# table.py
# NLDM tables and bilinear interpolation
# -----------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass


class TableError(ValueError):
    pass


@dataclass
class Table:
    """Two-axis table, index_1 the input slew and index_2 the output load."""
    index_1: list
    index_2: list
    values:  list

    def __post_init__(self):
        try:
            self.index_1 = [float(value) for value in self.index_1]
            self.index_2 = [float(value) for value in self.index_2]
            self.values = [[float(value) for value in row] for row in self.values]
        except (TypeError, ValueError) as error:
            raise TableError(f"table holds an entry that is not a number ({error})") from None
        for name, axis in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(axis) < 2:
                raise TableError(f"{name} needs at least two points")
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise TableError(f"{name} is not strictly increasing: {axis}")
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2)
                                                       for row in self.values):
            raise TableError("values do not match the index sizes")
        if any(not math.isfinite(value) for row in self.values for value in row):
            raise TableError("values hold a number that is not finite")

    def lookup(self, x: float, y: float) -> float:
        return bilinear(self.index_1, self.index_2, self.values, x, y)

    def to_json(self) -> dict:
        return {"index_1": self.index_1, "index_2": self.index_2, "values": self.values}

    @classmethod
    def from_json(cls, data: dict) -> "Table":
        return cls(data["index_1"], data["index_2"], data["values"])


@dataclass
class SlewTable:
    """One-axis table over the input slew, as input-pin internal power uses."""
    index_1: list
    values:  list

    def __post_init__(self):
        try:
            self.index_1 = [float(value) for value in self.index_1]
            self.values = [float(value) for value in self.values]
        except (TypeError, ValueError) as error:
            raise TableError(f"table holds an entry that is not a number ({error})") from None
        if len(self.index_1) < 2:
            raise TableError("index_1 needs at least two points")
        if any(later <= earlier for earlier, later in zip(self.index_1, self.index_1[1:])):
            raise TableError(f"index_1 is not strictly increasing: {self.index_1}")
        if len(self.values) != len(self.index_1):
            raise TableError("values do not match the index size")
        if any(not math.isfinite(value) for value in self.values):
            raise TableError("values hold a number that is not finite")

    def lookup(self, x: float) -> float:
        return linear(self.index_1, self.values, x)

    def to_json(self) -> dict:
        return {"index_1": self.index_1, "values": self.values}

    @classmethod
    def from_json(cls, data: dict) -> "SlewTable":
        if "index_2" in data:
            raise TableError("a slew-only table has no index_2")
        return cls(data["index_1"], data["values"])


def _interval(axis: list, value: float, name: str) -> int:
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{name} {value} lies outside [{axis[0]}, {axis[-1]}]")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Interpolate inside the grid; a point outside it is refused."""
    i = _interval(index_1, x, "index_1")
    j = _interval(index_2, y, "index_2")
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(axis, values, x: float) -> float:
    i = _interval(axis, x, "index")
    u = (x - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - u) * values[i] + u * values[i + 1]
