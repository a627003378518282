# ---------------------------------------------------------------------------
# test_vddl_sweep_post.py  stuck steps of the VDDL sweep's post script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from esvio.paths import ROOT

SCRIPT = ROOT / "benches" / "vddl_sweep.py"
LIMITS = ROOT / "signoff" / "control.limits.toml"
HALF = 2e-6
STEPS = 133
VDD = 3.3
POINTS = 20          # samples in each half step
BAND = 0.1           # V from a rail, from the row
HELD_FROM = 40       # first step whose OEH the hold keeps low
NAMES = ["time", "v(vdd)", "v(vddl)", "v(oe)", "v(oeh)", "v(hold)"]


def row() -> dict:
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["figure"] == "vddl_sweep.stuck_steps")


def waves() -> dict:
    """OEH follows OE down to step HELD_FROM and stays at 0 V after it."""
    time = np.linspace(0, 2 * STEPS * HALF, 2 * STEPS * POINTS + 1)
    half = np.maximum(np.arange(len(time)) - 1, 0) // POINTS
    step, high = half // 2, half % 2 == 0
    vddl = 1.32 - 0.01 * step
    held = step >= HELD_FROM
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vddl)": vddl, "v(oe)": np.where(high, vddl, 0.0),
            "v(oeh)": np.where(high & ~held, VDD, 0.0), "v(hold)": np.where(held, VDD, 0.0)}


def place(columns: dict, step: int, part: int, where: float, volts: float) -> dict:
    """Set OEH at one point of a half step (part 0 with OE high, 1 with OE low)."""
    time = columns["time"]
    point = int(np.argmin(np.abs(time - (2 * step + part + where) * HALF)))
    columns["v(oeh)"] = columns["v(oeh)"].copy()
    columns["v(oeh)"][point] = volts
    return columns


def write(folder, columns: dict | None, log: str | None = f"sweep_half_s = {HALF}\nsweep_steps = {STEPS}\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if columns is not None:
        lines = [" ".join(NAMES)] + [" ".join(f"{columns[name][index]:.12e}" for name in NAMES) for index in range(len(columns["time"]))]
        (folder / "vddl_sweep.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text("Measurements for Transient Analysis\n\n" + log)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return done, printed


def counts(folder, columns: dict) -> dict:
    write(folder, columns)
    done, printed = run(folder)
    assert done.returncode == 0, done.stderr
    return printed


# Healthy run

def test_following_then_held(tmp_path):
    assert counts(tmp_path, waves()) == {"stuck_steps": 0, "following_steps": HELD_FROM, "held_steps": STEPS - HELD_FROM}


def test_one_stuck_step_is_past_the_limit(tmp_path):
    assert row()["max"] == 0
    found = counts(tmp_path, place(waves(), 10, 0, 0.9, 1.5))
    assert found["stuck_steps"] == 1 > row()["max"]


# Just past each 0.1 V band

@pytest.mark.parametrize("step, part, volts, stuck", [
    (10, 0, VDD - BAND * (1 + 1e-3), 1), (10, 0, VDD - BAND * (1 - 1e-3), 0),
    (10, 1, BAND * (1 + 1e-3), 1), (10, 1, BAND * (1 - 1e-3), 0),
    (90, 0, BAND * (1 + 1e-3), 1), (90, 0, BAND * (1 - 1e-3), 0),
    (90, 1, BAND * (1 + 1e-3), 1), (90, 1, BAND * (1 - 1e-3), 0),
], ids=["follow-high-past", "follow-high-inside", "follow-low-past", "follow-low-inside",
        "held-high-past", "held-high-inside", "held-low-past", "held-low-inside"])
def test_band(tmp_path, step, part, volts, stuck):
    assert counts(tmp_path, place(waves(), step, part, 0.9, volts))["stuck_steps"] == stuck


def test_rail_is_the_run_vdd(tmp_path):
    columns = waves()
    columns["v(vdd)"] = np.full_like(columns["time"], 3.0)
    columns["v(oeh)"] = np.where(columns["v(oeh)"] > 1, 3.0, 0.0)
    assert counts(tmp_path, place(columns, 10, 0, 0.9, 3.0 - BAND * (1 - 1e-3)))["stuck_steps"] == 0
    assert counts(tmp_path, place(columns, 10, 0, 0.9, 3.0 - BAND * (1 + 1e-3)))["stuck_steps"] == 1


# Judged window: the last 20% of each half step

@pytest.mark.parametrize("where, stuck", [(0.75, 0), (0.85, 1), (0.1, 0), (1.0, 1)])
def test_only_the_end_of_each_half_counts(tmp_path, where, stuck):
    assert counts(tmp_path, place(waves(), 90, 0, where, 1.5))["stuck_steps"] == stuck


# Worst point of a window, in both orders

@pytest.mark.parametrize("first, second", [(VDD - 1.0, VDD), (VDD, VDD - 1.0)])
def test_low_point_anywhere_in_the_window(tmp_path, first, second):
    columns = place(place(waves(), 10, 0, 0.85, first), 10, 0, 0.95, second)
    assert counts(tmp_path, columns)["stuck_steps"] == 1


@pytest.mark.parametrize("first, second", [(1.0, 0.0), (0.0, 1.0)])
def test_high_point_anywhere_in_the_window(tmp_path, first, second):
    columns = place(place(waves(), 90, 1, 0.85, first), 90, 1, 0.95, second)
    assert counts(tmp_path, columns)["stuck_steps"] == 1


def test_lowest_vdd_of_the_step_sets_the_rail(tmp_path):
    columns = waves()
    for where, volts in ((0.85, 3.0), (1.95, 3.3)):
        point = int(np.argmin(np.abs(columns["time"] - (20 + where) * HALF)))
        columns["v(vdd)"] = columns["v(vdd)"].copy()
        columns["v(vdd)"][point] = volts
    assert counts(tmp_path, place(columns, 10, 0, 0.9, 3.0 - BAND / 2))["stuck_steps"] == 0


# Missing and garbled output

def test_missing_table(tmp_path):
    write(tmp_path, None)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "vddl_sweep.txt does not exist" in done.stderr


def test_missing_log(tmp_path):
    write(tmp_path, waves(), None)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "run.log does not exist" in done.stderr


def test_missing_run_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert "does not exist" in done.stderr


@pytest.mark.parametrize("log, message", [
    (f"sweep_half_s = {HALF}\n", "no line 'sweep_steps = number'"),
    (f"sweep_half_s = failed\nsweep_steps = {STEPS}\n", "is not a number"),
    (f"sweep_half_s = {HALF}\nsweep_steps = 132.5\n", "give no sweep"),
    (f"sweep_half_s = {HALF}\nsweep_steps = {STEPS + 1}\n", f"not after {STEPS + 1} steps"),
])
def test_garbled_log(tmp_path, log, message):
    write(tmp_path, waves(), log)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert message in done.stderr


def test_truncated_run(tmp_path):
    columns = {name: values[: len(values) - POINTS] for name, values in waves().items()}
    write(tmp_path, columns)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert f"not after {STEPS} steps" in done.stderr


@pytest.mark.parametrize("garbled, message", [("inf", "not finite"), ("3,3", "not a number")])
def test_garbled_value(tmp_path, garbled, message):
    write(tmp_path, waves())
    lines = (tmp_path / "vddl_sweep.txt").read_text().split("\n")
    words = lines[500].split()
    words[4] = garbled
    lines[500] = " ".join(words)
    (tmp_path / "vddl_sweep.txt").write_text("\n".join(lines))
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert message in done.stderr


def test_missing_oeh_column(tmp_path):
    write(tmp_path, waves())
    text = (tmp_path / "vddl_sweep.txt").read_text().replace("v(oeh)", "v(oe_high)", 1)
    (tmp_path / "vddl_sweep.txt").write_text(text)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "holds v(oeh) 0 times" in done.stderr


# Order of OE's halves

def swapped() -> dict:
    """waves() with OE, and OEH while it follows, high in the second half of each step."""
    columns = waves()
    time = columns["time"]
    half = np.maximum(np.arange(len(time)) - 1, 0) // POINTS
    step, high = half // 2, half % 2 == 1
    held = step >= HELD_FROM
    return columns | {"v(oe)": np.where(high, columns["v(vddl)"], 0.0), "v(oeh)": np.where(high & ~held, VDD, 0.0)}


def test_oe_high_in_the_second_half(tmp_path):
    assert counts(tmp_path, swapped()) == {"stuck_steps": 0, "following_steps": HELD_FROM, "held_steps": STEPS - HELD_FROM}


def test_second_half_order_judges_the_high_half(tmp_path):
    assert counts(tmp_path, place(swapped(), 10, 1, 0.9, VDD - BAND * (1 + 1e-3)))["stuck_steps"] == 1
    assert counts(tmp_path, place(swapped(), 10, 0, 0.9, BAND * (1 + 1e-3)))["stuck_steps"] == 1


@pytest.mark.parametrize("change, words", [
    ("flat", "has no half with OE high and one with OE low"),
    ("order", "raises OE in the other half from the first step"),
])
def test_garbled_oe_fails(tmp_path, change, words):
    columns = waves()
    time = columns["time"]
    half = np.maximum(np.arange(len(time)) - 1, 0) // POINTS
    in_step = half // 2 == 20
    if change == "flat":
        oe = np.where(in_step, columns["v(vddl)"], columns["v(oe)"])
    else:
        oe = np.where(in_step, np.where(half % 2 == 1, columns["v(vddl)"], 0.0), columns["v(oe)"])
    write(tmp_path, columns | {"v(oe)": oe})
    done, printed = run(tmp_path)
    assert done.returncode == 1 and "stuck_steps" not in printed
    assert words in done.stderr
