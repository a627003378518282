.. ---------------------------------------------------------------------------
.. block.rst  the demonstrator block and its power grid
.. ---------------------------------------------------------------------------

=======================
esvio_port4 demonstrator
=======================

esvio_port4 is the 4-bit port that shows the row cells placed and routed by
OpenROAD-flow-scripts. Its first version is structural: one esvio_inv_1 and
one esvio_level_converter per bit on the data path, esvio_buf_1 on the output
enable, esvio_tiehi and esvio_tielo on the controls that have no driver yet
(one tie holds the converters' VL at VDD until the VDDIO detector exists),
and one instance of the tap and of each filler. The flow adds taps and
fillers around them.
``make block`` writes the platform into ``build/platform`` from the kit's
technology LEF and the library's views, runs the flow in ``build/block``,
and then runs ``esvio check grid`` on the final DEF.

1 Floorplan
===========

The die is 69.12 µm by 67.20 µm. The core starts at (5.76 µm, 8.40 µm), on a
whole number of sites and rows, and holds six rows of 120 sites, alternately
N and FS from the bottom. Taps stand at most 40 sites apart in a row. The platform's own tracks run at 0.42 µm on the
horizontal layers (Metal1, Metal3, Metal5) and 0.48 µm on the vertical ones,
offset by half a pitch, so they meet the cells' track centres in both row
orientations. The flow is seeded with OR_SEED = 42 and runs on as many
threads as the machine has cores.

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
above it (16.80 µm − t). ``esvio check grid`` reads the DEF and fails unless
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
  3.3 V and 40 MHz draws C·V·f = 60 fF × 3.3 V × 40 MHz = 7.9 µA. A row of 96
  sites holds at most 13 such cells, 103 µA in all, against 1.04 mA for the
  1.04 µm rail. Between two straps 15.36 µm apart a cell is at most 7.68 µm,
  or 7.4 squares (1.0 Ω), from a strap, so the drop stays below 0.1 mV.
* Metal3 stripe. A level converter of a later step drives at most about 50 fF
  plus about 20 fF of its own from VDDIO, 9.2 µA at 3.3 V and 40 MHz. Four of
  them on one stripe draw 37 µA against 0.40 mA for a 0.20 µm stripe, and
  38 squares (3.9 Ω) to the nearest strap give 0.15 mV.
* Output slice. One slice draws 30 pF × 3.3 V × 79.2 MHz = 7.8 mA on average
  from VDDIO, which would need 3.9 µm of Metal3, twenty stripes. The slices
  are therefore fed from TopMetal1 and TopMetal2 and never from these tracks.

4 Results
=========

The figures below come from ``make block`` on the tree of commit 3e9f316,
on this machine with 8 cores.

====================================== ==============================
Figure                                 Value
====================================== ==============================
Die                                    69.12 µm × 67.20 µm
Instances in the final DEF             178 (4 esvio_inv_1,
                                       4 esvio_level_converter,
                                       1 esvio_buf_1, 5 esvio_tiehi,
                                       1 esvio_tielo, 21 taps,
                                       142 fillers)
Tap pitch in a row                     20 to 40 sites
Flow time (OpenROAD steps, summed)     11 s
Flow time (make block, wall)           51 s
routed check                           DRC clean, LVS 52 devices match
====================================== ==============================

The flow's repair_tie_fanout gives each load of a tie its own copy, so the
one esvio_tiehi of the netlist that holds VL becomes four, one per converter.
The converters take VDDIO from the Metal3 stripes through their pins, which
the routed LVS confirms.

The resizer would remove esvio_buf_1 because its load is light, so
``block/keep.tcl`` marks it dont_touch after joining its supplies, which the
grid's global connection passes over for such an instance.
