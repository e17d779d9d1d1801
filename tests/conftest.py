import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        pytest.fail("PDK_ROOT must name a folder that holds sky130A")
    return Path(root)



@pytest.fixture(scope="session")
def engine_tree(tmp_path_factory, pdk_root):
    """The tree at the descriptions' sizes, drawn and extracted once as the engine's rounds do, and what the
    engine's decks printed at three corners."""
    from types import SimpleNamespace

    from thorn_timer.engine import corners, or_node

    folder = tmp_path_factory.mktemp("engine_tree")
    sizes = or_node.sizes_of(or_node.values_of())
    drawn = or_node.draw(sizes, folder)
    grid = corners.grid()
    chosen = [corners.by_name(grid, name) for name in ("tt_1v2_27", "ss_1v0_m40", "ff_1v4_125")]
    raw = or_node.evaluate(sizes, chosen, folder / "engine", drawn, workers=2, raw=True)
    return SimpleNamespace(folder=folder, sizes=sizes, drawn=drawn, corners=chosen, raw=raw,
                           netlist=folder / "engine" / "wta_tree.spice",
                           extracted=folder / "drawn" / "wta_tree" / "build" / "extracted" / "wta_tree.spice")
