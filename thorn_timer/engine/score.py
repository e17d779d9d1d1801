import math
from dataclasses import dataclass


class ScoreError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    figure: str
    max: float | None = None
    min: float | None = None
    scale: float = 1.0   # the margin is divided by this, so figures of different units compare

    def __post_init__(self):
        if not self.scale > 0:
            raise ScoreError(f"{self.figure}: a limit's scale must be positive, not {self.scale!r}")

    def margin(self, value):
        """Distance inside the limit, in units of scale; negative outside it."""
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ScoreError(f"{self.figure} is {value!r}, not a number")
        margins = []
        if self.max is not None:
            margins.append(self.max - value)
        if self.min is not None:
            margins.append(value - self.min)
        if not margins:
            raise ScoreError(f"{self.figure} has no limit")
        return min(margins) / self.scale


@dataclass(frozen=True)
class Worst:
    corner: str
    figure: str
    value: float
    margin: float


def worst(results, limits, corners):
    """The corner and figure with the least margin. Every corner must be present with every figure.

    A tie keeps the first in the order of corners, then of limits, so the pick never depends on a dict's order."""
    missing = [corner for corner in corners if corner not in results]
    if missing:
        raise ScoreError(f"no results for the corners {', '.join(missing)}")
    extra = [corner for corner in results if corner not in corners]
    if extra:
        raise ScoreError(f"results for corners outside the grid: {', '.join(extra)}")
    if not limits:
        raise ScoreError("nothing to score")
    found = None
    for corner in corners:
        for limit in limits:
            if limit.figure not in results[corner]:
                raise ScoreError(f"corner {corner} has no figure {limit.figure}")
            value = results[corner][limit.figure]
            candidate = Worst(corner, limit.figure, value, limit.margin(value))
            if found is None or candidate.margin < found.margin:
                found = candidate
    return found


def greatest(results, figure, corners):
    """The corner where a figure is greatest, and its value; a tie keeps the first corner."""
    return worst(results, [Limit(figure, max=0.0)], corners)
