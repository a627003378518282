# ---------------------------------------------------------------------------
# compare.py  esvio_level_converter against sg13g2_LevelUp's hv stage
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

SLEW, LOAD = 0.1e-9, 50e-15
OUT = ROOT / "build" / "studies" / "level_converter_compare"
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 gmin=1e-15"
WINDOW = 60e-9


def level_up_stage() -> Path:
    """sg13g2_LevelUp without its lv input inverter: the level-up pair and the output
    inverter on iovdd, as the kit's netlist gives them. An ideal source gives i_n."""
    source = kit.path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi").read_text()
    block = re.search(r"^\.subckt sg13g2_LevelUp .*?^\.ends", source, re.M | re.S | re.I).group(0)
    devices = [line for line in block.splitlines() if re.match(r"X[np]_lvld", line)]
    if len(devices) != 6:
        raise RuntimeError("the kit's sg13g2_LevelUp has not the six hv devices looked for")
    rename = {"iovdd": "VDDIO", "vss": "VSS", "i": "I", "i_n": "IN", "o": "O"}
    lines = []
    for line in devices:
        words = line.split()
        lines.append(" ".join([words[0], *(rename.get(w, w) for w in words[1:5]), *words[5:]]))
    path = OUT / "levelup_hv.spice"
    path.write_text(".subckt levelup_hv I O VDD VDDIO VSS\nbinv IN VSS v = v(VDD) - v(I)\n"
                    + "\n".join(lines) + "\n.ends levelup_hv\n")
    return path


def measured(cell: Cell, corner: Corner, tag: str, inp: str, out: str) -> dict:
    ramp, start = SLEW / 0.6, 20e-12
    points = [Point(f"{tag}_{'r' if rising else 'f'}", {inp: 0 if rising else 1}, inp, SLEW, {out: LOAD},
                    ramp, start, start + ramp + WINDOW) for rising in (True, False)]
    waves = run_batch(cell, corner, points, OUT / tag, OPTIONS, 2e-12, settings()["run"]["run_steps"])
    found, energy = {}, 0.0
    for point in points:
        w = waves[point.name]
        rising = point.levels[inp] == 0
        out_rising = (out == "QB") != rising if out in ("Q", "QB") else rising
        timing = measure.edge_timing(w, f"v({inp.lower()})", f"v({out.lower()})", rising, out_rising,
                                     (0.0, cell.high(corner, out)), input_rails=(0.0, cell.high(corner, inp)))
        found["rise" if out_rising else "fall"] = timing["delay"]
        energy += sum(measure.charge(w, f"i(v{p.lower()})") * corner.supply(p) for p in cell.supplies)
    found["energy"] = energy
    found["internal"] = energy - LOAD * cell.high(corner, out) ** 2
    return found


def temperature_ends() -> list:
    """UP to Q delays of the committed esvio_io Liberty at both ends of the slow corner."""
    from esvio.char import liberty
    slew_index, load_index = 2, 6
    lines = ["", f"UP to Q at slow, slew index {slew_index} (0.1 ns) and load index {load_index} (50 fF), "
             "from liberty/esvio_io_slow_*.lib:", "",
             "| Mode | Rise, -40 C (ns) | Rise, 125 C (ns) | Fall, -40 C (ns) | Fall, 125 C (ns) | Slower end |",
             "|---|---|---|---|---|---|"]
    for mode in ("1v2", "1v8", "2v5", "3v3"):
        found = {}
        for end in ("cold", "hot"):
            library = liberty.read(ROOT / "liberty" / f"esvio_io_slow_{mode}_{end}.lib")
            cell = liberty.cell_group(library, "esvio_level_converter")
            pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Q")
            timing = pin.get_groups("timing")[0]
            for edge in ("rise", "fall"):
                found[edge, end] = liberty.table_value(timing, f"cell_{edge}", slew_index, load_index)
        worst = "-40 C" if max(found["rise", "cold"], found["fall", "cold"]) > max(found["rise", "hot"], found["fall", "hot"]) else "125 C"
        lines.append(f"| {mode.replace('v', '.')} V | {found['rise', 'cold']:.3f} | {found['rise', 'hot']:.3f} | "
                     f"{found['fall', 'cold']:.3f} | {found['fall', 'hot']:.3f} | {worst} |")
    return lines


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/esvio.toml", "esvio_level_converter"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stdout + done.stderr)
    ours = Cell("esvio_level_converter", ["UP", "VL", "Q", "QB", "VDD", "VDDIO", "VSS"], ["UP"], ["Q", "QB"],
                ["VDD", "VDDIO", "VSS"], ROOT / "build" / "extracted" / "esvio_level_converter.spice",
                {"UP": "VDD", "Q": "VDDIO", "QB": "VDDIO"}, {"VL": "VDD"})
    kit_stage = Cell("levelup_hv", ["I", "O", "VDD", "VDDIO", "VSS"], ["I"], ["O"], ["VDD", "VDDIO", "VSS"],
                     level_up_stage(), {"I": "VDD", "O": "VDDIO"})
    io = {c.name: c for c in corners(ROOT / "signoff" / "esvio_io.toml", ["typ_1v2", "typ_1v8", "typ_2v5", "typ_3v3"])}
    rows = [(f"esvio_level_converter, VDDIO {c.supply('VDDIO'):g} V", ours, c, "UP", "Q") for c in io.values()]
    kit_corner = Corner("typ_kit", "tt", 1.2, 25.0, params={"vddio": 3.3})
    rows.append(("sg13g2_LevelUp hv stage, 1.2 V to 3.3 V", kit_stage, kit_corner, "I", "O"))
    lines = [f"Corner tt, 25 C; input slew {SLEW * 1e12:g} ps (20% to 80%), load {LOAD * 1e15:g} fF on the output.",
             "", "| Cell | Input (V) | Output (V) | Rise delay (ns) | Fall delay (ns) | Energy per cycle (fJ) | Less C·V² (fJ) |",
             "|---|---|---|---|---|---|---|"]
    for number, (label, cell, corner, inp, out) in enumerate(rows):
        found = measured(cell, corner, f"run{number}", inp, out)
        lines.append(f"| {label} | {cell.high(corner, inp):g} | {cell.high(corner, out):g} | {found['rise'] * 1e9:.3f} | "
                     f"{found['fall'] * 1e9:.3f} | {found['energy'] * 1e15:.1f} | {found['internal'] * 1e15:.1f} |")
    print("\n".join(lines + temperature_ends()))


if __name__ == "__main__":
    main()
