"""Predictions beside their ngspice values, with the tolerance and a miss flag."""

import math
from dataclasses import dataclass

from flugmid import FlugmidError


@dataclass(frozen=True)
class Tolerance:
    kind: str       # "relative" or "absolute"
    limit: float
    unit: str = ""

    def __post_init__(self):
        if self.kind not in ("relative", "absolute"):
            raise FlugmidError(f"tolerance kind {self.kind!r} is neither relative nor absolute")
        if not (math.isfinite(self.limit) and self.limit > 0):
            raise FlugmidError(f"tolerance {self.limit!r} is not a positive number")

    def show(self):
        if self.kind == "relative":
            return f"{100 * self.limit:g}%"
        return f"{self.limit:g} {self.unit}".strip()


@dataclass(frozen=True)
class Comparison:
    corner: str
    figure: str
    form: str
    predicted: float
    simulated: float
    tolerance: Tolerance | None = None
    unit: str = ""  # a difference in this unit, or relative when empty

    def __post_init__(self):
        if self.tolerance is not None and self.unit != self.tolerance.unit:
            raise FlugmidError(f"{self.corner} {self.figure} {self.form}: unit {self.unit!r} differs from the"
                               f" tolerance's {self.tolerance.unit!r}")
        if self.tolerance is not None and (self.tolerance.kind == "relative") != (self.unit == ""):
            raise FlugmidError(f"{self.corner} {self.figure} {self.form}: a {self.tolerance.kind} tolerance"
                               f" on a difference {'in ' + self.unit if self.unit else 'relative'}")
        for name in ("predicted", "simulated"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FlugmidError(f"{self.corner} {self.figure} {self.form}: {name} value {value!r} is not a number")
        if self.relative and self.simulated == 0:
            raise FlugmidError(f"{self.corner} {self.figure} {self.form}: a relative difference to 0")

    @property
    def relative(self):
        return self.unit == ""

    @property
    def difference(self):
        if self.relative:
            return self.predicted / self.simulated - 1
        return self.predicted - self.simulated

    @property
    def miss(self):
        """True or False against the tolerance, None for a figure printed as context."""
        if self.tolerance is None:
            return None
        return abs(self.difference) > self.tolerance.limit

    def show_difference(self):
        if self.relative:
            return f"{100 * self.difference:+.2f}%"
        return f"{self.difference:+.3f} {self.unit}"

    @property
    def miss_name(self):
        return f"flugmid:miss:predict_{self.corner}_{self.figure}"


def worst(comparisons):
    """The comparison of each toleranced figure and form with the largest difference, by figure and form."""
    found = {}
    for comparison in comparisons:
        if comparison.tolerance is None:
            continue
        key = (comparison.figure, comparison.form)
        if key not in found or abs(comparison.difference) > abs(found[key].difference):
            found[key] = comparison
    return found


def misses(comparisons):
    return [comparison for comparison in comparisons if comparison.miss]


def report(comparisons):
    """Lines of a table of every comparison, then the worst of each toleranced figure and the misses."""
    rows = [("corner", "figure", "form", "predicted", "ngspice", "difference", "tolerance", "result")]
    for comparison in comparisons:
        result = {None: "", False: "ok", True: "MISS"}[comparison.miss]
        tolerance = comparison.tolerance.show() if comparison.tolerance else ""
        rows.append((comparison.corner, comparison.figure, comparison.form, f"{comparison.predicted:.5g}",
                     f"{comparison.simulated:.5g}", comparison.show_difference(), tolerance, result))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]

    for (figure, form), comparison in worst(comparisons).items():
        lines.append(f"worst {figure} {form} {comparison.show_difference()} at {comparison.corner}")
    missed = misses(comparisons)
    lines += [f"miss {comparison.miss_name}" for comparison in missed] or ["misses: none"]
    return lines
