.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and what covers each
.. ---------------------------------------------------------------------------

===================
esvio design review
===================

The plan came with a review of its own, made before any part was built. A
second reading of the plan filed five more cases, and the changes of
``doc/amendments.rst`` went through a review of their own. A review of the
library as built found island cells that broke a dense block, and the
template change that answers it went to a design review of its own, as did
the predriver path and the detectors and clamping bias as built, and the
changes that answer the last of those reviews. This document
lists every finding with its failing case, its severity, the fix, and the
test or run that covers it. A finding
whose part does not exist yet says so and stands in ``signoff/pending``.

1 First review of the plan
==========================

The first review read the requirements and the plan before any design work.
Each finding changed the plan. The table gives the project's coverage of
each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - 3.3 V mode at slow: VDD = 3.00 V but VDDIO = 3.036 V, so VDDIO exceeds
       VDD and every design has a negative stress margin.
     - serious
     - In the 3.3 V mode VDDIO equals the corner's VDD; ±8% holds only for
       the 1.2 to 2.5 V modes.
     - The locked esvio_io corners (slow_3v3 at VDDIO = 3.0 V), copied into
       ``signoff/esvio_io.limits.toml`` and run by ``signoff/esvio_io.toml``.
       The overstress row is not built yet.
   * - R2
     - A VDDIO detector that splits 2.5 V from 3.3 V has no corner-proof
       window (VDD − VDDIO can be 0.30 V, below the hv PMOS threshold).
     - serious
     - The paper's sense is kept: VL = VDD in all modes, 0 V only when VDDIO
       exceeds VDD.
     - esvio_vddio_detector: rows ``vl_powered`` (VDDIO 1.104 to 3.0 V)
       and ``vl_vddio_first`` of ``signoff/control.toml`` at the nine
       corners.
   * - R3
     - A Vbias cascode in the level converter leaves Q low at 0.60 to 0.78 V,
       so PM201 is subthreshold in the 1.2 V mode.
     - serious
     - No cascode; Q falls to 0 V; DC row Q low ≤ 0.1 V in every mode.
     - esvio_level_converter has no cascode. Rows q_low, q_high, qb_low and
       qb_high of ``signoff/esvio_io.toml`` (at most 0.1 V from the rail) at
       all twelve corners.
   * - R4
     - Without a VDDL well an hv PMOS on VDDL has 2.1 V of back bias and an lv
       PMOS sees 3.3 V gate to bulk.
     - serious
     - VDDL NWell island with its own ntap1 ring, lv devices outside
       ThickGateOx, every PMOS bulk on its own supply.
     - Island spacing rules in ``spec/template.toml`` (``islands``), checked
       against NW.b1 by the template reader and its tests. esvio_level_up
       holds its lv inverter in a VDDL island without ThickGateOx and its lv
       NMOS beside the NMOS oxide; signoff ``drc`` and ``lvs`` pass for it.
       The input buffer is not built yet.
   * - R5
     - A 3.60 V rating exceeded the process specification's 3.3 V, and a
       cold-spare PAD of 3.564 V passed the plan.
     - serious
     - Rating 3.30 V settled and 3.63 V peak, VDD capped at 3.3 V, cold-spare
       PAD at most 3.30 V.
     - The rating is in ``spec/template.toml`` (``rating``); the reader
       refuses a settled value above the peak and a length below the kit's
       rule (tests ``rating`` and ``Gat.a1`` to ``Gat.a4``). The overstress
       check is not built yet.
   * - R6
     - Row cells driving PM201's and NM202's gates (1.2 pF and 0.5 pF) stop
       the 1.2 V rate near 8.5 MHz.
     - serious
     - Final Vg1 and Vg4 buffers inside the slice; row cells drive about
       50 fF; island clearances from the top and side edges.
     - Island clearances in the template (tests ``NW.b1``), drawn in
       esvio_level_converter (PMOS fingers of 1.0 µm) and clean in drc and
       abutment. esvio_io arcs limit the converter to its 50 fF load. The
       slice is not built yet.
   * - R7
     - The slice supply on one Metal3 track carries 7.8 mA average against a
       0.6 mA limit.
     - serious
     - Slices fed from TopMetal1 and TopMetal2; Metal3 tracks serve row cells
       only.
     - Hand calculation of the rail and stripe currents in
       ``doc/block.rst`` (section 3). The slices and their TopMetal feed are
       not built yet.
   * - R8
     - A 12-step rate bisection in CI takes about 85 minutes on 2 cores.
     - serious
     - One transient per mode, corner and temperature at the specified rate
       in CI; bisection only in ``esvio modes``.
     - CI time per step is recorded at each landing. The row cells' CI run
       took 73 s in all (install 44 s, tests 7 s, sign-off 22 s) on a clean
       clone.
   * - R9
     - The supply rule "settled ≤ VDD + 10 mV" fails a correct design by
       290 mV in cold spare.
     - serious
     - The supply rule takes the highest voltage the bench applies,
       including a PAD forced from outside.
     - Not built yet (overstress check).
   * - R10
     - VDDIO and VDDL pins symmetric about mid-height swap in flipped rows,
       so one stripe per row shorts them in every FS row.
     - moderate
     - Each net at a 16.80 µm pitch with offsets t and 16.80 − t.
     - ``spec/template.toml`` holds both offsets of each net; the reader
       refuses an FS offset that is not the mirror and two nets on one track
       (tests ``R10``). ``esvio check grid`` on the block's DEF and its tests
       (``tests/test_grid.py``, including a stripe moved by one track), and
       the routed LVS of esvio_port4 with four converters on the VDDIO
       stripes.
   * - R11
     - An input buffer on VDD fights a PAD held at 1.8 V and draws 50 to
       100 µW per bit.
     - moderate
     - Pass device, first inverter and keeper on VDDIO in a VDDIO island.
     - Not built yet (esvio_input_buffer).
   * - R12
     - OE at 1.2 V reaching the slice is read high by hv gates on VDD.
     - moderate
     - The predriver gives OEH at VDD level.
     - Not built yet (esvio_predriver).
   * - R13
     - The kit platform's tracks put an 8.40 µm row at 17.5 router tracks.
     - moderate
     - build/platform writes its own track file, 0.42 µm by 0.48 µm.
     - ``make block``: the platform writes its own track file; routed DRC
       and LVS of esvio_port4 pass.
   * - R14
     - Slow Liberty only at 125 °C, while the hv PMOS is 27% weaker at
       −40 °C in the 1.2 V mode.
     - moderate
     - Cells with a VDDIO pin are judged at slow at both temperature ends.
     - The locked esvio_io corners (slow_*_cold and slow_*_hot):
       esvio_level_converter passes logic, liberty and arcs at all twelve.

2 Second review of the plan
===========================

A second reading of the plan and the specification found five more cases.
Nothing was simulated for them when they were filed. Each held for the plan
as written. S2 is answered in the level converter and shown by a run; the
parts of the others are not built yet. The rules that now
bind those parts are in ``doc/amendments.rst`` (sections 2 to 6), and each
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - VDD and VDDIO at 3.3 V with VDDL still at 0 V: the predriver's level-up
       pairs have both inputs at 0 V, OEH can settle high and the slice
       drives PAD against the sensor.
     - serious
     - OEH, UP and DN forced to receive from VDD alone while VDDL is absent
       (amendments, section 2).
     - Rows ``oeh_vddl_absent``, ``up_vddl_absent``, ``dn_vddl_absent``,
       ``oeh_vdd_ramp`` and ``oeh_vddl_sweep`` of ``signoff/control.toml`` at
       its nine corners (CI's signoff step). The rows with PAD
       held at 0 V and 3.3 V need the slice. VDD below about 1.1 V is a
       listed miss (section 7, P1).
   * - S2
     - VDDIO at 2.5 V before VDD: both pull-downs of the level converter are
       off, Q can rest low, PM201 and PM202 conduct and PAD is driven.
     - serious
     - A PMOS from VDDIO to Q gated by VL (amendments, section 3).
     - Row ``q_vddio_first`` of ``signoff/esvio_io.toml`` at all twelve
       corners: VDD at 0 V, VL forced to 0 V, Q starting low. With the
       holder Q ends within 1 µV of VDDIO; the same deck's second converter,
       holder off, keeps Q at 0.03 to 0.09 V (``signoff sim
       signoff/esvio_io.toml level_converter_vddio_first``), so the case held
       for the plan. Row ``q_vddio_first_detector`` of
       ``signoff/control.toml`` takes VL from esvio_vddio_detector (VDD at
       0 V, VDDIO at each lower mode's nominal and ±8%) at the nine
       corners. The rows with PAD held low need the slice
       (``plan:case:vddio_first``).
   * - S3
     - Vnwell2 tracking PAD while driving 1 forward-biases PM202's source
       junction by up to VDDIO on each rising edge.
     - serious
     - Vnwell2 on VDDIO while driving 1; a forward-bias limit in the
       overstress check (amendments, section 4).
     - Not built yet: row ``plan:case:nwell2_forward_bias``.
   * - S4
     - VDD = 3.3 V with VDDL = 1.08 V at slow NMOS and fast PMOS is no corner,
       so a level-up pair can stick at an allowed supply setting.
     - moderate
     - Gating row at VDD 3.3 V, VDDL 1.08 V, sf, −40 °C and 125 °C
       (amendments, section 5).
     - ``make mixed`` (``benches/gating_mixed.py``) runs the gating row with
       the hv models at sf and the lv models at ss, on the extracted
       netlists, at −40 °C and 125 °C, and fails above the row's 0.1; its
       tests cover a figure just past the limit and a garbled model
       section. signoff cannot set this corner, so the row stands in
       ``signoff/pending`` with a reason that starts with 'tool:'.
   * - S5
     - Receive at 1.2 V left to a later release blocks this release, because
       no release can be made while the pending list holds a row.
     - serious
     - Pass NMOS gated from VDD, level-down sized for 1.104 V, 1.2 V receive
       in this release (amendments, section 6).
     - Not built yet: row ``plan:row:receive_1v2``.

3 Review of the plan changes
============================

The changes of ``doc/amendments.rst`` (sections 2 to 7) went to a reader who
saw only the requirements and the changes, and who looked for concrete
failing cases. The reviewer ran small
DC cases of one to four hv devices with the kit's models (kept in
``studies/design_review``) and reasoned the rest. Device sizes in those runs
are assumptions, because the cells are not drawn. Each finding changed the
amendment it names. The table gives each finding and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - VDD on, VDDIO off, PAD held at 1.2 to 3.3 V: a pass NMOS gated from
       VDD feeds the VDDIO island, and the keeper's drain junction draws 27
       to 94 µA from PAD and back-powers VDDIO (run e4).
     - serious
     - Pass gate at VDD only while VDDIO is present (amendments, section 6).
     - Not built yet: row ``plan:case:vddio_off_pad_high``.
   * - C2
     - VDDL sagging to about 0.6 V releases a hold set near an hv threshold
       while the level-up pairs already stop switching below 0.92 to 0.96 V
       (run e2), so OEH keeps driving after OE falls.
     - moderate
     - Hold released by a replica pair with less margin (section 2).
     - Not built yet: row ``plan:case:vddl_absent``.
   * - C3
     - A VDD-supplied detector with VDDL on a gate draws 0.97 to 1.60 µA
       (run e6), a third to a half of the static power budget.
     - moderate
     - 0.3 µA limit at ff, −40 °C, one detector per port (section 2).
     - Not built yet: static power row ``plan:row:static_power``.
   * - C4
     - The VDDL-absent rule names every corner but its row applies only
       VDDL = 0 V at the predriver's two corners, with no trip bench and no
       VDD ramp.
     - moderate
     - Rows at five process corners and both ends, VDD ramp, VDDL sweep
       (section 2).
     - Not built yet: row ``plan:case:vddl_absent``.
   * - C5
     - The VDDIO-first row leaves out the 1.2 V mode at slow, where the
       detector and the holder have about 0.32 V of overdrive (estimate from
       run e1).
     - moderate
     - Every lower mode at nominal and ±8%, with the real VL (section 3).
     - Not built yet: row ``plan:case:vddio_first``.
   * - C6
     - VDDIO on, VDD off, PAD at VDDIO: a well switch to VDD leaves Vnwell2
       at 0.50 to 0.76 V and PM202's drain draws up to 5.8 µA (run e7).
     - moderate
     - Wells follow the highest of VDD, VDDIO and PAD (section 4).
     - Not built yet: row ``plan:case:vddio_first`` with PAD at VDDIO.
   * - C7
     - VDD ramping with VDDIO on: between VL switching and UP gaining control
       Q is held only by a subthreshold device.
     - minor
     - UP and its complement defined below an hv threshold; ramp row
       (sections 2 and 3).
     - Not built yet: row ``plan:case:vddio_first``.
   * - C8
     - The holder adds a VL port to esvio_level_converter, which the change
       did not say.
     - minor
     - Port and views listed (section 3).
     - Not built yet: lvs of esvio_level_converter.
   * - C9
     - A well switch keyed to "driving 1" closes at each rising edge, so the
       injection returns on every edge.
     - moderate
     - Vnwell2 at VDDIO for the whole transmit state (section 4).
     - Not built yet: row ``plan:case:nwell2_forward_bias``.
   * - C10
     - "Any device, any time of an edge" also covers a PAD driven above
       VDDIO, where the floating well is forward biased by design.
     - minor
     - Rule applies to the CI switching transients; injection runs carry a
       current limit (section 4).
     - Not built yet: ``plan:study:overstress``.
   * - C11
     - The PM202-bulk fault's margin ranges from 9.2 times at ff, 125 °C to
       1.3e6 at ss, −40 °C, and the 2.1 V figure holds only at typ (run e3).
     - minor
     - Figures corrected; pull-up stack sized for the 22% loss (section 4).
     - Not built yet: ``plan:fault:pm202_bulk_to_vdd``.
   * - C12
     - "Switch fully" has no rate, so a DC bench passes a pair that is too
       slow; the needed width ratio is 8.36 at sf, 125 °C (run e2).
     - moderate
     - 40 MHz transient, settled window, lv at ss (section 5).
     - ``make mixed`` (``benches/gating_mixed.py``) runs the gating row with
       the hv models at sf and the lv models at ss, on the extracted
       netlists, at −40 °C and 125 °C, and fails above the row's 0.1; its
       tests cover a figure just past the limit and a garbled model
       section. signoff cannot set this corner, so the row stands in
       ``signoff/pending`` with a reason that starts with 'tool:'.
   * - C13
     - 1.2 V receive becomes a release requirement with no receive row.
     - moderate
     - Receive rows per mode (section 6).
     - Not built yet: row ``plan:row:receive_1v2``.
   * - C14
     - With no calibrated buffer, Vbias has no consumer but still draws
       static power.
     - minor
     - Kept as part of the ported architecture, with a 1 µA limit
       (section 7).
     - Not built yet: ``plan:cell:esvio_clamp_bias``.
   * - C15
     - A lone esvio_fill_1 breaks NW.a.
     - minor
     - None needed: a filler always stands between other cells, and
       signoff's drc lays each filler between the smallest gated cells.
     - ``signoff run signoff/esvio.toml``, drc and abutment of esvio_fill_1.

4 Review of the amended plan
============================

The plan with the changes of ``doc/amendments.rst`` (sections 1 to 7) was
read once more by a reviewer who ran small ngspice cases of the kit's hv
devices at assumed sizes. Its five findings changed the plan. The table gives
the project's coverage of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - Cold spare with PAD at 3.30 V: PM441's well on VDD = 0 V is forward
       biased from Vg2, PM202 conducts and PAD draws 4.4 to 10 mA; the
       transmit well switch, gated from unpowered logic, draws 0.86 to
       1.2 mA.
     - serious
     - Every PMOS with a terminal on PAD, Vg2, Vnwell or Vnwell2 has its bulk
       on a floating well, the list derived from the slice schematic; the
       transmit well switch has its own gate tracking.
     - Not built yet (esvio_output_slice, ``plan:block:esvio_output_slice``).
   * - F2
     - A pass gate at VDD lets the input buffer's inner node rise to 1.7 to
       2.1 V while VDDIO ramps or changes mode, and the keeper feeds 6 to
       37 µA into the VDDIO island.
     - serious
     - Pass gate held at VDDIO plus one hv NMOS threshold.
     - Not built yet (esvio_input_buffer).
   * - F3
     - With taps every 40 sites no cell wider than 38 sites can be placed,
       and the predriver as one cell needs at least 46.
     - serious
     - No row cell wider than the span between two taps
       (``taps.widest_cell_sites`` = 38); a wider function is split into
       cells (amendments, section 1.4).
     - ``esvio build core`` refuses a wider cell; tests
       ``test_cell_one_site_wider_refused`` (39 sites) and
       ``test_widest_cell_fits`` (38 sites) in ``tests/test_registry.py``.
       The predriver is three cells: esvio_level_up (36 sites),
       esvio_vddl_detector and esvio_predriver (26 sites), each within the
       span, placed in the routed demonstrator (CI's block step).
   * - F4
     - The drive detector's VDD branch conducts from VDDIO into an unpowered
       VDD rail (5 to 117 µA) and lifts an open VDD rail to 2.4 V.
     - moderate
     - No VDD branch; the Vg4 rail is VDDIO.
     - esvio_drive_detector is two inverters fed from VDDIO, with no device
       on VDD. Rows ``vdd_current_vddio_first`` and
       ``vdd_open_vddio_first`` of ``signoff/control.toml`` (both
       detectors and a converter, VDDIO from 1.104 V to 3.3 V) at the nine
       corners (CI's signoff step).
   * - F5
     - signoff applies one process to both device families, so the gating
       corner with hv at sf and lv at ss cannot be set.
     - moderate
     - Predriver and detector rows in ``signoff/control.toml``; the mixed
       corner a 'tool:' row with a bench of the project's own.
     - ``signoff run signoff/control.toml`` in CI at the nine corners of
       the locked limits (CI's signoff step); ``make mixed`` for hv at sf with lv
       at ss, as for S4.

5 Review of the library
=======================

A review of the library as built placed and routed a dense block of 137
esvio_inv_1, 163 esvio_buf_1 and 16 esvio_level_converter with the
demonstrator's platform. The table gives its layout finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - At 57% utilisation the routed DRC found four NW.a errors: an
       esvio_fill_1 at a row start left of a converter, whose island kept
       1.80 µm from its side edge, left a lone 0.48 µm NWell, and an
       esvio_fill_1 under the corner of a converter's part VDD band in the
       next row left a 0.48 µm neck. signoff's abutment check gives every
       cell neighbours on both sides, so it cannot see a row end.
     - serious
     - No NWell reaches the top edge (``wells.nwell_top``, NW.b / 2 below
       it), and island cells carry a tied VDD strip of two sites at both
       side edges (amendments, sections 1.3 and 1.8).
     - ``make block``: the floorplan fixes a converter one site from a row
       start and one from a row end, and one under and one over another
       converter's band corner, in both row orientations; the routed check
       passes (``doc/block.rst``, section 4). Before the fix the same
       floorplan gave two NW.a errors at the row-end fillers.

6 Review of the NWell change
============================

The change of L1 went to a reader who saw only the requirements and the
change, and who looked for failing arrangements. The reviewer drew the
proposed cells and ran the kit's KLayout DRC (``run_drc.py`` without the
density rules) on 36 lone cells, 648 pairs in every mirror, fillers and taps
between converters, converters stacked across the VDD edge at every offset
from −30 to +30 sites, three full rows and 52 random four-row blocks. All
were clean but the cases below. Growing every NWell by 0.04 µm made 130 of
the 244 stacked cases fail NW.b, so the arrangements do catch a gap too
small. The scripts ran outside the project and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N1
     - A row segment that holds only esvio_fill_1 (a row cut short, as
       beside a macro) has a floating NWell, which no longer joins the next
       row's: NW.b1 (1.80 µm to another net) and NBL.d fail for segments of
       one, two and four fill_1.
     - moderate
     - Every row segment holds a tied cell and is at least two sites long
       (``taps.min_segment_sites``); the platform runs ``cut_rows
       -row_min_width 0.96`` before tapcell, and the flow fills widest
       first.
     - Template test ``NW.e-taps.min_segment_sites``. The demonstrator has
       no macro yet, so no cut row has been placed; it comes with the
       output slice.
   * - N2
     - The row height is used up: the stack needs 8.36 of 8.40 µm, and the
       build still reported 8.05 µm.
     - minor
     - ``used_height`` counts the setback; a taller PMOS region needs a 21st
       track.
     - ``test_committed_template_loads`` (used height within the row).
   * - N3
     - The committed Liberty and the README still gave the converter's old
       area (28 sites, 112.896 µm²).
     - minor
     - Views rebuilt and characterised again; README updated.
     - signoff ``rebuilt`` and ``liberty``.
   * - N4
     - A 0.78 µm strip put its tie contact off the site grid.
     - minor
     - Strips are two sites wide with the contact on the middle site edge,
       at no extra width.
     - signoff ``drc`` and ``abutment`` of esvio_level_converter.


7 Review of the predriver path
==============================

The predriver was built as three cells, and its VDDL detector is a ratioed
stage rather than the replica pair of the amended plan, because a replica
pair that latches with VDDL present has nothing to release it when VDDL
falls again. The change went to a reader who saw only the requirements, the
amended rules and the three schematics, and who ran ngspice cases of the
schematics at the kit's corners, at 0 °C and 60 °C, with mismatch seeds and
with other loads and ramp rates. Its decks ran outside the project and are
not kept. The table gives each finding and what answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The detector feeds S through two hv PMOS in series, so HOLD is not
       driven while VDD is below two hv PMOS thresholds, which lies above
       1.1 V at the cold corners. Below that a level-up pair keeps its last
       state, and a pair left with Y high drives OEH to VDD until HOLD
       rises. With an hv inverter as the load of OEH instead of a grounded
       capacitor, OEH reached 0.457 V at VDD 0.693 V in a ramp from 0 V
       (ss, −40 °C, 1 µs steps), and ramps of 10 µs to 100 ms failed
       likewise.
     - serious
     - None in this release. A path with one threshold at VDDL = 0 V draws
       microamps from VDD while VDDL is present, against the 0.3 µA of
       ``hold_supply_current``; the 30 to 40 µm of channel that would keep
       it within that does not fit a row cell. The row ``oeh_vdd_ramp``
       passes with its grounded 50 fF for ramps from 0 V; after a VDD sag
       with VDDL lost, and in a DC sweep of VDD at the cold corners, OEH
       exceeds 0.1 V.
     - Listed miss ``plan:case:hold_below_1v1``, with the deck
       ``tests/cases/vdd_ramp_gate_load.sp`` and its expected failure in
       ``tests/test_listed_misses.py``.
   * - P2
     - 40 MHz gating at ss and 125 °C had 0.7 ns of margin, because Y fell
       only once XB had risen through the long MP2; with 2 fF more on X
       and XB the row failed. The extracted cells failed it at ss and
       125 °C (settle error 1.0).
     - serious
     - The level-up's NOR has NMOS and PMOS of equal width (1.00 µm), which
       lowers its switching level, so Y falls early in XB's rise.
     - ``gating_settle`` on the extracted cells at the nine corners and
       ``make mixed`` (CI's signoff step).
   * - P3
     - UP is not held at VDD while VDD ramps with VDDL absent: 0.95 V below
       VDD at VDD 1.0 V (ss, −40 °C, 10 µs ramp).
     - moderate
     - None in this release, for the reason of P1. OEH holds the slice in
       receive.
     - Listed miss ``plan:case:up_during_vdd_ramp``.
   * - P4
     - With VDDL at 1.08 V, a level that lies inside the supply range at
       every corner, the detector drew 0.282 µA at ff and 125 °C, and
       0.296 µA for the worst of 200 mismatch seeds.
     - moderate
     - MP1 and the MP2 chain lengthened from 2.5 to 3.0 µm and MN1 from
       8.5 to 10.0 µm: 0.247 µA at ff, 125 °C and VDDL 1.08 V on the
       schematic, with the switching levels within 6 mV of before.
     - ``hold_supply_current`` at the nine corners (each at its own VDDL).
       The 1.08 V case at ff is a sizing run, not a row.
   * - P5
     - OEH stays high for 8.5 to 22.7 ns after VDDL collapses in 1 ns.
     - minor
     - None; no rule bounds the time, and the slice cannot drive without
       VDDL-level data in any case.
     - Not covered.
   * - P6
     - OEH rose above 0.1 V while VDD was below 0.3 V: 0.131 V at VDD
       0.21 V (sf, 125 °C, VDDL at 0 V), and 0.275 V at VDD 0.28 V with
       VDDL at 1.32 V (fs, 125 °C, 1 ms ramp).
     - minor
     - The OEH stage has two NMOS in parallel and two PMOS in series, which
       holds OEH at 0.069 V at most in a DC sweep of VDD with VDDL at 0 V
       (sf, 125 °C, schematic). The case with VDDL present is not a row.
     - ``oeh_vdd_ramp``; listed miss ``plan:case:oeh_ramp_vddl_present``.
   * - P7
     - The documented switching levels did not cover the fs corner (the
       detector switched at 0.825 V at fs, 125 °C).
     - minor
     - The levels are given per corner in ``doc/amendments.rst``,
       section 2.
     - Sizing runs named there.
   * - P8
     - The detector had no hysteresis and drew 20 to 100 µA at its
       switching point, so a VDDL resting or noisy there could toggle
       HOLD.
     - minor
     - MP6 shorts MP2B once S is high, which adds 2 to 5 mV of hysteresis
       and bounds the time HOLD takes to rise near the switching level.
       The peak current at the switching point remains.
     - ``oeh_vddl_sweep`` at the nine corners, steps of 5 µs.
   * - P9
     - Found by the row itself on the extracted cells, after the review:
       with VDDL stepping as OE rose, HOLD rose about 5 µs after the step
       that crossed the detector's level (fs at −40 °C, and ss at 125 °C
       in an earlier run), inside the judged window of the OE-high half,
       which counts one stuck step. The detector's response grows without
       bound as a step lands nearer its level, so any fixed step time can
       meet it.
     - moderate
     - The first inverter of the detector switches at a lower S, so its
       feedback acts earlier. The row steps VDDL while OE is low and raises
       OE a half step later, so each level is judged after the detector
       had 5 µs to settle. A step that lands within a fraction of a
       millivolt of the level can still take longer; this is not covered.
     - ``oeh_vddl_sweep`` at the nine corners; listed miss
       ``plan:case:vddl_step_at_oe_rise`` with the first stimulus in
       ``tests/cases/vddl_sweep_step_at_oe_rise.sp`` and its expected
       failure in ``tests/test_listed_misses.py``.
   * - P10
     - OE toggling with Dout held, four predrivers on the OE level-up: DN
       settle error 0.627 at ss, 125 °C.
     - serious
     - MP2 shortened from 3.00 to 2.25 µm: 0.020.
     - ``gating_oe_settle``, ``make mixed``.
   * - P11
     - Verilog and Liberty of esvio_level_up gave Y = A, with HOLD held at
       0 V as a bias input, yet HOLD high gives Y = 0.
     - moderate
     - HOLD is a logic input: Y = A & !HOLD.
     - ``tests/test_bias_inputs.py``; signoff ``logic``.

8 Review of the detectors and the clamping bias
===============================================

esvio_vddio_detector, esvio_drive_detector and esvio_clamp_bias went to a
reader who saw only the requirements, the schematics and the bias
computation, and who ran ngspice cases of the schematics with the level
converter. Its decks ran outside the project and are not kept. The table
gives each finding and what answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - With VDDIO at 2.7 or 3.3 V and VDD between about 0.9 and 2.2 V both
       detectors conduct from VDDIO: 32.5 and 41.2 µA at ff, −40 °C, and
       124.5 µA peak over a 1 ms VDD ramp.
     - moderate
     - The sense inverter of the VDDIO detector, the first inverter of the
       drive detector and its VG4 pull-down are 4 µm long (0.30 µm wide),
       and that pull-down's source is on VL; the VG4 pull-up that feeds
       the slice keeps its size (section 10). The reviewer of section 10
       saw 16.7 µA over a 10 µs VDD ramp and 6.4 µA over 1 ms (ff,
       −40 °C, VDDIO 3.3 V, 143 and 123 µA before).
     - Row ``detector_ramp_current`` of ``signoff/control.toml`` (at most
       10 µA, VDD swept from 0 V to the corner's VDD and back, VDDIO at
       every mode's ±8% level, nine corners; run CTRL-E of issue 12);
       ``tests/test_detector_cells.py`` compares its figure with the
       largest current of both sweeps.
   * - Q2
     - While VDD ramps with UP at 0 V, the converter's holder (0.30 µm)
       loses to MN1 at VDD 0.71 to 1.02 V, before VL releases it at 1.06
       to 1.36 V, so Q falls more than 0.1 V below VDDIO.
     - moderate
     - None built. MN1 with its source through two NMOS gated by VL was
       drawn and went to a reader who saw only the requirements and that
       change: Q held within 0.1 V of VDDIO in all 288 ramp runs, but
       after VDD collapses the node between them is left without a path
       and falls to about −0.5 V, which holds 3.79 V across MN1 for over
       500 µs (ss, −40 °C, VDDIO 3.3 V). The reader proposes feeding the
       UPB inverter from VL instead, so UPB cannot rise while VL is low.
       Once VL rises, the pull-down still fights the holder, which is on
       until VL nears VDDIO less a PMOS threshold: up to 82 µA from VDDIO
       per converter over a 1 ms ramp as drawn, 55 to 58 µA with the
       gated pull-down.
     - Listed misses ``plan:case:holder_before_vl`` and
       ``plan:case:converter_ramp_current``.
   * - Q3
     - At VDDIO 1.104 V, VL and VG4 switch on at VDD 0.52 to 0.60 V.
     - moderate
     - None yet; a fixed switching level near 2 V was proposed.
     - Listed miss ``plan:case:vl_at_low_vdd``.
   * - Q4
     - The first bias computation took each device's voltage at the stack's
       own current, so it agreed with the cell within 3 µV whatever the
       design.
     - moderate
     - ``benches/clamp_bias.py`` takes each PMOS threshold at 100 nA per
       square. The cell was redrawn so that its chain runs near that
       density (Q5); the row then passes with at most 0.018 V.
     - ``vbias_error`` of ``signoff/control.toml`` (run CTRL-C of issue
       12); ``tests/test_clamp_bias.py`` compares the computation with a
       hand calculation.
   * - Q5
     - The cell is a two-stage diode ladder, not the paper's per-stage
       clamp; Vbias moves 0.7 V per volt of VDD.
     - moderate
     - The chain is fed from a PMOS specific-current reference (section 9
       and doc/amendments.rst, section 7). It is still not the paper's
       five stages. Vbias now moves 0.46 to 0.50 V per volt of VDD, the
       body effect of the chain, which the computed value follows.
     - ``vbias_error`` at nine corners; ``studies/clamp_bias`` for the
       VDD dependence.
   * - Q6
     - 1 nA on the Vbias pin moves Vbias by +135 and −77 mV at ss,
       −40 °C, where the stack carries 21 pA.
     - moderate
     - The chain carries about 30 nA, so 1 nA moves Vbias by 2.3 to
       3.0 mV.
     - Row ``clamp_bias_pin_shift`` (at most 0.05 V, 1 nA into and out of
       the pin) in all three configurations.
   * - Q7
     - 10 ns supply edges give glitches of up to 1.13 V on VG4 and a 0.36 V
       droop of Q.
     - minor
     - None; to be judged with the slice.
     - Not covered.
   * - Q8
     - The DC solution of an open VDD rail did not converge at ff, −40 °C
       (VDDIO 2.6 V), and ngspice returned a point that does not balance.
     - minor
     - None yet in ``benches/vddio_first.sp``, which reads the open rail
       at an operating point.
     - Not covered.

9 Review of the reference-fed clamping bias
===========================================

The clamping bias of section 8 missed ``vbias_error`` by up to 0.31 V, so
its chain is now fed from a PMOS specific-current reference
(doc/amendments.rst, section 7). The schematic went to a reader who saw
only the requirements and the change, and who ran ngspice cases of it at
the nine corners and between them. Its decks ran outside the project and
are not kept; the size changes named below are those of the schematic it
saw, here given by the names of ``cells/esvio_clamp_bias.spice``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - One device 10% off its size moves Vbias past the 0.05 V limit:
       MN1 10% wider or MN2 10% narrower gives −79 to −89 mV at the four
       −40 °C corners (chain current 22 nA falls to 6 nA at ss), MR1 10%
       longer +61 mV at ff, 125 °C. For scale, the kit's mismatch data put
       the MN1/MN2 pair near 13 mV of threshold sigma, worth more than a
       10% width change in weak inversion. Mismatch was not simulated.
     - serious
     - None yet. A larger pair ratio and a wider MS2 were run on the
       schematic (``studies/clamp_bias/sensitivity.py``); a 10% mirror
       change still moved the error by 40 to 70 mV, and the current rose
       several times. At tens of nA the mirrors run in weak inversion
       within a row cell. The locked row is judged without mismatch and
       passes.
     - Listed miss ``plan:case:clamp_bias_mirror_skew``
       (``tests/cases/clamp_bias_mirror_skew.sp``, MN2 at 0.27 µm, ss,
       −40 °C: 2.340 V against 2.421 V, an expected failure in
       ``tests/test_listed_misses.py``).
   * - B2
     - With G held at VDD until VBIAS had charged through MN4, and then
       released, Vbias did not settle within 20 ms at ss, fs, sf and tt at
       −40 °C: MN4 is then nearly off and femtoamperes pull G down. No
       power-up path reached this state in 720 ramp, hold and dip runs
       (worst settling 553 µs); the loop has one DC state in 347
       broken-loop sweeps.
     - moderate
     - None yet. A start-up that pulls G or D while G is near VDD, off
       once the loop runs, with 1 nA or more at ss, −40 °C, would answer
       it; the PMOS row has two sites left.
     - Listed miss ``plan:case:clamp_bias_quasi_off_start``;
       ``studies/clamp_bias`` ramps VDD from 0 V at the nine corners.
   * - B3
     - The plan keeps "the paper's stacked clamp topology"; the cell keeps
       a stacked PMOS chain but feeds it from a current reference.
     - moderate
     - Named as a plan error in the closing note of issue 12 and in
       doc/amendments.rst, section 7.
     - None needed.
   * - B4
     - The first ``benches/clamp_bias.py`` refused the new schematic,
       because it expected one NMOS over the chain.
     - moderate
     - The computation now traces only the diode chain from VBIAS to VSS.
     - ``tests/test_clamp_bias.py`` (the chain of the schematic, devices
       that feed it left out, a broken or looped chain refused).

10 Review of the longer detector devices
========================================

The answer to Q1 of section 8 lengthens the sense inverter of
esvio_vddio_detector and the first inverter and VG4 pull-down of
esvio_drive_detector to 0.30/4.00 µm, and moves the source of that
pull-down (MN2) from VSS to VL. The schematics went to a reader who saw
only the requirements and the change, and who ran ngspice cases of them
with one converter on VL and 20 fF on VG4 at the nine corners. Its decks ran
outside the project and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - With VDD at 0 V, VG4 follows a VDDIO ramp: 3.04 V for 10 ns (ss,
       125 °C, 3.3 V), 1.22 V for 100 ns, 0.48 V for 1 µs and 0.29 V for
       10 µs (ff, 125 °C). The 4 µm first inverter lifts VLB slowly, so
       MP2 conducts; the previous cells stayed at or below 0.03 V.
     - serious
     - None yet. Variants with a stronger first PMOS and a wider detector
       PMOS were run on the schematics outside the project: the best
       (first PMOS 1.00/2.00 µm) cut the glitch to 0.75 V for 10 ns and
       0.13 V for 10 µs while the ramp row rose to 10.06 µA, past its
       bound; the others reached 8.4 to 11.9 µA with smaller gains, and
       the reviewer's first PMOS of 0.30/0.50 µm 12.05 µA. The reviewer's
       capacitor from VDDIO to VLB needs about 4 µm more than the 38 sites
       allow.
       With VDD absent, NM201, whose gate is at VDD in the paper's stack,
       is off, so the glitch alone opens no path from PAD; this is to be
       shown with the slice.
     - Listed miss ``plan:case:vg4_fast_vddio_ramp``
       (``tests/cases/vddio_ramp_vg4.sp``, 1 µs ramp, ff, 125 °C: 0.483 V,
       an expected failure in ``tests/test_listed_misses.py``).
   * - D2
     - The 4 µm gates couple more: a 10 ns VDD collapse at VDDIO 3.3 V
       puts 3.44 V across the detector's MP1 for about 10 ns, and a 10 µs
       VDD ramp 3.39 V across the drive detector's MN1 for about 30 ns
       (sf, 125 °C).
     - minor
     - None; the hv rating of 3.3 V is a DC rating, and the overstress
       check of the plan is not written yet.
     - Not covered; ``plan:study:overstress``.
   * - D3
     - MN2's source on VL gives the DC transfer about 2 mV of hysteresis;
       a falling sweep finds 7.45 µA against 6.29 µA for 500 rising steps.
     - minor
     - ``benches/detectors_ramp.sp`` sweeps VDD up and down in steps of
       0.03% of VDD.
     - Row ``detector_ramp_current`` (at most 7.41 µA, ff, −40 °C, VDDIO
       3.3 V); ``tests/test_detector_cells.py`` compares the figure with
       the largest current of both sweeps.
   * - D4
     - While VDD ramps, current from VDDIO reaches the VDD rail through
       MP2, MN2 and VL: 88 nA over a 1 ms ramp and 0.21 µA over 10 µs
       (6 nA and 0.12 µA with the previous cells). No DC or static state
       shows it.
     - minor
     - None; the VDDIO-first rows hold the static states at 0 A.
     - ``vdd_current_vddio_first`` and ``vdd_open_vddio_first``.
   * - D5
     - With UP at 0 V during a VDD ramp, the converter's holder loses Q
       (1.73 V at VDD 1.29 V, VDDIO 3.3 V, ff, −40 °C) while VL is low,
       drawing 78 µA from VDDIO. This was so before the change (Q2).
     - moderate
     - As Q2.
     - Listed miss ``plan:case:holder_before_vl``.
