import re

import gdstk
import pytest

from thorn_timer import description, ngspice, views
from thorn_timer.__main__ import main
from thorn_timer.layout import mim, primitives, rows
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


# MIM CELLS
CAP = CASES / "blocks" / "mim_toy" / "cap5.toml"


def mim_cell(w, l):
    return description.parse(CAP.read_text().replace("w = 5", f"w = {w}").replace("l = 5", f"l = {l}"), "cap5.toml")


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def test_a_14_um_mim_cell_has_the_size_worked_out_by_hand(pdk_root):
    drawn = mim.draw(mim_cell(14, 14))

    # 14 um of capm, 0.14 um of met3 and 0.2 um of edge on each side. Upward, the pins at 0.47 um, 1.65 um to the
    # plate, the plate of 14.28 um and 0.2 um of edge.
    assert (drawn.width, drawn.height) == (14680, 16600)
    assert drawn.tracks == {"bottom": (300, 340, 7190, 600), "top": (7490, 340, 14380, 600)}
    assert drawn.rails == {}


@pytest.mark.parametrize("w, l", [(1, 1), (5, 5), (6, 4), (14, 14)])
def test_a_mim_cell_keeps_the_kit_s_rules(pdk_root, w, l):
    drawn = mim.draw(mim_cell(w, l))
    rects = drawn.shapes.rects
    (capm,) = rects["capm"]
    assert (capm[2] - capm[0], capm[3] - capm[1]) == (w * 1000, l * 1000)
    plate = next(box for box in rects["met3"] if _gap(box, capm) == 0 and box[0] < capm[0])
    assert plate == (capm[0] - 140, capm[1] - 140, capm[2] + 140, capm[3] + 140)
    for box in rects["met3"]:
        assert _gap(box, plate) == 0 or _gap(box, plate) >= mim.PLATE_SPACE
    for box in rects["via2"]:
        assert _gap(box, capm) >= mim.CAPM_VIA2_SPACE
    for box in rects["via3"]:
        inside = box[0] >= capm[0] and box[2] <= capm[2] and box[1] >= capm[1] and box[3] <= capm[3]
        assert (inside and min(box[0] - capm[0], capm[2] - box[2], box[1] - capm[1], capm[3] - box[3]) >= 140
                or _gap(box, capm) >= 140)
    everything = [box for layer, boxes in rects.items() if layer != "boundary" for box in boxes]
    assert all(box[0] >= 0 and box[1] >= 0 and box[2] <= drawn.width and box[3] <= drawn.height for box in everything)

    # A block's branch lands on a pin with a via2 below the plate and keeps 1.2 um from it
    for pin in drawn.tracks.values():
        assert pin[2] - pin[0] >= rows.PIN_LENGTH and pin[3] - pin[1] == rows.PIN_WIDTH
        assert (pin[1] + pin[3]) // 2 + mim.BRANCH_OVERHANG + mim.PLATE_SPACE <= plate[1]


def test_the_mim_lef_has_both_plates_on_met2_and_its_metal_under_obs(tmp_path, monkeypatch, pdk_root):
    monkeypatch.setattr("thorn_timer.__main__.CELLS", CAP.parent)
    assert main(["build", "--out", str(tmp_path), "cap5"]) == 0
    text = (tmp_path / "lef" / "cap5.lef").read_text()
    pins = dict(re.findall(r"PIN (\w+)\n.*?LAYER (\w+) ;", text, re.S))
    assert pins == {"top": "met2", "bottom": "met2"}
    assert "USE POWER" not in text and "USE GROUND" not in text
    obstructions = re.findall(r"LAYER (\w+) ;", text.split("  OBS")[1])
    assert obstructions == ["met3", "met4"]
    cell = gdstk.read_gds(str(tmp_path / "gds" / "cap5.gds")).top_level()[0]
    assert sorted(label.text for label in cell.labels if label.texttype == 16) == ["bottom", "top"]
    assert (tmp_path / "spice" / "cap5.spice").read_text() == description.spice(description.load(CAP))
