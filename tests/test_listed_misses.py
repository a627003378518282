# ---------------------------------------------------------------------------
# test_listed_misses.py  cases that fail and stand in signoff/pending
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from esvio import kit
from esvio.paths import ROOT
from spice import ngspice, printed

sys.path.insert(0, str(ROOT / "benches"))
import clamp_bias                      # noqa: E402

CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
CELLS = ("esvio_vddl_detector", "esvio_level_up", "esvio_predriver")
MISSES = ("plan:case:hold_below_1v1", "plan:case:up_during_vdd_ramp", "plan:case:oeh_ramp_vddl_present",
          "plan:case:vddl_step_at_oe_rise", "plan:case:open_vdd_rail_coupling",
          "plan:case:holder_before_vl", "plan:case:vl_at_low_vdd", "plan:case:clamp_bias_mirror_skew",
          "plan:case:clamp_bias_quasi_off_start", "plan:case:vg4_fast_vddio_ramp",
          "plan:case:converter_ramp_current")


def deck(case: str, process: str, temperature: float, netlists: list, parameters: str = "") -> str:
    models = kit.path("libs.tech", "ngspice", "models")
    head = [f"* {case}", f".lib {models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{process}", f".temp {temperature}",
            *([f".param {parameters}"] if parameters else []), *(f".include {path}" for path in netlists)]
    return "\n".join(head) + "\n" + (CASES / case).read_text()


def extracted(cells) -> list:
    done = subprocess.run(["signoff", "extract", "signoff/control.toml", *cells], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:]
    return [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]


def test_each_miss_is_listed():
    text = PENDING.read_text()
    for key in MISSES:
        assert re.search(rf"^{re.escape(key)}\s", text, re.M), f"{key} is not in signoff/pending"


@pytest.mark.xfail(reason="listed miss plan:case:hold_below_1v1: HOLD is undriven below VDD of about 1.1 V",
                   strict=False)
def test_oeh_low_in_vdd_ramp_with_gate_loads(tmp_path):
    schematics = [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    oeh = printed(ngspice(tmp_path, deck("vdd_ramp_gate_load.sp", "ss", -40, schematics)), "oeh_max_v")
    assert oeh <= 0.1, f"OEH reached {oeh:.3f} V while VDD ramped"


@pytest.mark.xfail(reason="listed miss plan:case:vddl_step_at_oe_rise: HOLD can rise inside the judged window",
                   strict=False)
def test_vddl_sweep_with_steps_at_oe_rise(tmp_path):
    log = ngspice(tmp_path, deck("vddl_sweep_step_at_oe_rise.sp", "fs", -40, extracted(CELLS), "vdd=3.0"))
    (tmp_path / "run.log").write_text(log)
    post = subprocess.run(["python3", str(ROOT / "benches" / "vddl_sweep.py")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stderr
    assert printed(post.stdout, "stuck_steps") == 0, post.stdout


@pytest.mark.xfail(reason="listed miss plan:case:open_vdd_rail_coupling: the open rail couples up from a VDDIO step",
                   strict=False)
def test_open_vdd_rail_after_a_vddio_step(tmp_path):
    cells = ("esvio_vddio_detector", "esvio_drive_detector", "esvio_level_converter")
    log = ngspice(tmp_path, deck("vddio_first_open_rail_step.sp", "tt", 25, extracted(cells), "vdd=3.3 vddio=3.3"))
    assert printed(log, "vdd_open_v") <= 0.1


@pytest.mark.xfail(reason="listed miss plan:case:clamp_bias_mirror_skew: one mirror device 10% off moves Vbias "
                          "past the vbias_error limit", strict=False)
def test_clamp_bias_with_a_skewed_mirror(tmp_path):
    vbias = printed(ngspice(tmp_path / "cell", deck("clamp_bias_mirror_skew.sp", "ss", -40, [])), "vbias_v")
    computed = clamp_bias.compute("ss", -40, 3.0, tmp_path / "thresholds")["vbias"]
    assert abs(vbias - computed) <= 0.05, f"Vbias {vbias:.4f} V against {computed:.4f} V from the thresholds"


@pytest.mark.xfail(reason="listed miss plan:case:vg4_fast_vddio_ramp: VG4 follows a fast VDDIO ramp while VDD is at 0 V",
                   strict=False)
def test_vg4_low_while_vddio_ramps(tmp_path):
    schematics = [ROOT / "cells" / f"{cell}.spice"
                  for cell in ("esvio_vddio_detector", "esvio_drive_detector", "esvio_level_converter")]
    vg4 = printed(ngspice(tmp_path, deck("vddio_ramp_vg4.sp", "ff", 125, schematics)), "vg4_max_v")
    assert vg4 <= 0.1, f"VG4 reached {vg4:.3f} V while VDDIO ramped"
