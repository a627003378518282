#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  VDD-supplied load current with VDDL on the sense gate
# ------------------------------------------------------------
import os, subprocess

cases = [("tt", 25, 3.3, 1.2), ("ff", -40, 3.3, 1.08), ("ff", 125, 3.3, 1.08), ("fs", -40, 3.3, 1.08)]

deck = """* pmos load {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vdd vdd 0 {vdd}
Vg g 0 {vddl}
Vd d 0 0.1
XP1 d g vdd vdd sg13_hv_pmos w=0.3u l=0.5u
Vd2 d2 0 0.1
XP2 d2 g vdd vdd sg13_hv_pmos w=0.3u l=10u
.control
op
print i(Vd)
print i(Vd2)
.endc
.end
"""

lines = ["# hv PMOS from VDD with gate at VDDL (inverter sensing VDDL), drain near 0 V",
         "%-6s %5s %5s %5s %14s %14s" % ("corner", "temp", "vdd", "vddl", "w0.3_l0.5_uA", "w0.3_l10_uA")]
for corner, temp, vdd, vddl in cases:
    open("deck.cir", "w").write(deck.format(corner=corner, temp=temp, vdd=vdd, vddl=vddl))
    out = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
    v = [float(l.split("=")[1]) for l in out.splitlines() if l.lower().startswith("i(vd")]
    lines.append("%-6s %5d %5.2f %5.2f %14.3f %14.3f" % (corner, temp, vdd, vddl, abs(v[0]) * 1e6, abs(v[1]) * 1e6))
open("load.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
