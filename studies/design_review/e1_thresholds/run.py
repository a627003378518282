#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  hv threshold sweep over corners and temperatures
# ------------------------------------------------------------
import os, subprocess, numpy as np

corners = ["tt", "ss", "ff", "sf", "fs"]
temps   = [-40, 25, 125]

deck = """* hv threshold sweep {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vgn gn 0 0
Vdn dn 0 0.1
XMN dn gn 0 0 sg13_hv_nmos w=10u l=0.6u
Vgp gp 0 0
Vdp dp 0 -0.1
XMP dp gp 0 0 sg13_hv_pmos w=10u l=0.5u
.control
dc Vgn 0 2 0.002
wrdata out_n_lin.txt -i(Vdn)
alter Vdn dc=3.3
dc Vgn 0 2 0.002
wrdata out_n_sat.txt -i(Vdn)
dc Vgp 0 -2 -0.002
wrdata out_p_lin.txt i(Vdp)
alter Vdp dc=-3.3
dc Vgp 0 -2 -0.002
wrdata out_p_sat.txt i(Vdp)
.endc
.end
"""

def threshold(path, icrit):
    data = np.loadtxt(path)
    v, i = np.abs(data[:, 0]), data[:, 1]
    k = np.argmax(i > icrit)
    return np.interp(icrit, i[k - 1:k + 1], v[k - 1:k + 1])

rows = []
for corner in corners:
    for temp in temps:
        with open("deck.cir", "w") as f:
            f.write(deck.format(corner=corner, temp=temp))
        subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"), check=True)
        ncrit = 100e-9 * 10 / 0.6
        pcrit = 100e-9 * 10 / 0.5
        rows.append((corner, temp,
                     threshold("out_n_lin.txt", ncrit), threshold("out_n_sat.txt", ncrit),
                     threshold("out_p_lin.txt", pcrit), threshold("out_p_sat.txt", pcrit)))

with open("thresholds.txt", "w") as f:
    f.write("# constant current 100 nA*W/L, nmos W/L 10/0.6, pmos 10/0.5\n")
    f.write("%-6s %6s %10s %10s %10s %10s\n" % ("corner", "temp", "vtn_lin", "vtn_3v3", "vtp_lin", "vtp_3v3"))
    for r in rows:
        f.write("%-6s %6d %10.3f %10.3f %10.3f %10.3f\n" % r)
print(open("thresholds.txt").read())
