# ---------------------------------------------------------------------------
# gating.py  settle error of UP, DN and OEH in the gating bench
# ---------------------------------------------------------------------------

import sys

import numpy as np

from waveform import BenchError, readings, run_folder, table, window

DATA = "gating.txt"
HALF = "gating_half_s"
INPUTS = ("v(dout)", "v(oe)")
OUTPUTS = ("v(oeh)", "v(up)", "v(dn)")
SUPPLIES = ("v(vdd)", "v(vddl)")
SETTLED = 0.2        # share of each half period at its end that is judged

# An input further than this share of VDDL from both rails in a judged
# window means that the stimulus is not what the logic below assumes.
INPUT_BAND = 0.1


# Logic of the predriver

def expected(dout: bool, oe: bool) -> dict:
    return {"v(oeh)": oe, "v(up)": not (dout and oe), "v(dn)": oe and not dout}


def level(values: np.ndarray, supply: float, name: str, where: str) -> bool:
    if np.all(values >= supply * (1 - INPUT_BAND)):
        return True
    if np.all(values <= supply * INPUT_BAND):
        return False
    raise BenchError(f"{name} is not at a rail {where}")


# Figures

def slots(time: np.ndarray, half: float) -> int:
    if half <= 0:
        raise BenchError(f"{HALF} = {half:g} is no half period")
    count = round(time[-1] / half)
    if count < 2 or abs(time[-1] - count * half) > 1e-3 * half:
        raise BenchError(f"the run ends at {time[-1]:.6g} s, which is no whole number of half periods of {half:.6g} s")
    return count


def errors(columns: dict, half: float) -> list:
    """(share of VDD, output, half period) for every output in every judged window."""
    time, found, toggles = columns["time"], [], {name: set() for name in OUTPUTS}
    for slot in range(slots(time, half)):
        start, stop = (slot + 1 - SETTLED) * half, (slot + 1) * half
        where = f"in half period {slot} ({start:.4g} s to {stop:.4g} s)"
        vdd = window(time, columns["v(vdd)"], start, stop).mean()
        vddl = window(time, columns["v(vddl)"], start, stop).mean()
        if vdd <= 0 or vddl <= 0:
            raise BenchError(f"VDD or VDDL is not above 0 V {where}")
        dout, oe = (level(window(time, columns[name], start, stop), vddl, name, where) for name in INPUTS)
        for name, high in expected(dout, oe).items():
            toggles[name].add(high)
            deviation = np.abs(window(time, columns[name], start, stop) - vdd * high).max()
            found.append((deviation / vdd, name, slot))
    for name, seen in toggles.items():
        if len(seen) != 2:
            raise BenchError(f"the stimulus never toggles {name}")
    return found


def figures(columns: dict, half: float) -> dict:
    found = errors(columns, half)
    worst = {name: max(share for share, output, _ in found if output == name) for name in OUTPUTS}
    figures = {"settle_error_share": max(worst.values())}
    figures |= {f"settle_error_{name[2:-1]}_share": share for name, share in worst.items()}
    return figures


def main(argv: list) -> int:
    try:
        folder = run_folder(argv)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"{log} does not exist")
        half = readings(log.read_text(errors="replace"), [HALF])[HALF]
        found = figures(table(folder / DATA, [*SUPPLIES, *INPUTS, *OUTPUTS]), half)
    except BenchError as error:
        print(f"gating.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
