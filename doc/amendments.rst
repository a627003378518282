.. ---------------------------------------------------------------------------
.. amendments.rst  changes to the esvio architecture and their rules
.. ---------------------------------------------------------------------------

==========================
esvio architecture changes
==========================

The library follows the esvio architecture plan. This document holds the
changes made to that plan since it was written, each with the rule that the
affected part must meet. A change to a part that is not built yet is a rule
for its design and a row of ``signoff/pending`` until the part exists. Each
change that alters the architecture went through the design review recorded
in ``doc/design_review.rst``.

1 Row template
==============

1.1 Rings and oxide
-------------------

Each cell draws its own closed ptap1 and ntap1 rings wholly inside its
outline. The ntap1 ring must lie NW.e (0.24 um) inside the NWell, and in a
cell seen alone the NWell ends at the side edge, so rings of neighbouring
cells cannot merge. ThickGateOx covers each hv device region inside the ring
and stays TGO.b clear of it, so a ring never crosses an oxide edge and
neighbouring oxides stay TGO.e apart. The plan's "fillers continue the rings"
therefore holds only where a filler is wide enough for a ring of its own.

The table gives what each filler and the tap carry.

============= ====== ==================================================
Cell          Sites  Ties
============= ====== ==================================================
esvio_fill_1  1      none (too narrow for an ntap1 0.24 um inside the NWell
                     on both sides)
esvio_fill_2  2      solid ptap1 and ntap1, one contact each under the rails
esvio_fill_4  4      closed rings, contacts under the rails
esvio_tap     2      solid ptap1 and ntap1, a full contact column each
============= ====== ==================================================

A lone esvio_fill_1 breaks NW.a, because its NWell is one site wide. It is
clean in every row, where the NWell band continues into its neighbours.

1.2 pSD bands
-------------

The pSD bands over the ptap1 ring stop 0.16 um above the bottom edge. Bands
that reached the edge met the bands of the row below, which is shifted along
x, in necks narrower than pSD.a. The lower ptap1 bar sits 0.19 um above the
edge for the same reason, and the NMOS region moved up by 0.07 um. With
the NWell setback of section 1.8 the inverter needs 8.36 um, so the
20-track row holds it with 0.04 um to spare and 19 tracks would not.

1.3 Cells with a supply island
------------------------------

A cell with a VDDIO or VDDL island keeps the island 1.80 µm (NW.b1) from its
own VDD band, from the top edge and from a VDD strip at each side edge.
Each strip is two sites (0.96 µm) wide, at least the 0.78 µm that NW.e, a
0.30 µm ntap1 tie and NW.e need, runs over the full height of the VDD band
and is tied to the VDD rail by a contact on its middle site edge
(``islands.strip_width`` in ``spec/template.toml``). A neighbour, a one-site
filler or the end of a row therefore always meets a whole VDD band. Where
the cell's own VDD band reaches a side edge, it serves as that side's strip.

Without the strips, a dense block placed an esvio_fill_1 at a row start
directly left of an esvio_level_converter, whose island then kept 1.80 µm
from the cell's edge, and the filler's NWell stood alone, 0.48 µm wide
(NW.a). The strips cost esvio_level_converter two sites (30 in all).

A ring whose far bar runs more than LU.d (6 µm) along the ring from the
contacts under its rail gets extra contacts with small Metal1 pads on that
bar, clear of the cell's wiring. The deck measures LU.d1 along the tie.

1.4 Tap interval
----------------

The plan's interval of 24 sites leaves 22 sites between two taps, less than
esvio_level_converter (28 sites when the interval was set, 30 now), so the
detailed placer could not place the converters. Every cell ties its own
wells, so the taps only add ties, and the interval is 40 sites (19.2 µm,
within LU.a's 20 µm). No row cell may be wider than the 38 sites between two
taps (``taps.widest_cell_sites``), and ``esvio build core`` refuses one that
is; a function that needs more is split into cells of one function each.

1.5 Buffer
----------

OpenROAD's resizer needs a buffer in the library and stops without one, so
esvio_buf_1, two inverter stages in 11 sites, joins the row cells. The
demonstrator uses it on the output enable.

1.6 Bias inputs
---------------

VL of esvio_level_converter is VDD in operation and falls only while VDD is
absent. It is an input in the LEF, CDL, Verilog and Liberty views, but it
enters no function, and signoff holds it at VDD (``bias``) instead of driving
it as a signal.

1.7 Sign-off configurations
---------------------------

signoff's routed check needs every cell of the demonstrator listed in the
configuration that judges it, and the demonstrator holds every row cell. So
both ``signoff/esvio.toml`` and ``signoff/esvio_io.toml`` judge every row
cell, through the shared ``signoff/cells.toml``, and not only the cells with
a VDDIO pin in the second. ``esvio char`` simulates a cell once for corners
that differ in no voltage of its ports, so the core cells cost three runs of
the esvio_io corners and not twelve.

1.8 NWell top
-------------

Every cell's VDD NWell band stops 0.31 µm (NW.b / 2) below the top edge
(``wells.nwell_top`` = 8.09 µm), so the NWells of two rows that share a VDD
edge keep NW.b apart and never meet. Before, the part VDD band of an island
cell stopped 0.62 µm short of the edge while every other cell's band reached
it, and the next row's cells, shifted along x, met those band ends in necks
and notches narrower than NW.b (an esvio_fill_1 under a converter's band
corner left a 0.48 µm neck). With no NWell at the edge, no placement of the
neighbouring row can form one. The part band and its constants are gone.

The ntap1 ring's upper bar moved down to 7.55 µm to stay NW.e inside the
NWell, and the VDD rail widened to 0.83 µm to cover its contacts. The PMOS
region is unchanged, so no device changed size, but the row now has 0.04 µm
of height to spare. The highest signal pin ends at 7.15 µm, one track below
the wider rail. The block's Metal1 followpins stay 1.04 µm wide, inside the
cells' rails.

A one-site filler has no room for a tie (NW.e, 0.30 µm of ntap1 and NW.e
need 0.78 µm), so its NWell floats. In a row it joins its neighbours' bands,
but a row segment that holds only esvio_fill_1 is a floating NWell 0.62 µm
from the next row's, where NW.b1 asks 1.80 µm. Every row segment therefore
holds a tied cell and is at least two sites long (``taps.min_segment_sites``),
and the block's platform cuts rows to that length.

1.9 Decoupling cells
--------------------

The decoupling cells are MOS capacitors of hv devices at their rated
lengths, built as the kit's decaps are but in thick oxide. An NMOS has its
gate on VDD and its source, drain and bulk on VSS, and a PMOS has its gate
on VSS and its source, drain and bulk on VDD. Each device region holds one
finger at the region's widest (1.00 µm NMOS, 2.50 µm PMOS), as long as the
cell allows, with a contact column on both sides.

The plan's esvio_decap_4 has no room for a device. A cell that closes its
own rings loses the ptap1 inset (0.19 µm), the ring (0.30 µm), TGO.b and
TGO.a (0.27 µm each) on each side, so 2.06 µm of its width is not available
to the NMOS Activ, and 2.16 µm is not available to the PMOS Activ, whose
ntap1 inset is 0.24 µm. A device with contacts on both sides needs its
length plus 0.68 µm of Activ. A 4-site cell (1.92 µm) is narrower than the
overhead alone, and devices of the least lengths first fit in 7 sites. The
cells are named like the kit's decaps, by their width in sites, and the
library has esvio_decap_8 and esvio_decap_16 in place of the plan's
esvio_decap_4 and esvio_decap_8.

The table gives the devices and the capacitance between VDD and VSS of the
extracted cells at the typical corner (tt, VDD = 3.3 V, 25 C), from
``signoff run`` of ``signoff/esvio.toml`` at commit ff14687.

============== ===== ============ ============ ========== ======= ======= ========
Cell           Sites NMOS L × W   PMOS L × W   Gate area  C, 0 V  C, VDD  Per site
                     (µm)         (µm)         (µm²)      (fF)    (fF)    (fF)
============== ===== ============ ============ ========== ======= ======= ========
esvio_decap_8  8     1.10 × 1.00  1.00 × 2.50  3.60       7.68    16.82   2.10
esvio_decap_16 16    4.94 × 1.00  4.84 × 2.50  17.04      33.24   79.74   4.98
============== ===== ============ ============ ========== ======= ======= ========

The ring overhead is the same in both cells, so the 16-site cell gives 2.4
times the capacitance per site of the 8-site cell. At VDD the capacitance is
4% below the gate area times the oxide capacitance of the kit's model cards
(4.65 fF/µm² NMOS, 4.97 fF/µm² PMOS), which gives 17.55 fF and 83.14 fF.
At 0 V neither device is biased into inversion, and the cells keep 46% and
42% of their capacitance at VDD.

The decap bench (``signoff/decap.toml``) bounds the capacitance per site at
every corner of both configurations, and the leakage from VDD to VSS. The
kit's hv model cards have no gate current and the extracted cells no
NWell diode, so the leakage row bounds only what the models give, which was
below 3e-17 A in every run.

2 Predriver without VDDL
========================

Supplies may come up in any order. With VDD and VDDIO on and VDDL at 0 V, the
lv inverters of the predriver have no supply, both inputs of each hv level-up
pair sit at 0 V and the pair settles by mismatch, so OEH can settle high and
the slice can drive PAD.

Rule for esvio_predriver: while VDDL cannot switch the level-up pairs, OEH is
held at 0 V and UP and DN at their receive levels (UP at VDD, DN at 0 V) by
devices supplied from VDD alone. The hold is released by a replica level-up
pair with less margin than the real pairs, so it stays engaged until every
pair can follow its input (review C2); an absolute threshold near an hv
threshold would leave 0.2 to 0.5 V of VDDL in which the hold is off and the
pairs are stuck. The detector draws at most 0.3 uA from VDD at ff and -40 C
with VDDL present, and one detector serves the whole port (review C3). UP
and its complement are defined for VDD below an hv threshold, so that Q
keeps its level while VDD ramps (review C7).

Rows, at tt, ss, ff, sf and fs at -40 C and 125 C (review C4):

* VDDL = 0 V, VDD = VDDIO = 3.3 V, PAD held at 0 V and at 3.3 V: PAD current
  at most 2 uA, OEH at most 0.1 V, UP at least VDD - 0.1 V, DN at most 0.1 V.
* VDD ramped from 0 V to 3.3 V in 300 steps with VDDL = 0 V: OEH at most
  0.1 V at every step.
* VDDL swept from 1.32 V to 0 V in 133 steps with OE toggled at each step:
  OEH follows OE or stays at most 0.1 V at every step.
* The detector's supply current with VDDL present counts in the static
  power row.

As built, the predriver is three row cells, because one cell would be
wider than the span between two taps (section 1.4). The table lists them.

=================== ===== ====================================================
Cell                Sites Function
=================== ===== ====================================================
esvio_level_up      36    A at VDDL level to Y at VDD level, Y at 0 V while
                          HOLD is high; lv inverter in a VDDL island
esvio_vddl_detector 33    HOLD high while VDDL cannot switch a level-up pair;
                          one per port
esvio_predriver     26    UP = NAND(DOUT, OE), DN = NOR(DOUT, not OE), OEH = OE
=================== ===== ====================================================

The detector is not a replica pair. A pair with VDDL on one input and 0 V
on the other latches once VDDL is present, and nothing releases it when
VDDL falls again unless a static path does. The detector is a ratioed
stage instead: a long hv NMOS with its gate on VDDL pulls a node down
against an hv PMOS chain, also gated by VDDL, that is fed from VDD through a
diode-connected hv PMOS. The diode keeps that chain in weak inversion while
VDDL is present, which holds the VDD current under the row's 0.3 uA, and it
makes the switching level track the hv NMOS threshold as the pairs' does. A
PMOS gated from the stage's own output shortens the chain once HOLD is
high, which adds 2 to 5 mV of hysteresis.

The table gives the switching levels of the schematics at each process and
temperature end, from DC sweeps of VDDL by ``studies/predriver_levels/levels.py``
(run on the commit that shortens MP2 of esvio_level_up to 2.25 um), against
the level at which the MP2 side of a level-up pair stops switching. MP2 is
the shorter load of the pair, so its side stops first. The current is the
detector's VDD current at VDDL 1.08 V, the lowest VDDL, which gives the most.

=========== ====== ========= ========= =========== ===========
Process     VDD    Pair      Detector  Detector    VDD current
            (V)    (V)       falling   rising (V)  (uA)
                             (V)
=========== ====== ========= ========= =========== ===========
ss, -40 C   3.0    0.848     0.875     0.876       0.013
ss, 125 C   3.0    0.739     0.863     0.866       0.062
sf, -40 C   3.3    0.849     1.034     1.036       0.168
sf, 125 C   3.3    0.745     1.008     1.012       0.214
fs, -40 C   3.0    0.765     0.851     0.852       0.023
fs, 125 C   3.0    0.656     0.832     0.835       0.077
ff, -40 C   3.3    0.763     1.004     1.006       0.209
ff, 125 C   3.3    0.660     0.974     0.978       0.247
tt, -40 C   3.3    0.815     0.992     0.994       0.132
tt, 125 C   3.3    0.711     0.966     0.970       0.185
=========== ====== ========= ========= =========== ===========

The narrowest margins are 27 mV between the detector and the pair at ss and
-40 C, and 46 mV between the detector and the lowest VDDL at sf and -40 C.
Mismatch was not simulated in the project.

The detector drives HOLD only once VDD exceeds two hv PMOS thresholds,
which lies above 1.1 V at the cold corners. Below that a level-up pair keeps
the state it last had, so a pair left with Y high drives OEH to VDD until
HOLD rises. The row ``oeh_vdd_ramp`` holds for ramps from 0 V, but OEH
exceeds its 0.1 V after a VDD sag with VDDL lost and in a DC sweep of VDD
with VDDL at 0 V at the cold corners (``doc/design_review.rst``, section 7,
P1). The last OEH stage has two PMOS
in series and two NMOS in parallel, so that OEH stays within 0.1 V of
ground while VDD passes the range where no gate switches yet.

3 Level converter with VDDIO before VDD
=======================================

With VDDIO on and VDD at 0 V, UP and its complement are both 0 V, both
pull-downs of the level converter are off, and the cross-coupled pair holds
either state, so Q can rest at 0 V and PM201 conducts. The second review's
reading is the right one; the plan's statement that Q = QB = VDDIO in this
case does not hold.

Rule for esvio_level_converter: a PMOS from VDDIO to Q, its gate on VL and
its bulk on VDDIO, holds Q at VDDIO while VL is at 0 V. In powered operation
VL = VDD >= VDDIO, so the device is off. The cell gains a VL input, so its
schematic, layout, LEF, CDL, Verilog and Liberty carry one more port and the
demonstrator routes VL to each converter (review C8).

Rows, with VL from the VDDIO detector and not forced, at ss, tt and ff at
both temperature ends (review C5, C6):

* VDD = 0 V, VDDIO at each lower mode's nominal and ±8% (1.104 to 2.7 V),
  PAD held at 0 V and at VDDIO: PAD current at most 2 uA, Q within 0.1 V of
  VDDIO.
* VDD ramped from 0 V to 3.0 V in 300 steps with VDDIO at 1.104 V and at
  1.8 V, PAD at 0 V and at VDDIO: PAD current at most 2 uA at every step
  (review C7).

4 Floating n-well when driving 1
================================

The plan's bias table lets Vnwell2 track PAD while the slice drives 1. At
the start of a rising edge PAD is near 0 V and PM202's source near VDDIO, so
the source junction is forward biased and the vertical PNP injects into the
substrate on every rising edge, and without end if PAD is shorted low.

Rule for esvio_output_slice: for the whole transmit state (OEH high),
whatever the data, Vnwell2 is connected to VDDIO by a well switch, so the
switch never closes on a rising edge (review C9). In receive and with the
supplies off, Vnwell and Vnwell2 follow the highest of VDD, VDDIO and PAD,
not VDD alone, because with VDDIO on and VDD at 0 V a well held at VDD
forward-biases PM202's drain by about 0.54 V (review C6). PM202 has no body
effect while transmitting, since its source is at VDDIO when PM201
conducts. The plan's bias table ("tracks PAD" when driving 1, "VDD" in
receive) is replaced by this rule.

The PM202-bulk fault (bulk tied to VDD) still fails the 1.2 V I_OH row at
every corner, but by very different margins: the device runs of the review
give a current cut of 9.2 times at ff and 125 C and 1.3e6 times at ss and
-40 C, with VDD above VDDIO by 1.90 V at slow and 2.00 V at fast (review
C11). Holding Vnwell2 at VDDIO costs 22% of the 1.2 V pull-up current at ss
and -40 C against a well that tracks the source, so the pull-up stack must
be sized for that.

The overstress check limits forward bias: on the CI switching transients of
every mode, corner and temperature, from the first edge to the end of the
run, no source or drain junction may be forward biased by more than 0.30 V.
A PAD driven above VDDIO from outside (the injection study, a cold-spare
ramp) forward-biases the floating well by design until its switch closes,
so those runs carry their own limit on junction current instead (review
C10).

5 Level-up pairs at low VDDL and high VDD
=========================================

VDD may be 3.3 V while VDDL is 1.08 V, and an hv NMOS with VDDL on its gate
must then overpower an hv PMOS with VDD on its gate. The corners of the plan
pair 3.3 V only with 1.2 V or 1.32 V.

Rule for esvio_predriver and the demonstrator: a gating row at VDD = 3.3 V,
VDDL = 1.08 V, hv devices at sf and lv devices at ss, at -40 C and 125 C,
with Dout and OE toggling at 40 MHz. OEH, UP and DN must settle within 10%
of their rails over the last 20% of each half period (review C12). The
review's device runs put the needed NMOS to PMOS width ratio of a level-up
pair at 8.36 at sf and 125 C against 5.85 to 6.21 at the plan's slow corner,
so the hot end is the worse one.

6 Receive at 1.2 V in this release
==================================

The plan left receive at 1.2 V to a later release, but no release can be
made while the pending list holds a row, and the locked esvio_io corners
already judge cells with a VDDIO pin at 1.104 V. An NMOS pass device gated
from VDDIO passes only VDDIO less a threshold, which at 1.104 V is a few
tenths of a volt.

Rule for esvio_input_buffer: the pass NMOS gate is driven to VDD while VDDIO
is present and to 0 V otherwise, by a VDDIO-present signal supplied from VDD.
A gate tied to VDD alone conducts with VDD on and VDDIO off: the review's
device runs give 27 to 94 uA from a PAD held at 1.2 to 3.3 V into the VDDIO
island through the keeper's drain junction, which also back-powers an open
VDDIO rail (review C1). The first inverter and keeper stay on VDDIO in a
VDDIO island. In cold spare VDD is 0 V and the pass device is off.

Rows, at every corner at both temperature ends:

* VDD = 3.0 V and 3.3 V, VDDIO = 0 V (held at 0 V and left open), PAD at
  1.296 V, 1.944 V and 2.70 V: PAD current at most 2 uA, an open VDDIO rail
  at most 0.1 V.
* Receive in each mode (review C13): PAD driven rail to rail at VDDIO with
  the mode's rate from the specification table, Din toggling with a duty
  cycle of 45 to 55% at VDDL. The delay limit from PAD to Din is set with the
  buffer's first measured figures and stands as a pending row until then.

Receive at 1.2, 1.8, 2.5 and 3.3 V is required of this release, and the
calibrated input buffer of the paper is not built.

7 Clamping bias
===============

The plan kept esvio_clamp_bias for the calibrated input buffer of a later
release, so with amendment 6 Vbias has no consumer in modes up to 3.3 V
(review C14). The clamping bias is part of the ported architecture that the
library was asked for, so the cell stays in this release with Vbias on a
test pin of the demonstrator. Its DC bench limits its supply current to
1 uA at every corner and both temperature ends, so that it takes at most a
third of the 10 uW static power budget.

As built, esvio_clamp_bias is a two-stage chain of diode-connected hv PMOS
(0.30/1.00 µm, bulks on VDD) from VSS, with Vbias at its top, fed from a
current reference that tracks the hv PMOS specific current. A weak-inversion
pair (MR1, and MR2A and MR2B together five times as wide) sets node X about Ut ln 5
below VDD. A PMOS self-cascode (MS2, MS1, 0.30/1.50 µm) must carry both of
its branch currents at that X, which holds it in moderate inversion and
fixes the loop current as a multiple of its specific current. An NMOS mirror
closes the loop, MO copies the reference current into the chain, and MN4
pulls G down while the loop is off. The chain therefore runs near 100 nA per
square at every corner, which is the density at which
``benches/clamp_bias.py`` takes each threshold, and each stage drops close
to it.

This is not the paper's five stages of serial NMOS and PMOS. With hv
thresholds of 1.0 to 1.4 V and the body effect of PMOS bulks on VDD, two
stages already give 2.2 to 2.4 V, and a chain fed by its own diode or a
supply-referred pull-up ran at 21 pA to 0.32 µA over the corners, so its
drops missed the thresholds by up to 0.31 V (design review, section 8, Q4).

The table gives the figures of ``signoff run signoff/control.toml`` on the
extracted cell in the working tree of the commit that brought this cell
(run CTRL-C in the closing note of issue 12).

======== ========= ========== ========== ============ =========
Corner   Vbias (V) Computed   Error (V)  1 nA on pin  Supply
======== ========= ========== ========== ============ =========
typ      2.396     2.398      0.003      2.5 mV       97 nA
ss_cold  2.403     2.421      0.018      2.5 mV       75 nA
ss_hot   2.238     2.237      0.001      3.0 mV       102 nA
ff_cold  2.351     2.360      0.009      2.3 mV       87 nA
ff_hot   2.196     2.182      0.014      2.6 mV       117 nA
sf_cold  2.399     2.411      0.012      2.4 mV       83 nA
sf_hot   2.241     2.232      0.009      2.9 mV       111 nA
fs_cold  2.359     2.374      0.016      2.5 mV       78 nA
fs_hot   2.195     2.191      0.003      3.0 mV       105 nA
======== ========= ========== ========== ============ =========

Vbias rises with VDD by 0.46 to 0.50 V per volt (``studies/clamp_bias``,
schematic at each corner at 3.0 and 3.3 V), because the chain's thresholds carry the body effect of
bulks on VDD; the computed value does the same, since it is taken at the
corner's VDD. Mismatch was not simulated.
