#!/usr/bin/env python3
# ------------------------------------------------------------
# run.py  input pass device with VDDIO off and PAD held high
# ------------------------------------------------------------
import os, subprocess

cases = [("tt", 25, 3.3), ("ss", -40, 3.0), ("ff", 125, 3.3)]
states = [("vdd on, vddio off, pad 1.2", "{vdd}", 0.0, 1.2, "{vdd}"),
          ("vdd on, vddio off, pad 1.8", "{vdd}", 0.0, 1.8, "{vdd}"),
          ("vdd on, vddio off, pad 3.3", "{vdd}", 0.0, 3.3, "{vdd}"),
          ("same, pass gate on vddio", "{vdd}", 0.0, 1.8, "0"),
          ("cold spare, pad 3.3", "0", 0.0, 3.3, "0")]

deck = """* pass device {corner} {temp}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vdd vdd 0 {vddv}
Vio vio 0 {vddio}
Vpad pad 0 {pad}
Vgate gate 0 {gate}
XNPASS pad gate inner 0 sg13_hv_nmos w=2u l=0.6u
XPKEEP inner out vio vio sg13_hv_pmos w=0.5u l=1u
XPINV out inner vio vio sg13_hv_pmos w=1u l=0.5u
XNINV out inner 0 0 sg13_hv_nmos w=1u l=0.6u
.control
op
print -i(Vpad) v(inner) v(out) i(Vio)
.endc
.end
"""

lines = ["# pass NMOS W=2u L=0.6u, keeper PMOS W=0.5u L=1u, first inverter 1u/0.5u and 1u/0.6u",
         "%-6s %5s  %-28s %12s %8s %8s" % ("corner", "temp", "state", "i_pad_uA", "v_inner", "v_out")]
for corner, temp, vdd in cases:
    for name, vddv, vddio, pad, gate in states:
        text = deck.format(corner=corner, temp=temp, vddv=vddv.format(vdd=vdd), vddio=vddio, pad=pad,
                           gate=gate.format(vdd=vdd))
        open("deck.cir", "w").write(text)
        out = subprocess.run(["ngspice", "-b", "deck.cir"], capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"), check=True).stdout
        value = {}
        for l in out.splitlines():
            if "=" in l:
                key, _, v = l.partition("=")
                value[key.strip().lower()] = float(v.split()[0])
        lines.append("%-6s %5d  %-28s %12.4g %8.3f %8.3f" % (corner, temp, name, value["-i(vpad)"] * 1e6,
                     value["v(inner)"], value["v(out)"]))
open("pass.txt", "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
