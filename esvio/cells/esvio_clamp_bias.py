# ---------------------------------------------------------------------------
# esvio_clamp_bias.py  Vbias from a PMOS chain and its reference
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

# Device sizes (L, W)
CHAIN = (1.00, 0.30)         # MC1, MC2
OUTPUT = (1.00, 1.20)        # MO
DIODE = (1.00, 1.00)         # MR1
PAIR = (1.00, 2.50)          # MR2A, MR2B
CASCODE = (1.50, 0.30)       # MS1, MS2
MIRROR = (2.00, 0.30)        # MN1, MN2, MN3
START = (2.00, 0.30)         # MN4

# Placement
GAP = 0.04                   # Activ between bridged diffusions
VBIAS_PIN = 9                # pin grid index of VBIAS, between MC2 and MO

# Routing heights
X_TRACK = 7.18               # X over the pair and the self-cascode, M1.e below the VDD rail
G_TRACK = 5.02               # MO's and MR1's gates
S_HIGH = 6.00                # S under the self-cascode, M1.b below the X landings
S_TRACK = 3.00               # S down to MN3, G down to MN4
D_TRACK = 1.80               # D over the mirror, M1.b above its landings


def draw(template):
    canvas = Canvas(template, "esvio_clamp_bias")
    canvas.frame()
    rule = canvas.r
    sd = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    space = rule("Act.b")
    narrow = rule("M1.a")

    def after(x, before, length, gap=GAP):
        """Gate centre of the next finger, its diffusion gap from the last one."""
        return snap(x + before / 2 + 2 * sd + gap + length / 2)

    # PMOS row: VSS, C, C, VBIAS, VBIAS, VDD, VDD, G | X, D, D, X | S, X, X, VDD
    vbias_x = canvas.pin_x(VBIAS_PIN)
    upper_x = snap(vbias_x - GAP / 2 - sd - CHAIN[0] / 2)
    lower_x = snap(upper_x - CHAIN[0] - 2 * sd - GAP)
    pmos_left = template["ring.ntap_side_inset"] + template["ring.width"] + rule("TGO.b") + rule("TGO.a")
    if lower_x - CHAIN[0] / 2 - sd < pmos_left - 1e-9:
        raise ValueError("esvio_clamp_bias: MC1 lies left of the PMOS region")
    output_x = after(upper_x, CHAIN[0], OUTPUT[0])
    diode_x = after(output_x, OUTPUT[0], DIODE[0])
    pair_x = after(diode_x, DIODE[0], PAIR[0], space)
    twin_x = after(pair_x, PAIR[0], PAIR[0])
    upper_cascode_x = after(twin_x, PAIR[0], CASCODE[0], space)
    lower_cascode_x = after(upper_cascode_x, CASCODE[0], CASCODE[0])

    mc1 = canvas.transistor("pmos", lower_x, *CHAIN, source="right")
    mc2 = canvas.transistor("pmos", upper_x, *CHAIN, source="right")
    mo = canvas.transistor("pmos", output_x, *OUTPUT, source="right")
    mr1 = canvas.transistor("pmos", diode_x, *DIODE, source="left")
    mr2a = canvas.transistor("pmos", pair_x, *PAIR, source="left")
    mr2b = canvas.transistor("pmos", twin_x, *PAIR, source="right")
    ms1 = canvas.transistor("pmos", upper_cascode_x, *CASCODE, source="right")
    ms2 = canvas.transistor("pmos", lower_cascode_x, *CASCODE, source="right")
    for left, right in ((mc1.source_diffusion, mc2.drain_diffusion), (mc2.source_diffusion, mo.drain_diffusion),
                        (mo.source_diffusion, mr1.source_diffusion), (mr2a.drain_diffusion, mr2b.drain_diffusion),
                        (ms1.source_diffusion, ms2.drain_diffusion)):
        canvas.bridge(left, right)
    c_node = canvas.join(mc1.source, mc2.drain)
    vbias_node = canvas.metal1(mc2.source.left, mc2.source.bottom, mo.drain.right, mc2.source.top)
    canvas.to_rail(canvas.join(mo.source, mr1.source), "VDD")
    d_node = canvas.join(mr2a.drain, mr2b.drain)
    x_node = canvas.join(ms1.source, ms2.drain)
    canvas.to_rail(ms2.source, "VDD")

    # chain diodes
    gate_x, gate_y = mc1.gate.centre
    canvas.path([(gate_x, gate_y), (mc1.drain.centre[0], gate_y)])
    canvas.to_rail(mc1.drain, "VSS")
    gate_x, gate_y = mc2.gate.centre
    node_x = mc2.drain.centre[0]
    canvas.path([(gate_x, gate_y), (node_x, gate_y), (node_x, c_node.bottom)])

    # X over the pair and the self-cascode
    ends = [mr2a.source.centre[0], mr2b.source.centre[0], snap(x_node.centre[0])]
    for x in ends:
        canvas.vertical(x, mr2a.source.bottom if x != ends[-1] else x_node.bottom, X_TRACK, narrow)
    canvas.horizontal(X_TRACK, ends[0] - narrow / 2, ends[-1] + narrow / 2, narrow)

    # S: MS1's drain and both self-cascode gates
    s_x = ms1.drain.centre[0]
    s_y = S_HIGH
    canvas.path([(s_x, ms1.drain.bottom), (s_x, s_y), (ms2.gate.centre[0], s_y)])
    for device in (ms1, ms2):
        canvas.vertical(device.gate.centre[0], s_y, device.gate.centre[1])

    # NMOS row: VBIAS, G, G, VSS, VSS, D | VSS, S
    nmos_start = snap(vbias_x + START[0] / 2 + rule("Cnt.f") + rule("Cnt.a") / 2)
    mn4 = canvas.transistor("nmos", nmos_start, *START, source="left")
    mn2_x = after(nmos_start, START[0], MIRROR[0])
    mn1_x = after(mn2_x, MIRROR[0], MIRROR[0])
    mn3_x = after(mn1_x, MIRROR[0], MIRROR[0], space)
    mn2 = canvas.transistor("nmos", mn2_x, *MIRROR, source="right")
    mn1 = canvas.transistor("nmos", mn1_x, *MIRROR, source="left")
    mn3 = canvas.transistor("nmos", mn3_x, *MIRROR, source="left")
    canvas.bridge(mn4.drain_diffusion, mn2.drain_diffusion)
    canvas.bridge(mn2.source_diffusion, mn1.source_diffusion)
    g_low = canvas.join(mn4.drain, mn2.drain)
    canvas.to_rail(canvas.join(mn2.source, mn1.source), "VSS")
    canvas.to_rail(mn3.source, "VSS")

    # VBIAS from MN4's source up to the chain top
    pin = canvas.vertical(vbias_x, mn4.source.bottom, vbias_node.top)
    canvas.pin("VBIAS", pin, "OUTPUT")

    # G: MO's and MR1's gates, MR1's drain, both pair gates, MN4 and MN2
    g_x = mr1.drain.centre[0]
    pair_y = mr2a.gate.centre[1]
    canvas.path([(mo.gate.centre[0], mo.gate.centre[1]), (mo.gate.centre[0], G_TRACK), (g_x, G_TRACK)])
    canvas.path([(mr1.gate.centre[0], mr1.gate.centre[1]), (mr1.gate.centre[0], G_TRACK)])
    canvas.vertical(g_x, pair_y, mr1.drain.bottom)
    canvas.path([(g_x, pair_y), (pair_x, pair_y)])
    for x in (pair_x, twin_x):
        canvas.via1(x, pair_y)
    canvas.path([(pair_x, pair_y), (twin_x, pair_y)], layer="Metal2")
    low_x = mn4.drain.centre[0]
    canvas.path([(g_x, pair_y), (g_x, S_TRACK), (low_x, S_TRACK)])
    canvas.vertical(low_x, g_low.bottom, S_TRACK)
    gate_x, gate_y = mn4.gate.centre
    canvas.path([(gate_x, gate_y), (low_x, gate_y)])

    # D: the pair's drains, the mirror's gates and MN1's drain
    d_x = snap(d_node.centre[0])
    canvas.vertical(d_x, D_TRACK, d_node.bottom)
    canvas.path([(mn2.gate.centre[0], D_TRACK), (mn3.gate.centre[0], D_TRACK)])
    for device in (mn2, mn1, mn3):
        canvas.vertical(device.gate.centre[0], device.gate.centre[1], D_TRACK)
    canvas.vertical(mn1.drain.centre[0], mn1.drain.bottom, D_TRACK)

    # S down to MN3's drain
    canvas.path([(s_x, s_y), (s_x, S_TRACK), (mn3.drain.centre[0], S_TRACK), (mn3.drain.centre[0], mn3.drain.bottom)])
    return canvas
