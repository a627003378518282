# ---------------------------------------------------------------------------
# test_port_cells.py  predriver path and clamping bias generators
# ---------------------------------------------------------------------------

import pytest

from esvio import kit, netlist, registry, template
from esvio.canvas import THIN_MODEL
from esvio.cells import generator
from esvio.paths import ROOT

CELLS = ["esvio_level_up", "esvio_vddl_detector", "esvio_predriver", "esvio_clamp_bias"]


@pytest.fixture(scope="module")
def spec():
    return template.load()


@pytest.mark.parametrize("name", CELLS)
def test_drawn_devices_are_the_schematic(spec, name):
    drawing = generator(name).draw(spec).finish()
    drawn = sorted((device.model, round(device.length, 3), round(device.width, 3)) for device in drawing.devices)
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
    written = sorted((device.model, round(device.length * 1e6, 3), round(device.width * 1e6, 3))
                     for device in circuit.devices)
    assert drawn == written


@pytest.mark.parametrize("name", CELLS)
def test_fits_between_taps(spec, name):
    assert registry.entry(name).sites <= spec["taps.widest_cell_sites"]


def test_level_up_oxide_covers_only_hv_devices(spec):
    drawing = generator("esvio_level_up").draw(spec).finish()
    oxide = [box for layer, box in drawing.shapes if layer == "ThickGateOx"]
    for device in drawing.devices:
        if device.model in THIN_MODEL.values():
            assert min(device.activ.space(box) for box in oxide) >= kit.rule("TGO.b") - 1e-9
        else:
            assert any(box.holds(device.activ.grown(kit.rule("TGO.a"))) for box in oxide)


def test_level_up_island_is_apart_from_the_vdd_wells(spec):
    drawing = generator("esvio_level_up").draw(spec).finish()
    wells = sorted((box for layer, box in drawing.shapes if layer == "NWell"), key=lambda box: box.left)
    low, high = spec["islands.nwell"]
    island = next(box for box in wells if (box.bottom, box.top) == (low, high))
    others = [box for box in wells if box is not island]
    assert min(island.space(box) for box in others) >= spec["islands.side_clearance"] - 1e-9


def test_detector_chain_is_one_diffusion(spec):
    drawing = generator("esvio_vddl_detector").draw(spec).finish()
    narrow = sorted((device for device in drawing.devices if device.kind == "pmos" and device.width == 0.30),
                    key=lambda device: device.channel.left)
    chain = narrow[:4]        # MP1, MP2A, MP2B, MP6; the first inverter's MP3 lies to their right
    assert [device.length for device in chain] == [3.00, 2.50, 0.50, 0.50]
    activ = [box for layer, box in drawing.shapes if layer == "Activ"]
    for left, right in zip(chain, chain[1:]):
        gap = (left.activ.right, right.activ.left)
        assert any((box.left, box.right) == gap and box.bottom <= left.channel.bottom and box.top >= left.channel.top
                   for box in activ), gap


@pytest.mark.parametrize("name", ["esvio_level_up", "esvio_vddl_detector"])
def test_vddl_pin_on_its_track(spec, name):
    drawing = generator(name).draw(spec).finish()
    pin = next(pin for pin in drawing.pins if pin.name == "VDDL")
    assert pin.layer == "Metal3"
    assert pin.rect.centre[1] == pytest.approx(spec["metal3.vddl_offsets"][0])
    metal3 = [box for layer, box in drawing.shapes if layer == "Metal3"]
    assert all(box.bottom <= pin.rect.top and box.top >= pin.rect.bottom for box in metal3)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_on_the_pin_grid(spec, name):
    drawing = generator(name).draw(spec).finish()
    for pin in drawing.pins:
        if pin.layer == "Metal1" and pin.use == "SIGNAL":
            place = (pin.rect.centre[0] - spec["pins.offset"]) / spec["pins.grid"]
            assert place == pytest.approx(round(place), abs=1e-6), pin.name


def test_clamp_bias_chain_is_one_diffusion(spec):
    drawing = generator("esvio_clamp_bias").draw(spec).finish()
    lower, upper = sorted((device for device in drawing.devices if device.kind == "pmos"),
                          key=lambda device: device.channel.left)[:2]
    assert [(device.length, device.width) for device in (lower, upper)] == [(1.00, 0.30), (1.00, 0.30)]
    activ = [box for layer, box in drawing.shapes if layer == "Activ"]
    assert any((box.left, box.right) == (lower.activ.right, upper.activ.left) for box in activ)


def test_clamp_bias_pin_on_chain_and_start_up(spec):
    drawing = generator("esvio_clamp_bias").draw(spec).finish()
    pin = next(pin for pin in drawing.pins if pin.name == "VBIAS")
    upper = sorted((device for device in drawing.devices if device.kind == "pmos"),
                   key=lambda device: device.channel.left)[1]
    start = min((device for device in drawing.devices if device.kind == "nmos"), key=lambda device: device.channel.left)
    assert pin.rect.left <= start.source.centre[0] <= pin.rect.right
    assert pin.rect.bottom <= start.source.bottom
    metal = [box for layer, box in drawing.shapes if layer == "Metal1"]
    assert any(box.left <= upper.source.centre[0] and pin.rect.right <= box.right and
               box.bottom <= pin.rect.top <= box.top for box in metal)
