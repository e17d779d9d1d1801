from pathlib import Path

from thorn_timer import description, ngspice
from thorn_timer.engine import corners

ROOT = Path(__file__).resolve().parents[3]
FIGURES = ("latency_ns", "resolution_ps")


def tree_bench(tree, corner_name, folder):
    """The tree bench on the schematic that the description tree writes, at one corner of the grid."""
    folder = Path(folder)
    corner = corners.by_name(corners.grid(), corner_name)
    netlist = description.write_spice(tree, folder)
    deck = ngspice.bench((ROOT / "benches" / "tree.sp").read_text(), corner, [netlist])
    return ngspice.run(deck, folder / "run", FIGURES, minutes=30)
