#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  level-up pull-down against full-on pull-up
# ------------------------------------------------------------
import os, subprocess, numpy as np

cases = [("tt", 25, 3.3), ("ss", -40, 3.0), ("ss", 125, 3.0),
         ("sf", -40, 3.3), ("sf", 125, 3.3), ("ff", -40, 3.3)]

deck = """* level-up contention {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vgn gn 0 0
Vdn dn 0 {half}
XMN dn gn 0 0 sg13_hv_nmos w=1u l=0.6u
Vsp sp 0 {vdd}
Vdp dp 0 {half}
XMP dp 0 sp sp sg13_hv_pmos w=1u l=0.5u
.control
dc Vgn 0 1.4 0.01
wrdata out_n.txt -i(Vdn)
op
print i(Vdp)
.endc
.end
"""

lines = ["# pull-down W=1u L=0.6u at Vds=VDD/2 against pull-up W=1u L=0.5u with gate at 0 V",
         "%-6s %5s %5s %12s %12s %12s %12s %12s" % ("corner", "temp", "vdd", "ip_uA", "in108_uA",
                                                  "ratio108", "vddl_for_ratio", "in07_uA")]
for corner, temp, vdd in cases:
    with open("deck.cir", "w") as f:
        f.write(deck.format(corner=corner, temp=temp, vdd=vdd, half=vdd / 2))
    out = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
    ip = abs(float([l for l in out.splitlines() if "i(vdp)" in l.lower()][0].split("=")[1]))
    data = np.loadtxt("out_n.txt")
    vg, idn = data[:, 0], data[:, 1]
    in108 = np.interp(1.08, vg, idn)
    in07 = np.interp(0.7, vg, idn)
    ratio = ip / in108
    # VDDL at which a pair sized with 2x margin at 1.08 V loses (pull-down = pull-up)
    target = ip / (2 * ratio)
    vfail = np.interp(target, idn, vg)
    lines.append("%-6s %5d %5.2f %12.2f %12.2f %12.2f %12.3f %12.3f" % (corner, temp, vdd, ip * 1e6, in108 * 1e6,
                                                                    ratio, vfail, in07 * 1e6))
open("ratio.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
