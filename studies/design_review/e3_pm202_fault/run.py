#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  pull-up stack current with PM202 bulk variants
# ------------------------------------------------------------
import os, subprocess

cases = [("tt", 25, 3.3, 1.2), ("tt", -40, 3.3, 1.2), ("tt", 125, 3.3, 1.2),
         ("ss", -40, 3.0, 1.104), ("ss", 125, 3.0, 1.104),
         ("ff", -40, 3.3, 1.296), ("ff", 125, 3.3, 1.296)]

deck = """* PM201 PM202 stack {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vio vio 0 {vddio}
Vdd vdd 0 {vdd}
Vpad pad 0 {pad}
XPM201 mid 0 vio vio sg13_hv_pmos w=100u l=0.5u ng=10
XPM202 pad 0 mid well sg13_hv_pmos w=100u l=0.5u ng=10
Vwell well 0 {vddio}
.control
op
print -i(Vpad)
alter Vwell dc={vdd}
op
print -i(Vpad)
alter Vwell dc={pad}
op
print -i(Vpad)
.endc
.end
"""

lines = ["# I_OH at PAD = 0.8 x VDDIO, PM201 and PM202 W=100u L=0.5u ng=10, gates at 0 V",
         "%-6s %5s %5s %6s %13s %13s %13s %10s" % ("corner", "temp", "vdd", "vddio", "bulk_vddio_mA",
                                                "bulk_vdd_mA", "bulk_pad_mA", "cut")]
for corner, temp, vdd, vddio in cases:
    with open("deck.cir", "w") as f:
        f.write(deck.format(corner=corner, temp=temp, vdd=vdd, vddio=vddio, pad=0.8 * vddio))
    out = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
    values = [float(l.split("=")[1]) for l in out.splitlines() if "-i(vpad)" in l.lower()]
    lines.append("%-6s %5d %5.2f %6.3f %13.4g %13.4g %13.4g %10.3g" % (corner, temp, vdd, vddio,
                 values[0] * 1e3, values[1] * 1e3, values[2] * 1e3, values[0] / values[1]))
open("stack.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
