.. ---------------------------------------------------------------------------
.. block.rst  the demonstrator block, its floorplan and power grid
.. ---------------------------------------------------------------------------

========================
esvio_port4 demonstrator
========================

esvio_port4 is the 4-bit port that shows the row cells placed and routed by
OpenROAD-flow-scripts. It is structural. Dout and OE enter at VDDL level;
one esvio_level_up per bit and one for OE bring them to VDD, with HOLD from
one esvio_vddl_detector, and one esvio_predriver per bit gives UP, DN and
OEH. One esvio_level_converter per bit takes UP to Q at VDDIO, with VL from
esvio_vddio_detector, which also feeds esvio_drive_detector's VG4. Vbias of
esvio_clamp_bias, HOLD (through esvio_buf_1 and esvio_inv_1) and OEH of bit 0
(through the inverter of esvio_spare) go to test outputs. The spare's NAND2
and NOR2 inputs are tied low through esvio_tielo, as those of unused spare
gates are. esvio_tiehi and esvio_tielo drive two more test outputs, one
esvio_antenna sits on the OE input, and the block holds one each of
esvio_decap_8 and esvio_decap_16 and one instance of the tap and of each
filler. The four converters are island cells, and the floorplan fixes them
where their wells meet a row end or another converter's VDD band. The flow
places the rest, the level-ups and detectors with their islands included,
and adds taps and fillers around them.
``make block`` writes the platform into ``build/platform`` from the kit's
technology LEF, the library's views and the floorplan constants of
``esvio/block.py``, runs the flow in ``build/block``, and then runs
``esvio check grid`` and ``esvio check floorplan`` on the final DEF.

1 Floorplan
===========

The die is 50.40 µm by 126.00 µm. The core starts at (5.76 µm, 8.40 µm), on
a whole number of sites and rows, and holds thirteen rows of 81 sites,
alternately N and FS from the bottom, so rows 0 and 1 share a VDD edge, rows
2 and 3 another, and so on up to rows 10 and 11; row 12 has its VDD edge at
the top of the core. The row count, the row length, the margins and the list of
fixed cells are constants of ``esvio/block.py``, which writes the die and
core into ``build/platform/floorplan.mk``. The platform's own tracks run at
0.42 µm on the horizontal layers (Metal1, Metal3, Metal5) and 0.48 µm on the
vertical ones, offset by half a pitch, so they meet the cells' track centres
in both row orientations. The flow is seeded with OR_SEED = 42 and runs on as
many threads as the machine has cores.

Every instance but the fillers must cover at least 60% of the core, which
``esvio check floorplan`` checks on the final DEF. Global placement runs at a
target density of 0.55, because it diverged (GPL-0305) on these few movable
cells at 0.70, 0.75 and 0.90 and converged from 0.50 to 0.65 (four rows,
before esvio_spare).

The fifth row came with esvio_spare. The spare, in place of a 7-site
inverter, and the four ties that the flow makes of its tied inputs add
40 sites, so on four rows the cells covered 79% of the core and the movable
cells needed 73% of the sites left free by the converters and taps. Global
placement then diverged (GPL-0305) at target densities of 0.55, 0.65 and
0.80, with its overflow held above 0.10, on this netlist in four rows of
81 sites. Longer rows were not taken, because the tap model refuses 91, 97
and 99 sites with these fixed cells (a run of more than 40 sites without a
tap in row 0 or row 1), while five rows of 81 keep every fixed cell and
every tap of the first four rows in place. Only the density of 0.55 was run
on five rows.

The predriver path and the detectors of the second issue after it took the
block to eleven rows and then twelve. On ten rows, detailed placement could
not place one esvio_level_up (DPL-0036), whose 36 sites leave two of the 38
between taps; on eleven rows ``make block`` on commit 827b34b routed the
block at 69.7% (621 of 891 sites without fillers). The two detectors and the
first clamping bias (13 sites) added 54 sites on twelve rows. The clamping
bias with its current reference is 36 sites wide, and on twelve rows
detailed placement could not place one esvio_predriver (DPL-0036). With the
longer sense devices of both detectors (33 and 37 sites) ``make block``
routed the block on thirteen rows at 67.0% (705 of 1053 sites without
fillers), in the working tree of the commit that brought them. The taps of the
table in section 1.2 are those of the five-row floorplan; ``esvio check
floorplan`` judges the taps of each row of the current one.

1.1 Fixed island cells
----------------------

An island cell keeps its VDDIO NWell island 1.80 µm from the tied VDD strips
at its side edges, and no cell's NWell reaches the top edge
(``doc/amendments.rst``, sections 1.3 and 1.8). The band corner is the top
corner of the cell's VDD band nearest the island. ``esvio/block.py`` reads
its x from the cell's drawn NWell (the generator's drawing, merged), so the
placement follows a redrawn cell. In esvio_level_converter it lies 10.91 µm
(22.73 sites) from the cell's left edge. A cell placed at a band corner has
its near edge on the site edge nearest the corner, 0.13 µm to the right of
it.

The table lists the fixed cells as ``make block`` placed them.

======== ===== ====== ======== ================================================
Instance Row   Orient Sites    Place
======== ===== ====== ======== ================================================
u_lc0    3     FS     1 to 30  one site from the row start, no tap there
u_lc1    2     N      24 to 53 across u_lc0's VDD edge, left edge at its band
                               corner (N under FS)
u_lc3    0     N      50 to 79 one site from the row end
u_lc2    1     FS     43 to 72 across u_lc3's VDD edge, right edge at its band
                               corner (FS over N)
======== ===== ====== ======== ================================================

``build/platform/floorplan.tcl`` is generated from this list and is sourced
as the flow's POST_FLOORPLAN_TCL, after the rows exist and before global
placement. It fails unless the core has the rows and sites the list was
computed for, each instance has the listed master and width, and each row has
the listed orientation. It then places each cell and marks it FIRM (FIXED in
DEF). The list is refused before the flow starts when a cell leaves its row,
overlaps another fixed cell or covers part of a tap, or when a row is left
with more sites without a tap than the tap interval (section 1.2).

1.2 Taps beside fixed cells
---------------------------

The flow's tapcell runs with ``-distance 9.6`` (half the 40-site interval).
On empty rows it puts a tap every 40 sites from site 20 in the even rows and
from site 40 in the odd rows, and every 20 sites from site 20 in the bottom
and top rows. No row has a tap at its start. tapcell treats fixed instances
as follows, as found by running it on this floorplan:

* a tap that a fixed cell covers wholly is left out;
* a tap that a fixed cell covers by one of its two sites is moved one site
  clear, and every later tap of the row moves with it;
* an instance that is placed but not fixed is ignored, and a tap is put over
  it.

The log names none of these cases and gives only the number of taps
inserted. ``esvio/block.py`` holds the same pattern as a model, refuses a
fixed cell over part of a tap, and judges each row on the taps that remain.
``esvio check floorplan`` compares the taps of the final DEF with the model,
and fails on any row with more than 40 sites without a tap.

No arrangement of the four converters leaves every tap of the pattern in
place. A converter is 30 sites wide and the bottom and top rows have a tap
every 20 sites, while in the inner rows the taps of an even row and of the
odd row above leave no row length at which u_lc3 and u_lc2 both clear them
(a search over 2 to 10 rows of 30 to 200 sites with the model found none
for the 28-site converter; it was not kept, nor repeated for 30 sites).
u_lc3 therefore covers the bottom row's tap at site 60. Row 3, which was the
top row of the four-row floorplan, is an inner row now, and u_lc0 covers
none of its taps. The flow places the nine taps below.

=== ====== ========== ====================
Row Orient Taps at    Longest run (sites)
=== ====== ========== ====================
0   N      20, 40     39 (sites 42 to 80)
1   FS     40         40 (sites 0 to 39)
2   N      20, 60     38 (sites 22 to 59)
3   FS     40         40 (sites 0 to 39)
4   N      20, 40, 60 20 (sites 0 to 19)
=== ====== ========== ====================

The netlist's own tap, u_tap, is placed like any other cell (section 5), and
is not counted in the table.

1.3 Placement and fill beside fixed cells
-----------------------------------------

Global placement counts the converters and taps as fixed instances, and
detailed placement, its improvement and the mirroring step neither move nor
flip them. Detailed placement runs without ``-disallow_one_site_gaps``, and
it can leave a one-site gap beside a fixed cell.
Filler insertion fills every gap with the widest filler that fits, so each
one-site gap, the two left at the row ends by the floorplan included, holds
an esvio_fill_1. Detailed placement warns (DPL-0037) about the netlist's own
filler instances, which it places like other cells.

2 Power grid
============

The grid is written from ``spec/template.toml`` by ``esvio/block.py``. The
table lists its parts.

======== ======== ================= =========================================
Net      Layer    Width (µm)        Placement
======== ======== ================= =========================================
VDD, VSS Metal1   1.04              followpins, both rails of the abutted rows
VDDIO    Metal3   0.20              5.67 and 11.13 µm above each row pair
VDDL     Metal3   0.20              6.51 and 10.29 µm above each row pair
VDD, VSS Metal4   1.20              straps every 15.36 µm, block pins
VDDIO,   Metal4   1.20              straps every 15.36 µm, block pins
VDDL
======== ======== ================= =========================================

The Metal3 offsets are the cells' pin tracks in an N row (t) and in the FS row
above it (16.80 µm − t). Row 4 has no FS row above it and takes only the
N-row tracks, because the stripes of the FS offsets would lie above the core,
where the grid draws none. ``esvio check grid`` reads the DEF and fails unless
every VDDIO and VDDL stripe lies on such a track, every row's track has a
stripe, and each stripe spans the rows. It found the first grid off by
0.10 µm, because the grid script took the stripe offset as an edge while the
flow takes it as a centre.

3 Supply currents
=================

The row cells draw little current, so Metal1 rails and one-track Metal3
stripes suffice for them. The figures below are a hand calculation with the
current density limits and sheet resistances of the kit's technology LEF
(Metal1 1 mA/µm and 0.135 Ω/sq, Metal3 2 mA/µm and 0.103 Ω/sq).

* Metal1 rail. An esvio_inv_1 switching 50 fF plus about 10 fF of its own at
  3.3 V and 40 MHz draws C·V·f = 60 fF × 3.3 V × 40 MHz = 7.9 µA. A row of 81
  sites holds at most 11 such cells, 87 µA in all, against 1.04 mA for the
  1.04 µm rail. Between two straps 15.36 µm apart a cell is at most 7.68 µm,
  or 7.4 squares (1.0 Ω), from a strap, so the drop stays below 0.1 mV.
* Metal3 stripe. A level converter drives at most about 50 fF plus about
  20 fF of its own from VDDIO, 9.2 µA at 3.3 V and 40 MHz. Four of them on
  one stripe draw 37 µA against 0.40 mA for a 0.20 µm stripe, and 38 squares
  (3.9 Ω) to the nearest strap give 0.15 mV.
* Output slice. One slice draws 30 pF × 3.3 V × 79.2 MHz = 7.8 mA on average
  from VDDIO, which would need 3.9 µm of Metal3, twenty stripes. The slices
  are therefore fed from TopMetal1 and TopMetal2 and never from these tracks.

4 Antenna check and repair
==========================

The flow checks antennas and repairs them with diodes after global routing
and again after detailed routing, five times at most at each step.
The platform sets SKIP_ANTENNA_REPAIR and SKIP_ANTENNA_REPAIR_POST_DRT to 0
and MAX_REPAIR_ANTENNAS_ITER_GRT and MAX_REPAIR_ANTENNAS_ITER_DRT to 5,
which are the flow's defaults, stated so that the block does not depend on
them. The flow's scripts call repair_antennas without a cell, and OpenROAD
then takes the first CORE ANTENNACELL master whose signal pin has a
diffusion area. The diode is therefore named by the registry's role
antenna in ``spec/cells.toml``, and ``esvio/block.py`` refuses a registry
with no such cell or with two, and a library LEF in which esvio_antenna is
not the only antenna cell or has no ANTENNADIFFAREA on its one signal pin.
``build/platform/antenna.tcl``, sourced as the flow's PRE_GLOBAL_ROUTE_TCL,
checks in the loaded database that esvio_antenna is the only antenna master
and has one signal pin, and logs it. OpenROAD's Tcl gives no access to a
pin's diffusion area, so that is checked on the LEF alone.

The check reads the gate and diffusion areas of the cells' LEF, which
``esvio/views.py`` computes from the drawn thick-oxide devices and from the
drawn diode (0.936 µm² on A of esvio_antenna). It applies the ratios of the
kit's technology LEF, which has one oxide model (OXIDE1) and so judges the
thick-oxide gates by the same ratios as thin ones: 200 cumulative on each
metal and 20 on each via, raised along the LEF's diffusion-area table where
a diode sits on the net. The flow's counts from the run of section 5 are
given in the table below.

==================== ===================================== ======== =======================
Step                 Before repair (repair_antennas)       Diodes   After repair (check_antennas)
==================== ===================================== ======== =======================
Global routing       0 nets (GRT-0012, 5_1_grt.log)        0        0 nets, 0 pins (grt_antennas.log)
Detailed routing     0 nets (GRT-0012, 5_2_route.log)      0        0 nets, 0 pins (drt_antennas.log)
==================== ===================================== ======== =======================

The block has no antenna violation, so the repair inserted no diode and the
one esvio_antenna in the block is the netlist's own, u_antenna. A
``check_antennas -verbose`` on the routed ``5_2_route.odb`` of an earlier
``make block`` (commit 2dd1d8b, four rows, no spare or decaps), made outside
``make block``, gave the largest ratio as 8.25 of 200 (Metal2, cumulative)
on the net of u_lc2's VL, whose gate area of 0.15 µm² is the smallest of the
block. On the net oe, which carries u_antenna, the allowed cumulative ratio
was 18,720, the table's value for 0.936 µm² of diffusion, so the check reads
the diode's area. The repair itself has not
run on a violation in this block.

5 Results
=========

The figures below are those of the five-row block before the predriver
path; the routed check of every later commit passes in CI. They come from the ``.ci/run`` of commit e175c7a on a clean
clone with an empty HOME, under ``taskset -c 0,1`` (2 of this machine's 8
cores, NUM_CORES = 2): ``make block`` from an empty ``build/block``, then
``signoff run signoff/esvio.toml``, whose routed check judged the block.

====================================== ======================================
Figure                                 Value
====================================== ======================================
Die                                    50.40 µm × 58.80 µm
Core                                   5 rows of 81 sites, 38.88 µm × 42.00 µm
Utilisation without fillers            71.4% (289 of 405 sites)
Instances in the final DEF             78 (4 esvio_level_converter,
                                       1 esvio_spare, 3 esvio_inv_1,
                                       1 esvio_buf_1, 5 esvio_tiehi,
                                       5 esvio_tielo, 1 esvio_antenna,
                                       1 esvio_decap_8, 1 esvio_decap_16,
                                       10 esvio_tap, 14 esvio_fill_1,
                                       13 esvio_fill_2, 19 esvio_fill_4)
Taps                                   9 from tapcell and u_tap
Antenna violations                     0 before and after repair
Flow time (OpenROAD steps, summed)     23.8 s
Flow time (make block, wall)           71 s
esvio check grid                       0 faults
esvio check floorplan                  0 faults
Routed LVS                             pass, 73 devices match
Routed DRC                             no violation
====================================== ======================================

The next table gives the elapsed time of each flow step from its log.

========================== ======== ========================== ========
Step                       Time (s) Step                       Time (s)
========================== ======== ========================== ========
1_1_yosys_canonicalize     0.28     3_4_place_resized          0.50
1_2_yosys                  0.30     3_5_place_dp               0.52
1_synth                    0.54     4_1_cts                    2.80
2_1_floorplan              0.56     5_1_grt                    2.95
2_2_floorplan_macro        0.49     5_2_route                  4.52
2_3_floorplan_tapcell      0.48     5_3_fillcell               0.47
2_4_floorplan_pdn          0.43     6_1_fill                   0.62
3_1_place_gp_skip_io       0.48     6_1_merge                  4.36
3_2_place_iop              0.43     6_report                   2.35
3_3_place_gp               0.72
========================== ======== ========================== ========

The same run took 31 min 32 s in all, of which ``make char`` took 1342 s.
The netlist's own tap, u_tap, stands at site 36 of row 4, and u_spare at
sites 1 to 19 of row 2.

u_lc0 at the row start and u_lc3 at the row end stand beside an
esvio_fill_1, and so does u_lc2, beside a one-site gap that detailed
placement left. The routed DRC is clean. The same floorplan
with the converter of the earlier template (28 sites, island 1.80 µm from
its side edges, part VDD band) gave two NW.a errors at the fillers of the
row start and the row end (commit 88e58c0), so the fixed placement does
test the row ends.

The flow's repair_tie_fanout gives each load of a tie its own copy, so the
one esvio_tiehi of the netlist that holds VL becomes four, one per converter,
and the one esvio_tielo of the spare's NAND2 and NOR2 inputs becomes four.
The converters take VDDIO from the Metal3 stripes through their pins, which
the routed LVS confirms.

The resizer would remove esvio_buf_1 because its load is light, so
``block/keep.tcl`` marks it dont_touch after joining its supplies, which the
grid's global connection passes over for such an instance.
