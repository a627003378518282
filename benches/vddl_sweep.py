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
    """(VDDL, verdict) of every step. Each step holds one half with OE high and
    one with OE low, in the order that OE shows in the first step and in every
    step whose VDDL tells the two levels apart."""
    if half <= 0 or count < 1 or count != int(count):
        raise BenchError(f"{HALF} = {half:g} and {STEPS} = {count:g} give no sweep")
    time, oeh, oe, found = columns["time"], columns["v(oeh)"], columns["v(oe)"], []
    if abs(time[-1] - 2 * half * count) > 1e-3 * half:
        raise BenchError(f"the run ends at {time[-1]:.6g} s, not after {count:g} steps of {2 * half:.6g} s")
    first = None
    for step in range(int(count)):
        spans = [((2 * step + part + 1 - SETTLED) * half, (2 * step + part + 1) * half) for part in (0, 1)]
        vddl = min(window(time, columns["v(vddl)"], *span).mean() for span in spans)
        if vddl > 2 * BAND:
            levels = [window(time, oe, *span) for span in spans]
            raised = [bool(level.min() > vddl / 2) for level in levels]
            lowered = [bool(level.max() < vddl / 2) for level in levels]
            if sorted(raised) != [False, True] or raised != [not low for low in lowered]:
                raise BenchError(f"step {step} (VDDL {vddl:.3f} V) has no half with OE high and one with OE low")
            first = raised.index(True) if first is None else first
            if raised.index(True) != first:
                raise BenchError(f"step {step} (VDDL {vddl:.3f} V) raises OE in the other half from the first step")
        elif first is None:
            raise BenchError(f"step {step} has VDDL at {vddl:.3f} V, too low to tell OE's halves apart")
        high, low = (window(time, oeh, *spans[part]) for part in (first, 1 - first))
        vdd = min(window(time, columns["v(vdd)"], *span).min() for span in spans)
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
        found = figures(table(folder / DATA, ["v(vdd)", "v(vddl)", "v(oe)", "v(oeh)"]), values[HALF], values[STEPS])
    except BenchError as error:
        print(f"vddl_sweep.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
