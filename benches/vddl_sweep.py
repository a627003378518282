# ---------------------------------------------------------------------------
# vddl_sweep.py  stuck steps of OEH in the VDDL sweep
# ---------------------------------------------------------------------------

import sys

import numpy as np

from waveform import BenchError, readings, run_folder, table, window

DATA = "vddl_sweep.txt"
HALF = "sweep_half_s"
STEPS = "sweep_steps"
SETTLED = 0.2        # share of each half step at its end that is judged
BAND = 0.1           # V from a rail


# Steps

def verdict(high: np.ndarray, low: np.ndarray, vdd: float) -> str:
    """following, held or stuck, from OEH in the windows of the OE-high and OE-low halves."""
    if high.min() >= vdd - BAND and low.max() <= BAND:
        return "following"
    if high.max() <= BAND and low.max() <= BAND:
        return "held"
    return "stuck"


def steps(columns: dict, half: float, count: float) -> list:
    """(VDDL, verdict) of every step."""
    if half <= 0 or count < 1 or count != int(count):
        raise BenchError(f"{HALF} = {half:g} and {STEPS} = {count:g} give no sweep")
    time, oeh, found = columns["time"], columns["v(oeh)"], []
    if abs(time[-1] - 2 * half * count) > 1e-3 * half:
        raise BenchError(f"the run ends at {time[-1]:.6g} s, not after {count:g} steps of {2 * half:.6g} s")
    for step in range(int(count)):
        spans = [((2 * step + part + 1 - SETTLED) * half, (2 * step + part + 1) * half) for part in (0, 1)]
        high, low = (window(time, oeh, *span) for span in spans)
        vdd = min(window(time, columns["v(vdd)"], *span).min() for span in spans)
        vddl = window(time, columns["v(vddl)"], *spans[1]).mean()
        found.append((vddl, verdict(high, low, vdd)))
    return found


def figures(columns: dict, half: float, count: float) -> dict:
    verdicts = [verdict for _, verdict in steps(columns, half, count)]
    return {f"{name}_steps": verdicts.count(name) for name in ("stuck", "following", "held")}


def main(argv: list) -> int:
    try:
        folder = run_folder(argv)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} does not exist")
        values = readings(log.read_text(errors="replace"), [HALF, STEPS])
        found = figures(table(folder / DATA, ["v(vdd)", "v(vddl)", "v(oeh)"]), values[HALF], values[STEPS])
    except BenchError as error:
        print(f"vddl_sweep.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
