import shutil

import pytest

from thorn_timer import description, wta_tree
from thorn_timer.__main__ import main
from thorn_timer.layout import blocks, primitives
from conftest import CASES, ROOT

CELLS = ROOT / "thorn_timer" / "cells"
CHAIN = (CASES / "blocks" / "chain.toml").read_text()


def load(tmp_path, text, name="chain"):
    # Gates of fixed sizes, so the placement cases hold while the tree's gates are resized
    for cell in ("inv", "nand2", "nor2"):
        shutil.copy(CASES / "blocks" / f"{cell}.toml", tmp_path / f"{cell}.toml")
    (tmp_path / f"{name}.toml").write_text(text)
    return description.load(tmp_path / f"{name}.toml")


def nested(pairs):
    """One row of 2 * pairs inverters where inverter k drives inverter 2 * pairs - 1 - k, so every trunk
    crosses the middle of the row."""
    ports = [f'[[port]]\nname = "in{k}"\ndirection = "input"\n\n[[port]]\nname = "out{k}"\ndirection = "output"\n'
             for k in range(pairs)]
    ports.append('[[port]]\nname = "vdd"\ndirection = "power"\n\n[[port]]\nname = "vss"\ndirection = "ground"\n')
    instances = []
    for k in range(2 * pairs):
        a, y = (f"in{k}", f"m{k}") if k < pairs else (f"m{2 * pairs - 1 - k}", f"out{2 * pairs - 1 - k}")
        instances.append(f'[[instance]]\nname = "I{k}"\ncell = "inv"\nnets = {{ a = "{a}", y = "{y}", vdd = "vdd", '
                         f'vss = "vss" }}\nrow = 0\norder = {k}\n')
    bottom = ", ".join(f'"in{k}"' for k in range(pairs))
    top = ", ".join(f'"out{k}"' for k in range(pairs))
    layout = f'[layout]\ntop = [{top}]\nbottom = [{bottom}, "vdd", "vss"]\n'
    return '[cell]\nname = "nested"\n\n' + "\n".join(ports + instances) + "\n" + layout


# PLACEMENT
def test_rows_stack_upward_with_their_gap_and_a_mirror_flips_a_cell(tmp_path, pdk_root):
    cell = load(tmp_path, CHAIN)
    block = blocks.draw(cell)
    placed = {item.name: item for item in block.placed}
    first, second, gate = placed["I1"], placed["I2"], placed["G1"]
    assert second.y == first.box[3] + cell.row_gap == first.box[3] + 1300
    assert gate.x == first.box[2] + blocks.CELL_GAP and gate.y == first.y
    rails = first.drawn.rails
    assert second.place(rails["vdd"])[1] - second.y == first.drawn.height - rails["vdd"][3]
    assert first.place(rails["vdd"])[1] - first.y == rails["vdd"][1]


def test_every_port_has_a_met3_pin_on_its_edge(tmp_path, pdk_root):
    cell = load(tmp_path, CHAIN)
    block = blocks.draw(cell)
    for port in cell.ports:
        layer, box = block.pins[port.name]
        assert layer == "met3"
        if cell.edges[port.name] == "bottom":
            assert box[1] == 0
        else:
            assert box[3] == block.height


def test_the_routed_block_has_no_short(tmp_path, pdk_root):
    block = blocks.draw(load(tmp_path, CHAIN))
    assert blocks.shorts([(layer, box, net, "route") for layer, box, net in block.wires]) is None


def test_the_wire_length_runs_along_branches_and_trunk(tmp_path, pdk_root):
    block = blocks.draw(load(tmp_path, CHAIN))
    (x0, y0, t0), (x1, y1, t1) = block.branches["m"]["I1.y"], block.branches["m"]["I2.a"]
    assert t0 == t1
    assert blocks.wire_length(block, "m", "I1.y", "I2.a") == abs(y0 - t0) + abs(x1 - x0) + abs(y1 - t1)
    assert blocks.wire_length(block, "m", "I2.a", "I1.y") == blocks.wire_length(block, "m", "I1.y", "I2.a")


# REFUSALS
def test_a_net_with_no_free_track_is_named(tmp_path, pdk_root):
    with pytest.raises(blocks.RouteError, match=r"net (m|in|out)\d+: no free track"):
        blocks.draw(load(tmp_path, nested(20), "nested"))


def test_a_nested_row_within_the_tracks_routes(tmp_path, pdk_root):
    block = blocks.draw(load(tmp_path, nested(3), "nested"))
    assert {f"m{k}" for k in range(3)} <= set(block.trunks)


def test_overlapping_cells_name_the_nets_that_would_short(tmp_path, pdk_root):
    # Shifted back by its own offset, nor2 lies on the inverter, whose input pin shares a track with nor2's
    width = blocks.draw_child(load(tmp_path, CHAIN).cell_instances[0].cell, {}).width
    text = CHAIN.replace('name = "G1"\ncell = "nand2"', f'name = "G1"\ncell = "nor2"\nshift = {-(width + blocks.CELL_GAP) / 1000}')
    with pytest.raises(blocks.RouteError, match="net a and net m would short on met2"):
        blocks.draw(load(tmp_path, text))


def test_cells_closer_than_the_gap_are_refused(tmp_path, pdk_root):
    text = CHAIN.replace('name = "G1"\ncell = "nand2"', 'name = "G1"\ncell = "nand2"\nshift = -0.6')
    with pytest.raises(blocks.RouteError, match="G1 starts 0.5 um from I1 in row 0"):
        blocks.draw(load(tmp_path, text))


@pytest.mark.parametrize("alignment", ["left", "center", "right"])
def test_a_column_aligns_its_cells_and_holds_their_shift(tmp_path, alignment, pdk_root):
    text = CHAIN.replace("[layout]\n", f'[layout]\ncolumns = ["{alignment}"]\n')
    text = text.replace('name = "I2"\ncell = "inv"', 'name = "I2"\ncell = "inv"\nshift = 0.5')
    block = blocks.draw(load(tmp_path, text))
    placed = {item.name: item for item in block.placed}
    widest = placed["G1"].box[2] - placed["I1"].x
    alone = placed["I2"].drawn.width
    column = max(widest, alone + 500 * (2 if alignment == "center" else 1))
    free = column - alone
    expected = {"left": 500, "center": free // 2 + 500, "right": free}[alignment]
    assert placed["I2"].x - blocks.MARGIN == expected
    assert block.width == blocks.MARGIN + column + blocks.MARGIN


def test_an_instance_port_left_out_stops_the_build(tmp_path, monkeypatch, capsys, pdk_root):
    text = CHAIN.replace('nets = { a = "m", y = "y", vdd = "vdd", vss = "vss" }', 'nets = { a = "m", vdd = "vdd", vss = "vss" }')
    with pytest.raises(description.DescriptionError):
        load(tmp_path, text)
    monkeypatch.setattr("thorn_timer.__main__.CELLS", tmp_path)
    assert main(["build", "--out", str(tmp_path / "out"), "chain"]) == 1
    assert "port y of inv is left unconnected" in capsys.readouterr().err


def test_a_block_of_an_undrawn_cell_is_refused(tmp_path, pdk_root):
    inner = CHAIN.replace('name = "chain"', 'name = "inner"').replace("\n[layout]\ntop = [\"y\"]\nbottom = [\"a\", \"vdd\", \"vss\"]\n", "")
    for key in ("row = 0\n", "row = 1\n", "order = 0\n", "order = 1\n", 'mirror = "x"\n'):
        inner = inner.replace(key, "")
    load(tmp_path, inner, "inner")
    outer = ('[cell]\nname = "outer"\n\n[[port]]\nname = "a"\ndirection = "input"\n\n[[port]]\nname = "y"\n'
             'direction = "output"\n\n[[port]]\nname = "vdd"\ndirection = "power"\n\n[[port]]\nname = "vss"\n'
             'direction = "ground"\n\n[[instance]]\nname = "X1"\ncell = "inner"\n'
             'nets = { a = "a", y = "y", vdd = "vdd", vss = "vss" }\nrow = 0\norder = 0\n\n'
             '[layout]\ntop = ["y"]\nbottom = ["a", "vdd", "vss"]\n')
    with pytest.raises(blocks.RouteError, match="cell inner has no"):
        blocks.draw(load(tmp_path, outer, "outer"))


# SHORTS
@pytest.mark.parametrize("gap, short", [(295, True), (300, False)])
def test_two_nets_closer_than_the_met3_spacing_short(gap, short):
    first = ("met3", (0, 0, 300, 1000), "a", "route")
    second = ("met3", (300 + gap, 0, 600 + gap, 1000), "b", "route")
    for wires in ([first, second], [second, first]):
        assert (blocks.shorts(wires) is not None) == short


@pytest.mark.parametrize("layer, size, space", [
    ("via", primitives.VIA, primitives.VIA_SPACE),
    ("via2", primitives.VIA2, primitives.VIA2_SPACE),
    ("via3", primitives.VIA3, primitives.VIA3_SPACE),
])
@pytest.mark.parametrize("closer, short", [(primitives.GRID, True), (0, False)])
def test_two_cuts_closer_than_their_spacing_short(layer, size, space, closer, short):
    gap = space - closer
    first = (layer, (0, 0, size, size), "a", "route")
    second = (layer, (size + gap, 0, 2 * size + gap, size), "b", "route")
    for wires in ([first, second], [second, first]):
        assert (blocks.shorts(wires) is not None) == short


def test_a_layer_without_a_spacing_rule_is_refused():
    with pytest.raises(blocks.RouteError, match="no spacing rule for mcon"):
        blocks.shorts([("mcon", (0, 0, 170, 170), "a", "route")])


def test_one_net_may_touch_itself_and_a_child_keeps_its_own_metal():
    assert blocks.shorts([("met3", (0, 0, 300, 1000), "a", "route"), ("met3", (200, 0, 500, 1000), "a", "route")]) is None
    assert blocks.shorts([("met2", (0, 0, 300, 300), None, "X1"), ("met2", (0, 0, 300, 300), "a", "X1")]) is None
    found = blocks.shorts([("met2", (0, 0, 300, 300), None, "X1"), ("met2", (100, 100, 200, 200), "a", "route")])
    assert found is not None and found[0] == "met2"


def test_the_tree_routes_with_balanced_leaf_paths(pdk_root):
    cell = description.load(CELLS / "wta_tree.toml")
    block = blocks.draw(cell)
    lengths = wta_tree.leaf_paths(block, cell)
    assert sorted(lengths) == [f"N1_{node}" for node in range(8)]
    assert max(lengths.values()) < 1.3 * min(lengths.values())


@pytest.mark.parametrize("lengths", [{"N1_0": 101, "N1_1": 100}, {"N1_1": 100, "N1_0": 101}])
def test_the_longest_and_shortest_leaf_wire_are_picked_in_either_order(lengths):
    assert wta_tree.extremes(lengths) == ("N1_0", "N1_1")


def test_no_leaf_wire_is_refused():
    with pytest.raises(ValueError, match="no leaf-to-root wire"):
        wta_tree.extremes({})


# DESCRIPTION
@pytest.mark.parametrize("change, message", [
    (("row = 1\norder = 0\n", "order = 0\n"), "missing row"),
    (('mirror = "x"', 'mirror = "z"'), "mirror 'z' is not one of"),
    (('bottom = ["a", "vdd", "vss"]', 'bottom = ["a", "vdd"]'), "port vss has no edge"),
    (('top = ["y"]', 'top = ["y", "a"]'), "port a is on more than one edge"),
    (("row = 1\norder = 0\n", "row = 0\norder = 1\n"), "instance G1: row 0 order 1 is taken by I2"),
    (("row = 1\n", "row = -1\n"), "row must be a whole number from 0"),
    (('top = ["y"]', 'top = ["y"]\nrow_gap = 1.0'), "row_gap: must be at least 1.3 um"),
    (('top = ["y"]', 'top = ["y"]\ncolumns = ["middle"]'), "columns: must list the alignment of each column"),
    (("row = 1\norder = 0\n", "row = 1\norder = 0\ncolumn = 1\n"), "column 1 is not among the 1 columns"),
    (("row = 1\norder = 0\n", "row = 1\norder = 0\nshift = 0.0012\n"), "instance I2 shift: 0.0012 um is off the 5 nm grid"),
])
def test_a_garbled_placement_is_refused(tmp_path, change, message, pdk_root):
    old, new = change
    assert old in CHAIN
    with pytest.raises(description.DescriptionError, match=message):
        load(tmp_path, CHAIN.replace(old, new, 1))


def test_placement_without_a_layout_is_refused(tmp_path, pdk_root):
    text = CHAIN[:CHAIN.index("[layout]")]
    with pytest.raises(description.DescriptionError, match="place an instance, but the cell has no"):
        load(tmp_path, text)


# WIRE CAPACITANCE
# Per-length capacitance to substrate from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef): area in aF/um2
# and edge in aF/um, for the 330 nm met3 branches and the 300 nm met4 trunks
MET3_AF_PER_UM = 0.33 * 12.3729 + 2 * 40.989
MET4_AF_PER_UM = 0.30 * 8.41537 + 2 * 36.676
MAGIC = """gds read {gds}
load wta_tree
extract all
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def test_the_longest_leaf_route_alone_has_the_capacitance_of_its_length(tmp_path, pdk_root):
    import subprocess

    from thorn_timer import views

    cell = description.load(CELLS / "wta_tree.toml")
    block = blocks.draw(cell)
    lengths = wta_tree.leaf_paths(block, cell)
    longest, _ = wta_tree.extremes(lengths)
    hops = wta_tree.leaf_routes(cell)[longest]

    # Hand calculation from the router's lengths: every hop is a two-pin net, with a spine on met3 between its
    # trunks where its pins lie in different rows
    hand = 0.0
    for net, _, _ in hops:
        pins = {owner: branch for owner, branch in block.branches[net].items() if not owner.startswith("spine")}
        spines = [branch for owner, branch in block.branches[net].items() if owner.startswith("spine")]
        assert len(pins) == 2
        met3 = (sum(abs(y_track - y_pin) for _, y_pin, y_track in pins.values())
                + sum(high - low for _, low, high in spines)) / 1000
        met4 = sum(high - low for _, low, high in block.trunks[net]) / 1000
        hand += met3 * MET3_AF_PER_UM + met4 * MET4_AF_PER_UM

    # Magic on the wires of the path alone, each net labelled on its trunk. Neighbours are left out, so the
    # figure is the wire's own capacitance to substrate that the hand calculation gives.
    alone = primitives.Shapes()
    for layer, box, net in block.wires:
        if net in {hop[0] for hop in hops}:
            alone.add(layer, *box)
    for net, _, _ in hops:
        y, low, high = block.trunks[net][0]
        alone.labels.append(("met4", net, (low + high) // 2, y))
    views.write_gds("wta_tree", alone, tmp_path / "routes.gds")
    (tmp_path / "extract.tcl").write_text(MAGIC.format(gds=tmp_path / "routes.gds", out=tmp_path / "routes.spice"))
    rc = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tmp_path / "extract.tcl")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=300)
    extracted = {net: 0.0 for net, _, _ in hops}
    for line in (tmp_path / "routes.spice").read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4:
            value = float(fields[3].rstrip("fF")) * (1e3 if fields[3].endswith("f") else 1e18)
            for node in fields[1:3]:
                if node in extracted:
                    extracted[node] += value
    assert all(value > 0 for value in extracted.values()), extracted
    ratio = sum(extracted.values()) / hand
    print(f"path from {longest}: Magic {sum(extracted.values()):.0f} aF against {hand:.0f} aF by hand")
    assert 0.7 < ratio < 1.4, f"Magic {sum(extracted.values()):.0f} aF against {hand:.0f} aF by hand"


# KEEP-OUTS
@pytest.mark.parametrize("side, grow", [(2995, 0), (3000, 100)])
def test_a_wide_shape_keeps_the_wider_spacing(side, grow):
    box = (0, 0, side, 5000)
    assert blocks.keep_out("met4", box, []) == (-grow, -grow, side + grow, 5000 + grow)
    assert blocks.keep_out("met3", box, [(9000, 0, 10000, 1000)]) == (-grow, -grow, side + grow, 5000 + grow)


def test_a_bottom_plate_keeps_met3_1_2_um_away():
    capm = (140, 140, 1140, 1140)
    assert blocks.keep_out("met3", (0, 0, 1280, 1280), [capm]) == (-900, -900, 2180, 2180)
    assert blocks.keep_out("met4", (140, 140, 1140, 1140), [capm]) == (140, 140, 1140, 1140)


# MIM CELLS AND WELL NETS
TOY = CASES / "blocks" / "mim_toy"


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def test_the_toy_block_routes_to_the_mim_pins_and_leaves_the_well_net_alone(pdk_root):
    cell = description.load(TOY / "mim_toy.toml")
    block = blocks.draw(cell)
    assert blocks.shorts([(layer, box, net, "route") for layer, box, net in block.wires]) is None
    assert {"C1.top", "B1.y", "y"} <= set(block.branches["y"]) and {"C1.bottom", "I1.y", "B1.a"} <= set(block.branches["m"])
    assert "B1.vh" in block.branches["vdd"]
    assert "tw" not in block.trunks and "tw" not in block.branches
    assert all(net != "tw" for _, _, net in block.wires)


def test_the_toy_block_keeps_its_routes_off_the_mim_plates(pdk_root):
    block = blocks.draw(description.load(TOY / "mim_toy.toml"))
    capacitor = next(item for item in block.placed if item.name == "C1")
    (capm,) = [capacitor.place(box) for box in capacitor.drawn.shapes.rects["capm"]]
    bottom = next(capacitor.place(box) for box in capacitor.drawn.shapes.rects["met3"]
                  if _gap(capacitor.place(box), capm) == 0 and capacitor.place(box)[0] < capm[0])
    top = next(capacitor.place(box) for box in capacitor.drawn.shapes.rects["met4"] if capacitor.place(box) == capm)
    routed = [(layer, box) for layer, box, _ in block.wires]
    assert min(_gap(box, bottom) for layer, box in routed if layer == "met3") >= 1200
    assert min(_gap(box, top) for layer, box in routed if layer == "met4") >= blocks.WIDE_SPACE


def test_a_well_net_without_its_marker_stops_the_build(tmp_path, monkeypatch, capsys, pdk_root):
    for path in TOY.glob("*.toml"):
        shutil.copy(path, tmp_path / path.name)
    text = (TOY / "mim_toy.toml").read_text()
    assert "well = true\n" in text
    (tmp_path / "mim_toy.toml").write_text(text.replace("well = true\n", ""))
    monkeypatch.setattr("thorn_timer.__main__.CELLS", tmp_path)
    assert main(["build", "--out", str(tmp_path / "out"), "mim_toy"]) == 1
    assert "boot's power port t must be on vdd" in capsys.readouterr().err


def test_a_well_marker_on_a_mim_cell_is_refused(tmp_path, pdk_root):
    for path in TOY.glob("*.toml"):
        shutil.copy(path, tmp_path / path.name)
    text = (TOY / "mim_toy.toml").read_text().replace('nets = { top = "y", bottom = "m" }', 'nets = { top = "y", bottom = "m" }\nwell = true')
    (tmp_path / "mim_toy.toml").write_text(text)
    with pytest.raises(description.DescriptionError, match="instance C1: well = true, but cap5 has no power port"):
        description.load(tmp_path / "mim_toy.toml")


def test_the_router_still_refuses_a_lone_terminal_that_is_no_well(tmp_path, pdk_root):
    cell = description.load(TOY / "mim_toy.toml")
    changed = description.Cell(**{**cell.__dict__, "cell_instances": tuple(
        description.CellInstance(**{**instance.__dict__, "well": False}) for instance in cell.cell_instances)})
    with pytest.raises(blocks.RouteError, match="net tw: only B1.t reaches it"):
        blocks.draw(changed)
