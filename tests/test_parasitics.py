import pytest

from thorn_timer import description
from thorn_timer.engine import parasitics
from thorn_timer.engine.parasitics import Parasitics, ParasiticsError
from conftest import CASES

CASE = CASES / "parasitics"
CHAIN = description.load(CASE / "chain.toml")
BUFFER = description.load(CASE / "buffer.toml")


# READING THE EXTRACTED WIRING

def test_a_cell_gives_the_wiring_of_each_wanted_net():
    found = parasitics.cell_wiring(CASE / "buffer_extracted.spice", parasitics.signal_nets(BUFFER))
    # a: 0.1 fF to m and 0.2 fF to vss; m: 0.1 fF to a and 0.6 fF to vss; y: 0.4 fF to vss
    assert found == pytest.approx({"a": 0.3, "m": 0.7, "y": 0.4})


def test_a_net_that_the_cell_extraction_lacks_fails():
    with pytest.raises(ParasiticsError, match="no capacitance on x"):
        parasitics.cell_wiring(CASE / "buffer_extracted.spice", ["a", "x"])


def test_a_missing_cell_extraction_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no extracted netlist"):
        parasitics.cell_wiring(tmp_path / "absent.spice", ["a"])


def test_a_garbled_cell_extraction_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text((CASE / "buffer_extracted.spice").read_text().replace("C1 m vss 6e-16", "C1 m vss six"))
    with pytest.raises(ParasiticsError, match="not a capacitance"):
        parasitics.cell_wiring(path, ["a"])


def test_the_tree_keeps_coupling_between_its_nets_and_counts_the_rest_to_ground():
    ground, coupling = parasitics.tree_nets(CHAIN, CASE / "chain_extracted.spice")
    # a couples 0.2 fF to mid, and 0.1 fF to the net m inside X1 and 0.5 fF to vss count to ground
    assert ground == pytest.approx({"a": 0.6, "mid": 1.5, "y": 0.8})
    assert coupling == pytest.approx({("a", "mid"): 0.2, ("mid", "y"): 0.3})
    drawn = Parasitics({}, ground, coupling)
    assert drawn.tree_wiring() == pytest.approx({"a": 0.8, "mid": 2.0, "y": 1.1})


def test_a_net_that_the_tree_extraction_lacks_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in (CASE / "chain_extracted.spice").read_text().splitlines()
                              if not line.startswith(("C4", "C1"))) + "\n")
    with pytest.raises(ParasiticsError, match="no capacitance on y"):
        parasitics.tree_nets(CHAIN, path)


def test_a_missing_or_garbled_tree_extraction_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no extracted netlist"):
        parasitics.tree_nets(CHAIN, tmp_path / "absent.spice")
    path = tmp_path / "garbled.spice"
    path.write_text((CASE / "chain_extracted.spice").read_text().replace("C2 mid vss 1.5e-15", "C2 mid"))
    with pytest.raises(ParasiticsError, match="cannot read"):
        parasitics.tree_nets(CHAIN, path)


# THE 5% STOP

@pytest.mark.parametrize("current, settled", [(2.098, True), (2.102, False), (1.902, True), (1.898, False)],
                         ids=["rise_4.9%", "rise_5.1%", "fall_4.9%", "fall_5.1%"])
@pytest.mark.parametrize("first", [True, False], ids=["moving_net_first", "moving_net_last"])
def test_the_rounds_stop_once_no_net_moves_more_than_5_percent(current, settled, first):
    previous = {"or_node.x": 2.0, "tree.y1_0": 7.0}
    moved = {"or_node.x": current, "tree.y1_0": 7.0}
    if not first:
        previous, moved = dict(reversed(previous.items())), dict(reversed(moved.items()))
    assert parasitics.settled(previous, moved) is settled
    assert parasitics.moves(previous, moved)["or_node.x"] == pytest.approx(abs(current - 2.0) / 2.0)


def test_a_net_with_almost_no_wiring_is_judged_against_the_floor():
    # 0.02 fF to 0.022 fF is 10% of the net but 4% of the 0.05 fF floor; 0.02 to 0.023 fF is 6% of it
    assert parasitics.settled({"or_node.t1": 0.02}, {"or_node.t1": 0.022})
    assert not parasitics.settled({"or_node.t1": 0.02}, {"or_node.t1": 0.023})


def test_rounds_that_name_different_nets_or_none_fail():
    with pytest.raises(ParasiticsError, match="different nets: tree.y2_0"):
        parasitics.moves({"or_node.x": 2.0}, {"or_node.x": 2.0, "tree.y2_0": 1.0})
    with pytest.raises(ParasiticsError, match="no wiring"):
        parasitics.moves({}, {})


# THE DECKS' NETLIST

def test_the_netlist_puts_cell_wiring_inside_and_the_tree_nets_on_top():
    drawn = Parasitics({"buffer": {"a": 0.3, "m": 0.7, "y": 0.4}}, {"a": 0.6, "mid": 1.5, "y": 0.8},
                       {("a", "mid"): 0.2, ("mid", "y"): 0.3})
    text = parasitics.netlist(CHAIN, drawn)
    buffer, chain = text.split(".subckt buffer")[1], text.split(".subckt chain")[1]
    # the ports' wiring is in the tree's nets already, so a cell carries only its inner net
    assert "cw_m m vss 0.7f" in buffer and "cw_a" not in buffer and "cw_y" not in buffer
    assert "cg_mid mid vss 1.5f" in chain and "cc_a_mid a mid 0.2f" in chain and "cc_mid_y mid y 0.3f" in chain
    assert text.index(".subckt buffer") < text.index(".subckt chain")


def test_a_cell_without_wiring_fails():
    with pytest.raises(ParasiticsError, match="no wiring of buffer"):
        parasitics.netlist(CHAIN, Parasitics({}, {"a": 0.6}, {}))


def test_a_drawing_is_read_back_from_the_extractions_it_kept(tmp_path):
    for cell, case in (("buffer", "buffer_extracted.spice"), ("chain", "chain_extracted.spice")):
        target = tmp_path / cell / "build" / "extracted" / f"{cell}.spice"
        target.parent.mkdir(parents=True)
        target.write_text((CASE / case).read_text())
    drawn = parasitics.read(CHAIN, tmp_path)
    assert drawn.wiring == {"buffer": pytest.approx({"a": 0.3, "m": 0.7, "y": 0.4})}
    assert drawn.tree_wiring() == pytest.approx({"a": 0.8, "mid": 2.0, "y": 1.1})
    (tmp_path / "chain" / "build" / "extracted" / "chain.spice").unlink()
    with pytest.raises(ParasiticsError, match="no extracted netlist"):
        parasitics.read(CHAIN, tmp_path)
