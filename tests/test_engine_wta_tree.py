import pytest

from thorn_timer import description, devices, ngspice
from thorn_timer.engine import corners, wta_tree
from conftest import CASES, ROOT


def test_gate_capacitance_by_hand(pdk_root):
    # 1.68 x 0.15 um: 0.252 um2 of 8.4 fF/um2 is 2.117 fF, and two overlaps of 0.42 fF
    device = devices.make("nfet_01v8_lvt", 1.68, 0.15)
    assert wta_tree.gate_f(device) == pytest.approx(2.957e-15, rel=1e-3)


def test_the_root_grant_drives_the_or_and_gates_of_valid_and_three_address_bits(pdk_root):
    """The root's grant takes the outer inputs a2 of valid's oai22_valid and of the three address oai22."""
    cells = ROOT / "thorn_timer" / "cells"
    oai = {i.name: i.device for i in description.load(cells / "oai22.toml").instances}
    valid = {i.name: i.device for i in description.load(cells / "oai22_valid.toml").instances}
    one_oai = wta_tree.gate_f(oai["MNA2"]) + wta_tree.gate_f(oai["MPA2"])
    one_valid = wta_tree.gate_f(valid["MNA2"]) + wta_tree.gate_f(valid["MPA2"])
    assert wta_tree.root_grant_load_f() == pytest.approx(3 * one_oai + one_valid - 5e-15, rel=1e-9)


def test_a_grant_net_that_drives_nothing_raises(pdk_root):
    with pytest.raises(ValueError, match="no gate is driven by the net gan9_9"):
        wta_tree.root_grant_load_f(net="gan9_9")


def test_the_prediction_holds_against_one_tree_at_the_slow_corner(tmp_path, pdk_root):
    """The engine's latency against a plain run of the tree with one early leaf, within a factor that a
    factor of 2 or a lost stage would break."""
    corner = corners.by_name(corners.grid(), "ss_1v0_m40")
    predicted = wta_tree.predict(corner, tmp_path / "engine")
    netlist = description.write_spice(ROOT / "thorn_timer" / "cells" / "wta_tree.toml", tmp_path)
    deck = ngspice.bench((CASES / "decks" / "tree_one_leaf.sp").read_text(), corner, [netlist])
    simulated = ngspice.run(deck, tmp_path / "tree", ("latency_ns",))["latency_ns"]
    print(f"predicted {predicted.latency_ns:.3f} ns, path {predicted.path_ns:.3f} ns, simulated {simulated:.3f} ns")
    assert 0.75 < predicted.latency_ns / simulated < 1.33
    assert predicted.path_ns < simulated
