import shutil

import pytest

from thorn_timer import description
from thorn_timer.engine import sizes
from thorn_timer.engine.sizes import SizesError
from conftest import ROOT

OR_NODE = ROOT / "thorn_timer" / "cells" / "or_node.toml"


@pytest.fixture
def copy(tmp_path):
    return shutil.copy(OR_NODE, tmp_path / "or_node.toml")


def size_line(lines, device, key):
    """Index of a device's w or l line in the description."""
    start = lines.index(f'name = "{device}"\n')
    return next(index for index in range(start, len(lines)) if lines[index].startswith(f"{key} = "))


def test_only_the_named_sizes_change(pdk_root, copy):
    original = OR_NODE.read_text().splitlines(keepends=True)
    changes = {("MA", "w"): "w = 2.5\n", ("MA", "l"): "l = 0.18\n", ("MFOOT", "w"): "w = 1.75\n", ("MKEEP", "l"): "l = 2.5\n"}
    expected = list(original)
    for (device, key), line in changes.items():
        expected[size_line(original, device, key)] = line

    written = sizes.write(copy, {"MKEEP": {"l": 2.5}, "MFOOT": {"w": 1.75}, "MA": {"w": 2.5, "l": 0.18}})
    assert copy.read_text() == written == "".join(expected)
    cell = description.load(copy)
    foot = next(instance for instance in cell.instances if instance.name == "MFOOT")
    assert foot.device.w == 1.75


@pytest.mark.parametrize("change, error, words", [
    ({"MA": {"w": 3}, "MZ": {"w": 1}}, SizesError, "no device MZ"),
    ({"MA": {"w": 3}, "MB": {"l": 0.1}}, description.DescriptionError, "no model bin holds w = .* um, l = 0.1 um"),
    ({"MA": {"w": 3}, "MB": {"m": 2}}, SizesError, "device MB: m is not a size"),
])
def test_a_bad_size_leaves_the_file_alone(pdk_root, copy, change, error, words):
    with pytest.raises(error, match=words):
        sizes.write(copy, change)
    assert copy.read_bytes() == OR_NODE.read_bytes()



def test_a_comment_at_the_end_of_a_size_line_is_kept(pdk_root, copy):
    text = copy.read_text()
    start = text.index('name = "MFOOT"')
    line = size_line(text.splitlines(keepends=True), "MFOOT", "w")
    original = text.splitlines(keepends=True)[line]
    copy.write_text(text[:start] + text[start:].replace(original, original.rstrip("\n") + "  # foot\n", 1))
    sizes.write(copy, {"MFOOT": {"w": 1.25}})
    assert copy.read_text().splitlines(keepends=True)[line] == "w = 1.25  # foot\n"
