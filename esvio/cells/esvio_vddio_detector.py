# ---------------------------------------------------------------------------
# esvio_vddio_detector.py  VL from VDD and VDDIO, VDDIO island
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

SENSE = ((4.00, 0.30), (4.00, 0.30))     # MN1, MP1 (L, W)
OUTPUT = ((0.60, 0.50), (0.50, 1.00))    # MN2, MP2
SENSE_X = 6.31           # MN1 and MP1 gates, the least the island's ring and oxide allow
VL_PIN = 29              # MN2 and MP2 drains land on this pin
VDD_X = 2.00             # VDD gate net up to the rail, between the left strip and the island


def draw(template):
    canvas = Canvas(template, "esvio_vddio_detector")
    canvas.rails()
    rule = canvas.r
    finger = SENSE[1][0] / 2 + rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")

    # wells: VDD strip at the left edge, VDDIO island, VDD band to the right edge
    canvas.strip("left")
    island_left = template["islands.strip_width"] + template["islands.side_clearance"]
    ring = template["ring.ntap_side_inset"] + template["ring.width"] + rule("TGO.b")
    island_right = snap(SENSE_X + finger + rule("TGO.a") + ring)
    band_left = snap(island_right + template["islands.nwell_space"])
    ring_strip = canvas.island(island_left, island_right)
    canvas.nwell(left=band_left)
    canvas.rings(n_span=(band_left, canvas.width))
    canvas.regions(pmos_span=(band_left, canvas.width))
    oxide = template["islands.oxide"]

    # sense inverter: VDD in, X out, fed from VDDIO
    mn1 = canvas.transistor("nmos", SENSE_X, *SENSE[0], source="left")
    mp1 = canvas.transistor("pmos", SENSE_X, *SENSE[1], source="left", oxide=oxide)
    canvas.to_rail(mn1.source, "VSS")

    # output inverter: X in, VL out, fed from VDD
    vl_x = canvas.pin_x(VL_PIN)
    p_offset = OUTPUT[1][0] / 2 + rule("Cnt.f") + rule("Cnt.a") / 2
    n_offset = OUTPUT[0][0] / 2 + rule("Cnt.f") + rule("Cnt.a") / 2
    mn2 = canvas.transistor("nmos", snap(vl_x - n_offset), *OUTPUT[0], source="left")
    mp2 = canvas.transistor("pmos", snap(vl_x - p_offset), *OUTPUT[1], source="left")
    canvas.to_rail(mn2.source, "VSS")
    canvas.to_rail(mp2.source, "VDD")

    # VDDIO: MP1's source to the island strip, and a stub down to the Metal3 pin
    strip_y = ring_strip.centre[1]
    canvas.vertical(mp1.source.centre[0], mp1.source.bottom, strip_y, mp1.source.right - mp1.source.left)
    pin_y = template["metal3.vddio_offsets"][0]
    stub_x = snap(ring_strip.left + rule("Cnt.a") / 2 + rule("M1.c1"))
    canvas.vertical(stub_x, pin_y - rule("M1.a"), strip_y)
    canvas.via1(stub_x, pin_y)
    canvas.via2(stub_x, pin_y)
    canvas.supply_pin("VDDIO")

    # VDD: both sense gates, round the island's left side to the rail
    jog = canvas.track_near(template["wells.nwell_edge"])
    canvas.vertical(SENSE_X, mn1.gate.bottom, mp1.gate.top)
    canvas.path([(SENSE_X, jog), (VDD_X, jog)])
    canvas.vertical(VDD_X, jog, canvas.height)

    # X: sense drains, across to the output gates
    x_node = mn1.drain.centre[0]
    output_x = mp2.gate.centre[0]
    canvas.vertical(x_node, mn1.drain.bottom, mp1.drain.top)
    canvas.vertical(output_x, mn2.gate.bottom, mp2.gate.top, rule("M1.a"))
    canvas.path([(x_node, jog), (output_x, jog)])

    vl = canvas.vertical(vl_x, mn2.drain.bottom, mp2.drain.top)
    canvas.pin("VL", vl, "OUTPUT")
    return canvas
