import pytest

from thorn_timer import description, ngspice, wta_tree
from thorn_timer.engine import corners
from conftest import CASES, ROOT

CELLS = ROOT / "thorn_timer" / "cells"


def test_the_description_is_what_its_generator_writes():
    assert (CELLS / "wta_tree.toml").read_text() == wta_tree.text()


@pytest.mark.parametrize("leaf, grants", [
    (0, ["ga1_0", "ga2_0", "ga3_0", "ga4_0"]),
    (5, ["gb1_2", "ga2_1", "gb3_0", "ga4_0"]),
    (10, ["ga1_5", "gb2_2", "ga3_1", "gb4_0"]),
    (15, ["gb1_7", "gb2_3", "gb3_1", "gb4_0"]),
])
def test_grants_toward_a_leaf(leaf, grants):
    assert [wta_tree.grant(level, leaf) for level in range(1, 5)] == grants


def test_the_tree_has_fifteen_nodes_in_four_levels(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    nodes = [i for i in cell.cell_instances if i.cell.name == "or_node"]
    assert sorted(i.name for i in nodes) == sorted(f"N{level}_{n}" for level in range(1, 5) for n in range(16 >> level))
    first = {i.name: i.nets for i in nodes}
    assert (first["N1_3"]["a"], first["N1_3"]["b"]) == ("hit6", "hit7")
    assert (first["N3_1"]["a"], first["N3_1"]["b"]) == ("y2_2", "y2_3")
    assert next(i for i in nodes if i.name == "N4_0").open == ("y",)


@pytest.fixture(scope="module")
def one_hot(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("one_hot")
    netlist = description.write_spice(CELLS / "wta_tree.toml", folder)
    deck = ngspice.bench((CASES / "decks" / "tree_one_hot.sp").read_text(), corners.by_name(corners.grid(), "tt"), [netlist])
    return ngspice.run(deck, folder, minutes=10), corners.by_name(corners.grid(), "tt").vdd


@pytest.mark.parametrize("leaf", range(16))
def test_one_hot_input_gives_its_win_address_and_valid(one_hot, leaf):
    figures, vdd = one_hot
    high = {f"win{leaf}", "valid"} | {f"addr{bit}" for bit in range(4) if leaf >> bit & 1}
    outputs = [f"win{k}" for k in range(16)] + [f"addr{bit}" for bit in range(4)] + ["valid"]
    levels = {out: figures[f"c{leaf}_{out}"] for out in outputs}
    assert {out for out, level in levels.items() if level > 0.9 * vdd} == high
    assert {out for out, level in levels.items() if level < 0.1 * vdd} == set(outputs) - high
    assert figures[f"c{leaf}_before"] < 0.1 * vdd, "valid rose before its hit"
