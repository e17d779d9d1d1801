import os
import subprocess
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


def draw_and_extract(cell, folder):
    """(drawing, extracted netlist path) of a cell drawn into folder and extracted there with `signoff extract`."""
    from thorn_timer import description, views
    from thorn_timer.layout import rows

    drawn = rows.draw(cell)
    views.write_gds(cell.name, drawn.shapes, folder / f"{cell.name}.gds")
    (folder / f"{cell.name}.spice").write_text(description.spice(cell))
    (folder / "one.toml").write_text(f'kind = "analog"\nkit = "sky130"\n[library]\ncells = ["{cell.name}"]\n'
                                     f'layout = "{folder}/{cell.name}.gds"\nschematic = "{folder}/{cell.name}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(folder / "one.toml"), cell.name], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return drawn, folder / "build" / "extracted" / f"{cell.name}.spice"
