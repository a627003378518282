# ---------------------------------------------------------------------------
# levels.py  switching levels of the VDDL detector and a level-up pair
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from esvio import kit                    # noqa: E402
from esvio.char.sim import run_deck      # noqa: E402

# Process, temperature and VDD of each row; VDDL at 1.08 V for the current
CORNERS = [("ss", -40, 3.0), ("ss", 125, 3.0), ("sf", -40, 3.3), ("sf", 125, 3.3), ("fs", -40, 3.0),
           ("fs", 125, 3.0), ("ff", -40, 3.3), ("ff", 125, 3.3), ("tt", -40, 3.3), ("tt", 125, 3.3)]
VDDL = 1.08

# One side of a level-up pair at the moment it switches: MN2A and MN2B on A
# against MP2 with its gate at 0 V, sizes as in cells/esvio_level_up.spice
DECK = """* levels
.lib {models}/cornerMOShv.lib mos_{process}
.include {cells}/esvio_vddl_detector.spice
.temp {temperature}
vvdd  vdd  0    {vdd}
vsense vdd vdet 0
vvddl vddl 0    {vddl}
xdetector hold vdet vddl 0 esvio_vddl_detector
xmn2a xb vddl 0 0 sg13_hv_nmos l=0.60u w=1.00u
xmn2b xb vddl 0 0 sg13_hv_nmos l=0.60u w=1.00u
xmp2  xb 0 vdd vdd sg13_hv_pmos l=2.25u w=0.15u
.control
op
let detector_current_a = i(vsense)
print detector_current_a
dc vvddl 0.5 1.3 0.001
meas dc pair_v when v(xb)={half} fall=1
meas dc rising_v when v(hold)={half} fall=1
dc vvddl 1.3 0.5 -0.001
meas dc falling_v when v(hold)={half} rise=1
.endc
.end
"""


def run(process, temperature, vdd) -> dict:
    models = kit.path("libs.tech", "ngspice", "models")
    done, found = run_deck(DECK.format(models=models, process=process, cells=ROOT / "cells",
                                       temperature=temperature, vdd=vdd, vddl=VDDL, half=vdd / 2))
    names = ("pair_v", "falling_v", "rising_v", "detector_current_a")
    if done.returncode != 0 or any(name not in found for name in names):
        raise SystemExit(f"levels.py: the run at {process}, {temperature} C failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return {name: float(found[name]) for name in names}


def main() -> int:
    print("| Process | VDD (V) | Pair (V) | Detector falling (V) | Detector rising (V) | VDD current (uA) |")
    print("|---|---|---|---|---|---|")
    for process, temperature, vdd in CORNERS:
        figures = run(process, temperature, vdd)
        print(f"| {process}, {temperature} C | {vdd} | {figures['pair_v']:.3f} | {figures['falling_v']:.3f} | "
              f"{figures['rising_v']:.3f} | {figures['detector_current_a'] * 1e6:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
