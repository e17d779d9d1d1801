import argparse
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from thorn_timer import description  # noqa: E402
from thorn_timer.layout import blocks, rows  # noqa: E402

CELLS = ROOT / "thorn_timer" / "cells"
STRIPS = re.compile(r"nmos = .*\npmos = .*\n")


def orders(cell):
    """Every order and reversal of the strips of each row."""
    rows_of = (cell.nmos_strips, cell.pmos_strips)
    for nmos, pmos in itertools.product(*(itertools.permutations(strips) for strips in rows_of)):
        for flips in itertools.product((False, True), repeat=len(nmos) + len(pmos)):
            chosen = [list(reversed(s)) if f else list(s) for s, f in zip(nmos + pmos, flips)]
            yield chosen[:len(nmos)], chosen[len(nmos):]


def with_strips(text, nmos, pmos):
    return STRIPS.sub(f"nmos = {nmos!r}\npmos = {pmos!r}\n".replace("'", '"'), text)


def main():
    parser = argparse.ArgumentParser(description="the smallest strip orders of a cell that the tree still routes")
    parser.add_argument("cell")
    parser.add_argument("--keep", type=int, default=3)
    options = parser.parse_args()
    path = CELLS / f"{options.cell}.toml"
    original = path.read_text()
    drawn = []
    for nmos, pmos in orders(description.load(path)):
        try:
            layout = rows.draw(description.parse(with_strips(original, nmos, pmos), str(path)))
        except Exception:
            continue
        drawn.append((layout.width * layout.height / 1e6, nmos, pmos))
    drawn.sort(key=lambda item: item[0])
    routed = 0
    try:
        for area, nmos, pmos in drawn:
            path.write_text(with_strips(original, nmos, pmos))
            try:
                blocks.draw(description.load(CELLS / "wta_tree.toml"))
            except Exception as error:
                print(f"{area:.2f} um2 does not route: {error}")
                continue
            print(f"{area:.2f} um2 routes: nmos = {nmos}, pmos = {pmos}")
            routed += 1
            if routed == options.keep:
                break
    finally:
        path.write_text(original)


if __name__ == "__main__":
    main()
