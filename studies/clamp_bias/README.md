# Clamping bias against VDD and at start-up

`supply.py` runs the schematic of esvio_clamp_bias at each corner of
`signoff/control.toml`. It reads Vbias at VDD 3.0 V and 3.3 V, then ramps VDD
from 0 V in 10 us with 1 pF on the pin and reads Vbias 100 us and 2 ms later.
The loop starts from rest, so the second reading shows the start-up device
at work. Vbias moves with VDD because the chain's PMOS bulks are on VDD; the
value computed from the thresholds moves with it.

The table below is the output of `python studies/clamp_bias/supply.py` on the
commit that brought the reference-fed cell.

| Process | VDD of the corner (V) | Vbias at 3.0 V | Vbias at 3.3 V | dVbias/dVDD | 100 us after the ramp | 2 ms |
|---|---|---|---|---|---|---|
| tt, 25 C | 3.3 | 2.252 | 2.396 | 0.48 | 2.396 | 2.396 |
| ss, -40 C | 3.0 | 2.403 | 2.550 | 0.49 | 2.403 | 2.403 |
| ss, 125 C | 3.0 | 2.238 | 2.387 | 0.50 | 2.238 | 2.238 |
| ff, -40 C | 3.3 | 2.212 | 2.351 | 0.46 | 2.351 | 2.351 |
| ff, 125 C | 3.3 | 2.053 | 2.197 | 0.48 | 2.197 | 2.197 |
| sf, -40 C | 3.3 | 2.258 | 2.399 | 0.47 | 2.399 | 2.399 |
| sf, 125 C | 3.3 | 2.098 | 2.241 | 0.48 | 2.241 | 2.241 |
| fs, -40 C | 3.0 | 2.359 | 2.504 | 0.48 | 2.359 | 2.359 |
| fs, 125 C | 3.0 | 2.195 | 2.342 | 0.49 | 2.195 | 2.195 |

Mismatch, VDD steps after start-up and ramps slower than 10 us were not run
here.

# Sensitivity to device sizes

`sensitivity.py` sets one device of the schematic 10% off its size and reads
the Vbias error against the value that `benches/clamp_bias.py` computes from
the chain, at the nine corners. It holds a copy of the cell with its sizes
as parameters, MR2A and MR2B as one 5.00 um device, so its nominal errors
differ from the extracted cell's by a few millivolts. Two variants with a
larger pair ratio (MR1 0.50 um wide) and a wider MS2 were run as candidates
for a lower sensitivity; neither was re-centred with MO. The table is the
output of `python studies/clamp_bias/sensitivity.py` on the commit that
brought it. It is a size study, not a mismatch simulation.

| Variant | One device off | Error, least to greatest (mV) | Error at ss, -40 C (mV) |
|---|---|---|---|
| built | none | -21 to +8 | -21 |
| built | MN2 W x0.9 | -89 to -13 | -86 |
| built | MN1 W x1.1 | -88 to -16 | -85 |
| built | MR1 L x1.1 | +12 to +54 | +12 |
| pair ratio 10 | none | +82 to +247 | +106 |
| pair ratio 10 | MN2 W x0.9 | -13 to +205 | +21 |
| pair ratio 10 | MN1 W x1.1 | -5 to +201 | +30 |
| pair ratio 10 | MR1 L x1.1 | +163 to +338 | +167 |
| MS2 0.60 um | none | +88 to +245 | +90 |
| MS2 0.60 um | MN2 W x0.9 | -18 to +203 | +1 |
| MS2 0.60 um | MN1 W x1.1 | -24 to +194 | +2 |
| MS2 0.60 um | MR1 L x1.1 | +157 to +353 | +157 |

A 10% mirror change moves the error by 40 to 70 mV in every variant, so
neither candidate was taken.
