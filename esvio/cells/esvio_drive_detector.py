# ---------------------------------------------------------------------------
# esvio_drive_detector.py  VG4 at VDDIO from VL, VDDIO island
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

FIRST = ((4.00, 0.30), (4.00, 0.30))     # MN1, MP1 (L, W)
SECOND = ((4.00, 0.30), (0.50, 1.00))    # MN2, MP2
VL_PIN = 13              # first inverter's gates
VG4_PIN = 28             # second inverter's drains land on this pin
VL_TRACK = 2.60          # MN2's source to VL over Metal2, below the VLB jog


def draw(template):
    canvas = Canvas(template, "esvio_drive_detector")
    canvas.rails()
    rule = canvas.r
    sd = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")

    # second inverter placed first, so its drains land on the VG4 pin
    vg4_x = canvas.pin_x(VG4_PIN)
    p_x = snap(vg4_x - SECOND[1][0] / 2 - rule("Cnt.f") - rule("Cnt.a") / 2)
    n_x = snap(vg4_x - SECOND[0][0] / 2 - rule("Cnt.f") - rule("Cnt.a") / 2)

    # wells: VDD strips at both side edges, VDDIO island between them
    strip = template["islands.strip_width"]
    canvas.strip("left")
    canvas.strip("right")
    island_left = strip + template["islands.side_clearance"]
    ring = template["ring.ntap_side_inset"] + template["ring.width"] + rule("TGO.b")
    island_right = snap(vg4_x + rule("Cnt.a") / 2 + rule("Cnt.c") + rule("TGO.a") + ring)
    if island_right + template["islands.side_clearance"] > canvas.width - strip + 1e-9:
        raise ValueError(f"esvio_drive_detector: island ends at {island_right:g} um, too close to the right strip")
    ring_strip = canvas.island(island_left, island_right)
    canvas.rings(n_span=(canvas.width - strip, canvas.width))
    canvas.regions(kinds=("nmos",))
    oxide = template["islands.oxide"]

    # devices: VL to VLB, then VLB to VG4, both fed from VDDIO
    vl_x = canvas.pin_x(VL_PIN)
    mn1 = canvas.transistor("nmos", vl_x, *FIRST[0], source="left")
    mp1 = canvas.transistor("pmos", vl_x, *FIRST[1], source="left", oxide=oxide)
    mn2 = canvas.transistor("nmos", n_x, *SECOND[0], source="left")
    mp2 = canvas.transistor("pmos", p_x, *SECOND[1], source="left", oxide=oxide)
    canvas.to_rail(mn1.source, "VSS")

    # VDDIO: both sources to the island strip, and a stub down to the Metal3 pin
    strip_y = ring_strip.centre[1]
    for device in (mp1, mp2):
        canvas.vertical(device.source.centre[0], device.source.bottom, strip_y,
                        device.source.right - device.source.left)
    pin_y = template["metal3.vddio_offsets"][0]
    stub_x = snap(ring_strip.left + rule("Cnt.a") / 2 + rule("M1.c1"))
    canvas.vertical(stub_x, pin_y - rule("M1.a"), strip_y)
    canvas.via1(stub_x, pin_y)
    canvas.via2(stub_x, pin_y)
    canvas.supply_pin("VDDIO")

    # VLB: first drains, across to the second gates
    jog = canvas.track_near(template["wells.nwell_edge"])
    vlb_x = mn1.drain.centre[0]
    canvas.vertical(vlb_x, mn1.drain.bottom, mp1.drain.top)
    canvas.vertical(n_x, mn2.gate.bottom, jog, rule("M1.a"))
    canvas.vertical(p_x, jog, mp2.gate.top, rule("M1.a"))
    canvas.path([(vlb_x, jog), (p_x, jog)])

    # MN2's source on VL, across VLB over Metal2
    source_x = mn2.source.centre[0]
    canvas.vertical(source_x, mn2.source.bottom, VL_TRACK, mn2.source.right - mn2.source.left)
    for x in (vl_x, source_x):
        canvas.via1(x, VL_TRACK)
    canvas.path([(vl_x, VL_TRACK), (source_x, VL_TRACK)], layer="Metal2")

    vl = canvas.vertical(vl_x, mn1.gate.bottom, mp1.gate.top)
    vg4 = canvas.vertical(vg4_x, mn2.drain.bottom, mp2.drain.top)
    canvas.pin("VL", vl, "INPUT")
    canvas.pin("VG4", vg4, "OUTPUT")
    return canvas
