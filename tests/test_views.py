import re

import gdstk
import pytest

from thorn_timer import description, ngspice, views
from thorn_timer.__main__ import main
from thorn_timer.layout import primitives, rows
from conftest import CASES, ROOT

OR_NODE = ROOT / "thorn_timer" / "cells" / "or_node.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory, pdk_root):
    out = tmp_path_factory.mktemp("build")
    assert main(["build", "--out", str(out), "or_node"]) == 0
    return out


def subcircuit_ports(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)
    assert found, f"no .subckt {name}"
    return found.group(1).split()


def test_the_subcircuit_loads_and_an_operating_point_converges(built, tmp_path):
    deck = f"""* or_node operating point with the kit's models
.lib "{ngspice.kits.kit_path('sky130A', 'lib')}" tt
.include "{built / 'spice' / 'or_node.spice'}"
vdd vdd 0 1.2
va a 0 0
vb b 0 0
vpre preb 0 1.2
vev eval 0 1.2
vst strobe 0 0
xdut a b preb eval strobe x y gan gbn vdd 0 or_node
.control
set num_threads=1
op
echo "y = $&v(y)"
echo "x = $&v(x)"
.endc
.end
"""
    figures = ngspice.run(deck, tmp_path, wanted=("y", "x"))
    assert figures["x"] > 1.1 and figures["y"] < 0.1


def test_the_lef_pins_are_the_subcircuit_ports(built):
    ports = subcircuit_ports((built / "spice" / "or_node.spice").read_text(), "or_node")
    pins = re.findall(r"^\s*PIN\s+(\S+)", (built / "lef" / "or_node.lef").read_text(), re.M)
    assert sorted(pins) == sorted(ports) and len(pins) == len(ports)


def test_every_port_is_labelled_in_the_gds(built):
    cell = gdstk.read_gds(str(built / "gds" / "or_node.gds")).top_level()[0]
    pins = sorted(label.text for label in cell.labels if label.texttype == 16)
    names = sorted(label.text for label in cell.labels if label.texttype == 5)
    assert pins == sorted(subcircuit_ports((built / "spice" / "or_node.spice").read_text(), "or_node"))
    assert {"f", "o1", "o2", "g1", "g2"} <= set(names)


def test_the_height_matches_the_stack_worked_out_by_hand(built, pdk_root):
    cell = description.load(OR_NODE)
    drawn = rows.draw(cell)
    gds = gdstk.read_gds(str(built / "gds" / "or_node.gds")).top_level()[0]
    (x0, y0), (x1, y1) = gds.bounding_box()
    outline = [p for p in gds.polygons if (p.layer, p.datatype) == (235, 4)]
    assert len(outline) == 1

    # Tap and margin 0.61 um and 0.27 um to the nMOS row, whose widest finger is MA at 4 um. The first track
    # is 0.295 um above it, the tracks 0.34 um apart, and the pMOS row 0.32 um above the last. Its widest finger
    # is MYP's 3.88 um half, and 0.27 um, 0.41 um and 0.2 um reach the top.
    tracks = max(drawn.channel.values()) + 1
    height = 0.2 + 0.41 + 0.27 + 4.0 + 0.295 + 0.34 * (tracks - 1) + 0.32 + 3.88 + 0.27 + 0.41 + 0.2
    assert (y1 - y0) == pytest.approx(height, abs=1e-6)
    assert outline[0].area() == pytest.approx((x1 - x0) * height, rel=1e-6)


def test_a_terminal_that_its_row_cannot_reach_is_refused(pdk_root):
    text = (CASES / "descriptions" / "inverter.toml").read_text().replace('s = "vss"\nb = "vss"', 's = "vdd"\nb = "vss"')
    with pytest.raises(rows.RouteError, match="MN: a nMOS diffusion on vdd cannot reach its rail"):
        rows.draw(description.parse(text, "follower.toml"))


def test_the_build_command_reports_a_garbled_description(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "broken.toml").write_text("[cell]\nname = 3\n")
    monkeypatch.setattr("thorn_timer.__main__.CELLS", cells)
    assert main(["build", "--out", str(tmp_path / "out"), "broken"]) == 1
    assert "broken.toml" in capsys.readouterr().err


def test_an_off_grid_size_cannot_be_drawn():
    with pytest.raises(primitives.DrawError, match="off the 5 nm grid"):
        primitives.nm(0.4213)


def test_a_cell_without_a_pmos_row_is_refused(pdk_root):
    text = (CASES / "descriptions" / "inverter.toml").read_text()
    text = text.replace('model = "pfet_01v8_lvt"', 'model = "nfet_01v8_lvt"').replace('b = "vdd"', 'b = "vss"')
    text = text.replace('nmos = ["MN"]\npmos = ["MP"]', 'nmos = ["MP", "MN"]\npmos = []')
    with pytest.raises(rows.RouteError, match="at least one nMOS and one pMOS"):
        rows.draw(description.parse(text, "two_nmos.toml"))
