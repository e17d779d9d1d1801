import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description, ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

HERE = Path(__file__).parent
FIGURES = ("leaf_to_valid_ps", "leaf_to_win_ps")


def run(name):
    corner = corners.by_name(corners.grid(), name)
    folder = Path("/tmp") / "wta_tree_win_lag" / name
    netlist = description.write_spice(ROOT / "thorn_timer" / "cells" / "wta_tree.toml", folder)
    deck = ngspice.bench((HERE / "one_leaf.sp").read_text(), corner, [netlist])
    return name, ngspice.run(deck, folder / "run", FIGURES)


if __name__ == "__main__":
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    names = [corner.name for corner in corners.locked()]
    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(run, names))
    lines = ["| corner | leaf 0 to valid (ps) | leaf 0 to win0 (ps) | win0 after valid (ps) |", "| --- | --- | --- | --- |"]
    for name in names:
        valid, win = (results[name][figure] for figure in FIGURES)
        lines.append(f"| {name} | {valid:.0f} | {win:.0f} | {win - valid:.0f} |")
    table = "\n".join(lines) + "\n"
    (HERE / "win_lag.md").write_text(
        f"Written by `.venv/bin/python doc/studies/wta_tree/win_lag.py {workers}`: leaf 0 alone through one_leaf.sp "
        "on the schematic of wta_tree, no diffusion and no wiring, 10 fF on valid, a0 and win0 as in the tree bench, times "
        "from the hit crossing half of vdd.\n\n" + table)
    print(table)
