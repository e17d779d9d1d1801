from pathlib import Path

import numpy as np

LIMIT = 0.1  # of vdd, the most a grant may move from idle without counting as asserted


class DataError(ValueError):
    pass


def load(path, names):
    """(time, {name: values}) from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no data file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DataError(f"{path}: too short to hold a run")
    header = lines[0].split()
    wanted = ["time", *names]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise DataError(f"{path}: columns {' '.join(header[:4])} ... do not match the probes of the deck")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        raise DataError(f"{path}: rows are not {len(wanted)} finite numbers each")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time runs backwards")
    return time, {name: data[:, 1 + index] for index, name in enumerate(names)}


def crossing(time, values, level, falling=False, after=None):
    """First crossing of level in the given direction after a time, linearly interpolated; None if none."""
    before, later = values[:-1], values[1:]
    found = (before > level) & (later <= level) if falling else (before < level) & (later >= level)
    if after is not None:
        found &= time[1:] > after
    index = np.nonzero(found)[0]
    if not len(index):
        return None
    i = index[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def excursion(values, vdd, idle=None):
    """Largest distance from idle, as a fraction of vdd. An active-low grant idles at vdd."""
    idle = vdd if idle is None else idle
    return float(np.max(np.abs(values - idle)) / vdd)


def asserted(values, vdd):
    """Samples where an active-low grant is pulled past the limit."""
    return values < vdd * (1 - LIMIT)


def both_asserted(first, second, vdd):
    return bool(np.any(asserted(first, vdd) & asserted(second, vdd)))


def none_asserted(first, second, vdd):
    return not np.any(asserted(first, vdd) | asserted(second, vdd))


def earlier(time, grant_a, grant_b, vdd):
    """The side whose active-low grant falls through vdd/2 first, "a" or "b", or None if neither does."""
    fall_a = crossing(time, grant_a, vdd / 2, falling=True)
    fall_b = crossing(time, grant_b, vdd / 2, falling=True)
    if fall_a is None and fall_b is None:
        return None
    if fall_b is None or (fall_a is not None and fall_a <= fall_b):
        return "a"
    return "b"


def final(grant_a, grant_b, vdd):
    """The side granted at the end of a run, "a", "b", "both" or None."""
    ends = [side for side, values in (("a", grant_a), ("b", grant_b)) if values[-1] < vdd / 2]
    return {0: None, 1: ends[0] if ends else None, 2: "both"}[len(ends)]


def judge(time, input_a, input_b, grant_a, grant_b, vdd, winner):
    """Figures and faults of one race that winner must win."""
    grant_win, grant_lose = (grant_a, grant_b) if winner == "a" else (grant_b, grant_a)
    arrivals = [t for t in (crossing(time, input_a, vdd / 2), crossing(time, input_b, vdd / 2)) if t is not None]
    granted = crossing(time, grant_win, vdd / 2, falling=True)
    loser = excursion(grant_lose, vdd)
    faults = []
    if granted is None:
        faults.append("no grant")
    if both_asserted(grant_a, grant_b, vdd):
        faults.append("both asserted")
    if loser >= LIMIT:
        faults.append("loser past limit")
    first = earlier(time, grant_a, grant_b, vdd)
    if first is not None and first != winner:
        faults.append("wrong winner")
    delay = None if granted is None or not arrivals else granted - min(arrivals)
    return {"delay": delay, "loser": loser, "faults": faults}
