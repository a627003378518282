# ---------------------------------------------------------------------------
# esvio_vddl_detector.py  HOLD from the VDDL level, hv only
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

DIODE = (3.00, 0.30)                     # MP1 (L, W)
UPPER = (2.50, 0.30)                     # MP2A
LOWER = (0.50, 0.30)                     # MP2B, MP6
SENSE = (10.00, 0.30)                    # MN1
FIRST = ((0.60, 1.00), (0.50, 0.30))     # MN2, MP3
SECOND = ((0.60, 1.00), (0.50, 2.50))    # MN3, MP4

# Placement, gate centres in um from the left edge
CHAIN_GAP = 0.04         # Activ between the fingers of the PMOS chain, bridged
FIRST_X = 12.60          # MN2 and MP3, Act.b clear of MN1's drain
SECOND_PIN = 29          # MN3 and MP4 on the pin grid, HOLD one site to the right
DIODE_TAP = 1.35         # MP1's gate contact at the end of its pad, next to M

# Routing heights
P_TRACK = 7.18           # P above the chain, M1.e below the VDD rail
S_TRACK = 5.00           # S from the chain to MN1's drain and the first inverter
VDDL_TRACK = 5.90        # MP2B's gate to MP2A's


def draw(template):
    canvas = Canvas(template, "esvio_vddl_detector")
    canvas.frame()
    rule = canvas.r
    jog = canvas.track_near(template["wells.nwell_edge"])
    sd = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")

    # PMOS chain from the left ring, every finger bridged to the next
    # PMOS row: VDD, M, M, VDDL, P, P, VDDL, S, S, SB, P.
    pmos_left = template["ring.ntap_side_inset"] + template["ring.width"] + rule("TGO.b") + rule("TGO.a")
    sizes = (DIODE, UPPER, LOWER, LOWER)
    xs = [snap(pmos_left + sd + DIODE[0] / 2)]
    for before, after in zip(sizes, sizes[1:]):
        xs.append(snap(xs[-1] + before[0] / 2 + 2 * sd + CHAIN_GAP + after[0] / 2))
    mp1 = canvas.transistor("pmos", xs[0], *DIODE, source="left", tap=DIODE_TAP)
    mp2a = canvas.transistor("pmos", xs[1], *UPPER, source="left")
    mp2b = canvas.transistor("pmos", xs[2], *LOWER, source="left")
    mp6 = canvas.transistor("pmos", xs[3], *LOWER, source="right")
    canvas.bridge(mp1.drain_diffusion, mp2a.source_diffusion)
    canvas.bridge(mp2a.drain_diffusion, mp2b.source_diffusion)
    canvas.bridge(mp2b.drain_diffusion, mp6.drain_diffusion)
    canvas.join(mp1.drain, mp2a.source)
    inner = canvas.join(mp2a.drain, mp2b.source)
    sense = canvas.join(mp2b.drain, mp6.drain)
    canvas.to_rail(mp1.source, "VDD")

    # MN1 from the left ring, its gate contact under MP2A's
    # NMOS row: VSS, VDDL, S.
    nmos_left = template["ring.ptap_side_inset"] + template["ring.width"] + rule("TGO.b") + rule("TGO.a")
    sense_x = snap(nmos_left + sd + SENSE[0] / 2)
    mn1 = canvas.transistor("nmos", sense_x, *SENSE, source="left", tap=snap(xs[1] - sense_x))
    canvas.to_rail(mn1.source, "VSS")

    # M: MP1's gate to its drain
    node = mp1.drain.centre[0]
    gate_x, gate_y = mp1.gate.centre
    canvas.path([(gate_x, gate_y), (node, gate_y), (node, mp1.drain.centre[1])])

    # P: the inner node and MP6's source, over the chain
    inner_x, inner_y = snap(inner.centre[0]), snap(inner.centre[1])
    outer_x = mp6.source.centre[0]
    canvas.path([(inner_x, inner_y), (inner_x, P_TRACK), (outer_x, P_TRACK), (outer_x, inner_y)],
                width=rule("M1.a"))

    # VDDL: MN1 and MP2A gates, MP2B's gate below the chain, up to the Metal3 pin
    vddl_x = xs[1]
    pin_y = template["metal3.vddl_offsets"][0]
    canvas.vertical(vddl_x, mn1.gate.bottom, mp2a.gate.top)
    lower_x = mp2b.gate.centre[0]
    canvas.path([(lower_x, mp2b.gate.centre[1]), (lower_x, VDDL_TRACK), (vddl_x, VDDL_TRACK)], width=rule("M1.a"))
    canvas.via1(vddl_x, pin_y)
    canvas.via2(vddl_x, pin_y)
    canvas.supply_pin("VDDL")

    # first inverter, S to SB
    # NMOS row: VSS, S, SB. PMOS row: VDD, S, SB.
    mn2 = canvas.transistor("nmos", FIRST_X, *FIRST[0], source="left")
    mp3 = canvas.transistor("pmos", FIRST_X, *FIRST[1], source="left")
    canvas.to_rail(mn2.source, "VSS")
    canvas.to_rail(mp3.source, "VDD")
    canvas.vertical(FIRST_X, mn2.gate.bottom, mp3.gate.top)

    # S: the chain's drop, MN1's drain and the first inverter's gates
    s_x = snap(sense.centre[0])
    drain_x = mn1.drain.centre[0]
    canvas.vertical(s_x, S_TRACK, sense.top, rule("M1.a"))
    canvas.vertical(drain_x, mn1.drain.bottom, S_TRACK)
    canvas.path([(s_x, S_TRACK), (FIRST_X, S_TRACK)])

    # second inverter, SB to HOLD
    # NMOS row: VSS, SB, HOLD. PMOS row: VDD, SB, HOLD.
    second_x = canvas.pin_x(SECOND_PIN)
    mn3 = canvas.transistor("nmos", second_x, *SECOND[0], source="left")
    mp4 = canvas.transistor("pmos", second_x, *SECOND[1], source="left")
    canvas.to_rail(mn3.source, "VSS")
    canvas.to_rail(mp4.source, "VDD")
    canvas.vertical(second_x, mn3.gate.bottom, mp4.gate.top)

    # SB: both drains, across to the second inverter, over Metal2 to MP6's gate
    middle_x = snap((mn2.drain.centre[0] + mp3.drain.centre[0]) / 2)
    canvas.vertical(middle_x, mn2.drain.bottom, mp3.drain.top)
    canvas.path([(middle_x, jog), (second_x, jog)])
    feedback_x, feedback_y = mp6.gate.centre[0], snap(mp6.gate.centre[1])
    canvas.via1(feedback_x, feedback_y)
    canvas.via1(middle_x, feedback_y)
    canvas.path([(feedback_x, feedback_y), (middle_x, feedback_y)], layer="Metal2")

    hold = canvas.vertical(canvas.pin_x(SECOND_PIN + 1), mn3.drain.bottom, mp4.drain.top)
    canvas.pin("HOLD", hold, "OUTPUT")
    return canvas
