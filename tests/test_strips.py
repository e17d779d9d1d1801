import pytest

from thorn_timer import description
from thorn_timer.extracted import draw_and_extract
from thorn_timer.layout import strips
from conftest import ROOT

CELLS = ROOT / "thorn_timer" / "cells"


@pytest.fixture(scope="module")
def or_node():
    return description.load(CELLS / "or_node.toml")


def _with_strips(cell, nmos, pmos=None):
    return description.Cell(**{**cell.__dict__, "nmos_strips": nmos, "pmos_strips": pmos or cell.pmos_strips})


def _sequence(strip):
    return [item.net if isinstance(item, strips.Diffusion) else item.device for item in strip.items]


# STRIP FORMATION

def test_a_series_stack_shares_an_uncontacted_node():
    nand2 = description.load(CELLS / "nand2.toml")
    (strip,) = strips.strips(nand2, "n")
    assert _sequence(strip) == ["vss", "MNB", "m", "MNA", "y"]
    assert [item.contacted for item in strip.items if isinstance(item, strips.Diffusion)] == [True, False, True]


def test_a_parallel_pair_shares_its_drain():
    nor2 = description.load(CELLS / "nor2.toml")
    (strip,) = strips.strips(nor2, "n")
    assert _sequence(strip) == ["vss", "MNA", "y", "MNB", "vss"]
    assert strip.items[2].devices == (("MNA", "d"), ("MNB", "d"))


def test_a_device_alone_gets_both_ends_of_its_strip(or_node):
    cell = _with_strips(or_node, (("MYN",),) + tuple(s for s in or_node.nmos_strips if "MYN" not in s))
    strip = strips.strips(cell, "n")[0]
    assert _sequence(strip) == ["vss", "MYN", "y"]
    assert [item.length for item in strip.items if isinstance(item, strips.Diffusion)] == [strips.OUTER] * 2


def test_an_order_that_does_not_join_is_reordered_over_the_shared_nodes(or_node):
    instances = {i.name: i for i in or_node.instances}
    found = strips.order(["MA", "MFOOT", "MB"], instances, {})
    names = [name for name, _, _ in found]
    assert sorted(names) == ["MA", "MB", "MFOOT"]
    for (_, left, _), (_, right, _) in zip(found, found[1:]):
        assert left[-1] == right[0]


def test_devices_that_share_nothing_cannot_form_a_strip(or_node):
    instances = {i.name: i for i in or_node.instances}
    with pytest.raises(strips.StripError, match="MFOOT, MLNA2 cannot stand in one strip"):
        strips.order(["MFOOT", "MLNA2"], instances, {})


def test_a_garbled_strip_list_fails():
    text = (CELLS / "nand2.toml").read_text()
    with pytest.raises(description.DescriptionError, match="listed twice"):
        description.parse(text.replace('nmos = [["MNB", "MNA"]]', 'nmos = [["MNB", "MNA"], ["MNA"]]'), "twice")
    with pytest.raises(description.DescriptionError, match="list of strips"):
        description.parse(text.replace('nmos = [["MNB", "MNA"]]', 'nmos = [["MNB", 3]]'), "number")
    with pytest.raises(description.DescriptionError, match="not nMOS MPA"):
        description.parse(text.replace('nmos = [["MNB", "MNA"]]', 'nmos = [["MNB", "MNA", "MPA"]]'), "polarity")


def test_fingers_that_leave_the_grid_fail(or_node):
    cell = description.Cell(**{**or_node.__dict__, "fingers": {**or_node.fingers, "MLNA": 4}})
    with pytest.raises(strips.StripError, match="MLNA: 2.37 um does not split into 4 fingers"):
        strips.build(cell, ("MLNA",))


# DIFFUSION LENGTHS BY HAND
# licon 0.17 um, licon to gate 0.055 um (licon.11), diffusion beyond a licon 0.06 um at an end (licon.5c) and
# 0.04 um at a side (licon.5a), poly to diffusion 0.075 um (poly.4), diffusion beyond a gate 0.25 um (poly.7).

def test_the_diffusion_lengths_follow_the_contact_and_poly_rules():
    assert strips.INNER == 55 + 170 + 55 == 280
    assert strips.OUTER == 55 + 170 + 60 == 285
    assert strips.STEPPED == 75 + 40 + 170 + 55 == 340
    assert min(strips.INNER, strips.OUTER, strips.STEPPED - strips.POLY_DIFF_SPACE) >= strips.DIFF_BEYOND_GATE


# JUNCTIONS BY HAND

def _line(text, name):
    fields = next(line for line in text.splitlines() if line.startswith(f"X{name} ")).split()
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


def test_an_outer_diffusion(or_node):
    # MB's source f ends the first nMOS strip: 4 um by 0.285 um
    sizes = _line(description.spice(or_node), "MB")
    assert sizes["as"] == pytest.approx(4.0 * 0.285, abs=1e-4)
    assert sizes["ps"] == pytest.approx(2 * (4.0 + 0.285), abs=1e-3)


def test_a_shared_diffusion_is_split_in_half(or_node):
    # MA and MB share x, 4 um by 0.28 um, and each takes half of its area and perimeter
    text = description.spice(or_node)
    for name in ("MA", "MB"):
        sizes = _line(text, name)
        assert sizes["ad"] == pytest.approx(4.0 * 0.28 / 2, abs=1e-4)
        assert sizes["pd"] == pytest.approx(4.0 + 0.28, abs=1e-3)


def test_a_finger_pair_keeps_its_inner_drain_whole(or_node):
    # MYP is two fingers of 3.88 um with y between them, 0.28 um long
    sizes = _line(description.spice(or_node), "MYP")
    assert sizes["nf"] == 2
    assert sizes["ad"] == pytest.approx(3.88 * 0.28, abs=1e-4)
    assert sizes["pd"] == pytest.approx(2 * (3.88 + 0.28), abs=1e-3)


def test_a_stepped_series_node(or_node):
    # n1 joins MLNA2 (1.18 um) and MLNA (2.37 um): the narrow width over 0.34 um and the rest over 0.265 um
    sizes = _line(description.spice(or_node), "MLNA2")
    assert sizes["as"] == pytest.approx((1.18 * 0.34 + (2.37 - 1.18) * 0.265) / 2, abs=1e-4)
    assert sizes["ps"] == pytest.approx(2.37 + 0.34, abs=1e-3)


def test_the_junctions_match_the_extraction_of_the_drawn_cell(tmp_path, or_node, pdk_root):
    _, netlist = draw_and_extract(or_node, tmp_path)
    extracted = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = {key: float(value) for key, value in (f.split("=") for f in fields if "=" in f)}
            extracted.setdefault(tuple(fields[1:4]), []).append(sizes)
    schematic = description.spice(or_node)
    # MB: drain x, gate b, source f; MYP's two fingers: drain y, gate x, source vdd
    (mb,) = extracted[("x", "b", "f")]
    assert (mb["ad"], mb["as"]) == pytest.approx((_line(schematic, "MB")["ad"], _line(schematic, "MB")["as"]), abs=1e-4)
    assert (mb["pd"], mb["ps"]) == pytest.approx((_line(schematic, "MB")["pd"], _line(schematic, "MB")["ps"]), abs=1e-3)
    fingers = extracted.get(("y", "x", "vdd"), []) + [
        {"ad": f["as"], "as": f["ad"], "pd": f["ps"], "ps": f["pd"]} for f in extracted.get(("vdd", "x", "y"), [])]
    assert len(fingers) == 2
    assert sum(f["ad"] for f in fingers) == pytest.approx(_line(schematic, "MYP")["ad"], abs=1e-4)
    assert sum(f["as"] for f in fingers) == pytest.approx(_line(schematic, "MYP")["as"], abs=1e-4)
