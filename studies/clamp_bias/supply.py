# ---------------------------------------------------------------------------
# supply.py  Vbias against VDD and start-up of esvio_clamp_bias
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from esvio import kit                    # noqa: E402
from esvio.char.sim import run_deck      # noqa: E402

# Process, temperature and VDD of each corner of signoff/control.toml
CORNERS = [("tt", 25, 3.3), ("ss", -40, 3.0), ("ss", 125, 3.0), ("ff", -40, 3.3), ("ff", 125, 3.3),
           ("sf", -40, 3.3), ("sf", 125, 3.3), ("fs", -40, 3.0), ("fs", 125, 3.0)]

# Vbias at both ends of the VDD range, then VDD ramped from 0 V in 10 us with
# 1 pF on the pin and the loop starting from rest
DECK = """* supply
.lib {models}/cornerMOShv.lib mos_{process}
.include {cells}/esvio_clamp_bias.spice
.temp {temperature}
.options gmin=1e-15
vvdd vdd 0 pwl(0 0 10u {vdd})
xbias vbias vdd 0 esvio_clamp_bias
cpin vbias 0 1p
.control
alter vvdd dc = 3.0
op
let low_v = v(vbias)
print low_v
alter vvdd dc = 3.3
op
let high_v = v(vbias)
print high_v
tran 1u 2m uic
meas tran ramp_100u_v find v(vbias) at=100u
meas tran ramp_2m_v find v(vbias) at=2m
.endc
.end
"""


def run(process, temperature, vdd) -> dict:
    models = kit.path("libs.tech", "ngspice", "models")
    done, found = run_deck(DECK.format(models=models, process=process, cells=ROOT / "cells",
                                       temperature=temperature, vdd=vdd))
    names = ("low_v", "high_v", "ramp_100u_v", "ramp_2m_v")
    if done.returncode != 0 or any(name not in found for name in names):
        raise SystemExit(f"supply.py: the run at {process}, {temperature} C failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return {name: float(found[name]) for name in names}


def main() -> int:
    print("| Process | VDD of the corner (V) | Vbias at 3.0 V | Vbias at 3.3 V | dVbias/dVDD | 100 us after the ramp | 2 ms |")
    print("|---|---|---|---|---|---|---|")
    for process, temperature, vdd in CORNERS:
        figures = run(process, temperature, vdd)
        slope = (figures["high_v"] - figures["low_v"]) / 0.3
        print(f"| {process}, {temperature} C | {vdd} | {figures['low_v']:.3f} | {figures['high_v']:.3f} | {slope:.2f} | "
              f"{figures['ramp_100u_v']:.3f} | {figures['ramp_2m_v']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
