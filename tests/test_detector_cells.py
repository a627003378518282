# ---------------------------------------------------------------------------
# test_detector_cells.py  VDDIO and drive detector generators
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from esvio import kit, netlist, registry, template
from esvio.cells import generator
from esvio.paths import ROOT
from spice import ngspice, printed

CELLS = ["esvio_vddio_detector", "esvio_drive_detector"]


@pytest.fixture(scope="module")
def spec():
    return template.load()


def drawn(spec, name):
    return generator(name).draw(spec).finish()


def schematic(name):
    return netlist.read(ROOT / "cells" / f"{name}.spice")


@pytest.mark.parametrize("name", CELLS)
def test_drawn_devices_are_the_schematic(spec, name):
    devices = sorted((device.model, round(device.length, 3), round(device.width, 3))
                     for device in drawn(spec, name).devices)
    written = sorted((device.model, round(device.length * 1e6, 3), round(device.width * 1e6, 3))
                     for device in schematic(name).devices)
    assert devices == written


@pytest.mark.parametrize("name", CELLS)
def test_fits_between_taps(spec, name):
    assert registry.entry(name).sites <= spec["taps.widest_cell_sites"]


@pytest.mark.parametrize("name", CELLS)
def test_every_pmos_bulk_is_its_source(name):
    for device in schematic(name).devices:
        if device.model.endswith("pmos"):
            assert device.bulk == device.source, device.name


@pytest.mark.parametrize("name", CELLS)
def test_no_device_joins_vddio_to_vdd(name):
    for device in schematic(name).devices:
        assert {"VDD", "VDDIO"} - {device.drain, device.source, device.bulk}, device.name


def test_drive_detector_leaves_vdd_to_the_strips():
    circuit = schematic("esvio_drive_detector")
    assert "VDD" in circuit.ports
    assert all("VDD" not in (device.drain, device.gate, device.source, device.bulk) for device in circuit.devices)


@pytest.mark.parametrize("name", CELLS)
def test_vddio_pin_on_its_track(spec, name):
    drawing = drawn(spec, name)
    pin = next(pin for pin in drawing.pins if pin.name == "VDDIO")
    assert pin.layer == "Metal3"
    assert pin.rect.centre[1] == pytest.approx(spec["metal3.vddio_offsets"][0])


@pytest.mark.parametrize("name", CELLS)
def test_island_is_apart_from_the_vdd_wells(spec, name):
    wells = [box for layer, box in drawn(spec, name).shapes if layer == "NWell"]
    low, high = spec["islands.nwell"]
    island = next(box for box in wells if (box.bottom, box.top) == (low, high))
    others = [box for box in wells if box is not island]
    assert len(others) >= 2
    assert min(island.space(box) for box in others) >= spec["islands.side_clearance"] - 1e-9


@pytest.mark.parametrize("name", CELLS)
def test_vdd_band_at_both_side_edges(spec, name):
    drawing = drawn(spec, name)
    wells = [box for layer, box in drawing.shapes if layer == "NWell" and box.top == spec["wells.nwell_top"]]
    assert any(box.left == 0 for box in wells)
    assert any(box.right == pytest.approx(drawing.width) for box in wells)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_on_the_pin_grid(spec, name):
    for pin in drawn(spec, name).pins:
        if pin.layer == "Metal1" and pin.use == "SIGNAL":
            place = (pin.rect.centre[0] - spec["pins.offset"]) / spec["pins.grid"]
            assert place == pytest.approx(round(place), abs=1e-6), pin.name


@pytest.mark.parametrize("name, pins", [("esvio_vddio_detector", {"VL": "OUTPUT"}),
                                        ("esvio_drive_detector", {"VL": "INPUT", "VG4": "OUTPUT"})])
def test_signal_pins_and_directions(spec, name, pins):
    found = {pin.name: pin.direction for pin in drawn(spec, name).pins if pin.use == "SIGNAL"}
    assert found == pins


# VDDIO current while VDD ramps

RAMP_HEAD = """* detectors_ramp at tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3 vddio=3.3
.include {cells}/esvio_vddio_detector.spice
.include {cells}/esvio_drive_detector.spice
"""


def ramp_deck(tail: str = "") -> str:
    head = RAMP_HEAD.format(models=kit.path("libs.tech", "ngspice", "models"), cells=ROOT / "cells")
    body = (ROOT / "benches" / "detectors_ramp.sp").read_text()
    return head + body.replace(".endc", tail + ".endc")


def test_ramp_current_is_the_largest_of_both_sweeps(tmp_path):
    # the bench's figure against the largest |i| of the rising and falling
    # sweeps, read back from tables and taken in Python
    text = ngspice(tmp_path, ramp_deck("set wr_singlescale\nwrdata rising.txt dc1.vvddio#branch\n"
                                       "wrdata falling.txt vvddio#branch\n"))
    rising, falling = (np.loadtxt(tmp_path / f"{name}.txt") for name in ("rising", "falling"))
    largest = max(np.abs(rising[:, 1]).max(), np.abs(falling[:, 1]).max())
    assert printed(text, "ramp_vddio_current_a") == pytest.approx(largest, rel=1e-6)
    assert 1e-7 < largest < 1e-4
    assert rising[0, 0] < rising[-1, 0] and falling[0, 0] > falling[-1, 0]


def test_ramp_deck_without_cells_fails(tmp_path):
    text = ramp_deck().replace(".include", "* .include")
    with pytest.raises(AssertionError):
        ngspice(tmp_path, text)
