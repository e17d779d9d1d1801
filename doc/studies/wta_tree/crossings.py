import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from tree_runs import tree_bench  # noqa: E402

HERE = Path(__file__).parent
# The supply and temperature crossings that the locked corners leave out. The tree has no resistor or MIM
# capacitor, so the res and cap corners change nothing in it and are not crossed.
CROSSINGS = ("ss_1v4_m40", "ss_1v4_125", "ff_1v0_m40", "ff_1v0_125", "sf_1v0_125", "sf_1v4_m40", "sf_1v4_125",
             "fs_1v0_125", "fs_1v4_m40", "fs_1v4_125")
LIMITS = {"latency_ns": 2.0, "resolution_ps": 100.0}


def run(name):
    folder = Path("/tmp") / "wta_tree_crossings" / name
    return name, tree_bench(ROOT / "thorn_timer" / "cells" / "wta_tree.toml", name, folder)


if __name__ == "__main__":
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(run, CROSSINGS))
    lines = ["| corner | tree.latency_ns | tree.resolution_ps | verdict |", "| --- | --- | --- | --- |"]
    for name in CROSSINGS:
        figures = results[name]
        missed = [figure for figure, limit in LIMITS.items() if figures[figure] > limit]
        lines.append(f"| {name} | {figures['latency_ns']:.3f} | {figures['resolution_ps']:g} | "
                     f"{'FAIL: ' + ', '.join(missed) if missed else 'pass'} |")
    table = "\n".join(lines) + "\n"
    (HERE / "crossings.md").write_text(f"Written by `.venv/bin/python doc/studies/wta_tree/crossings.py {workers}`.\n\n{table}")
    print(table)
