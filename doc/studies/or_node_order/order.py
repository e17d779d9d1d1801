import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description  # noqa: E402
from thorn_timer.layout import rows  # noqa: E402

DESCRIPTION = ROOT / "thorn_timer" / "cells" / "or_node.toml"
# Weight of each net's met2 track length: the latch nodes decide the grant, and x, y, a and b carry the OR
WEIGHTS = {"o1": 4, "o2": 4, "y": 2, "x": 2, "a": 2, "b": 2, "f": 1, "g1": 1, "g2": 1, "g1n": 1, "g2n": 1, "n1": 1, "n2": 1,
           "t1": 1, "t2": 1, "ga": 1, "gb": 1}
SEED = 1
TRIALS = 6000


def cost(text):
    drawn = rows.draw(description.parse(text, str(DESCRIPTION)))
    return sum(weight * (drawn.tracks[net][2] - drawn.tracks[net][0]) for net, weight in WEIGHTS.items()) / 1000, drawn


def with_order(text, nmos, pmos):
    listed = lambda names: "[" + ", ".join(f'"{name}"' for name in names) + "]"
    return re.sub(r"nmos = \[.*\]\npmos = \[.*\]", f"nmos = {listed(nmos)}\npmos = {listed(pmos)}", text)


def search():
    text = DESCRIPTION.read_text()
    cell = description.parse(text, str(DESCRIPTION))
    best = (list(cell.nmos_row), list(cell.pmos_row))
    best_cost, drawn = cost(text)
    first = best_cost
    generator = random.Random(SEED)
    for _ in range(TRIALS):
        nmos, pmos = list(best[0]), list(best[1])
        order = generator.choice((nmos, pmos))
        i, j = generator.sample(range(len(order)), 2)
        if generator.random() < 0.5:
            order[i], order[j] = order[j], order[i]
        else:
            order.insert(j, order.pop(i))
        trial = with_order(text, nmos, pmos)
        value, _ = cost(trial)
        if value < best_cost:
            best, best_cost = (nmos, pmos), value
    return first, best_cost, best, with_order(text, *best)


if __name__ == "__main__":
    first, final, best, text = search()
    print(f"weighted track length {first:.1f} um -> {final:.1f} um")
    print("nmos =", best[0])
    print("pmos =", best[1])
    if "--write" in sys.argv:
        DESCRIPTION.write_text(text)
        print(f"wrote {DESCRIPTION}")
