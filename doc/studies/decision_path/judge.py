import importlib.util
from pathlib import Path

import numpy as np

# The data reader and crossing measure of the latch study
_latch = importlib.util.spec_from_file_location("latch_judge", Path(__file__).resolve().parents[1] / "latch" / "judge.py")
latch = importlib.util.module_from_spec(_latch)
_latch.loader.exec_module(latch)
DataError, load, crossing = latch.DataError, latch.load, latch.crossing

LIMIT = 0.1  # of vdd, the most a grant, valid or addr may move from its level
SETUP_PS = 30  # least time from the last address bit to valid


def trace(waves, name):
    """One probe of a run; a missing or empty one is a data error, never a pass."""
    values = waves.get(name)
    if values is None or len(values) < 2:
        raise DataError(f"no trace {name}")
    return np.asarray(values, dtype=float)


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def excursion(values, vdd, idle):
    """Largest distance from idle, as a fraction of vdd."""
    return float(np.max(np.abs(np.asarray(values) - idle)) / vdd)


def loser(values, vdd, active_low):
    """(excursion from idle as a fraction of vdd, True if past the limit) of a grant that must stay idle."""
    moved = excursion(values, vdd, idle_level(vdd, active_low))
    return moved, moved > LIMIT


def asserted(values, vdd, idle):
    return np.abs(np.asarray(values) - idle) > LIMIT * vdd


def idle_level(vdd, active_low):
    return vdd if active_low else 0.0


def first_input(time, input_a, input_b, vdd, falling=False):
    found = [t for t in (crossing(time, input_a, vdd / 2, falling), crossing(time, input_b, vdd / 2, falling))
             if t is not None]
    return min(found) if found else None


def setup(time, valid, bits, high, vdd):
    """(setup in s or None, faults) of one decided case. bits is {name: values} and high the names that must
    rise; the others must stay low. A bit on the wrong side of vdd/2 when valid crosses is a fault."""
    faults = []
    rise = crossing(time, valid, vdd / 2)
    if rise is None:
        return None, ["valid never rises"]
    last = None
    for name, values in bits.items():
        if name in high:
            at = crossing(time, values, vdd / 2)
            if at is None:
                faults.append(f"{name} never rises")
            elif at > rise:
                faults.append(f"{name} after valid")
            if at is not None:
                last = at if last is None else max(last, at)
        elif value_at(time, values, rise) >= vdd / 2 or crossing(time, values, vdd / 2) is not None:
            faults.append(f"{name} rises")
    if last is None:
        return None, faults
    margin = rise - last
    if margin < SETUP_PS * 1e-12 and not faults:
        faults.append("setup short")
    return margin, faults


def held(time, waves, levels, vdd, start, end):
    """Names of the traces that leave their level by more than the limit between start and end."""
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise DataError("the read window holds no sample")
    return [name for name, level in levels.items()
            if np.max(np.abs(trace(waves, name)[window] - level)) > LIMIT * vdd]


def granted(time, grant, vdd, active_low, before=None):
    """True if the grant passed vdd/2 toward its asserted level, before a time if one is given."""
    at = crossing(time, grant, vdd / 2, falling=active_low)
    return at is not None and (before is None or at < before)


def final(grant_a, grant_b, vdd, active_low):
    """The side granted at the end of a run, "a", "b", "both" or None."""
    def on(values):
        return values[-1] < vdd / 2 if active_low else values[-1] > vdd / 2
    ends = [side for side, values in (("a", grant_a), ("b", grant_b)) if on(values)]
    return {0: None, 1: ends[0] if ends else None, 2: "both"}[len(ends)]


def worst(values, greatest=True):
    """The greatest (or least) of figures that may be missing; None when every one is."""
    present = [value for value in values if value is not None]
    if not present:
        return None
    return max(present) if greatest else min(present)
