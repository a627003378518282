# ---------------------------------------------------------------------------
# clamp_bias.py  Vbias of esvio_clamp_bias from the hv thresholds
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "esvio_clamp_bias.spice"
LIBRARY = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DATA = "thresholds.txt"

# Forced current, as log10 of amperes, swept in one DC run
DECADES = (-14.0, -5.0)
STEP = 0.02

# Constant-current threshold: the current per square at which a device's
# gate-source voltage is its threshold
DENSITY = 100e-9

DEVICE = re.compile(r"^\s*x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+l=([\d.]+)u\s+w=([\d.]+)u\s*$",
                    re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                   r"unable to find definition|could not find|unknown model type|no such command|unable to open|"
                   r"undefined parameter|can't evaluate", re.I | re.M)


class BiasError(Exception):
    pass


# Topology from the schematic

def stack(text: str) -> list:
    """[(L, W) of each PMOS from VSS upward] of the chain under VBIAS: the
    diode-connected hv PMOS whose source is VBIAS, the one whose source is
    that one's drain, and so on down to VSS, every bulk on VDD. The devices
    that feed the chain are not read."""
    body = re.search(r"(?ims)^\.subckt\s+esvio_clamp_bias\s+vbias\s+vdd\s+vss\s*$(.*?)^\.ends\b", text)
    if not body:
        raise BiasError("no subcircuit esvio_clamp_bias VBIAS VDD VSS")
    diodes = {}
    for line in body[1].splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise BiasError(f"unexpected line in esvio_clamp_bias: {line.strip()}")
        drain, gate, source, bulk = (node.upper() for node in match.group(2, 3, 4, 5))
        if match[6].lower() != "sg13_hv_pmos" or gate != drain:
            continue
        diodes.setdefault(source, []).append((match[1], drain, bulk, (float(match[7]), float(match[8]))))
    chain, node = [], "VBIAS"
    while node != "VSS":
        found = diodes.get(node, [])
        if len(found) != 1:
            raise BiasError(f"{len(found)} diode-connected PMOS below {node}, not one: the chain does not reach VSS")
        name, drain, bulk, size = found[0]
        if bulk != "VDD":
            raise BiasError(f"PMOS X{name} of the chain has its bulk on {bulk}, not VDD")
        if len(chain) > len(diodes):
            raise BiasError("the chain runs in a loop")
        chain.append(size)
        node = drain
    return chain[::-1]


# Single-device deck

def kit(pdk_root: str | None) -> Path:
    if not pdk_root:
        raise BiasError("PDK_ROOT is not set")
    folder = Path(pdk_root) / LIBRARY
    for name in ("models/cornerMOShv.lib", "osdi/psp103.osdi"):
        if not (folder / name).is_file():
            raise BiasError(f"the kit file {folder / name} does not exist")
    return folder


def deck(models: Path, process: str, temperature: float, vdd: float, chain: list) -> str:
    """Each device alone, diode-connected and fed the same forced current.
    Stage k's drain sits at stage k-1's source through a unity VCVS, so no
    device loads another."""
    if process not in PROCESSES:
        raise BiasError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    current = "i=pow(10, v(exponent))"
    lines = ["* clamp_bias thresholds", f".lib {models / 'models' / 'cornerMOShv.lib'} mos_{process}",
             f".temp {temperature}", ".options gmin=1e-15", f"vdd vdd 0 {vdd}", "vexponent exponent 0 0", "vfloor s0 0 0"]
    for stage, (length, width) in enumerate(chain, 1):
        lines += [f"e{stage} d{stage} 0 s{stage - 1} 0 1",
                  f"xp{stage} d{stage} d{stage} s{stage} vdd sg13_hv_pmos l={length:.2f}u w={width:.2f}u",
                  f"b{stage} 0 s{stage} {current}"]
    probes = " ".join(["v(exponent)", *(f"v(s{stage})" for stage in range(1, len(chain) + 1))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vexponent {DECADES[0]} {DECADES[1]} {STEP}", f"wrdata {DATA} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(models: Path) -> str:
    return "\n".join(["set num_threads=1", "set ng_nomodcheck",
                      *(f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi")))]) + "\n"


def curves(path: Path, stages: int) -> dict:
    """log10 current and stage sources from the wrdata table."""
    if not path.is_file():
        raise BiasError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    wanted = ["v(exponent)", *(f"v(s{stage})" for stage in range(1, stages + 1))]
    if not lines or [name.lower() for name in lines[0][1:]] != wanted:
        raise BiasError(f"{path}: the first line does not name {' '.join(wanted)}")
    try:
        data = np.array([[float(word) for word in line[1:]] for line in lines[1:]])
    except ValueError:
        raise BiasError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        raise BiasError(f"{path} holds no full table of finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BiasError(f"{path}: the current does not rise")
    return {"exponent": data[:, 0], "sources": data[:, 1:].T}


# Thresholds

def threshold_sum(exponent, sources, squares: float) -> dict:
    """The chain's PMOS thresholds, each at DENSITY times its W/L and with its
    own source-bulk voltage in the chain, and their sum, the computed Vbias."""
    exponent = np.asarray(exponent, float)
    sources = np.atleast_2d(np.asarray(sources, float))
    if exponent.ndim != 1 or len(exponent) < 2 or sources.shape[1] != len(exponent):
        raise BiasError("the curves have unequal lengths")
    if not (np.all(np.isfinite(sources)) and np.all(np.isfinite(exponent))):
        raise BiasError("a curve holds a value that is not finite")
    if not squares > 0:
        raise BiasError(f"W/L of {squares} gives no threshold current")
    wanted = np.log10(DENSITY * squares)
    if not exponent[0] <= wanted <= exponent[-1]:
        raise BiasError(f"the threshold current {10 ** wanted:.3g} A lies outside the swept currents")
    tops = [float(np.interp(wanted, exponent, curve)) for curve in sources]
    drops = [top - below for top, below in zip(tops, [0.0, *tops[:-1]])]
    return {"vbias": tops[-1], "current": 10 ** wanted, "drops": drops}


def compute(process: str, temperature: float, vdd: float, folder: Path, schematic: Path = SCHEMATIC) -> dict:
    """Vbias from single-device runs at one corner; any ngspice error fails."""
    if not schematic.is_file():
        raise BiasError(f"{schematic} does not exist")
    chain = stack(schematic.read_text())
    models = kit(os.environ.get("PDK_ROOT"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "thresholds.sp").write_text(deck(models, process, temperature, vdd, chain))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "thresholds.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "thresholds.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        raise BiasError(f"ngspice failed in {folder}: " + (found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"))
    table = curves(folder / DATA, len(chain))
    ratios = {round(width / length, 9) for length, width in chain}
    if len(ratios) != 1:
        raise BiasError("the chain's PMOS differ in W/L, so no one threshold current serves them")
    return threshold_sum(table["exponent"], table["sources"], ratios.pop())


def report(found: dict) -> list:
    lines = [f"vbias_computed_v = {found['vbias']:.6f}", f"threshold_current_a = {found['current']:.6e}"]
    return lines + [f"vtp{stage}_v = {drop:.6f}" for stage, drop in enumerate(found["drops"], 1)]


def main(argv: list) -> int:
    parser = argparse.ArgumentParser(prog="clamp_bias.py")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "clamp_bias")
    options = parser.parse_args(argv[1:])
    try:
        found = compute(options.process, options.temp, options.vdd, options.folder)
    except BiasError as error:
        print(f"clamp_bias.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
