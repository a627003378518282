# Predriver path delays

`delay.py` simulates the predriver path of one bit (esvio_vddl_detector,
two esvio_level_up and esvio_predriver) on the netlists that
`signoff extract signoff/control.toml` writes to `build/extracted`, with
50 fF on UP, DN and OEH and 0.1 ns input edges at the VDDL level. The hv and
lv model sections are chosen apart, so the hv sf with lv ss corner runs here
too. Delays are from the input crossing VDDL/2 to the output crossing
VDD/2, with VDD at 3.3 V.

The table is the output of `python studies/predriver_delay/delay.py` on
commit e8d3282.

| hv, lv, temperature | VDDL (V) | OE to OEH rise (ns) | OE to OEH fall (ns) | OE to DN rise (ns) | Dout to UP fall (ns) | Dout to UP rise (ns) | Dout to DN fall (ns) | Dout to DN rise (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, tt, 25 C | 1.2 | 1.542 | 4.711 | 1.467 | 1.194 | 4.713 | 1.325 | 4.670 |
| sf, sf, -40 C | 1.08 | 1.554 | 3.614 | 1.490 | 1.258 | 3.602 | 1.391 | 3.573 |
| sf, sf, 125 C | 1.08 | 2.245 | 6.944 | 2.138 | 1.889 | 6.916 | 2.033 | 6.835 |
| sf, ss, -40 C | 1.08 | 1.554 | 3.643 | 1.490 | 1.258 | 3.631 | 1.391 | 3.603 |
| sf, ss, 125 C | 1.08 | 2.245 | 6.974 | 2.138 | 1.889 | 6.946 | 2.033 | 6.865 |

The slow edges are those where A of a level-up falls: XB must rise through
the long, narrow MP2 before the NOR lets Y fall.
