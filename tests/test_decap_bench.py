# ---------------------------------------------------------------------------
# test_decap_bench.py  figures of the decap bench's post script
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
import tomllib

import pytest

from esvio.paths import ROOT

SCRIPT = ROOT / "benches" / "decap.py"
ROWS = ROOT / "signoff" / "decap.toml"
FREQUENCY = 1e6
STEP = 1e-3          # how far past a limit a case lies, as a share of it


def load_script():
    if str(SCRIPT.parent) not in sys.path:
        sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("decap_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_script()
SITES = post.cells()


def current(farads: float) -> float:
    """Imaginary part of the supply current that a capacitor draws from a 1 V AC source."""
    return 2 * math.pi * FREQUENCY * farads


def nominal() -> dict:
    """Readings of a healthy run: 3 fF per site at 0 V, 5 fF at VDD, 1 fA of leakage."""
    values = {post.FREQUENCY: FREQUENCY}
    for key, sites in SITES.items():
        values |= {f"{key}_i_dc": 1e-15,
                   f"{key}_i_zero_re": 1e-12, f"{key}_i_zero_im": current(3e-15 * sites),
                   f"{key}_i_vdd_re": 1e-12, f"{key}_i_vdd_im": current(5e-15 * sites)}
    return values


def log_text(values: dict, extra: str = "") -> str:
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra


def run(folder, text: str | None):
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return done, printed


def rows() -> list:
    found = [row for row in tomllib.loads(ROWS.read_text())["spec"] if row["figure"].startswith("decap.")]
    assert found, f"{ROWS} has no row of the decap bench"
    return found


# Healthy run

def test_figures_of_a_healthy_run(tmp_path):
    done, printed = run(tmp_path, log_text(nominal()))
    assert done.returncode == 0, done.stderr
    for key, sites in SITES.items():
        assert printed[f"{key}_cap_zero_ff"] == pytest.approx(3 * sites, rel=1e-6)
        assert printed[f"{key}_cap_vdd_ff"] == pytest.approx(5 * sites, rel=1e-6)
        assert printed[f"{key}_cap_site_ff"] == pytest.approx(5, rel=1e-6)
        assert printed[f"{key}_leakage_a"] == pytest.approx(1e-15, rel=1e-6)


def test_every_decap_cell_has_rows():
    figures = {row["figure"] for row in rows()}
    for key in SITES:
        assert f"decap.{key}_cap_site_ff" in figures
        assert f"decap.{key}_leakage_a" in figures


# Just past each row's limit

def past(row: dict, sign: int) -> dict:
    """Readings whose figure for the row lies STEP past its limit (sign 1) or STEP inside it (sign -1)."""
    values = nominal()
    quantity = row["figure"].removeprefix("decap.")
    for key, sites in SITES.items():
        if quantity == f"{key}_cap_site_ff":
            assert "min" in row and "max" not in row, row["name"]
            values[f"{key}_i_vdd_im"] = current(row["min"] * (1 - sign * STEP) * sites * 1e-15)
            return values
        if quantity == f"{key}_leakage_a":
            assert "max" in row and "min" not in row, row["name"]
            values[f"{key}_i_dc"] = row["max"] * (1 + sign * STEP)
            return values
    raise AssertionError(f"no case for the row {row['name']} ({row['figure']})")


def within(row: dict, value: float) -> bool:
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
def test_just_past_the_limit(tmp_path, row):
    done, printed = run(tmp_path, log_text(past(row, 1)))
    assert done.returncode == 0, done.stderr
    assert not within(row, printed[row["figure"].removeprefix("decap.")])


@pytest.mark.parametrize("row", rows(), ids=lambda row: row["name"])
def test_just_inside_the_limit(tmp_path, row):
    done, printed = run(tmp_path, log_text(past(row, -1)))
    assert done.returncode == 0, done.stderr
    assert within(row, printed[row["figure"].removeprefix("decap.")])


# Admittance that is no capacitor

def test_loss_just_past_the_bar(tmp_path):
    key = next(iter(SITES))
    values = nominal()
    values[f"{key}_i_vdd_re"] = values[f"{key}_i_vdd_im"] * post.MOST_LOSS * (1 + STEP)
    done, printed = run(tmp_path, log_text(values))
    assert done.returncode == 1 and not printed
    assert "exceeds" in done.stderr and f"{key} at vdd" in done.stderr


def test_loss_just_inside_the_bar(tmp_path):
    key = next(iter(SITES))
    values = nominal()
    values[f"{key}_i_vdd_re"] = -values[f"{key}_i_vdd_im"] * post.MOST_LOSS * (1 - STEP)
    done, _ = run(tmp_path, log_text(values))
    assert done.returncode == 0, done.stderr


def test_inductive_current_fails(tmp_path):
    key = next(iter(SITES))
    values = nominal()
    values[f"{key}_i_zero_im"] = -values[f"{key}_i_zero_im"]
    done, printed = run(tmp_path, log_text(values))
    assert done.returncode == 1 and not printed
    assert "no capacitor" in done.stderr


def test_zero_frequency_fails(tmp_path):
    values = nominal()
    values[post.FREQUENCY] = 0.0
    done, printed = run(tmp_path, log_text(values))
    assert done.returncode == 1 and not printed
    assert "is not a frequency" in done.stderr


# Missing and garbled output

def test_missing_log(tmp_path):
    done, printed = run(tmp_path, None)
    assert done.returncode == 1 and not printed
    assert done.stderr.startswith("decap.py: ") and "run.log does not exist" in done.stderr


def test_no_run_folder(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_missing_reading(tmp_path):
    values = nominal()
    gone = f"{next(iter(SITES))}_i_vdd_im"
    del values[gone]
    done, printed = run(tmp_path, log_text(values))
    assert done.returncode == 1 and not printed
    assert f"no line '{gone} = number'" in done.stderr


def test_empty_log(tmp_path):
    done, printed = run(tmp_path, "")
    assert done.returncode == 1 and not printed
    assert "no line" in done.stderr


@pytest.mark.parametrize("garbled", ["1.2.3e-8", "nan", "inf", "", "4.8e-08,1.0e-09"])
def test_garbled_reading(tmp_path, garbled):
    values = nominal()
    name = f"{list(SITES)[-1]}_i_zero_im"
    text = log_text(values).replace(f"{name} = {values[name]:.10e}", f"{name} = {garbled}")
    assert text != log_text(values)
    done, printed = run(tmp_path, text)
    assert done.returncode == 1 and not printed
    assert name in done.stderr


def test_reading_given_twice(tmp_path):
    values = nominal()
    name = f"{next(iter(SITES))}_i_dc"
    done, printed = run(tmp_path, log_text(values, f"{name} = 2.0e-15\n"))
    assert done.returncode == 1 and not printed
    assert f"gives {name} 2 times" in done.stderr


def test_registry_without_decap_cells(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[esvio_tap]\nclass = "CORE WELLTAP"\nsites = 2\nbench = "rails"\n')
    with pytest.raises(post.BenchError, match="names no cell"):
        post.cells(path)


def test_registry_with_garbled_sites(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[esvio_decap_8]\nclass = "CORE"\nsites = "8"\nbench = "decap"\n')
    with pytest.raises(post.BenchError, match="no whole number of sites"):
        post.cells(path)


def test_registry_missing(tmp_path):
    with pytest.raises(post.BenchError, match="cannot read"):
        post.cells(tmp_path / "none.toml")
