# ---------------------------------------------------------------------------
# delay.py  predriver path delays on the extracted cells
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from esvio import kit                    # noqa: E402
from esvio.char.sim import run_deck      # noqa: E402

CELLS = ("esvio_vddl_detector", "esvio_level_up", "esvio_predriver")
EXTRACTED = ROOT / "build" / "extracted"

# hv section, lv section, temperature, VDD, VDDL
CORNERS = [("tt", "tt", 25, 3.3, 1.2), ("sf", "sf", -40, 3.3, 1.08), ("sf", "sf", 125, 3.3, 1.08),
           ("sf", "ss", -40, 3.3, 1.08), ("sf", "ss", 125, 3.3, 1.08)]

# OE rises at 10 ns and Dout rises at 40 ns and falls at 70 ns, OE falls at
# 100 ns; 0.1 ns edges at VDDL level, 50 fF on UP, DN and OEH.
DECK = """* delay
.lib {models}/cornerMOShv.lib mos_{hv}
.lib {models}/cornerMOSlv.lib mos_{lv}
{includes}
.temp {temperature}
.option method=gear
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}
voe   oe   0 pwl(0 0 10n 0 10.1n {vddl} 100n {vddl} 100.1n 0)
vdout dout 0 pwl(0 0 40n 0 40.1n {vddl} 70n {vddl} 70.1n 0)
xdetector  hold vdd vddl 0 esvio_vddl_detector
xlevel_dout dout hold dout_high vdd vddl 0 esvio_level_up
xlevel_oe   oe   hold oe_high   vdd vddl 0 esvio_level_up
xpredriver dout_high oe_high up dn oeh vdd 0 esvio_predriver
cup  up  0 50f
cdn  dn  0 50f
coeh oeh 0 50f
.control
tran 5p 130n
meas tran oe_to_oeh_rise_s trig v(oe) val={half_l} rise=1 targ v(oeh) val={half} rise=1
meas tran oe_to_oeh_fall_s trig v(oe) val={half_l} fall=1 targ v(oeh) val={half} fall=1
meas tran oe_to_dn_rise_s  trig v(oe) val={half_l} rise=1 targ v(dn) val={half} rise=1
meas tran dout_to_up_fall_s trig v(dout) val={half_l} rise=1 targ v(up) val={half} fall=1
meas tran dout_to_up_rise_s trig v(dout) val={half_l} fall=1 targ v(up) val={half} rise=1
meas tran dout_to_dn_fall_s trig v(dout) val={half_l} rise=1 targ v(dn) val={half} fall=1
meas tran dout_to_dn_rise_s trig v(dout) val={half_l} fall=1 targ v(dn) val={half} rise=2
.endc
.end
"""
NAMES = ("oe_to_oeh_rise_s", "oe_to_oeh_fall_s", "oe_to_dn_rise_s", "dout_to_up_fall_s", "dout_to_up_rise_s",
         "dout_to_dn_fall_s", "dout_to_dn_rise_s")


def netlists() -> list:
    files = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [str(file) for file in files if not file.is_file()]
    if missing:
        raise SystemExit(f"delay.py: no extracted netlist {', '.join(missing)}; run signoff extract signoff/control.toml")
    return files


def run(hv, lv, temperature, vdd, vddl) -> dict:
    models = kit.path("libs.tech", "ngspice", "models")
    includes = "\n".join(f".include {file}" for file in netlists())
    done, found = run_deck(DECK.format(models=models, hv=hv, lv=lv, includes=includes, temperature=temperature,
                                       vdd=vdd, vddl=vddl, half=vdd / 2, half_l=vddl / 2))
    if done.returncode != 0 or any(name not in found for name in NAMES):
        raise SystemExit(f"delay.py: the run at hv {hv}, lv {lv}, {temperature} C failed:\n{done.stdout[-800:]}")
    return {name: float(found[name]) for name in NAMES}


def main() -> int:
    print("| hv, lv, temperature | VDDL (V) | " + " | ".join(name[:-2].replace("_", " ") + " (ns)" for name in NAMES) + " |")
    print("|---" * (len(NAMES) + 2) + "|")
    for hv, lv, temperature, vdd, vddl in CORNERS:
        figures = run(hv, lv, temperature, vdd, vddl)
        print(f"| {hv}, {lv}, {temperature} C | {vddl} | " + " | ".join(f"{figures[name] * 1e9:.3f}" for name in NAMES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
