import shutil
import subprocess

import pytest

from thorn_timer import description
from thorn_timer.layout import blocks, rows
from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
CELLS = ROOT / "thorn_timer" / "cells"
# patch: {(cell, device): (w, l or None where l stays)}
PLANTED = {
    "foot_oversized.patch": {(cell, "MFOOT"): (14.0, None) for cell in ("or_node", "or_node_high")},
    "latch_shrunk.patch": {("or_root", name): (0.42, 1.5) for name in ("MKA", "MKB", "MXA", "MXB")},
}


def test_every_patch_is_listed():
    assert sorted(path.name for path in FAULTS.glob("*.patch")) == sorted(PLANTED)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_a_fault_says_what_it_is_and_plants_its_sizes(tmp_path, pdk_root, name):
    patch = FAULTS / name
    assert patch.read_text().startswith("Deliberate test bug:")
    cells = tmp_path / "thorn_timer" / "cells"
    cells.mkdir(parents=True)
    for path in CELLS.glob("*.toml"):
        shutil.copy(path, cells)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    touched = {cell for cell, _ in PLANTED[name]}
    for cell in touched:
        clean = {i.name: i.device for i in description.load(CELLS / f"{cell}.toml").instances}
        faulty = {i.name: i.device for i in description.load(cells / f"{cell}.toml").instances}
        planted = {device: size for (owner, device), size in PLANTED[name].items() if owner == cell}
        for device, (w, l) in planted.items():
            assert faulty[device].w == w and (l is None or faulty[device].l == l)
            assert (faulty[device].w, faulty[device].l) != (clean[device].w, clean[device].l)
        assert {d for d in faulty if faulty[d] != clean[d]} == set(planted)
        assert rows.draw(description.load(cells / f"{cell}.toml")).width > 0
    # signoff builds the fault with make, which draws the tree too
    assert blocks.draw(description.load(cells / "wta_tree.toml")).width > 0
    untouched = {path.name for path in CELLS.glob("*.toml")} - {f"{cell}.toml" for cell in touched}
    assert all((cells / file).read_text() == (CELLS / file).read_text() for file in untouched)
