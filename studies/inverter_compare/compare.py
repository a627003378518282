# ---------------------------------------------------------------------------
# compare.py  esvio_inv_1 against two kit inverters, one run
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from esvio import kit                                      # noqa: E402
from esvio.char import measure                             # noqa: E402
from esvio.char.corners import Corner, corners             # noqa: E402
from esvio.char.run import settings                       # noqa: E402
from esvio.char.sim import Cell, Point, run_batch          # noqa: E402

SLEW, LOAD = 0.1e-9, 10e-15          # 20% to 80% input transition, output load
OUT = ROOT / "build" / "studies" / "inverter_compare"
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 gmin=1e-15"


def kit_inverter() -> Path:
    source = kit.path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
    found = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends", source, re.M | re.S | re.I)
    path = OUT / "sg13g2_inv_1.spice"
    path.write_text(found.group(0) + "\n")
    return path


def level_up_stage() -> Path:
    """The output inverter of sg13g2_LevelUp, its two devices as the kit's netlist gives them."""
    source = kit.path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi").read_text()
    block = re.search(r"^\.subckt sg13g2_LevelUp .*?^\.ends", source, re.M | re.S | re.I).group(0)
    lines = [line for line in block.splitlines() if re.match(r"X[np]_lvld_n_inv\b", line)]
    if len(lines) != 2:
        raise RuntimeError("the kit's sg13g2_LevelUp has no lvld_n_inv pair")
    path = OUT / "levelup_stage.spice"
    path.write_text(".subckt levelup_stage A Y VDD VSS\n"
                    + "\n".join(line.replace("iovdd", "VDD").replace("vss", "VSS").replace("lvld_n", "A")
                                .replace(" o ", " Y ") for line in lines) + "\n.ends levelup_stage\n")
    return path


def edges(cell: Cell, corner: Corner, tag: str) -> dict:
    ramp, start = SLEW / 0.6, 20e-12
    points = [Point(f"{tag}_{'r' if rising else 'f'}", {"A": 0 if rising else 1}, "A", SLEW, {"Y": LOAD},
                    ramp, start, start + ramp + 3e-9) for rising in (True, False)]
    waves = run_batch(cell, corner, points, OUT / tag, OPTIONS, 1e-12, settings()["run"]["run_steps"])
    found = {}
    for point in points:
        w = waves[point.name]
        rising = point.levels["A"] == 0
        timing = measure.edge_timing(w, "v(a)", "v(y)", rising, not rising, (0.0, corner.vdd))
        found["fall" if rising else "rise"] = timing["delay"]
        found[f"cap_{'rise' if rising else 'fall'}"] = abs(measure.charge(w, "i(va)")) / corner.vdd
    return found


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    typ = corners(ROOT / "signoff" / "esvio.toml", ["typ"])[0]
    lv = Corner("typ_1v2", typ.process, 1.2, typ.temp)
    done = subprocess.run(["signoff", "extract", "signoff/esvio.toml", "esvio_inv_1"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stdout + done.stderr)
    rows = [
        ("esvio_inv_1 (extracted)", Cell("esvio_inv_1", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], ["VDD", "VSS"],
                                         ROOT / "build" / "extracted" / "esvio_inv_1.spice"), typ),
        ("esvio_inv_1 (schematic)", Cell("esvio_inv_1", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], ["VDD", "VSS"],
                                         ROOT / "cells" / "esvio_inv_1.spice"), typ),
        ("sg13g2_inv_1 (kit, lv, schematic)", Cell("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], ["A"], ["Y"],
                                                    ["VDD", "VSS"], kit_inverter()), lv),
        ("sg13g2_LevelUp output stage (kit, hv, schematic)",
         Cell("levelup_stage", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], ["VDD", "VSS"], level_up_stage()), typ),
    ]
    lines = [f"Corner {typ.process}, {typ.temp:g} C; input slew {SLEW * 1e12:g} ps (20% to 80%), load {LOAD * 1e15:g} fF.",
             "", "| Cell | Supply (V) | Rise delay (ps) | Fall delay (ps) | Input capacitance (fF) |",
             "|---|---|---|---|---|"]
    for number, (label, cell, corner) in enumerate(rows):
        found = edges(cell, corner, f"cell{number}")
        cap = max(found["cap_rise"], found["cap_fall"])
        lines.append(f"| {label} | {corner.vdd:g} | {found['rise'] * 1e12:.1f} | {found['fall'] * 1e12:.1f} | {cap * 1e15:.2f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
