import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

NODE_FLOOR = 0.9  # of vdd, the least a latch node may sink to before its own input arrives
GRANT_LIMIT = 0.1  # of vdd, the most an idle grant may move
TRACES = ("o1", "o2", "gan", "gbn")

# The data reader and crossing measure of the latch study
_latch = importlib.util.spec_from_file_location("latch_judge", Path(__file__).resolve().parents[2] / "latch" / "judge.py")
latch = importlib.util.module_from_spec(_latch)
_latch.loader.exec_module(latch)
DataError = latch.DataError


def load(path):
    """(time, {column: values}) from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no data file")
    header = [name.lower() for name in path.read_text().split("\n", 1)[0].split()]
    if not header or header[0] != "time":
        raise DataError(f"{path}: the first column is not a rising time")
    return latch.load(path, header[1:])


def missing(waves, names=TRACES):
    return [name for name in names if name not in waves or waves[name] is None or len(waves[name]) == 0]


def node_floor(values, vdd):
    """Lowest level of a latch node, as a fraction of vdd."""
    return float(np.min(values) / vdd)


def grant_move(values, vdd):
    """Largest distance of an active-low grant from vdd, as a fraction of vdd."""
    return float(np.max(np.abs(values - vdd)) / vdd)


def crosses(time, values, level, falling=True):
    """First time values cross level in the given direction, linearly interpolated, or None."""
    found = latch.crossing(time, values, level, falling)
    return None if found is None else float(found)


def _window(time, waves, start, stop):
    """(the time steps from start to stop, faults): a missing trace or a run that ends early is a fault."""
    lost = missing(waves)
    if lost:
        return None, [f"missing trace {name}" for name in lost]
    window = (time >= start) & (time <= stop)
    if not np.any(window) or time[-1] < stop:
        return None, ["run ends before the window does"]
    return window, []


def judge_idle(time, waves, vdd, start, stop):
    """No input: both latch nodes stay above the floor and both grants stay idle from start to stop."""
    window, faults = _window(time, waves, start, stop)
    if faults:
        return {"faults": faults}
    found = {"node": min(node_floor(waves[name][window], vdd) for name in ("o1", "o2")),
             "grant": max(grant_move(waves[name][window], vdd) for name in ("gan", "gbn"))}
    found["faults"] = []
    if found["node"] <= NODE_FLOOR:
        found["faults"].append("latch node sank")
    if found["grant"] >= GRANT_LIMIT:
        found["faults"].append("grant without input")
    return found


def judge_one(time, waves, vdd, start, stop, arrival):
    """a alone at arrival: gan is asserted by the end, gbn never moves, and nothing moves before arrival.
    The delay runs from a to gan, each through vdd/2, where the trace of a is given."""
    window, faults = _window(time, waves, start, stop)
    if faults:
        return {"faults": faults}
    before = window & (time < arrival)
    granted = crosses(time, waves["gan"], vdd / 2)
    risen = crosses(time, waves["a"], vdd / 2, falling=False) if len(waves.get("a", ())) else None
    found = {"loser": grant_move(waves["gbn"][window], vdd),
             "node": min(node_floor(waves[name][before], vdd) for name in ("o1", "o2")) if np.any(before) else None,
             "early": grant_move(waves["gan"][before], vdd) if np.any(before) else 0.0,
             "granted": granted, "end": float(waves["gan"][window][-1] / vdd),
             "delay": None if granted is None or risen is None else granted - risen}
    found["faults"] = []
    if granted is None or found["end"] >= GRANT_LIMIT:
        found["faults"].append("no grant")
    if found["loser"] >= GRANT_LIMIT:
        found["faults"].append("loser past limit")
    if found["early"] >= GRANT_LIMIT or (granted is not None and granted < arrival):
        found["faults"].append("grant before input")
    if found["node"] is not None and found["node"] <= NODE_FLOOR:
        found["faults"].append("latch node sank")
    return found


def instance(waves, index):
    """The traces of one instance, renamed to o1, o2, gan and gbn; an absent one is left out."""
    names = {"a": f"a{index}", "o1": f"x{index}.o1", "o2": f"x{index}.o2", "gan": f"gan{index}", "gbn": f"gbn{index}"}
    return {short: waves[long] for short, long in names.items() if long in waves}


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import bench

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = load(folder / bench.DATA)
    vdd = float(np.median(waves["vdd"]))
    start, stop = bench.EVAL, bench.EVAL + bench.HOLD
    faults = {}
    for index, (cell, case) in enumerate(bench.plan()):
        label = f"{bench.LABELS[cell]}_{case.name}"
        traces = instance(waves, index)
        if case.arrival is None:
            found = judge_idle(time, traces, vdd, start, stop)
            figures = {"node": found.get("node"), "grant": found.get("grant")}
        else:
            found = judge_one(time, traces, vdd, start, stop, case.arrival)
            figures = {"node": found.get("node"), "loser": found.get("loser"), "early": found.get("early")}
            if found.get("delay") is not None:
                print(f"{label}_delay_ps = {found['delay'] * 1e12:.1f}")
        for name, value in figures.items():
            if value is not None:
                print(f"{label}_{name} = {value:.4f}")
        print(f"{label}_faults = {len(found['faults'])}")
        for fault in found["faults"]:
            print(f"* {label}: {fault}")
        faults[bench.LABELS[cell]] = faults.get(bench.LABELS[cell], 0) + len(found["faults"])
    for label, count in faults.items():
        print(f"{label}_faults = {count}")


if __name__ == "__main__":
    main()
