# ---------------------------------------------------------------------------
# esvio_clamp_bias.py  Vbias from two stacked hv PMOS diodes
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

STAGE = (0.50, 0.30)     # MP1, MP2 (L, W)
PULL_UP = (1.00, 0.30)   # MN1
CHAIN_GAP = 0.04         # Activ between MP1 and MP2, bridged
VBIAS_PIN = 7            # pin grid index of VBIAS, on MP2's and MN1's sources


def draw(template):
    canvas = Canvas(template, "esvio_clamp_bias")
    canvas.frame()
    rule = canvas.r
    gap = rule("Cnt.f")
    sd = gap + rule("Cnt.a") + rule("Cnt.c")
    vbias_x = canvas.pin_x(VBIAS_PIN)

    # PMOS chain, MP2's source on the VBIAS pin
    # PMOS row: VSS, VSS, X, X, VBIAS.
    upper_x = snap(vbias_x - STAGE[0] / 2 - gap - rule("Cnt.a") / 2)
    lower_x = snap(upper_x - STAGE[0] - 2 * sd - CHAIN_GAP)
    pmos_left = template["ring.ntap_side_inset"] + template["ring.width"] + rule("TGO.b") + rule("TGO.a")
    if lower_x - STAGE[0] / 2 - sd < pmos_left - 1e-9:
        raise ValueError("esvio_clamp_bias: MP1 lies left of the PMOS region")
    mp1 = canvas.transistor("pmos", lower_x, *STAGE, source="right")
    mp2 = canvas.transistor("pmos", upper_x, *STAGE, source="right")
    canvas.bridge(mp1.source_diffusion, mp2.drain_diffusion)
    canvas.join(mp1.source, mp2.drain)

    # MP1: gate and drain to VSS
    gate_x, gate_y = mp1.gate.centre
    drain_x = mp1.drain.centre[0]
    canvas.path([(gate_x, gate_y), (drain_x, gate_y)])
    canvas.to_rail(mp1.drain, "VSS")

    # MP2: gate to X
    gate_x, gate_y = mp2.gate.centre
    node_x = mp2.drain.centre[0]
    canvas.path([(gate_x, gate_y), (node_x, gate_y), (node_x, mp2.drain.centre[1])])

    # MN1 from VDD, its source on the VBIAS pin
    # NMOS row: VBIAS, VDD, VDD.
    pull_x = snap(vbias_x + PULL_UP[0] / 2 + gap + rule("Cnt.a") / 2)
    mn1 = canvas.transistor("nmos", pull_x, *PULL_UP, source="left")
    gate_x, gate_y = mn1.gate.centre
    drain_x = mn1.drain.centre[0]
    canvas.path([(gate_x, gate_y), (drain_x, gate_y)])
    canvas.to_rail(mn1.drain, "VDD")

    vbias = canvas.vertical(vbias_x, mn1.source.bottom, mp2.source.top)
    canvas.pin("VBIAS", vbias, "OUTPUT")
    return canvas
