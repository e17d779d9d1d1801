import pytest

from thorn_timer import description, ngspice, wta_tree
from thorn_timer.layout import blocks
from thorn_timer.engine import corners
from conftest import CASES, ROOT

CELLS = ROOT / "thorn_timer" / "cells"


def test_the_description_is_what_its_generator_writes():
    assert (CELLS / "wta_tree.toml").read_text() == wta_tree.text()


@pytest.mark.parametrize("leaf, grants", [
    (0, ["gan1_0", "gan2_0", "gan3_0", "gan4_0"]),
    (5, ["gbn1_2", "gan2_1", "gbn3_0", "gan4_0"]),
    (10, ["gan1_5", "gbn2_2", "gan3_1", "gbn4_0"]),
    (15, ["gbn1_7", "gbn2_3", "gbn3_1", "gbn4_0"]),
])
def test_grants_toward_a_leaf(leaf, grants):
    assert [wta_tree.grant(level, leaf) for level in range(1, 5)] == grants


def test_the_tree_has_fifteen_nodes_in_four_levels(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    nodes = {i.name: i for i in cell.cell_instances if i.cell.name.startswith("or_")}
    assert sorted(nodes) == sorted(f"N{level}_{n}" for level in range(1, 5) for n in range(16 >> level))
    kinds = {name: nodes[name].cell.name for name in nodes}
    assert {kinds[f"N{level}_0"] for level in (1, 2, 3)} == {"or_node"} and kinds["N4_0"] == "or_root"
    assert (nodes["N1_3"].nets["a"], nodes["N1_3"].nets["b"]) == ("hit6", "hit7")
    assert (nodes["N2_1"].nets["a"], nodes["N2_1"].nets["b"]) == ("y1_2", "y1_3")
    assert (nodes["N3_1"].nets["a"], nodes["N3_1"].nets["b"]) == ("y2_2", "y2_3")
    assert (nodes["N4_0"].nets["a"], nodes["N4_0"].nets["b"]) == ("y3_0", "y3_1")
    assert all(nodes[name].open == ("x",) for name in nodes if name != "N4_0")


def test_every_node_output_is_named_in_the_top_cell(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    block = blocks.draw(cell)
    named = {text for _, text, _, _ in block.shapes.names}
    outputs = {net for i in cell.cell_instances if i.cell.name.startswith("or_")
               for port, net in i.nets.items() if i.cell.port(port).direction == "output" and port not in i.open}
    assert {"y3_0", "y3_1", "gan4_0", "gbn1_7"} <= outputs <= named
    assert not named & {port.name for port in cell.ports}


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
