# ---------------------------------------------------------------------------
# test_gating_post.py  settle error of the gating bench's post script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from esvio.paths import ROOT

SCRIPT = ROOT / "benches" / "gating.py"
LIMITS = ROOT / "signoff" / "control.limits.toml"
HALF = 12.5e-9
VDD = 3.3
VDDL = 1.08
POINTS = 50          # samples in each half period
STEP = 1e-3          # how far past a limit a case lies, as a share of it

# Dout and OE in each half period, as benches/gating.sp drives them
SLOTS = [(0, 0)] * 2 + [(1, 1), (0, 0)] * 4 + [(1, 0), (0, 1)] * 4
NAMES = ["time", "v(vdd)", "v(vddl)", "v(dout)", "v(oe)", "v(up)", "v(dn)", "v(oeh)"]


def limit() -> float:
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "gating.settle_error_share")


def levels(dout: int, oe: int) -> dict:
    return {"v(up)": 1 - dout * oe, "v(dn)": oe * (1 - dout), "v(oeh)": oe}


def waves(slots=SLOTS) -> dict:
    """Ideal waveforms that switch just after the start of each half period."""
    time = np.linspace(0, len(slots) * HALF, len(slots) * POINTS + 1)
    index = np.maximum(np.arange(len(time)) - 1, 0) // POINTS
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vddl)": np.full_like(time, VDDL)}
    columns["v(dout)"] = np.array([VDDL * slots[slot][0] for slot in index])
    columns["v(oe)"] = np.array([VDDL * slots[slot][1] for slot in index])
    for name in ("v(up)", "v(dn)", "v(oeh)"):
        columns[name] = np.array([VDD * levels(*slots[slot])[name] for slot in index])
    return columns


def disturb(columns: dict, name: str, slot: int, share: float, where: float = 0.9) -> dict:
    """Move one output towards the other rail by share of VDD at one point of a half period."""
    time = columns["time"]
    point = int(np.argmin(np.abs(time - (slot + where) * HALF)))
    high = levels(*SLOTS[slot])[name]
    columns[name] = columns[name].copy()
    columns[name][point] += VDD * share * (-1 if high else 1)
    return columns


def write(folder, columns: dict | None, log: str | None = f"gating_half_s = {HALF}\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if columns is not None:
        lines = [" ".join(NAMES)] + [" ".join(f"{columns[name][row]:.12e}" for name in NAMES) for row in range(len(columns["time"]))]
        (folder / "gating.txt").write_text("\n".join(lines) + "\n")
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


def share(folder, columns: dict) -> float:
    write(folder, columns)
    done, printed = run(folder)
    assert done.returncode == 0, done.stderr
    return printed["settle_error_share"]


# Healthy run

def test_ideal_waveforms_give_zero(tmp_path):
    write(tmp_path, waves())
    done, printed = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert set(printed) == {"settle_error_share", "settle_error_oeh_share", "settle_error_up_share", "settle_error_dn_share"}
    assert max(printed.values()) < 1e-12


# Just past the limit

@pytest.mark.parametrize("name", ["v(up)", "v(dn)", "v(oeh)"])
def test_just_past_the_limit(tmp_path, name):
    slot = 13 if name == "v(dn)" else 4
    assert share(tmp_path, disturb(waves(), name, slot, limit() * (1 + STEP))) > limit()


@pytest.mark.parametrize("name", ["v(up)", "v(dn)", "v(oeh)"])
def test_just_inside_the_limit(tmp_path, name):
    slot = 13 if name == "v(dn)" else 4
    assert share(tmp_path, disturb(waves(), name, slot, limit() * (1 - STEP))) <= limit()


# Judged window: the last 20% of each half period

@pytest.mark.parametrize("where, counted", [(0.78, False), (0.82, True), (0.1, False), (1.0, True)])
def test_only_the_end_of_each_half_period_counts(tmp_path, where, counted):
    found = share(tmp_path, disturb(waves(), "v(oeh)", 6, 0.5, where))
    assert found == (pytest.approx(0.5) if counted else pytest.approx(0, abs=1e-12))


def test_window_ends_are_interpolated(tmp_path):
    columns = waves()
    time = columns["time"]
    start = 6.8 * HALF
    before, after = np.searchsorted(time, start) - 1, np.searchsorted(time, start)
    columns["v(oeh)"] = columns["v(oeh)"].copy()
    columns["v(oeh)"][before] -= VDD
    assert share(tmp_path, columns) == pytest.approx((time[after] - start) / (time[after] - time[before]), rel=1e-9)


# Worst of outputs and half periods, in both orders

@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_of_two_outputs(tmp_path, first, second):
    columns = disturb(disturb(waves(), "v(up)", 4, first), "v(dn)", 13, second)
    write(tmp_path, columns)
    done, printed = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed["settle_error_share"] == pytest.approx(0.07)
    assert printed["settle_error_up_share"] == pytest.approx(first)
    assert printed["settle_error_dn_share"] == pytest.approx(second)


@pytest.mark.parametrize("early, late", [(0.02, 0.06), (0.06, 0.02)])
def test_worst_of_two_half_periods(tmp_path, early, late):
    columns = disturb(disturb(waves(), "v(oeh)", 3, early), "v(oeh)", 16, late)
    assert share(tmp_path, columns) == pytest.approx(0.06)


def test_share_is_of_the_run_vdd(tmp_path):
    columns = waves()
    scale = 3.0 / VDD
    for name in ("v(vdd)", "v(up)", "v(dn)", "v(oeh)"):
        columns[name] = columns[name] * scale
    columns = disturb(columns, "v(up)", 4, 0.05 * scale)
    assert share(tmp_path, columns) == pytest.approx(0.05)


# Stimulus that the logic does not fit

def test_input_between_rails_fails(tmp_path):
    columns = waves()
    columns["v(oe)"] = np.where(np.abs(columns["time"] - 8.9 * HALF) < 0.05 * HALF, VDDL / 2, columns["v(oe)"])
    write(tmp_path, columns)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "v(oe) is not at a rail in half period 8" in done.stderr


def test_output_that_never_toggles_fails(tmp_path):
    slots = [(0, 0)] * 2 + [(1, 1), (0, 0)] * 8
    write(tmp_path, waves(slots))
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "never toggles v(dn)" in done.stderr


# Missing and garbled output

def test_missing_table(tmp_path):
    write(tmp_path, None)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "gating.txt does not exist" in done.stderr


def test_missing_log(tmp_path):
    write(tmp_path, waves(), None)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "run.log does not exist" in done.stderr


def test_no_run_folder():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("log, message", [
    ("", "no line 'gating_half_s = number'"),
    ("gating_half_s = failed\n", "is not a number"),
    (f"gating_half_s = {HALF}\ngating_half_s = {HALF}\n", "2 times"),
    ("gating_half_s = 0\n", "no half period"),
    (f"gating_half_s = {2.5 * HALF}\n", "no whole number of half periods"),
])
def test_garbled_half_period(tmp_path, log, message):
    write(tmp_path, waves(), log)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert message in done.stderr


def test_truncated_run(tmp_path):
    columns = {name: values[: len(values) - POINTS // 2] for name, values in waves().items()}
    write(tmp_path, columns)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "no whole number of half periods" in done.stderr


@pytest.mark.parametrize("garbled, message", [("nan", "not finite"), ("1.2.3", "not a number"), ("", "values for 8 columns")])
def test_garbled_value(tmp_path, garbled, message):
    write(tmp_path, waves())
    lines = (tmp_path / "gating.txt").read_text().split("\n")
    words = lines[40].split()
    words[5] = garbled
    lines[40] = " ".join(words)
    (tmp_path / "gating.txt").write_text("\n".join(lines))
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert message in done.stderr


def test_missing_column(tmp_path):
    write(tmp_path, waves())
    text = (tmp_path / "gating.txt").read_text().replace("v(dn)", "v(dn2)", 1)
    (tmp_path / "gating.txt").write_text(text)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "holds v(dn) 0 times" in done.stderr


def test_time_that_does_not_rise(tmp_path):
    columns = waves()
    columns["time"] = columns["time"].copy()
    columns["time"][100] = columns["time"][99]
    write(tmp_path, columns)
    done, printed = run(tmp_path)
    assert done.returncode == 1 and not printed
    assert "time column does not rise" in done.stderr
