from dataclasses import dataclass
from pathlib import Path

from thorn_timer.engine import or_node


@dataclass(frozen=True)
class Prediction:
    latency_ns: float       # the later of the patterns s4a and s4b, hit to valid and the address
    head_start_ps: float    # the lesser of their head starts at the root's inputs


def predict(corners, folder, workers=2, sizes=None, drawn=None):
    """{corner: Prediction} of the tree at sizes (the descriptions' by default), on the parasitics of its drawing,
    which are drawn and extracted into folder unless drawn gives them."""
    folder = Path(folder)
    sizes = sizes or or_node.sizes_of(or_node.values_of())
    drawn = drawn or or_node.draw(sizes, folder)
    results = or_node.evaluate(sizes, corners, folder / "engine", drawn, workers)
    return {name: Prediction(figures["tree_path_ns"], figures["head_start_ps"]) for name, figures in results.items()}
