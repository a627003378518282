.. ---------------------------------------------------------------------------
.. amendments.rst  changes to the esvio architecture and their rules
.. ---------------------------------------------------------------------------

=========================
esvio architecture changes
=========================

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
edge for the same reason, and the NMOS region moved up by 0.07 um. The
inverter now needs 8.05 um, so the 20-track row holds it with 0.35 um to
spare and 19 tracks would not.

2 Predriver without VDDL
========================

Supplies may come up in any order. With VDD and VDDIO on and VDDL at 0 V, the
lv inverters of the predriver have no supply, both inputs of each hv level-up
pair sit at 0 V and the pair settles by mismatch, so OEH can settle high and
the slice can drive PAD.

Rule for esvio_predriver: while VDDL is below its presence threshold, OEH is
held at 0 V and UP and DN at their receive levels (UP at VDD, DN at 0 V) by
devices supplied from VDD alone. The threshold lies between 0.3 V and the
least VDDL of the slow corner (1.08 V) at every process corner and both
temperature ends, so a valid VDDL is never taken for an absent one.

Row: VDDL = 0 V, VDD = VDDIO = 3.3 V, PAD held at 0 V and at 3.3 V; PAD
current at most the powered receive leakage (2 uA), OEH at most 0.1 V.

3 Level converter with VDDIO before VDD
=======================================

With VDDIO on and VDD at 0 V, UP and its complement are both 0 V, both
pull-downs of the level converter are off, and the cross-coupled pair holds
either state, so Q can rest at 0 V and PM201 conducts. The second review's
reading is the right one; the plan's statement that Q = QB = VDDIO in this
case does not hold.

Rule for esvio_level_converter: a PMOS from VDDIO to Q, its gate on VL and
its bulk on VDDIO, holds Q at VDDIO while VL is at 0 V. In powered operation
VL = VDD >= VDDIO, so the device is off. Its drain adds capacitance to Q,
which the converter's 50 fF budget must include.

Row: VDDIO ramped to 2.5 V and to 3.3 V with VDD at 0 V and PAD held at 0 V;
PAD current at most the cold-spare leakage limit (2 uA), Q within 0.1 V of
VDDIO.

4 Floating n-well when driving 1
================================

The plan's bias table lets Vnwell2 track PAD while the slice drives 1. At
the start of a rising edge PAD is near 0 V and PM202's source near VDDIO, so
the source junction is forward biased and the vertical PNP injects into the
substrate on every rising edge, and without end if PAD is shorted low.

Rule for esvio_output_slice: while driving 1, Vnwell2 is connected to VDDIO
by a well switch, and follows PAD only when PAD exceeds VDDIO (receive, cold
spare). PM202 then has no body effect, because its source is at VDDIO when
PM201 conducts. The PM202-bulk fault (bulk tied to VDD) still cuts the 1.2 V
pull-up current, since VDD exceeds VDDIO by 2.1 V there.

The overstress check also limits forward bias: no source or drain junction
of any device may be forward biased by more than 0.30 V at any time of a
switching edge, at every corner and both temperature ends.

5 Level-up pairs at low VDDL and high VDD
=========================================

VDD may be 3.3 V while VDDL is 1.08 V, and an hv NMOS with VDDL on its gate
must then overpower an hv PMOS with VDD on its gate. The corners of the plan
pair 3.3 V only with 1.2 V or 1.32 V.

Rule for esvio_predriver and the demonstrator: a gating row at VDD = 3.3 V,
VDDL = 1.08 V, slow NMOS with fast PMOS (sf), at -40 C and 125 C, in which
OEH, UP and DN switch fully (within 10% of their rails) for each input edge.

6 Receive at 1.2 V in this release
==================================

The plan left receive at 1.2 V to a later release, but no release can be
made while the pending list holds a row, and the locked esvio_io corners
already judge cells with a VDDIO pin at 1.104 V. An NMOS pass device gated
from VDDIO passes only VDDIO less a threshold, which at 1.104 V is a few
tenths of a volt.

Rule for esvio_input_buffer: the pass NMOS is gated from VDD, so the full PAD
level reaches the first inverter, which with its keeper stays on VDDIO in a
VDDIO island. The level-down to Din is sized to switch from a 1.104 V swing
at every corner and both temperature ends. In cold spare VDD is 0 V and the
pass device is off. Receive at 1.2, 1.8, 2.5 and 3.3 V is required of this
release, and the calibrated input buffer of the paper is not built.
