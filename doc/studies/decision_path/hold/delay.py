import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "doc" / "studies" / "latch")]

import bench as latch  # noqa: E402  doc/studies/latch/bench.py
from thorn_timer import description, standin  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

OUT = ROOT / "build" / "helpers" / "hold" / "delay"
CELLS = {"held": HERE.parent / "sense.toml", "bare": ROOT / "doc" / "studies" / "latch" / "sense.toml"}
LEADS_PS = (100, 40, 10, 1)
CORNERS = ("ss_1v0_m40", "tt")
PARALLEL = 2


def plan(label):
    races = [latch.Case(f"{label}_{order}{lead:g}", lead, order) for lead in LEADS_PS for order in "ab"]
    return races + [latch.Case(f"{label}_tie", 0, "a", expect="tie")]


def run(corner):
    cells = {label: description.load(path) for label, path in CELLS.items()}
    jobs = [(cells[label].name, case) for label in CELLS for case in plan(label)]
    text = latch.deck(f"sense arbiters with and without hold, {corner.name}", corner,
                      [standin.spice(cell) for cell in cells.values()], jobs)
    found = latch.measure(latch.simulate(text, OUT / "runs" / corner.name), jobs, corner.vdd)
    results = {label: {} for label in CELLS}
    for _, case in jobs:
        label, name = case.name.split("_", 1)
        results[label][name] = found[case.name]
    return corner.name, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="a locked corner; ss_1v0_m40 and tt if not given")
    options = parser.parse_args()
    chosen = [corner for corner in corners.locked() if corner.name in (options.corner or CORNERS)]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        for name, results in pool.map(run, chosen):
            target = OUT / f"{name}.json"
            target.write_text(json.dumps(results, indent=1))
            print(target, flush=True)


if __name__ == "__main__":
    main()
