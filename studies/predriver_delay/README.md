# Predriver path delays

`delay.py` simulates the predriver path of one bit (esvio_vddl_detector,
two esvio_level_up and esvio_predriver) on the netlists that
`signoff extract signoff/control.toml` writes to `build/extracted`, with
50 fF on UP, DN and OEH and 0.1 ns input edges at the VDDL level. The hv and
lv model sections are chosen apart, so the hv sf with lv ss corner runs here
too. Delays are from the input crossing VDDL/2 to the output crossing
VDD/2, with VDD at 3.3 V.

The table is the output of `python studies/predriver_delay/delay.py` on
the commit that shortens MP2 of esvio_level_up to 2.25 um.

| hv, lv, temperature | VDDL (V) | OE to OEH rise (ns) | OE to OEH fall (ns) | OE to DN rise (ns) | Dout to UP fall (ns) | Dout to UP rise (ns) | Dout to DN fall (ns) | Dout to DN rise (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, tt, 25 C | 1.2 | 1.552 | 3.887 | 1.478 | 1.205 | 3.883 | 1.336 | 3.847 |
| sf, sf, -40 C | 1.08 | 1.589 | 3.015 | 1.524 | 1.293 | 2.999 | 1.426 | 2.975 |
| sf, sf, 125 C | 1.08 | 2.278 | 5.710 | 2.170 | 1.922 | 5.671 | 2.066 | 5.603 |
| sf, ss, -40 C | 1.08 | 1.589 | 3.044 | 1.524 | 1.293 | 3.028 | 1.426 | 3.004 |
| sf, ss, 125 C | 1.08 | 2.278 | 5.740 | 2.170 | 1.922 | 5.701 | 2.066 | 5.632 |

The slow edges are those where A of a level-up falls: XB must rise through
MP2, which stays long and narrow so that A at a low VDDL can still
overpower it, before the NOR lets Y fall.
