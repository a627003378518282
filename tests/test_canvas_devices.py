# ---------------------------------------------------------------------------
# test_canvas_devices.py  lv devices, narrow and long fingers on the canvas
# ---------------------------------------------------------------------------

import dataclasses

import pytest

from esvio import kit
from esvio.canvas import Canvas, Rect
from esvio.template import load

SITES = 30


@pytest.fixture(scope="module")
def spec():
    return load()


def canvas_with(spec, thin=None):
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    canvas.rails()
    canvas.nwell()
    canvas.rings()
    canvas.regions(thin=thin)
    return canvas


def shapes(canvas, layer):
    return [box for name, box in canvas.drawing.shapes if name == layer]


# Thin stretch of the NMOS region

def test_thin_stretch_splits_the_oxide(spec):
    canvas = canvas_with(spec, thin=(4.0, 6.0))
    nmos = [box for box in shapes(canvas, "ThickGateOx") if box.top < spec["wells.nwell_edge"]]
    assert [(box.left, box.right) for box in nmos] == [(0.76, 4.0), (6.0, pytest.approx(canvas.width - 0.76))]


def test_lv_nmos_in_the_thin_stretch(spec):
    canvas = canvas_with(spec, thin=(4.0, 6.0))
    device = canvas.transistor("nmos", 5.0, 0.13, 0.50, thin=True)
    assert device.model == "sg13_lv_nmos"
    oxide = [box for box in canvas.oxides if box.top < spec["wells.nwell_edge"]]
    activ = Rect(device.source_diffusion.left, device.source_diffusion.bottom,
                 device.drain_diffusion.right, device.drain_diffusion.top)
    assert min(activ.space(box) for box in oxide) >= kit.rule("TGO.b")


# Activ reaches 0.405 um either side of the gate centre
@pytest.mark.parametrize("x", [4.67, 5.33])
def test_lv_nmos_just_inside_tgo_b_is_refused(spec, x):
    canvas = canvas_with(spec, thin=(4.0, 6.0))
    with pytest.raises(ValueError, match="closer than TGO.b"):
        canvas.transistor("nmos", x, 0.13, 0.50, thin=True)


@pytest.mark.parametrize("x", [4.675, 5.325])
def test_lv_nmos_just_past_tgo_b_is_drawn(spec, x):
    canvas = canvas_with(spec, thin=(4.0, 6.0))
    canvas.transistor("nmos", x, 0.13, 0.50, thin=True)


def test_lv_device_inside_the_oxide_is_refused(spec):
    canvas = canvas_with(spec)
    with pytest.raises(ValueError, match="sg13_lv_nmos .* closer than TGO.b"):
        canvas.transistor("nmos", 5.0, 0.13, 0.50, thin=True)


def test_oxide_drawn_over_an_lv_device_is_refused(spec):
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    canvas.transistor("nmos", 5.0, 0.13, 0.50, thin=True)
    with pytest.raises(ValueError, match="closer than TGO"):
        canvas.regions()


def test_hv_device_in_the_thin_stretch_is_refused(spec):
    canvas = canvas_with(spec, thin=(4.0, 6.0))
    with pytest.raises(ValueError, match="sg13_hv_nmos .* in no ThickGateOx"):
        canvas.transistor("nmos", 5.0, 0.60, 1.00)


def test_thin_stretch_at_the_region_end(spec):
    canvas = canvas_with(spec, thin=(0.76, 4.0))
    nmos = [box for box in shapes(canvas, "ThickGateOx") if box.top < spec["wells.nwell_edge"]]
    assert [(box.left, box.right) for box in nmos] == [(4.0, pytest.approx(canvas.width - 0.76))]


@pytest.mark.parametrize("thin", [(0.5, 2.0), (4.0, 4.5), (1.2, 4.0)])
def test_bad_thin_stretch_is_refused(spec, thin):
    # outside the oxide, narrower than TGO.e, oxide left of it narrower than TGO.f
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    with pytest.raises(ValueError, match="thin stretch|TGO.f"):
        canvas.regions(thin=thin)


# VDDL island

def test_thin_island_has_no_oxide(spec):
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    canvas.island(3.0, 6.0, thin=True)
    assert not shapes(canvas, "ThickGateOx")
    device = canvas.transistor("pmos", 4.5, 0.13, 1.00, oxide=spec["islands.oxide"], thin=True)
    assert device.model == "sg13_lv_pmos"


def test_hv_device_in_a_thin_island_is_refused(spec):
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    canvas.island(3.0, 6.0, thin=True)
    with pytest.raises(ValueError, match="in no ThickGateOx"):
        canvas.transistor("pmos", 4.5, 0.50, 1.00, oxide=spec["islands.oxide"])


def test_thin_island_needs_the_template_flag(spec):
    values = dict(spec.values) | {"islands.lv_outside_oxide": False}
    canvas = Canvas(dataclasses.replace(spec, values=values), "esvio_test", sites=SITES)
    with pytest.raises(ValueError, match="inside ThickGateOx"):
        canvas.island(3.0, 6.0, thin=True)


# Narrow and long fingers

def test_narrow_finger_gets_contact_pads(spec):
    canvas = canvas_with(spec)
    device = canvas.transistor("pmos", 7.0, 3.00, 0.15)
    pad = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    for diffusion in (device.source_diffusion, device.drain_diffusion):
        assert diffusion.top - diffusion.bottom == pytest.approx(pad)
    assert device.drain_diffusion.left - 8.5 == pytest.approx(kit.rule("Gat.d"))
    assert 5.5 - device.source_diffusion.right == pytest.approx(kit.rule("Gat.d"))
    oxide = next(box for box in canvas.oxides if box.bottom > spec["wells.nwell_edge"])
    assert device.source_diffusion.bottom - oxide.bottom >= kit.rule("TGO.a") - 1e-9
    assert device.source_diffusion.top <= oxide.top - kit.rule("TGO.a") + 1e-9


def test_narrow_finger_contacts_keep_cnt_f(spec):
    canvas = canvas_with(spec)
    before = len(shapes(canvas, "Cont"))
    device = canvas.transistor("nmos", 7.0, 3.00, 0.15)
    contacts = shapes(canvas, "Cont")[before:]
    assert len(contacts) == 3
    source, drain = contacts[0], contacts[1]
    assert 5.5 - source.right >= kit.rule("Cnt.f") - 1e-9
    assert drain.left - 8.5 >= kit.rule("Cnt.f") - 1e-9
    assert device.width == 0.15


@pytest.mark.parametrize("tap, ok", [(4.10, True), (-4.10, True), (4.105, False), (-4.105, False)])
def test_gate_contact_along_a_long_gate(spec, tap, ok):
    canvas = canvas_with(spec)
    if ok:
        device = canvas.transistor("nmos", 7.0, 8.50, 0.30, tap=tap)
        assert device.gate.centre[0] == pytest.approx(7.0 + tap)
    else:
        with pytest.raises(ValueError, match="leaves a 8.5 um gate"):
            canvas.transistor("nmos", 7.0, 8.50, 0.30, tap=tap)


def test_short_gate_landing_keeps_m1_b(spec):
    canvas = Canvas(spec, "esvio_test", sites=SITES)
    canvas.island(3.0, 6.0, thin=True)
    device = canvas.transistor("pmos", 4.5, 0.13, 1.00, oxide=spec["islands.oxide"], thin=True)
    for landing in (device.source, device.drain):
        dx = max(landing.left - device.gate.right, device.gate.left - landing.right)
        dy = max(landing.bottom - device.gate.top, device.gate.bottom - landing.top)
        assert (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5 >= kit.rule("M1.b") - 1e-9


def test_pmos_gate_pad_above(spec):
    canvas = canvas_with(spec)
    device = canvas.transistor("pmos", 7.0, 0.50, 2.00, pad="up")
    assert device.gate.bottom > device.source.top


def test_unknown_pad_side_is_refused(spec):
    canvas = canvas_with(spec)
    with pytest.raises(ValueError, match="neither up nor down"):
        canvas.transistor("pmos", 7.0, 0.50, 2.00, pad="left")


def test_rect_space_in_both_orders():
    low, high = Rect(0, 0, 1, 1), Rect(1.3, 2.0, 2, 3)
    assert low.space(high) == high.space(low) == pytest.approx(1.0)
    assert Rect(0, 0, 1, 1).space(Rect(0.5, 0.5, 2, 2)) == 0
