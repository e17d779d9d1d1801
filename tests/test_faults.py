import shutil
import subprocess

import pytest

from thorn_timer import description
from thorn_timer.layout import rows
from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PLANTED = {
    "foot_oversized.patch": {"MFOOT": (12.6, None)},
    "latch_shrunk.patch": {name: (0.42, 2.0) for name in ("MLPA2", "MLPB2", "MLNA2", "MLNB2")},
}


def test_every_patch_is_listed():
    assert sorted(path.name for path in FAULTS.glob("*.patch")) == sorted(PLANTED)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_a_fault_says_what_it_is_and_plants_its_sizes(tmp_path, pdk_root, name):
    patch = FAULTS / name
    assert patch.read_text().startswith("Deliberate test bug:")
    cells = tmp_path / "thorn_timer" / "cells"
    cells.mkdir(parents=True)
    shutil.copy(ROOT / "thorn_timer" / "cells" / "or_node.toml", cells)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    clean = {i.name: i.device for i in description.load(ROOT / "thorn_timer" / "cells" / "or_node.toml").instances}
    faulty = {i.name: i.device for i in description.load(cells / "or_node.toml").instances}
    for device, (w, l) in PLANTED[name].items():
        assert faulty[device].w == w and (l is None or faulty[device].l == l)
        assert (faulty[device].w, faulty[device].l) != (clean[device].w, clean[device].l)
    assert {d for d in faulty if faulty[d] != clean[d]} == set(PLANTED[name])
    drawn = rows.draw(description.load(cells / "or_node.toml"))
    assert drawn.width > 0
