# ---------------------------------------------------------------------------
# clamp_bias_dc.py  Vbias error against the value from the thresholds
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from clamp_bias import BiasError, compute, report
from waveform import BenchError, readings, run_folder

SIMULATED = "vbias_v"
LOADED = ("vbias_in_v", "vbias_out_v")


def corner() -> tuple:
    """(process, temperature, VDD) of the run, from signoff's environment."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    values = [os.environ.get(name, "") for name in names]
    for name, value in zip(names, values):
        if not value:
            raise BenchError(f"{name} is not set")
    try:
        return values[0], float(values[1]), float(values[2])
    except ValueError:
        raise BenchError(f"{names[1]} = {values[1]!r} or {names[2]} = {values[2]!r} is not a number") from None


def error(simulated: float, computed: float) -> float:
    return abs(simulated - computed)


def pin_shift(unloaded: float, loaded: list) -> float:
    """The larger move of Vbias under either pin current."""
    return max(abs(value - unloaded) for value in loaded)


def main(argv: list) -> int:
    try:
        folder = run_folder(argv)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} does not exist")
        values = readings(log.read_text(errors="replace"), [SIMULATED, *LOADED])
        simulated = values[SIMULATED]
        process, temperature, vdd = corner()
        found = compute(process, temperature, vdd, Path(folder) / "thresholds")
    except (BenchError, BiasError) as failure:
        print(f"clamp_bias_dc.py: {failure}", file=sys.stderr)
        return 1
    print("\n".join(report(found)))
    print(f"vbias_error_v = {error(simulated, found['vbias']):.6e}")
    print(f"pin_shift_v = {pin_shift(simulated, [values[name] for name in LOADED]):.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
