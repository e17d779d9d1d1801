import pytest

from thorn_timer import description
from conftest import CASES, ROOT

INVERTER = (CASES / "descriptions" / "inverter.toml").read_text()

# Each case is one edit of a good description and the words its error must hold.
GARBLED = {
    "not TOML": (("[layout]", "[layout"), "not valid TOML"),
    "no layout": (("[layout]\nnmos = [\"MN\"]\npmos = [\"MP\"]\n", ""), "missing layout"),
    "unknown key": (('name = "inverter"', 'name = "inverter"\ncolour = "red"'), "unknown key colour"),
    "unknown model": (('model = "nfet_01v8_lvt"', 'model = "nfet_01v8_xyz"'), "unknown device 'nfet_01v8_xyz'"),
    "gate too short": (("l = 0.35", "l = 0.3"), "no model bin holds w = 0.84 um, l = 0.3 um"),
    "size as text": (("w = 0.42", 'w = "wide"'), "must be a number in um"),
    "missing terminal": (('s = "vss"\nb = "vss"', 'b = "vss"'), "device MN: missing s"),
    "wrong bulk": (('s = "vss"\nb = "vss"', 's = "vss"\nb = "y"'), "bulk must be vss"),
    "device twice": (('name = "MN"', 'name = "MP"'), "device MP: device is listed twice"),
    "port with no device": (('[[port]]\nname = "y"', '[[port]]\nname = "spare"\ndirection = "input"\n\n[[port]]\nname = "y"'),
                            "port spare: no device connects to it"),
    "net with one terminal": (('d = "y"\ng = "a"\ns = "vss"', 'd = "z"\ng = "a"\ns = "vss"'), "net z: reaches only one terminal"),
    "row missing a device": (('nmos = ["MN"]', "nmos = []"), "missing MN"),
    "row with a pMOS": (('nmos = ["MN"]', 'nmos = ["MN", "MP"]'), "not nMOS MP"),
    "bad direction": (('direction = "output"', 'direction = "sideways"'), "direction 'sideways'"),
    "no ground": (('direction = "ground"', 'direction = "input"'), "exactly one power and one ground"),
    "bad net name": (('g = "a"\ns = "vss"', 'g = "A-1"\ns = "vss"'), "net name 'A-1'"),
}


def test_the_plain_description_parses(pdk_root):
    cell = description.parse(INVERTER, "inverter.toml")
    assert [port.name for port in cell.ports] == ["a", "y", "vdd", "vss"]
    assert description.spice(cell).splitlines()[0] == ".subckt inverter a y vdd vss"


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_description_fails_clearly(pdk_root, case):
    (old, new), words = GARBLED[case]
    assert old in INVERTER, f"the case {case} no longer edits the description"
    with pytest.raises(description.DescriptionError, match="inverter.toml: .*" + words.replace("(", r"\(").replace(")", r"\)")):
        description.parse(INVERTER.replace(old, new, 1), "inverter.toml")


def test_a_missing_description_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="no such cell description"):
        description.load(tmp_path / "absent.toml")


def test_sizes_from_the_engine_override_the_description(pdk_root):
    cell = description.load(ROOT / "thorn_timer" / "cells" / "or_node.toml", sizes={"MFOOT": {"w": 2.0}})
    foot = next(i for i in cell.instances if i.name == "MFOOT")
    assert foot.device.w == 2.0


# HIERARCHY

PAIR = """[cell]
name = "pair"

[[port]]
name = "a"
direction = "input"

[[port]]
name = "y"
direction = "output"

[[port]]
name = "vdd"
direction = "power"

[[port]]
name = "vss"
direction = "ground"

[[instance]]
name = "FIRST"
cell = "inverter"
nets = { a = "a", y = "mid", vdd = "vdd", vss = "vss" }

[[instance]]
name = "SECOND"
cell = "inverter"
nets = { a = "mid", y = "y", vdd = "vdd", vss = "vss" }
"""

# Each case is one edit of the two-inverter cell and the words its error must hold.
GARBLED_PAIR = {
    "unknown cell": (('cell = "inverter"', 'cell = "nokit_gate"'), "instance FIRST: cell 'nokit_gate': .*no such cell description"),
    "port left out": (('nets = { a = "a", y = "mid", vdd', 'nets = { a = "a", vdd'), "instance FIRST: port y of inverter is left unconnected"),
    "unknown port": (('y = "y", vdd', 'y = "y", z = "y", vdd'), "instance SECOND: inverter has no port z"),
    "input left open": (('nets = { a = "a", y = "mid", vdd = "vdd", vss = "vss" }',
                         'nets = { y = "mid", vdd = "vdd", vss = "vss" }\nopen = ["a"]'),
                        "instance FIRST: port a of inverter is an input, which must not be left open"),
    "supply swapped": (('y = "y", vdd = "vdd", vss = "vss"', 'y = "y", vdd = "vss", vss = "vdd"'),
                       "instance SECOND: inverter's power port vdd must be on vdd"),
    "net with one terminal": (('a = "mid", y = "y"', 'a = "other", y = "y"'), "net mid: reaches only one terminal"),
    "name taken": (('name = "SECOND"', 'name = "FIRST"'), "instance FIRST: the name is taken"),
    "open net used again": (('nets = { a = "a", y = "mid", vdd = "vdd", vss = "vss" }\n\n[[instance]]\nname = "SECOND"\n'
                             'cell = "inverter"\nnets = { a = "mid"',
                             'nets = { a = "a", vdd = "vdd", vss = "vss" }\nopen = ["y"]\n\n[[instance]]\nname = "SECOND"\n'
                             'cell = "inverter"\nnets = { a = "first_y"'),
                            "net first_y: is the net of an open port"),
    "device rows for instances": (('[[instance]]\nname = "FIRST"', '[layout]\nnmos = []\npmos = []\n\n[[instance]]\nname = "FIRST"'),
                                  r"instance FIRST: missing row, which a cell with a \[layout\] needs"),
}


def _write_pair(folder, text):
    (folder / "inverter.toml").write_text(INVERTER)
    (folder / "pair.toml").write_text(text)
    return folder / "pair.toml"


def test_a_cell_of_instances_writes_its_children_first(tmp_path, pdk_root):
    cell = description.load(_write_pair(tmp_path, PAIR))
    lines = description.spice(cell).splitlines()
    assert lines[0] == ".subckt inverter a y vdd vss"
    assert lines.index(".subckt pair a y vdd vss") > lines.index(".ends inverter")
    assert "XFIRST a mid vdd vss inverter" in lines and "XSECOND mid y vdd vss inverter" in lines
    assert description.spice(cell, alone=True).count(".subckt") == 1


def test_an_open_output_gets_a_net_of_its_own(tmp_path, pdk_root):
    text = PAIR.replace('nets = { a = "mid", y = "y", vdd = "vdd", vss = "vss" }',
                        'nets = { a = "mid", vdd = "vdd", vss = "vss" }\nopen = ["y"]').replace(
        '[[port]]\nname = "y"\ndirection = "output"\n\n', "")
    cell = description.load(_write_pair(tmp_path, text))
    assert "XSECOND mid second_y vdd vss inverter" in description.spice(cell)


@pytest.mark.parametrize("case", sorted(GARBLED_PAIR))
def test_a_garbled_cell_of_instances_fails_clearly(tmp_path, pdk_root, case):
    (old, new), words = GARBLED_PAIR[case]
    assert old in PAIR, f"the case {case} no longer edits the description"
    with pytest.raises(description.DescriptionError, match="pair.toml: .*" + words):
        description.load(_write_pair(tmp_path, PAIR.replace(old, new, 1)))


def test_a_cell_that_contains_itself_fails(tmp_path, pdk_root):
    path = _write_pair(tmp_path, PAIR.replace('cell = "inverter"', 'cell = "pair"', 1))
    with pytest.raises(description.DescriptionError, match="instantiates itself"):
        description.load(path)


def test_instances_need_a_library(pdk_root):
    with pytest.raises(description.DescriptionError, match="no library to find cell 'inverter'"):
        description.parse(PAIR, "pair.toml")


def test_write_spice_puts_the_schematic_under_the_cell_name(tmp_path, pdk_root):
    written = description.write_spice(_write_pair(tmp_path, PAIR), tmp_path / "out")
    assert written == tmp_path / "out" / "pair.spice"
    assert written.read_text() == description.spice(description.load(tmp_path / "pair.toml"))


# MIM CELLS

CAP = (CASES / "blocks" / "mim_toy" / "cap5.toml").read_text()
MOSFET = '\n[[device]]\nname = "MN"\nmodel = "nfet_01v8_lvt"\nw = 0.42\nl = 0.15\nd = "top"\ng = "top"\ns = "bottom"\nb = "bottom"\n'
SUPPLY = '[[port]]\nname = "vss"\ndirection = "ground"\n\n[[device]]'

# Each case is one edit of the 5 um MIM cell and the words its error must hold.
GARBLED_CAP = {
    "with a MOSFET": (("[layout]", MOSFET + "\n[layout]"), "a MIM cell holds exactly one cap_mim_m3_1 and no MOSFET; MOSFET MN"),
    "two capacitors": (("[layout]", '[[device]]\nname = "C2"\nmodel = "cap_mim_m3_1"\nw = 2\nl = 2\ntop = "top"\n'
                                    'bottom = "bottom"\n\n[layout]'), "exactly one cap_mim_m3_1"),
    "with a supply port": (("[[device]]", SUPPLY), "port vss: a MIM cell has no supply ports"),
    "side under the least": (("w = 5", "w = 0.995"), "w = 0.995 um is under the kit's least capm side of 1.0 um"),
    "plates on one net": (('bottom = "bottom"', 'bottom = "top"'), "top and bottom are one net"),
    "port off the plates": (('name = "bottom"\ndirection', 'name = "other"\ndirection'), "ports are exactly its plates"),
    "input plate": (('direction = "inout"', 'direction = "input"'), "port top: a plate of a MIM cell is inout, not input"),
    "strip rows": (("[layout]", '[layout]\nnmos = []\npmos = []'), r"\[layout\]: unknown key nmos, pmos"),
    "no layout": (("[layout]", ""), "top level: missing layout"),
}


def test_a_mim_cell_has_its_plates_as_ports_and_no_supplies(pdk_root):
    cell = description.parse(CAP, "cap5.toml")
    assert cell.mim and cell.drawable and cell.supplies == {}
    assert [(port.name, port.direction) for port in cell.ports] == [("top", "inout"), ("bottom", "inout")]
    assert description.spice(cell).splitlines() == [".subckt cap5 top bottom",
                                                   "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5", ".ends cap5"]


def test_a_mim_cell_at_the_least_side_parses(pdk_root):
    cell = description.parse(CAP.replace("w = 5", "w = 1.0").replace("l = 5", "l = 1.0"), "cap5.toml")
    assert (cell.instances[0].device.w, cell.instances[0].device.l) == (1.0, 1.0)


@pytest.mark.parametrize("case", sorted(GARBLED_CAP))
def test_a_garbled_mim_cell_fails_clearly(pdk_root, case):
    (old, new), words = GARBLED_CAP[case]
    assert old in CAP, f"the case {case} no longer edits the description"
    with pytest.raises(description.DescriptionError, match="cap5.toml: .*" + words):
        description.parse(CAP.replace(old, new, 1), "cap5.toml")


# WELL NETS

WELL = PAIR.replace('nets = { a = "mid", y = "y", vdd = "vdd", vss = "vss" }',
                    'nets = { a = "mid", y = "y", vdd = "tw", vss = "vss" }\nwell = true')

# Each case is one edit of the pair whose second inverter holds its n-well on tw, and the words its error must hold.
GARBLED_WELL = {
    "marker on the power": (('vdd = "tw"', 'vdd = "vdd"'), "instance SECOND: well = true puts inverter's power port vdd on a "
                                                       "net of its own, not on vdd"),
    "second terminal": (('vdd = "tw"', 'vdd = "mid"'), "net mid: is the well net of SECOND and must reach no other terminal"),
    "on a port": (('vdd = "tw"', 'vdd = "y"'), "instance SECOND: well net y is a port of pair"),
    "no marker": (("\nwell = true", ""), r"instance SECOND: inverter's power port vdd must be on vdd \(or on a well net"),
    "marker as text": (("well = true", 'well = "yes"'), "instance SECOND: well must be true or false"),
    "ground moved": (('vss = "vss" }\nwell', 'vss = "tw" }\nwell'), "inverter's ground port vss must be on vss"),
}


def test_a_well_net_reaches_one_power_port(tmp_path, pdk_root):
    cell = description.load(_write_pair(tmp_path, WELL))
    assert cell.wells == {"tw"}
    assert "XSECOND mid y tw vss inverter" in description.spice(cell).splitlines()


@pytest.mark.parametrize("case", sorted(GARBLED_WELL))
def test_a_garbled_well_net_fails_clearly(tmp_path, pdk_root, case):
    (old, new), words = GARBLED_WELL[case]
    assert old in WELL, f"the case {case} no longer edits the description"
    with pytest.raises(description.DescriptionError, match="pair.toml: .*" + words):
        description.load(_write_pair(tmp_path, WELL.replace(old, new, 1)))
