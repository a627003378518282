# ---------------------------------------------------------------------------
# esvio_predriver.py  NAND, NOR and OE buffer of the output predriver
# ---------------------------------------------------------------------------

from ..canvas import Canvas, snap

FIRST = ((0.60, 0.50), (0.50, 1.00))      # MN1, MP1 (L, W)
SECOND = ((0.60, 1.00), (0.50, 2.50))     # MN2 and MN2B, MP2 and MP2B
NAND = ((0.60, 1.00), (0.50, 1.25))       # MN3, MN4 in series, MP3, MP4 in parallel
NOR = ((0.60, 0.50), (0.50, 2.50))        # MN5, MN6 in parallel, MP5, MP6 in series
DN_DROP = 0.25                            # DN's via above the foot of MP6's drain landing
OEB_DROP = 0.60                           # OEB's Metal2 below the jog, clear of UP's via


def draw(template):
    canvas = Canvas(template, "esvio_predriver")
    canvas.frame()
    jog = canvas.track_near(template["wells.nwell_edge"])
    high_jog = canvas.track_near(template["wells.nwell_edge"], above=2)

    def hop(first_x, second_x, y):
        canvas.via1(first_x, y)
        canvas.via1(second_x, y)
        canvas.path([(first_x, y), (second_x, y)], layer="Metal2")

    # OE inverter, output on the left
    # NMOS row: OEB, OE, VSS. PMOS row: OEB, OE, VDD.
    oe_x = canvas.pin_x(3)
    mn1 = canvas.transistor("nmos", oe_x, *FIRST[0], source="right")
    mp1 = canvas.transistor("pmos", oe_x, *FIRST[1], source="right")
    canvas.to_rail(mn1.source, "VSS")
    canvas.to_rail(mp1.source, "VDD")
    oeb_x = canvas.pin_x(2)
    canvas.vertical(oeb_x, mn1.drain.bottom, mp1.drain.top)

    # NAND: UP = NAND(DOUT, OE)
    # NMOS row: VSS, OE, N1, DOUT, UP. PMOS row: VDD, OE, UP, DOUT, VDD.
    nand_oe, nand_dout = canvas.pin_x(6), canvas.pin_x(9)
    mn4 = canvas.transistor("nmos", nand_oe, *NAND[0], source="left")
    mn3 = canvas.transistor("nmos", nand_dout, *NAND[0], source="left")
    mp4 = canvas.transistor("pmos", nand_oe, *NAND[1], source="left")
    mp3 = canvas.transistor("pmos", nand_dout, *NAND[1], source="right")
    canvas.bridge(mn1.source_diffusion, mn4.source_diffusion)
    canvas.join(mn1.source, mn4.source)
    canvas.join(mp1.source, mp4.source)
    canvas.bridge(mn4.drain_diffusion, mn3.source_diffusion)
    canvas.join(mn4.drain, mn3.source)
    upper = canvas.join(mp4.drain, mp3.drain)
    canvas.to_rail(mn4.source, "VSS")
    canvas.to_rail(mp4.source, "VDD")
    canvas.to_rail(mp3.source, "VDD")

    # OE: both gate strips, joined above the jog
    oe = canvas.vertical(oe_x, mn1.gate.bottom, mp1.gate.top)
    canvas.vertical(nand_oe, mn4.gate.bottom, mp4.gate.top)
    canvas.path([(oe_x, high_jog), (nand_oe, high_jog)])

    # UP: NMOS drain on the pin, PMOS drains over Metal2 across DOUT
    up_x = canvas.pin_x(10)
    up = canvas.vertical(up_x, mn3.drain.bottom, jog)
    middle = snap(upper.centre[0])
    canvas.vertical(middle, jog, upper.top)
    hop(middle, up_x, jog)

    # NOR: DN = NOR(DOUT, OEB)
    # NMOS row: VSS, DOUT, DN, OEB, VSS. PMOS row: DN, DOUT, N2, OEB, VDD.
    nor_dout, nor_oeb = canvas.pin_x(13), canvas.pin_x(16)
    mn5 = canvas.transistor("nmos", nor_dout, *NOR[0], source="left")
    mn6 = canvas.transistor("nmos", nor_oeb, *NOR[0], source="right")
    mp6 = canvas.transistor("pmos", nor_dout, *NOR[1], source="right")
    mp5 = canvas.transistor("pmos", nor_oeb, *NOR[1], source="right")
    canvas.bridge(mn5.drain_diffusion, mn6.drain_diffusion)
    lower = canvas.join(mn5.drain, mn6.drain)
    canvas.join(mp6.source, mp5.drain)
    canvas.to_rail(mn5.source, "VSS")
    canvas.to_rail(mn6.source, "VSS")
    canvas.to_rail(mp5.source, "VDD")

    # DOUT: both gate strips, joined above the jog
    dout = canvas.vertical(nand_dout, mn3.gate.bottom, mp3.gate.top)
    canvas.vertical(nor_dout, mn5.gate.bottom, mp6.gate.top)
    canvas.path([(nand_dout, high_jog), (nor_dout, high_jog)])

    # DN: NMOS drains on the pin, PMOS drain over Metal2 above the DOUT strip
    dn_x = canvas.pin_x(14)
    dn = canvas.vertical(dn_x, lower.bottom, high_jog)
    pmos_dn = mp6.drain.centre[0]
    drop = snap(mp6.drain.bottom + DN_DROP)
    canvas.via1(pmos_dn, drop)
    canvas.via1(dn_x, high_jog)
    canvas.path([(pmos_dn, drop), (dn_x, drop), (dn_x, high_jog)], layer="Metal2")

    # OEH inverter, two NMOS fingers in parallel and two PMOS in series, bridged to the NOR
    # NMOS row: VSS, OEB, OEH, OEB, VSS. PMOS row: VDD, OEB, P2, OEB, OEH.
    oeh_gate, oeh_gate_b = canvas.pin_x(19), canvas.pin_x(22)
    mn2 = canvas.transistor("nmos", oeh_gate, *SECOND[0], source="left")
    mn2b = canvas.transistor("nmos", oeh_gate_b, *SECOND[0], source="right")
    mp2 = canvas.transistor("pmos", oeh_gate, *SECOND[1], source="left")
    mp2b = canvas.transistor("pmos", oeh_gate_b, *SECOND[1], source="left")
    canvas.bridge(mn6.source_diffusion, mn2.source_diffusion)
    canvas.join(mn6.source, mn2.source)
    canvas.join(mp5.source, mp2.source)
    canvas.bridge(mn2.drain_diffusion, mn2b.drain_diffusion)
    lowest = canvas.join(mn2.drain, mn2b.drain)
    canvas.join(mp2.drain, mp2b.source)
    canvas.to_rail(mn2.source, "VSS")
    canvas.to_rail(mn2b.source, "VSS")
    canvas.to_rail(mp2.source, "VDD")

    # OEH: NMOS drains on the pin, the stack's drain over Metal2 on the jog
    oeh_x = canvas.pin_x(20)
    oeh = canvas.vertical(oeh_x, lowest.bottom, jog)
    stack_x = canvas.pin_x(23)
    canvas.vertical(stack_x, jog, mp2b.drain.top)
    hop(oeh_x, stack_x, jog)

    # OEB: inverter output to the OEB gate strips, over Metal2 above the NAND and NOR
    canvas.vertical(nor_oeb, mn6.gate.bottom, mp5.gate.top)
    canvas.vertical(oeh_gate, mn2.gate.bottom, mp2.gate.top)
    canvas.vertical(oeh_gate_b, mn2b.gate.bottom, mp2b.gate.top)
    canvas.path([(nor_oeb, high_jog), (oeh_gate_b, high_jog)])
    hop(oeb_x, nor_oeb, snap(jog - OEB_DROP))

    canvas.pin("DOUT", dout, "INPUT")
    canvas.pin("OE", oe, "INPUT")
    canvas.pin("UP", up, "OUTPUT")
    canvas.pin("DN", dn, "OUTPUT")
    canvas.pin("OEH", oeh, "OUTPUT")
    return canvas
