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
    labels = sorted(label.text for label in cell.labels)
    assert labels == sorted(subcircuit_ports((built / "spice" / "or_node.spice").read_text(), "or_node"))


def test_the_area_matches_the_outline_worked_out_from_the_rows(built, pdk_root):
    cell = description.load(OR_NODE)
    drawn = rows.draw(cell)
    gds = gdstk.read_gds(str(built / "gds" / "or_node.gds")).top_level()[0]
    (x0, y0), (x1, y1) = gds.bounding_box()
    outline = [p for p in gds.polygons if (p.layer, p.datatype) == (235, 4)]
    assert len(outline) == 1

    # Width: 0.7 um to the first nMOS column, 2 gate pitches and 0.8 um a device, 0.7 um beyond the last column.
    # A gate pitch is 0.8 um, or 1.6 um for a gate longer than 1.23 um.
    pitches = [0.8 if d.device.l <= 1.23 else 1.6 for d in cell.instances if d.name in cell.nmos_row]
    width = 0.7 + sum(2 * pitch + 0.8 for pitch in pitches) - 0.8 + 0.7
    # Height: taps, rows and gate contacts take 5.58 um with the widest devices of each row; each track but
    # the first adds 0.44 um.
    widest_n = max(d.device.w for d in cell.instances if d.name in cell.nmos_row)
    widest_p = max(d.device.w for d in cell.instances if d.name in cell.pmos_row)
    height = 0.88 + widest_n + 0.335 + 0.445 + 0.44 * (_tracks(drawn) - 1) + 0.445 + 0.335 + widest_p + 0.27 + 0.61
    assert (x1 - x0) * (y1 - y0) == pytest.approx(width * height, rel=1e-6)
    assert outline[0].area() == pytest.approx(width * height, rel=1e-6)


def _tracks(drawn):
    return len({box[1] for box in drawn.tracks.values()})


def test_a_terminal_that_its_row_cannot_reach_is_refused(pdk_root):
    text = (CASES / "descriptions" / "inverter.toml").read_text().replace('s = "vss"\nb = "vss"', 's = "vdd"\nb = "vss"')
    with pytest.raises(rows.RouteError, match="MN.s is on vdd"):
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
