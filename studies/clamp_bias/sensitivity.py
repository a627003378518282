# ---------------------------------------------------------------------------
# sensitivity.py  Vbias error of esvio_clamp_bias against device sizes
# ---------------------------------------------------------------------------

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import clamp_bias                        # noqa: E402
from esvio import kit                    # noqa: E402
from esvio.char.sim import run_deck      # noqa: E402

CORNERS = [("tt", 25, 3.3), ("ss", -40, 3.0), ("ss", 125, 3.0), ("ff", -40, 3.3), ("ff", 125, 3.3),
           ("sf", -40, 3.3), ("sf", 125, 3.3), ("fs", -40, 3.0), ("fs", 125, 3.0)]

# Sizes as built (W, L in um); MR2A and MR2B are one device here
BUILT = dict(wc=0.3, lc=1.0, wo=1.2, lo=1.0, wr1=1.0, lr1=1.0, wr2=5.0, lr2=1.0, ws1=0.3, ls1=1.5, ws2=0.3,
             ls2=1.5, wn1=0.3, wn2=0.3, wn3=0.3, ln=2.0)

# Variants: the cell as built, a larger pair ratio, a wider MS2, and one
# device 10% off in each
VARIANTS = {"built": {}, "pair ratio 10": {"wr1": 0.5}, "MS2 0.60 um": {"ws2": 0.6}}
SKEWS = {"none": lambda s: {}, "MN2 W x0.9": lambda s: {"wn2": s["wn2"] * 0.9},
         "MN1 W x1.1": lambda s: {"wn1": s["wn1"] * 1.1}, "MR1 L x1.1": lambda s: {"lr1": s["lr1"] * 1.1}}

CELL = """.subckt cb VBIAS VDD VSS
XMC1 VSS VSS C VDD sg13_hv_pmos l={lc}u w={wc}u
XMC2 C C VBIAS VDD sg13_hv_pmos l={lc}u w={wc}u
XMO VBIAS G VDD VDD sg13_hv_pmos l={lo}u w={wo}u
XMR1 G G VDD VDD sg13_hv_pmos l={lr1}u w={wr1}u
XMR2 D G X VDD sg13_hv_pmos l={lr2}u w={wr2}u
XMS1 S S X VDD sg13_hv_pmos l={ls1}u w={ws1}u
XMS2 X S VDD VDD sg13_hv_pmos l={ls2}u w={ws2}u
XMN1 D D VSS VSS sg13_hv_nmos l={ln}u w={wn1}u
XMN2 G D VSS VSS sg13_hv_nmos l={ln}u w={wn2}u
XMN3 S D VSS VSS sg13_hv_nmos l={ln}u w={wn3}u
XMN4 G G VBIAS VSS sg13_hv_nmos l=2u w=0.3u
.ends
"""


def vbias(sizes: dict, process: str, temperature: float, vdd: float) -> float:
    models = kit.path("libs.tech", "ngspice", "models")
    text = (f"* sensitivity\n.lib {models}/cornerMOShv.lib mos_{process}\n.temp {temperature}\n.options gmin=1e-15\n"
            + CELL.format(**sizes) + f"vdd vdd 0 {vdd}\nx1 vbias vdd 0 cb\n.control\nop\nprint v(vbias)\n.endc\n.end\n")
    done, _ = run_deck(text)
    lines = [line for line in done.stdout.splitlines() if line.startswith("v(vbias)")]
    if done.returncode != 0 or not lines:
        raise SystemExit(f"sensitivity.py: the run at {process}, {temperature} C failed:\n{done.stdout[-800:]}")
    return float(lines[0].split("=")[1])


def main() -> int:
    with ThreadPoolExecutor(4) as pool:
        computed = list(pool.map(lambda corner: clamp_bias.compute(*corner, Path(tempfile.mkdtemp()))["vbias"], CORNERS))
        print("| Variant | One device off | Error, least to greatest (mV) | Error at ss, -40 C (mV) |")
        print("|---|---|---|---|")
        for variant, change in VARIANTS.items():
            sizes = BUILT | change
            for skew, rule in SKEWS.items():
                skewed = sizes | rule(sizes)
                simulated = list(pool.map(lambda corner: vbias(skewed, *corner), CORNERS))
                errors = [1e3 * (s - c) for s, c in zip(simulated, computed)]
                print(f"| {variant} | {skew} | {min(errors):+.0f} to {max(errors):+.0f} | {errors[1]:+.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
