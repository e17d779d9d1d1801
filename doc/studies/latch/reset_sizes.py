import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE)]

from thorn_timer.engine import corners  # noqa: E402

import bench  # noqa: E402

WIDTHS = (0.42, 0.84, 1.26, 2.0)
CORNERS = ("ss_1v0_m40", "ff_1v4_m40", "sf_1v0_m40")


def check(corner):
    subcircuits, plan = [], []
    for index, width in enumerate(WIDTHS):
        cell, text = bench.netlist("strong", {"MRA": {"w": width}, "MRB": {"w": width}}, f"strong_r{index}")
        subcircuits.append(text)
        plan += [(cell, bench.Case(f"reset_r{index}", 100, "a", reset=True)), (cell, bench.Case(f"a1_r{index}", 1, "a"))]
    text = bench.deck(f"strong reset widths, {corner.name}", corner, subcircuits, plan, 10e-9)
    found = bench.measure(bench.simulate(text, bench.OUT / "reset_sizes" / corner.name), plan, corner.vdd)
    rows = []
    for index, width in enumerate(WIDTHS):
        reset, close = found[f"reset_r{index}"], found[f"a1_r{index}"]
        rows.append(f"| {corner.name} | {width:g} | {reset['delay_ps']:.0f} | {close['delay_ps']:.0f} "
                    f"| {reset['reset_ps']:.0f} | {max(reset['loser'], close['loser']):.4f} |")
    return rows


def main():
    chosen = [corner for corner in corners.locked() if corner.name in CORNERS]
    print("| corner | MRA, MRB w (um) | delay at 100 ps (ps) | delay at 1 ps (ps) | reset (ps) | worst loser (vdd) |")
    print("|---|---|---|---|---|---|")
    with ThreadPoolExecutor(bench.PARALLEL) as pool:
        for rows in pool.map(check, chosen):
            print("\n".join(rows))


if __name__ == "__main__":
    main()
