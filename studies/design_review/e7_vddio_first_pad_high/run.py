#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  VDDIO on, VDD off, PAD at VDDIO, well switch to VDD
# ------------------------------------------------------------
import os, subprocess

cases = [("tt", 25, 1.2), ("ss", -40, 1.104), ("ff", 125, 1.296)]

deck = """* vddio first, pad high {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vio vio 0 {vddio}
Vdd vdd 0 0
Vpad pad 0 {vddio}
XPM201 mid vio vio vio sg13_hv_pmos w=100u l=0.5u ng=10
XPM202 pad vdd mid well sg13_hv_pmos w=100u l=0.5u ng=10
XPWELL well 0 vdd well sg13_hv_pmos w=2u l=0.5u
Rwell well 0 1e12
.control
op
print i(Vpad)
print v(well)
print v(mid)
.endc
.end
"""

lines = ["# PM201 off (Q held at VDDIO), PM202 gate at VDD = 0, receive well switch from Vnwell2 to VDD with gate at 0 V",
         "%-6s %5s %6s %12s %8s %8s" % ("corner", "temp", "vddio", "i_pad_uA", "v_well", "v_mid")]
for corner, temp, vddio in cases:
    open("deck.cir", "w").write(deck.format(corner=corner, temp=temp, vddio=vddio))
    out = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
    value = {}
    for l in out.splitlines():
        if " = " in l:
            key, _, v = l.partition("=")
            value[key.strip().lower()] = float(v.split()[0])
    lines.append("%-6s %5d %6.3f %12.4g %8.3f %8.3f" % (corner, temp, vddio, -value["i(vpad)"] * 1e6,
                 value["v(well)"], value["v(mid)"]))
open("vddio_first.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
