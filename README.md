# esvio

esvio is a cell library for IHP SG13G2 that ports a wide-range mixed-voltage
I/O buffer (stacked 2P2N output stage, floating n-well, gate tracking, dynamic
driving detector, clamping bias) to the kit's 3.3 V thick-oxide devices. It
drives and receives at VDDIO = 1.2, 1.8, 2.5 and 3.3 V from one 3.3 V domain,
with 1.2 V logic behind it.

The core is a set of row cells in one guard-ringed template, 0.48 um sites
and 20 tracks of 0.42 um (8.40 um). Every layout is drawn by the generators in
`esvio/cells` on PDKMaster and the c4m IHP SG13G2 technology, from the
constants in `spec/template.toml`.

## 1 Commands

The project needs Python 3.11 or newer, the tools listed in section 4 and two
environment variables, given in the table.

| Variable | Points at | Example |
|---|---|---|
| PDK_ROOT | the folder that holds the kit, `$PDK_ROOT/ihp-sg13g2` | /opt/pdk |
| FLOW_HOME | the `flow` folder of OpenROAD-flow-scripts, which holds its Makefile | /opt/orfs/flow |

Every command is run from the project's root. The make targets set up what
they need, starting with a virtual environment in `.venv` that holds the
pinned packages of `pyproject.toml` (`make .venv/done` makes only that).

The main job draws the core cells and writes their views under `build/`:

    make core

The tests run the project's unit tests on a fresh build:

    make test

`make char` characterises the cells into Liberty, at the two corners of
`signoff/esvio.toml` (VDDIO at VDD) and the twelve of `signoff/esvio_io.toml`
(each VDDIO mode at typ and at slow at both temperature ends), `make block` places and routes the demonstrator esvio_port4 with
OpenROAD-flow-scripts (`doc/block.rst`), and `make signoff` characterises and
then runs `make check`: `signoff run` of `signoff/esvio.toml`,
`signoff/esvio_io.toml` and `signoff/control.toml` on what was just built,
`make mixed`, and the pending list. Only a run whose last line is SIGNOFF
PASS is signed off. `.ci/run` installs, tests, characterises, builds the block and
signs off in that order.

The `esvio` command is installed in the virtual environment. It is called
as `.venv/bin/esvio`, or as `esvio` once the environment is activated with
`. .venv/bin/activate`. After `make core`, one configuration or some of its
corners are characterised with:

    esvio char --corners typ,slow
    esvio char --config signoff/esvio_io.toml

Without options, `esvio char` runs every corner of `signoff/esvio.toml` with
one ngspice process per core (`--jobs` sets another count). The path given
to `--config` is taken from the project's root. `--config` may be given more
than once, as `make char` does for both configurations; the runs of a cell
at corners that differ in no voltage of its ports are then made once for
all of them.

The predriver path (esvio_vddl_detector, esvio_level_up, esvio_predriver),
the two VDDIO-domain detectors and the clamping bias are signed off in
`signoff/control.toml` at the nine corners of its limits. The project's own
gating row, `gating_oe_settle` in `signoff/predriver.toml`, toggles OE while
Dout holds 0 and then 1, with the OE level-up driving four predrivers as in
the demonstrator. signoff applies one process to both device families at a
corner, so both gating benches with hv devices at sf and lv devices at ss are
run by `make mixed`, which selects the two model sections apart and fails
when the settle error exceeds the row's limit at -40 C or 125 C.

## 2 Cells

The table lists the cells built so far. Areas are from the drawn layouts.

| Cell | Function | Sites | Area (um2) |
|---|---|---|---|
| esvio_tap | guard-ring tap, dense contacts | 2 | 8.064 |
| esvio_fill_1, _2, _4 | fillers | 1, 2, 4 | 4.032, 8.064, 16.128 |
| esvio_decap_8 | hv decoupling capacitor, VDD to VSS | 8 | 32.256 |
| esvio_decap_16 | hv decoupling capacitor, VDD to VSS | 16 | 64.512 |
| esvio_tiehi, esvio_tielo | hv tie-high, tie-low | 7 | 28.224 |
| esvio_inv_1 | hv inverter | 7 | 28.224 |
| esvio_buf_1 | hv buffer | 11 | 44.352 |
| esvio_spare | spare hv NAND2, NOR2 and inverter | 19 | 76.608 |
| esvio_level_converter | UP (VDD) to Q and QB (VDDIO), VDDIO island | 30 | 120.96 |
| esvio_antenna | dantenna diode from A to VSS, for antenna repair | 4 | 16.128 |
| esvio_level_up | A (VDDL) to Y (VDD), Y low while HOLD is high, VDDL island | 36 | 145.152 |
| esvio_vddl_detector | HOLD high while VDDL cannot switch a level-up | 33 | 133.056 |
| esvio_predriver | UP, DN and OEH (VDD) from DOUT and OE (VDD) | 26 | 104.832 |
| esvio_vddio_detector | VL = VDD while VDD is present, 0 V while VDDIO precedes VDD | 33 | 133.056 |
| esvio_drive_detector | VG4 (Vg4 select) = VDDIO while VL is high, no VDD branch | 37 | 149.184 |
| esvio_clamp_bias | Vbias two hv PMOS thresholds above VSS, fed from a PMOS specific-current reference | 36 | 145.152 |

`studies/library_compare` compares the decaps, esvio_antenna and the gates of esvio_spare with the kit's and c4m's cells in area, delay, capacitance and leakage.

esvio_spare holds three gates that share only the rails, kept in a design
for later changes to its logic. The inputs of a gate that is not used are tied
low with esvio_tielo. The NAND2 has two NMOS 1.00 um wide in series and two
PMOS 1.25 um wide in parallel, the NOR2 two NMOS 0.50 um wide in parallel and
two PMOS 2.50 um wide in series, and the inverter is sized as esvio_inv_1.
Every device is drawn at its rated length (0.60 um NMOS, 0.50 um PMOS). The
pins are given in the table.

| Pin | Direction | Function |
|---|---|---|
| NAND_A, NAND_B | input | NAND2 inputs |
| NAND_Y | output | !(NAND_A & NAND_B) |
| NOR_A, NOR_B | input | NOR2 inputs |
| NOR_Y | output | !(NOR_A \| NOR_B) |
| INV_A | input | inverter input |
| INV_Y | output | !INV_A |

The predriver of a bit is two esvio_level_up cells (Dout and OE) and one
esvio_predriver, and one esvio_vddl_detector drives HOLD of every level-up
in the port. The pins are given in the table.

| Cell | Pin | Direction | Function |
|---|---|---|---|
| esvio_level_up | A | input, VDDL level | data from the 1.2 V core |
| esvio_level_up | HOLD | input, VDD level | from esvio_vddl_detector, low in operation |
| esvio_level_up | Y | output, VDD level | A & !HOLD |
| esvio_vddl_detector | HOLD | output, VDD level | high while VDDL is too low to switch a level-up |
| esvio_predriver | DOUT, OE | input, VDD level | from esvio_level_up |
| esvio_predriver | UP | output | !(DOUT & OE), the pull-up gate drive, high in receive |
| esvio_predriver | DN | output | !DOUT & OE, the pull-down gate drive, low in receive |
| esvio_predriver | OEH | output | OE at VDD level |

Views: GDS in `build/gds/esvio_core.gds`; LEF, CDL and Verilog in `lef/`,
`cdl/` and `verilog/`; Liberty per corner in `liberty/esvio_typ.lib`,
`liberty/esvio_slow.lib` and `liberty/esvio_io_CORNER.lib`. These are generated (`make views`), and each says
so in its first line. Schematics in `cells/` are written as source and never
derived from the layout.

Each signal pin of the LEF carries the antenna areas of the devices it
reaches through the cell's own metal and vias: ANTENNAGATEAREA on inputs and
ANTENNADIFFAREA on outputs and on a diode's pin, in um2 on Metal1. They are
computed from the devices that the generator draws (W times L for a gate, W
times the drawn source or drain extent for a diffusion, the drawn Activ of a
diode), and `esvio build` stops where a pin's gate area, diffusion width or
diode area differs from the schematic's. The Activ that joins two facing
diffusions of one net between fingers three sites apart (esvio_spare) is not
counted.

## 3 Characterisation

`esvio char` runs `signoff extract` for each cell and characterises exactly
the netlist it writes in `build/extracted`, with ngspice and the kit's models
at the corners of `signoff/esvio.limits.toml`. Tables are 7 by 7 in input
transition (20% to 80%) and load; grid, thresholds and run settings are in
`spec/char.toml`. Each ngspice process runs one batch of points in its own
folder under `build/char/runs`, single-threaded, and one process per core
runs at a time. A transient that ngspice abandons (timestep too small) is
run once more in a process of its own with a first step ten times smaller,
and a second failure stops the characterisation. Liberty is written only
after the last run, each file under
a temporary name that is then renamed, so a run that fails or is
interrupted leaves the files of the last good run. The Verilog delays are
taken from the typical Liberty.

An arc is timed in every state of the other inputs that bear on its output
in which the arc switches it, and the slowest state is written. Inputs that
do not bear on the output (those of another gate in esvio_spare) are held
low, so they do not multiply the runs.

Every input pin has a capacitance, charge over swing at the capacitance
slew of `spec/char.toml`, the largest over the states of its arcs. A bias
input (VL of esvio_level_converter) is held at its supply in every timing
run and is moved from 0 V to that supply and back in runs of its own for its
capacitance. An input that switches no output (A of esvio_antenna) takes its
capacitance from small-signal runs at evenly spaced levels across its swing,
integrated into charge over swing, because the kit's dantenna model stalls a
transient at femtosecond steps. Leakage in each input state is the power
drawn from the supplies and from the inputs held high, so a diode's reverse
current counts. A cell with the role level_shifter in `spec/cells.toml` is
written with the Liberty level-shifter attributes. The table below gives
their sources.

| Attribute | Source |
|---|---|
| level_shifter_type | HL where the output supply is at most the input supply at every corner, LH where at least, else HL_LH |
| input_voltage_range, output_voltage_range | least and greatest input and output supply over every corner of every configuration in `signoff/` that lists the cell |
| level_shifter_data_pin | the signal inputs on a supply other than the output's (A of esvio_level_up, UP of esvio_level_converter) |
| level_shifter_enable_pin | the signal inputs on the output's supply (HOLD of esvio_level_up) |
| std_cell_main_rail | VDD, the row rail |

The attributes are the same in every Liberty file, so esvio_typ.lib and
esvio_slow.lib, where VDDIO is held at VDD, state the range of the VDDIO
modes too.

Liberty is written by the project's own writer and read through
liberty-parser, which the Verilog writer and the tests use. lctime was read
(its source in a public copy), not installed or run. It was left because it
drives ngspice through a pipe whose output is read with time-outs in
seconds, where this project limits runs by count, and because it
characterises from a template Liberty, while these cells need several
supplies in a voltage map.

## 4 Tools

The project needs these tools on PATH: `signoff`, KLayout, Magic, Netgen,
ngspice 45, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off command. It is configured in
`signoff/esvio.toml` and `signoff/esvio_io.toml`, which include the locked
limits in `signoff/esvio.limits.toml` and `signoff/esvio_io.limits.toml`
and share the cell list of `signoff/cells.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Everything not yet met, and every part of the
plan not yet built, is listed in `signoff/pending`.

`esvio check drc core` and `esvio check lvs core` run the drc or lvs check
of `signoff/esvio.toml`. `esvio check drc block` and `esvio check lvs block`
both run its routed check, which judges the block's DRC and LVS together.
Each passes signoff's output and exit code through unchanged.

`esvio char` and `esvio check` look for their inputs before any work starts.
A missing configuration, tool or built view stops them with one line on
stderr and exit code 1, and the line names the command that builds a missing
view (`make core` for the cells, `make block` for the block). Ctrl-C stops
any esvio command with one line and exit code 130.
