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
