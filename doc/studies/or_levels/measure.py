import numpy as np

# pattern: (early leaves, late leaves, root input of the early leaf, root input of the late ones)
PATTERNS = {
    "s4a": ([0], list(range(8, 16)), "xtree.y3_0", "xtree.y3_1"),
    "s4b": ([15], list(range(0, 8)), "xtree.y3_1", "xtree.y3_0"),
}
ALONE = {
    "leaf15": ([15], [], "hit15", "xtree.y3_1"),
    "leaf0": ([0], [], "hit0", "xtree.y3_0"),
}


def crossing(time, wave, level, after=0.0):
    """First time after `after` that wave crosses level, either way, linearly interpolated; None if never."""
    time, wave = np.asarray(time), np.asarray(wave)
    kept = time >= after
    time, wave = time[kept], wave[kept]
    side = np.sign(wave - level)
    turns = np.nonzero(side[1:] != side[:-1])[0]
    if not len(turns):
        return None
    k = turns[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def delay(crossings, start, end):
    if crossings.get(start) is None or crossings.get(end) is None:
        return None
    return crossings[end] - crossings[start]


def head_start(crossings, pattern):
    """ps by which the root input of the early leaf leads that of the late subtree."""
    _, _, early, late = PATTERNS[pattern]
    return delay(crossings, early, late)


def least(values):
    """The least of the figures, a missing one counting as none at all."""
    values = list(values)
    return None if any(value is None for value in values) else min(values)
