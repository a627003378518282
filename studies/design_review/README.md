# Device runs of the review of the plan changes

These folders hold the small ngspice runs behind findings C1 to C15 of
`doc/design_review.rst` (section 3): the deck last written by each script,
the script, and the table it printed. Each is a DC operating point or sweep
of one to four hv devices with the kit's models.

| Folder | Circuit | Findings |
|---|---|---|
| e1_thresholds | hv NMOS and PMOS thresholds, 5 corners, 3 temperatures | C2, C5, C7, C10 |
| e2_levelup_ratio | level-up pull-down against a fully on pull-up | C2, C12 |
| e3_pm202_fault | PM201 and PM202 stack with three bulk choices | C11 |
| e4_pass_gate | input pass device, keeper and first inverter, supplies partly off | C1 |
| e5_receive_inverter | hv inverter transfer at VDDIO = 1.104 V | section 6 of the changes |
| e6_vddl_sense | VDD-supplied PMOS with VDDL on its gate | C3 |
| e7_vddio_first_pad_high | output stack and well switch, VDDIO on, VDD off, PAD high | C6 |

To run one again, copy the kit's `libs.tech/ngspice/.spiceinit` into the
folder, add `set num_threads=1` to it, set `PDK=ihp-sg13g2`, and run
`python3 run.py` there. The device sizes are assumptions, because the cells
are not drawn yet.
