# ---------------------------------------------------------------------------
# waveform.py  tables and windows of the transient benches
# ---------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import numpy as np

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    pass


# Run folder and log

def run_folder(argv: list) -> Path:
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set and no run folder was given")
    if not Path(folder).is_dir():
        raise BenchError(f"the run folder {folder} does not exist")
    return Path(folder)


def readings(text: str, wanted: list) -> dict:
    """The value of each wanted name, from its one line 'name = number' in a log."""
    seen = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in wanted:
            seen.setdefault(match[1].lower(), []).append(match[2])
    found = {}
    for name in wanted:
        values = seen.get(name)
        if not values:
            raise BenchError(f"the log has no line '{name} = number'")
        if len(values) > 1:
            raise BenchError(f"the log gives {name} {len(values)} times")
        try:
            number = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {values[0]} is not finite")
        found[name] = number
    return found


# Waveform table

def table(path: Path, wanted: list) -> dict:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text(errors="replace").split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line names no time column")
    for name in wanted:
        if names.count(name) != 1:
            raise BenchError(f"{path}: the first line holds {name} {names.count(name)} times")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}, line {number}: a value is not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} rows of values")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the time column does not rise")
    return {name: data[:, names.index(name)] for name in ["time", *wanted]}


def window(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> np.ndarray:
    """The values from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise BenchError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    stop = min(stop, time[-1])
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([ends[0]], inside, [ends[1]]))
