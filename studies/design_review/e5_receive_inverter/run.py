#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  hv first inverter transfer at VDDIO = 1.104 V
# ------------------------------------------------------------
import os, subprocess, numpy as np

cases = [("tt", 25), ("ss", -40), ("ss", 125), ("sf", -40), ("fs", -40), ("ff", 125)]
vddio = 1.104

deck = """* hv inverter {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vio vio 0 {vddio}
Vin in 0 0
XP out in vio vio sg13_hv_pmos w=2u l=0.5u
XN out in 0 0 sg13_hv_nmos w=1u l=0.6u
.control
dc Vin 0 {vddio} 0.001
wrdata out.txt v(out) i(Vio)
.endc
.end
"""

lines = ["# hv inverter Wp/Lp 2u/0.5u, Wn/Ln 1u/0.6u, VDDIO 1.104 V; input levels where output crosses 90%, 50%, 10%",
         "%-6s %5s %8s %8s %8s %10s" % ("corner", "temp", "vin_90", "vin_50", "vin_10", "ipeak_uA")]
for corner, temp in cases:
    open("deck.cir", "w").write(deck.format(corner=corner, temp=temp, vddio=vddio))
    subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True,
                   env=dict(os.environ, PDK="ihp-sg13g2"), check=True)
    data = np.loadtxt("out.txt")
    vin, vout, isup = data[:, 0], data[:, 1], np.abs(data[:, 3])
    cross = [np.interp(-f * vddio, -vout, vin) for f in (0.9, 0.5, 0.1)]
    lines.append("%-6s %5d %8.3f %8.3f %8.3f %10.3f" % (corner, temp, *cross, isup.max() * 1e6))
open("transfer.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
