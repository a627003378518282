# ---------------------------------------------------------------------------
# esvio_vddl_detector.py  HOLD from the VDDL level, hv only
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

DIODE = (2.50, 0.30)         # MP1, MP2 (L, W)
SENSE = (8.50, 0.30)         # MN1
FIRST = ((0.60, 0.50), (0.50, 1.00))     # MN2, MP3
SECOND = ((0.60, 1.00), (0.50, 2.50))    # MN3, MP4
PAIR_GAP = 0.10              # Activ between MP1 and MP2, bridged


def draw(template):
    canvas = Canvas(template, "esvio_vddl_detector")
    canvas.frame()
    rule = canvas.r
    jog = canvas.track_near(template["wells.nwell_edge"])

    # MN1: VSS on the left, its drain S under MP2's drain
    # NMOS row: VSS, VDDL, S. PMOS row: VDD, M, M, VDDL, S.
    sd = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    ring = template["ring.ptap_side_inset"] + template["ring.width"] + rule("TGO.b") + rule("TGO.a")
    sense_x = snap(ring + SENSE[0] / 2 + sd)
    reach = SENSE[0] / 2 + rule("Cnt.f") + rule("Cnt.a") / 2
    mp2_x = snap(sense_x + reach - (DIODE[0] / 2 + rule("Cnt.f") + rule("Cnt.a") / 2))
    mp1_x = snap(mp2_x - DIODE[0] - 2 * sd - PAIR_GAP)
    mn1 = canvas.transistor("nmos", sense_x, *SENSE, source="left", tap=snap(mp2_x - sense_x))
    mp1 = canvas.transistor("pmos", mp1_x, *DIODE, source="left")
    mp2 = canvas.transistor("pmos", mp2_x, *DIODE, source="left")
    canvas.bridge(mp1.drain_diffusion, mp2.source_diffusion)
    canvas.join(mp1.drain, mp2.source)
    canvas.to_rail(mn1.source, "VSS")
    canvas.to_rail(mp1.source, "VDD")

    # M: MP1's gate to its drain
    node = mp1.drain.centre[0]
    canvas.path([(mp1_x, mp1.gate.centre[1]), (node, mp1.gate.centre[1]), (node, mp1.drain.centre[1])])

    # VDDL: both gates, up to the Metal3 pin
    pin_y = template["metal3.vddl_offsets"][0]
    canvas.vertical(mp2_x, mn1.gate.bottom, mp2.gate.top)
    canvas.via1(mp2_x, pin_y)
    canvas.via2(mp2_x, pin_y)
    canvas.supply_pin("VDDL")

    # S: both drains, across to the first inverter
    s_x = mp2.drain.centre[0]
    canvas.vertical(s_x, mn1.drain.bottom, mp2.drain.top)
    first_x = canvas.pin_x(23)
    canvas.path([(s_x, jog), (first_x, jog)])

    # S to SB to HOLD, as in esvio_buf_1
    mn2 = canvas.transistor("nmos", first_x, *FIRST[0], source="left")
    mp3 = canvas.transistor("pmos", first_x, *FIRST[1], source="left")
    canvas.to_rail(mn2.source, "VSS")
    canvas.to_rail(mp3.source, "VDD")
    canvas.vertical(first_x, mn2.gate.bottom, mp3.gate.top)
    second_x = canvas.pin_x(27)
    mn3 = canvas.transistor("nmos", second_x, *SECOND[0], source="left")
    mp4 = canvas.transistor("pmos", second_x, *SECOND[1], source="left")
    canvas.to_rail(mn3.source, "VSS")
    canvas.to_rail(mp4.source, "VDD")
    middle_x = canvas.pin_x(24)
    canvas.vertical(middle_x, mn2.drain.bottom, mp3.drain.top)
    canvas.path([(middle_x, jog), (second_x, jog)])
    canvas.vertical(second_x, mn3.gate.bottom, mp4.gate.top)

    hold = canvas.vertical(canvas.pin_x(28), mn3.drain.bottom, mp4.drain.top)
    canvas.pin("HOLD", hold, "OUTPUT")
    return canvas
