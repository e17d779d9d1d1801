import pytest

from thorn_timer import description, kit, standin, wta_tree
from conftest import ROOT

CELLS = ROOT / "thorn_timer" / "cells"


@pytest.fixture(scope="module")
def or_node():
    return description.load(CELLS / "or_node.toml")


def _line(text, name):
    fields = next(line for line in text.splitlines() if line.startswith(f"X{name} ")).split()
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


def test_the_stand_in_carries_the_drawn_junctions(or_node):
    text = standin.spice(or_node)
    assert _line(text, "MB") == _line(description.spice(or_node), "MB")


def test_a_series_node_has_no_wire(or_node):
    assert "n1" not in standin.wired_nets(or_node)
    assert "n2" not in standin.wired_nets(or_node)


def test_every_wired_net_of_or_node_carries_three_femtofarads(or_node):
    text = standin.spice(or_node)
    for net in ("x", "f", "o1", "o2", "y", "gan", "gbn"):
        assert f"cw_{net} {net} vss 3f" in text
    for net in ("a", "b", "preb", "eval", "strobe", "vdd", "vss"):
        assert f"cw_{net} " not in text


def test_a_route_of_the_floorplan(pdk_root):
    # y3_0 runs four leaf pitches of the 300 um comparator row to the root, on met2 0.26 um wide:
    # 16.9423e-6 pF/um2 * 0.26 um + 2 * 37.759e-6 pF/um, 79.92 aF/um
    tree = description.load(CELLS / "wta_tree.toml")
    routes = wta_tree.routes(tree, standin.LEAF_PITCH)
    assert routes["y3_0"] == pytest.approx(75.0)
    assert standin.route_capacitance(routes["y3_0"]) == pytest.approx(75.0 * 0.07992, abs=0.005)
    assert "cr_y3_0 y3_0 vss 5.994f" in standin.spice(tree, routes)


@pytest.mark.parametrize("level", [1, 2, 3])
def test_each_level_routes_its_y_over_its_leaf_pitches(pdk_root, level):
    routes = wta_tree.routes(description.load(CELLS / "wta_tree.toml"), standin.LEAF_PITCH)
    assert routes[f"y{level}_0"] == pytest.approx(standin.LEAF_PITCH * 2 ** (level - 1))


def test_a_route_on_a_net_that_is_not_there_fails(or_node):
    with pytest.raises(description.DescriptionError, match="no net"):
        standin.spice(or_node, {"nowhere": 10.0})


def test_an_instance_without_a_place_fails(pdk_root):
    text = wta_tree.text().replace('name = "VALID"', 'name = "STRAY"')
    tree = description.parse(text, "stray", library=lambda name: description.load(CELLS / f"{name}.toml"))
    with pytest.raises(ValueError, match="STRAY"):
        wta_tree.routes(tree, standin.LEAF_PITCH)


def test_a_layer_missing_from_the_technology_lef_fails(pdk_root):
    with pytest.raises(kit.KitError, match="no layer"):
        kit.wire_capacitance("sky130A", "met9", 0.26)
