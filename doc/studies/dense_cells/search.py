"""Strip order of a cell, searched by moves that each keep the lowest extracted wiring on the critical nets."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description, extracted  # noqa: E402
from thorn_timer.layout import rows  # noqa: E402

CELLS = ROOT / "thorn_timer" / "cells"
CRITICAL = ("x", "f", "o1", "o2", "y")


def measure(cell, nmos, pmos, folder):
    """(worst critical fF, sum of critical fF, area in um2, {net: fF}) of the cell drawn with these strips."""
    trial = description.Cell(**{**cell.__dict__, "nmos_strips": nmos, "pmos_strips": pmos})
    drawn, netlist = extracted.draw_and_extract(trial, folder)
    nets = [net for net in CRITICAL if net in cell.nets]
    found = extracted.wiring(netlist, nets)
    critical = [found[net] for net in nets]
    return max(critical), sum(critical), drawn.width * drawn.height / 1e6, found


def moves(strips):
    """Every order of one row reached by swapping two strips or reversing one."""
    strips = list(strips)
    for i in range(len(strips)):
        yield tuple(strips[:i] + [tuple(reversed(strips[i]))] + strips[i + 1:])
        for j in range(i + 1, len(strips)):
            swapped = list(strips)
            swapped[i], swapped[j] = swapped[j], swapped[i]
            yield tuple(swapped)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", nargs="?", default="or_node")
    parser.add_argument("--passes", type=int, default=3)
    arguments = parser.parse_args()
    cell = description.load(CELLS / f"{arguments.cell}.toml")
    folder = Path(tempfile.mkdtemp(prefix="strips-"))
    best = (cell.nmos_strips, cell.pmos_strips)
    score = measure(cell, *best, folder)
    print(f"start: worst {score[0]:.2f} fF, sum {score[1]:.2f} fF, {score[2]:.1f} um2")
    for _ in range(arguments.passes):
        improved, unroutable = False, 0
        candidates = [(n, best[1]) for n in moves(best[0])] + [(best[0], q) for q in moves(best[1])]
        for nmos, pmos in candidates:
            try:
                trial = measure(cell, nmos, pmos, folder)
            except rows.RouteError:
                unroutable += 1
                continue
            if trial[:2] < score[:2] and trial[2] <= 200:
                best, score, improved = (nmos, pmos), trial, True
                print(f"better: worst {score[0]:.2f} fF, sum {score[1]:.2f} fF, {score[2]:.1f} um2")
        print(f"pass: {len(candidates)} orders, {unroutable} of them could not be routed")
        if not improved:
            break
    print("nmos =", [list(strip) for strip in best[0]])
    print("pmos =", [list(strip) for strip in best[1]])
    print(" ".join(f"{net} {score[3].get(net, 0):.2f}" for net in CRITICAL))


if __name__ == "__main__":
    main()
