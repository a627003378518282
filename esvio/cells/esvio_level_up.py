# ---------------------------------------------------------------------------
# esvio_level_up.py  A at VDDL to Y at VDD, VDDL island with lv devices
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

INVERTER = ((0.13, 0.50), (0.13, 1.00))           # MN1, MP1, lv (L, W)
PULL_DOWN = (0.60, 1.00)                           # MN2A, MN2B, MN3A, MN3B
LOADS = ((2.25, 0.15), (3.00, 0.15))               # MP2, MP3
KEEPER = (0.60, 0.30)                              # MN6
NOR = ((0.60, 1.00), (0.60, 1.00), (0.50, 1.00))   # MN4, MN5, MP4 and MP5

# Placement, gate centres in um from the left edge
INVERTER_X = 3.92                                  # MN1, MP1, as far left as the island's ring allows
ISLAND_RIGHT = 5.08                                # MP1's pSD keeps pSD.d1 from the ring
THIN_RIGHT = 4.72                                  # end of the oxide-free stretch of the NMOS region
PULL_DOWN_X = (5.76, 7.20)                         # MN2A, MN2B
CHAIN_X = (9.84, 11.28, 12.72, 14.16, 15.60)       # MN3A, MN3B, MN6, MN4, MN5
LOAD_X = (10.215, 13.63)                           # MP2, MP3
XB_GATE_X = 13.20                                  # MP3's gate contact, clear of MP5's drain above
NOR_PMOS_X = (14.16, 15.60)                        # MP5 over MP3's gate, MP4 Gat.b clear of it

# Routing heights
X_TRACK = 3.16           # X below the ntap1 bar's relief contacts, so narrower than a pin
X_WIDTH = 0.20
XB_TRACK = 3.26          # XB from MN2's drains to MP2's
XB_OVER = 5.50           # XB above the load pair to MP3's gate
XB_LOW = 1.70            # XB's Metal2 through the NMOS row to MN6 and MN4
AB_TRACK = 3.00          # AB's Metal2, above A's Metal2 between the MN2 gates
Y_HOP = 6.20             # Y's Metal2 from MP5's drain
Y_VIA = 2.60             # and its via on the Y pin
A_PIN = (1.95, 3.60)
HOLD_PIN_TOP = 2.85      # below the end of the X track

def draw(template):
    canvas = Canvas(template, "esvio_level_up")
    canvas.rails()
    rule = canvas.r

    # wells: VDD strip, VDDL island, VDD band to the right edge
    canvas.strip("left")
    island_left = template["islands.strip_width"] + template["islands.side_clearance"]
    band_left = snap(ISLAND_RIGHT + template["islands.nwell_space"])
    ring_strip = canvas.island(island_left, ISLAND_RIGHT, thin=True)
    canvas.nwell(left=band_left)
    canvas.rings(n_span=(band_left, canvas.width))
    nmos_left = template["ring.ptap_side_inset"] + template["ring.width"] + rule("TGO.b")
    canvas.regions(pmos_span=(band_left, canvas.width), thin=(nmos_left, THIN_RIGHT))

    # lv inverter A to AB, drains on the left
    mn1 = canvas.transistor("nmos", INVERTER_X, *INVERTER[0], source="right", thin=True)
    mp1 = canvas.transistor("pmos", INVERTER_X, *INVERTER[1], source="right", thin=True,
                            oxide=template["islands.oxide"])
    canvas.to_rail(mn1.source, "VSS")

    # VDDL: MP1's source to the island ring's strip, and up to the Metal3 pin
    vddl_x = mp1.source.centre[0]
    pin_y = template["metal3.vddl_offsets"][0]
    canvas.vertical(vddl_x, mp1.source.bottom, ring_strip.top, mp1.source.right - mp1.source.left)
    via = canvas.via1(vddl_x, pin_y)
    canvas.vertical(vddl_x, ring_strip.bottom, pin_y, via.right - via.left)
    canvas.via2(vddl_x, pin_y)
    canvas.supply_pin("VDDL")

    # pull-downs of XB, sharing the XB diffusion
    # NMOS row: VSS, A, XB, A, VSS.
    mn2a = canvas.transistor("nmos", PULL_DOWN_X[0], *PULL_DOWN, source="left")
    mn2b = canvas.transistor("nmos", PULL_DOWN_X[1], *PULL_DOWN, source="right")
    canvas.bridge(mn2a.drain_diffusion, mn2b.drain_diffusion)
    xb_join = canvas.join(mn2a.drain, mn2b.drain)
    canvas.to_rail(mn2a.source, "VSS")
    canvas.to_rail(mn2b.source, "VSS")

    # pull-downs of X, keeper and NOR NMOS, one diffusion
    # NMOS row: X, AB, VSS, AB, X, XB, VSS, XB, Y, HOLD, VSS.
    mn3a = canvas.transistor("nmos", CHAIN_X[0], *PULL_DOWN, source="right")
    mn3b = canvas.transistor("nmos", CHAIN_X[1], *PULL_DOWN, source="left")
    mn6 = canvas.transistor("nmos", CHAIN_X[2], *KEEPER, source="right")
    mn4 = canvas.transistor("nmos", CHAIN_X[3], *NOR[0], source="left")
    mn5 = canvas.transistor("nmos", CHAIN_X[4], *NOR[1], source="right")
    for left, right in ((mn3a.source_diffusion, mn3b.source_diffusion), (mn3b.drain_diffusion, mn6.drain_diffusion),
                        (mn6.source_diffusion, mn4.source_diffusion), (mn4.drain_diffusion, mn5.drain_diffusion)):
        canvas.bridge(left, right)
    canvas.join(mn3a.source, mn3b.source)
    canvas.join(mn3b.drain, mn6.drain)
    canvas.join(mn6.source, mn4.source)
    canvas.join(mn4.drain, mn5.drain)
    for landing in (mn3a.source, mn6.source, mn5.source):
        canvas.to_rail(landing, "VSS")

    # load pair, low in the PMOS region, VDD diffusions bridged
    # PMOS row: XB, X, VDD, VDD, XB, X.
    low = template["regions.pmos_oxide"][0]
    width = LOADS[0][1]
    span = (low, snap(low + 2 * (rule("TGO.a") + (rule("Cnt.a") + 2 * rule("Cnt.c") - width) / 2) + width))
    x_tap = snap(mn3a.drain.centre[0] - LOAD_X[0])
    mp2 = canvas.transistor("pmos", LOAD_X[0], *LOADS[0], source="right", oxide=span, tap=x_tap)
    mp3 = canvas.transistor("pmos", LOAD_X[1], *LOADS[1], source="left", oxide=span, tap=snap(XB_GATE_X - LOAD_X[1]))
    canvas.bridge(mp2.source_diffusion, mp3.source_diffusion)
    vdd_join = canvas.join(mp2.source, mp3.source)

    # NOR PMOS, hung from the top with their pads above
    # PMOS row: Y, XB, YH, YH, HOLD, VDD. MP5's gate is XB, so its poly joins
    # MP3's gate below it; MP4's gate keeps Gat.b from MP3's.
    mp5 = canvas.transistor("pmos", NOR_PMOS_X[0], *NOR[2], source="right", pad="up")
    mp4 = canvas.transistor("pmos", NOR_PMOS_X[1], *NOR[2], source="right", pad="up")
    canvas.join(mp5.source, mp4.drain)
    canvas.rect("GatPoly", mp5.channel.left, mp3.channel.top, mp5.channel.right, mp5.channel.bottom)
    canvas.to_rail(mp4.source, "VDD")

    # VDD of the load pair over Metal2, so that XB can pass above it on Metal1
    vdd_x = snap(vdd_join.centre[0])
    vdd_y = snap(vdd_join.centre[1])
    rail_y = snap(canvas.height - template["rails.vdd_width"] / 2)
    canvas.via1(vdd_x, vdd_y)
    canvas.via1(vdd_x, rail_y)
    canvas.path([(vdd_x, vdd_y), (vdd_x, rail_y)], layer="Metal2")

    # X: MN3A's drain up to MP2's gate, the MN3B and MN6 drains and MP3's drain on the track
    x_left = mn3a.drain.centre[0]
    canvas.vertical(x_left, mn3a.drain.bottom, mp2.gate.top)
    canvas.path([(x_left, X_TRACK), (mp3.drain.centre[0], X_TRACK)], width=X_WIDTH)
    canvas.vertical(mn3b.drain.centre[0], mn3b.drain.bottom, X_TRACK, rule("Cnt.a"))
    canvas.vertical(mp3.drain.centre[0], X_TRACK, mp3.drain.top, rule("Cnt.a"))

    # XB: MN2 drains to MP2's drain, over the pair to MP3's gate, under to MN6 and MN4
    xb_x = mp2.drain.centre[0]
    xb_mid = snap(xb_join.centre[0])
    canvas.path([(xb_mid, xb_join.top), (xb_mid, XB_TRACK), (xb_x, XB_TRACK)])
    canvas.vertical(xb_x, XB_LOW, mp2.drain.top)
    tap_x = mp3.gate.centre[0]
    canvas.path([(xb_x, mp2.drain.top), (xb_x, XB_OVER), (tap_x, XB_OVER), (tap_x, mp3.gate.top)])
    canvas.via1(xb_x, XB_LOW)
    canvas.via1(mn6.gate.centre[0], mn6.gate.centre[1])
    canvas.via1(mn4.gate.centre[0], mn4.gate.centre[1])
    canvas.path([(xb_x, XB_LOW), (mn6.gate.centre[0], XB_LOW), (mn6.gate.centre[0], mn6.gate.centre[1])],
                layer="Metal2")
    canvas.path([(mn6.gate.centre[0], XB_LOW), (mn4.gate.centre[0], XB_LOW),
                 (mn4.gate.centre[0], mn4.gate.centre[1])], layer="Metal2")

    # AB: both drains of the inverter over Metal2, to the MN3 gates
    ab_x = mn1.drain.centre[0]
    ab_low, ab_high = mn1.drain.centre[1], snap(mp1.drain.centre[1])
    canvas.via1(ab_x, ab_low)
    canvas.via1(ab_x, ab_high)
    canvas.path([(ab_x, ab_high), (ab_x, ab_low)], layer="Metal2")
    canvas.path([(ab_x, AB_TRACK), (mn3b.gate.centre[0], AB_TRACK)], layer="Metal2")
    for gate in (mn3a.gate, mn3b.gate):
        canvas.via1(*gate.centre)
        canvas.path([(gate.centre[0], AB_TRACK), gate.centre], layer="Metal2")

    # A: both lv gates, MN2A's gate and over Metal2 to MN2B's; the pin crosses the link
    # The link hugs the top of MN2A's gate landing, so that it keeps M1.b from MN2A's source.
    canvas.vertical(INVERTER_X, mn1.gate.bottom, mp1.gate.top, rule("Cnt.a"))
    a_y = snap(mn2a.gate.top - rule("M1.a") / 2)
    canvas.path([(INVERTER_X, a_y), (PULL_DOWN_X[0], a_y)], width=rule("M1.a"))
    for gate in (mn2a.gate, mn2b.gate):
        canvas.via1(*gate.centre)
    canvas.path([mn2a.gate.centre, mn2b.gate.centre], layer="Metal2")
    a = canvas.vertical(canvas.pin_x(9), *A_PIN)

    # Y: MN4 and MN5 drains on the pin, MP5's drain over Metal2
    # The Metal2 drops midway between the MN4 and MN5 gate vias, which are too
    # close to the pin for M2.b.
    y_x = canvas.pin_x(30)
    y = canvas.vertical(y_x, mn4.drain.bottom, Y_VIA)
    hop_x = mp5.drain.centre[0]
    drop_x = snap((mn4.gate.centre[0] + mn5.gate.centre[0]) / 2)
    canvas.via1(hop_x, Y_HOP)
    canvas.via1(drop_x, Y_VIA)
    canvas.path([(y_x, Y_VIA), (drop_x, Y_VIA)])
    canvas.path([(hop_x, Y_HOP), (drop_x, Y_HOP), (drop_x, Y_VIA)], layer="Metal2")

    # HOLD: MN5's gate on the pin, MP4's gate over Metal2
    hold_x = canvas.pin_x(32)
    hold = canvas.vertical(hold_x, mn5.drain.bottom, HOLD_PIN_TOP)
    canvas.via1(hold_x, mn5.gate.centre[1])
    canvas.via1(hold_x, mp4.gate.centre[1])
    canvas.path([(hold_x, mp4.gate.centre[1]), (hold_x, mn5.gate.centre[1])], layer="Metal2")

    # MP5's own gate landing, tied through poly only, grown to M1.d
    side = snap(rule("M1.d") ** 0.5)
    middle, height = mp5.gate.centre
    canvas.metal1(middle - side / 2, height - side / 2, middle + side / 2, height + side / 2)

    canvas.pin("A", a, "INPUT")
    canvas.pin("HOLD", hold, "INPUT")
    canvas.pin("Y", y, "OUTPUT")
    return canvas
