import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import tree  # noqa: E402
from thorn_timer import description, ngspice  # noqa: E402
from thorn_timer.engine import corners  # noqa: E402

HERE = Path(__file__).parent
CORNERS = ("ss_1v0_m40", "tt")
DIFFERENCES_PS = (1, 2, 5, 10, 20, 50, 100, 200)
PATTERNS = {name: tree.PATTERNS[name] for name in ("l0_1", "l7_8", "s4a")}


def deck():
    """One transient for each pattern and arrival difference, each from the precharged operating point."""
    tree.PATTERNS = PATTERNS
    lines = ["tree decision time against arrival difference", ".param delta=100p", ".param edge=80p",
             ".param load=10f", *tree._circuit(), ".control", "set num_threads=1", "let rise = 80e-12",
             "let supply_level = 0", "op", "let const.supply_level = v(vdd)"]
    period = 2 * tree.HELD_NS + tree.START_NS
    for difference in DIFFERENCES_PS:
        lines += [f"let start = {tree.START_NS:g}e-9 + {difference}e-12",
                  f"let width = {tree.HELD_NS:g}e-9 - {difference}e-12",
                  f"alter @vlate[pulse] = [ 0 $&supply_level $&start $&rise $&rise $&width {period:g}e-9 ]"]
        for pattern, (early, late) in PATTERNS.items():
            address = early[0]
            lines += [*tree._choose(pattern), f"tran {tree.STEP_PS:g}p {tree.START_NS + tree.HELD_NS:g}n",
                      "let half = supply_level / 2",
                      f"meas tran first when v(hit{address})=$&half rise=1",
                      "meas tran peak max v(valid)",
                      "if peak > half",
                      "  meas tran done when v(valid)=$&half rise=1",
                      "  let took = (done - first) * 1e9",
                      "else",
                      "  let took = 1000",
                      "end",
                      f'echo "{pattern}_{difference}ps_ns = $&took"']
            for bit in range(4):
                lines += [f"meas tran level find v(addr{bit}) at={tree.START_NS + tree.HELD_NS - 0.05:g}n",
                          f"let right = level {'gt' if address >> bit & 1 else 'lt'} half",
                          f'echo "{pattern}_{difference}ps_bit{bit}_right = $&right"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def curve(name):
    corner = corners.by_name(corners.grid(), name)
    folder = Path("/tmp") / "tree_decision" / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = description.write_spice(ROOT / "thorn_timer" / "cells" / "wta_tree.toml", folder)
    return ngspice.run(ngspice.bench(deck(), corner, [netlist]), folder, minutes=30)


def svg(results):
    """A log-x plot of decision time against arrival difference, one line per corner and pattern."""
    width, height, left, bottom = 640, 400, 70, 50
    low, high = min(DIFFERENCES_PS), max(DIFFERENCES_PS)
    times = [value for figures in results.values() for key, value in figures.items()
             if key.endswith("ps_ns") and value < 1000]
    top = max(times) * 1.1

    def x(ps):
        from math import log10
        return left + (width - left - 20) * (log10(ps) - log10(low)) / (log10(high) - log10(low))

    def y(ns):
        return height - bottom - (height - bottom - 20) * ns / top

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             f'<line x1="{left}" y1="{y(0)}" x2="{width - 20}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{left}" y1="20" x2="{left}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{left}" y1="{y(2):.1f}" x2="{width - 20}" y2="{y(2):.1f}" stroke="red" stroke-dasharray="4"/>',
             f'<text x="{width - 20}" y="{y(2) - 4:.1f}" text-anchor="end" fill="red">2 ns</text>',
             f'<text x="{(width + left) / 2}" y="{height - 10}" text-anchor="middle">arrival difference (ps)</text>',
             f'<text x="15" y="{(height - bottom) / 2}" transform="rotate(-90 15 {(height - bottom) / 2})" text-anchor="middle">first arrival to valid (ns)</text>']
    for ps in DIFFERENCES_PS:
        parts.append(f'<text x="{x(ps):.1f}" y="{y(0) + 16:.1f}" text-anchor="middle">{ps}</text>')
    step = 0.5
    for index in range(int(top / step) + 1):
        parts.append(f'<text x="{left - 6}" y="{y(index * step) + 4:.1f}" text-anchor="end">{index * step:g}</text>')
    colours = iter(["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b"])
    row = 0
    for corner, figures in results.items():
        for pattern in PATTERNS:
            colour = next(colours)
            points = " ".join(f"{x(ps):.1f},{y(figures[f'{pattern}_{ps}ps_ns']):.1f}" for ps in DIFFERENCES_PS
                              if figures[f"{pattern}_{ps}ps_ns"] < 1000)
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
            parts.append(f'<text x="{width - 30}" y="{30 + 15 * row}" text-anchor="end" fill="{colour}">{corner} {pattern}</text>')
            row += 1
    return "\n".join(parts + ["</svg>"]) + "\n"


def table(results):
    head = "| corner | pattern | " + " | ".join(f"{ps} ps" for ps in DIFFERENCES_PS) + " |"
    lines = [head, "|" + " --- |" * (len(DIFFERENCES_PS) + 2)]
    for corner, figures in results.items():
        for pattern in PATTERNS:
            cells = []
            for ps in DIFFERENCES_PS:
                right = all(figures[f"{pattern}_{ps}ps_bit{bit}_right"] == 1 for bit in range(4))
                took = figures[f"{pattern}_{ps}ps_ns"]
                if took >= 1000:
                    cells.append("no valid")
                else:
                    cells.append(f"{took:.3f}" + ("" if right else " wrong"))
            lines.append(f"| {corner} | {pattern} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    results = {name: curve(name) for name in CORNERS}
    (HERE / "decision.md").write_text("Written by `.venv/bin/python doc/studies/wta_tree/decision.py`. First arrival "
                                      "to valid in ns; no valid means none within the 2.6 ns run, and wrong an "
                                      "address other than the early leaf's.\n\n" + table(results))
    (HERE / "decision.svg").write_text(svg(results))
    print(table(results))
