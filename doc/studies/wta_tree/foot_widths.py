import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gate_sizes import set_width  # noqa: E402
from tree_runs import tree_bench  # noqa: E402

HERE = Path(__file__).parent
WIDTHS = (1.74, 17.4, 40, 100)  # MFOOT in um: the sized cell, the planted fault and two wider feet
CORNERS = ("tt", "ss_1v0_125")


def run(case):
    width, name = case
    folder = Path(tempfile.mkdtemp(prefix=f"foot_{width:g}_{name}_"))
    cells = folder / "cells"
    shutil.copytree(ROOT / "thorn_timer" / "cells", cells)
    set_width(cells / "or_node.toml", "MFOOT", width)
    return case, tree_bench(cells / "wta_tree.toml", name, folder)


if __name__ == "__main__":
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    cases = [(width, name) for width in WIDTHS for name in CORNERS]
    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(run, cases))
    lines = ["| MFOOT (um) | " + " | ".join(f"{name} latency (ns) | {name} resolution (ps)" for name in CORNERS) + " |",
             "| --- |" + " --- | --- |" * len(CORNERS)]
    for width in WIDTHS:
        cells = [f"{results[width, name]['latency_ns']:.3f} | {results[width, name]['resolution_ps']:g}"
                 for name in CORNERS]
        lines.append(f"| {width:g} | " + " | ".join(cells) + " |")
    table = "\n".join(lines) + "\n"
    (HERE / "foot_widths.md").write_text(
        f"Written by `.venv/bin/python doc/studies/wta_tree/foot_widths.py {workers}`: the tree bench on the schematic "
        "of wta_tree, no diffusion and no wiring, with the or_node foot (MFOOT) at each width.\n\n" + table)
    print(table)
