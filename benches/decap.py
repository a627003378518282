# ---------------------------------------------------------------------------
# decap.py  capacitance and leakage figures of the decap bench
# ---------------------------------------------------------------------------

import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTRY = ROOT / "spec" / "cells.toml"
BENCH = "decap"
PREFIX = "esvio_"
FREQUENCY = "decap_frequency_hz"

# A real part above this share of the imaginary part means the source does
# not see a capacitor at the bench's frequency, so no capacitance is given.
MOST_LOSS = 0.1

from waveform import BenchError, readings


# Inputs

def cells(registry: Path = REGISTRY) -> dict:
    """{key: sites} of the cells whose registry row names this bench."""
    try:
        rows = tomllib.loads(registry.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the cell registry {registry}: {error}") from None
    found = {}
    for name, row in rows.items():
        if isinstance(row, dict) and row.get("bench") == BENCH:
            sites = row.get("sites")
            if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
                raise BenchError(f"{registry}: {name} has no whole number of sites")
            found[name.removeprefix(PREFIX)] = sites
    if not found:
        raise BenchError(f"{registry} names no cell with bench = \"{BENCH}\"")
    return found


def names(keys) -> list:
    wanted = [FREQUENCY]
    for key in keys:
        wanted += [f"{key}_i_dc"] + [f"{key}_i_{bias}_{part}" for bias in ("zero", "vdd") for part in ("re", "im")]
    return wanted


# Figures

def capacitance(real: float, imaginary: float, frequency: float, where: str) -> float:
    """Capacitance in F of the admittance seen by a 1 V AC source."""
    if imaginary <= 0:
        raise BenchError(f"{where}: the supply current's imaginary part is {imaginary:.4g} A, so the cell is no capacitor")
    if abs(real) > MOST_LOSS * imaginary:
        raise BenchError(f"{where}: the real part of the supply current ({real:.4g} A) exceeds {MOST_LOSS:g} of the "
                         f"imaginary part ({imaginary:.4g} A)")
    return imaginary / (2 * math.pi * frequency)


def figures(values: dict, sites: dict) -> dict:
    frequency = values[FREQUENCY]
    if frequency <= 0:
        raise BenchError(f"{FREQUENCY} = {frequency:g} is not a frequency")
    found = {}
    for key, count in sites.items():
        farads = {bias: capacitance(values[f"{key}_i_{bias}_re"], values[f"{key}_i_{bias}_im"], frequency,
                                    f"{key} at {bias}") for bias in ("zero", "vdd")}
        found[f"{key}_cap_zero_ff"] = farads["zero"] * 1e15
        found[f"{key}_cap_vdd_ff"] = farads["vdd"] * 1e15
        found[f"{key}_cap_site_ff"] = farads["vdd"] * 1e15 / count
        found[f"{key}_leakage_a"] = values[f"{key}_i_dc"]
    return found


def main(argv: list) -> int:
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set and no run folder was given")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} does not exist")
        sites = cells()
        found = figures(readings(log.read_text(errors="replace"), names(sites)), sites)
    except BenchError as error:
        print(f"decap.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
