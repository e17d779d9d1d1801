import pytest

from thorn_timer.layout import primitives as p


def test_fingers_alternate_columns_and_gates():
    shapes = p.Shapes()
    transistor = p.mosfet(shapes, "n", 840, 150, 1000, 0, 800, fingers=2)
    assert transistor.columns == [1000, 2600, 4200]
    assert transistor.gates == [1800, 3400]
    assert len(shapes.rects["poly"]) == 2
    assert len(shapes.rects["licon"]) == 3 * len(transistor.licon_centres)


def test_a_native_device_carries_its_markers():
    shapes = p.Shapes()
    p.mosfet(shapes, "n", 2000, 500, 1000, 0, 800, thick=True, native=True)
    for layer in ("hvi", "native", "lvtn", "nsdm"):
        assert layer in shapes.rects


def test_a_thick_device_without_the_native_marker_has_no_lvt_marker():
    shapes = p.Shapes()
    p.mosfet(shapes, "n", 1000, 500, 1000, 0, 800, thick=True)
    assert "hvi" in shapes.rects and "lvtn" not in shapes.rects and "native" not in shapes.rects


def test_a_pmos_gets_a_well_only_when_asked():
    alone, in_row = p.Shapes(), p.Shapes()
    p.mosfet(alone, "p", 840, 350, 1000, 0, 800, well=True)
    p.mosfet(in_row, "p", 840, 350, 1000, 0, 800)
    diff = alone.rects["diff"][0]
    assert alone.rects["nwell"] == [(diff[0] - 180, diff[1] - 180, diff[2] + 180, diff[3] + 180)]
    assert "nwell" not in in_row.rects


def test_a_pitch_too_short_for_the_gate_is_refused():
    with pytest.raises(p.DrawError, match="no room between a contact"):
        p.mosfet(p.Shapes(), "n", 840, 1500, 0, 0, 800)


def test_the_mim_vias_keep_inside_the_plate():
    shapes = p.Shapes()
    top, bottom = p.mim_capacitor(shapes, 5000, 4000, 0, 0)
    capm = shapes.rects["capm"][0]
    assert bottom == (-140, -140, 5140, 4140)
    for x0, y0, x1, y1 in shapes.rects["via3"]:
        assert x0 - capm[0] >= 140 and capm[2] - x1 >= 140 and y0 - capm[1] >= 140 and capm[3] - y1 >= 140


def test_a_tap_ring_is_closed():
    shapes = p.Shapes()
    outer = p.tap_ring(shapes, "n", (0, 0, 4000, 3000))
    assert outer == (-410, -410, 4410, 3410)
    assert len(shapes.rects["tap"]) == 4 and "nwell" in shapes.rects


def test_a_via_stack_meets_the_least_areas():
    shapes = p.Shapes()
    p.via_stack(shapes, 0, 0, "li", "met4")
    for layer, least in p.LEAST_AREA.items():
        assert max((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in shapes.rects[layer]) >= least


def test_a_via_stack_must_go_up():
    with pytest.raises(p.DrawError, match="no via stack from met2 to met1"):
        p.via_stack(p.Shapes(), 0, 0, "met2", "met1")


def test_a_shape_off_the_grid_is_refused():
    with pytest.raises(p.DrawError, match="off the 5 nm grid"):
        p.Shapes().add("met1", 0, 0, 263, 400)
