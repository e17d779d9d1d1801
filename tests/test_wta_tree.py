import pytest

from thorn_timer import description, ngspice, wta_tree
from thorn_timer.layout import blocks
from thorn_timer.engine import corners
from conftest import CASES, ROOT

CELLS = ROOT / "thorn_timer" / "cells"


def test_the_description_is_what_its_generator_writes():
    assert (CELLS / "wta_tree.toml").read_text() == wta_tree.text()


@pytest.mark.parametrize("leaf, grants", [
    (0, ["ga1_0", "gan2_0", "ga3_0", "gan4_0"]),
    (5, ["gb1_2", "gan2_1", "gb3_0", "gan4_0"]),
    (10, ["ga1_5", "gbn2_2", "ga3_1", "gbn4_0"]),
    (15, ["gb1_7", "gbn2_3", "gb3_1", "gbn4_0"]),
])
def test_grants_toward_a_leaf(leaf, grants):
    assert [wta_tree.grant(level, leaf) for level in range(1, 5)] == grants


def test_the_tree_has_fifteen_nodes_in_four_levels(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    nodes = {i.name: i for i in cell.cell_instances if i.cell.name.startswith("or_")}
    assert sorted(nodes) == sorted(f"N{level}_{n}" for level in range(1, 5) for n in range(16 >> level))
    kinds = {name: nodes[name].cell.name for name in nodes}
    assert [kinds[f"N{level}_0"] for level in (1, 2, 3, 4)] == ["or_node_high", "or_node", "or_node_high", "or_root"]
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
    assert {"y3_0", "y3_1", "gan4_0", "gb1_7", "gbn2_3", "ga3_0"} <= outputs <= named
    assert {net for net, _ in wta_tree.grants()} <= named
    assert not named & {port.name for port in cell.ports}


@pytest.fixture(scope="module")
def one_hot(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("one_hot")
    netlist = description.write_spice(CELLS / "wta_tree.toml", folder)
    deck = ngspice.bench((CASES / "decks" / "tree_one_hot.sp").read_text(), corners.by_name(corners.grid(), "tt"), [netlist])
    return ngspice.run(deck, folder, minutes=10), corners.by_name(corners.grid(), "tt").vdd


@pytest.mark.parametrize("leaf", range(16))
def test_one_hot_input_gives_its_address_and_valid(one_hot, leaf):
    figures, vdd = one_hot
    high = {"valid"} | {f"addr{bit}" for bit in range(4) if leaf >> bit & 1}
    outputs = [f"addr{bit}" for bit in range(4)] + ["valid"]
    levels = {out: figures[f"c{leaf}_{out}"] for out in outputs}
    assert {out for out, level in levels.items() if level > 0.9 * vdd} == high
    assert {out for out, level in levels.items() if level < 0.1 * vdd} == set(outputs) - high
    assert figures[f"c{leaf}_before"] < 0.1 * vdd, "valid rose before its hit"


# LOGIC
# The AND-OR evaluated as Boolean gates from the description, with the grants of one search set by hand

FUNCTIONS = {
    "inv": lambda n: not n["a"],
    "nand2": lambda n: not (n["a"] and n["b"]),
    "nor2": lambda n: not (n["a"] or n["b"]),
    "nor2_falling": lambda n: not (n["a"] or n["b"]),
    "oai22": lambda n: not ((n["a1"] or n["a2"]) and (n["b1"] or n["b2"])),
    "oai22_valid": lambda n: not ((n["a1"] or n["a2"]) and (n["b1"] or n["b2"])),
    "aoi22": lambda n: not ((n["a1"] and n["a2"]) or (n["b1"] and n["b2"])),
}


def _logic(granted):
    """{net: level} of the AND-OR when the grants in granted are asserted and every other grant idles."""
    cell = description.load(CELLS / "wta_tree.toml")
    levels = {net: (net in granted) == idle_low for net, idle_low in wta_tree.grants()}
    gates = [i for i in cell.cell_instances if i.cell.name in FUNCTIONS]
    while gates:
        ready = [i for i in gates if all(net in levels for port, net in i.nets.items() if port not in ("y", "vdd", "vss"))]
        assert ready, "the AND-OR has a loop or an undriven input"
        for gate in ready:
            levels[gate.nets["y"]] = FUNCTIONS[gate.cell.name]({port: levels[net] for port, net in gate.nets.items()
                                                                if port not in ("y", "vdd", "vss")})
            gates.remove(gate)
    return levels


@pytest.mark.parametrize("leaf", range(16))
def test_the_grants_toward_a_leaf_give_its_address_and_valid(pdk_root, leaf):
    levels = _logic({wta_tree.grant(level, leaf) for level in range(1, 5)})
    assert levels["valid"] and [levels[f"addr{bit}"] for bit in range(4)] == [bool(leaf >> bit & 1) for bit in range(4)]


def test_no_grant_gives_no_valid_and_a_zero_address(pdk_root):
    levels = _logic(set())
    assert not levels["valid"] and not any(levels[f"addr{bit}"] for bit in range(4))


def test_a_root_grant_without_the_grants_below_gives_no_valid(pdk_root):
    assert not _logic({"gan4_0", "ga3_0", "gan2_0"})["valid"]
    assert _logic({"gan4_0", "ga3_0", "gan2_0", "ga1_0"})["valid"]


def test_one_inverting_gate_per_level_from_a_level_two_grant_to_valid(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    driver = {i.nets["y"]: i for i in cell.cell_instances if i.cell.name in FUNCTIONS}
    grant_nets = {net for net, _ in wta_tree.grants()}
    chain, net = [], "valid"
    while net in driver:
        gate = driver[net]
        chain.append(gate.cell.name)
        inputs = [n for port, n in sorted(gate.nets.items()) if port not in ("y", "vdd", "vss")]
        assert {"gan4_0", "ga3_0", "gan2_0", "ga1_0"} & set(inputs), f"{net} takes no grant of its level"
        below = [n for n in inputs if n not in grant_nets]
        net = below[0] if below else None
    assert chain == ["oai22_valid", "aoi22", "oai22", "nor2_falling"]
