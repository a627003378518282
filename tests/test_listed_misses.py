# ---------------------------------------------------------------------------
# test_listed_misses.py  cases that fail and stand in signoff/pending
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from esvio import kit
from esvio.char.sim import spiceinit
from esvio.paths import ROOT

CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
CELLS = ("esvio_vddl_detector", "esvio_level_up", "esvio_predriver")


def simulate(folder, deck: str, process: str, temperature: float) -> str:
    models = kit.path("libs.tech", "ngspice", "models")
    head = [f"* {deck}", f".lib {models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{process}", f".temp {temperature}",
            *(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS)]
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(head) + "\n" + (CASES / deck).read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": os.environ["PATH"]})
    assert done.returncode == 0, done.stdout[-1000:] + done.stderr[-1000:]
    return done.stdout


def figure(log: str, name: str) -> float:
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert found, f"no {name} in the log"
    return float(found.group(1))


def test_each_miss_is_listed():
    text = PENDING.read_text()
    for key in ("plan:case:hold_below_1v1", "plan:case:up_during_vdd_ramp", "plan:case:oeh_ramp_vddl_present",
                "plan:case:vddl_step_at_oe_rise", "plan:case:open_vdd_rail_coupling", "plan:case:detector_ramp_current",
                "plan:case:holder_before_vl", "plan:case:vl_at_low_vdd", "plan:case:clamp_bias_pin_leakage"):
        assert re.search(rf"^{re.escape(key)}\s", text, re.M), f"{key} is not in signoff/pending"


@pytest.mark.xfail(reason="listed miss plan:case:hold_below_1v1: HOLD is undriven below VDD of about 1.1 V",
                   strict=False)
def test_oeh_low_in_vdd_ramp_with_gate_loads(tmp_path):
    oeh = figure(simulate(tmp_path, "vdd_ramp_gate_load.sp", "ss", -40), "oeh_max_v")
    assert oeh <= 0.1, f"OEH reached {oeh:.3f} V while VDD ramped"


@pytest.mark.xfail(reason="listed miss plan:case:vddl_step_at_oe_rise: HOLD can rise inside the judged window",
                   strict=False)
def test_vddl_sweep_with_steps_at_oe_rise(tmp_path):
    done = subprocess.run(["signoff", "extract", "signoff/control.toml", *CELLS], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:]
    models = kit.path("libs.tech", "ngspice", "models")
    head = ["* vddl_sweep_step_at_oe_rise.sp", f".lib {models / 'cornerMOShv.lib'} mos_fs",
            f".lib {models / 'cornerMOSlv.lib'} mos_fs", ".temp -40", ".param vdd=3.0",
            *(f".include {ROOT / 'build' / 'extracted' / (cell + '.spice')}" for cell in CELLS)]
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "run.sp").write_text("\n".join(head) + "\n" + (CASES / "vddl_sweep_step_at_oe_rise.sp").read_text())
    environment = {"SPICE_USERINIT_DIR": str(tmp_path), "PATH": os.environ["PATH"]}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-1000:]
    post = subprocess.run(["python3", str(ROOT / "benches" / "vddl_sweep.py")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stderr
    assert figure(post.stdout, "stuck_steps") == 0, post.stdout


@pytest.mark.xfail(reason="listed miss plan:case:open_vdd_rail_coupling: the open rail couples up from a VDDIO step",
                   strict=False)
def test_open_vdd_rail_after_a_vddio_step(tmp_path):
    cells = ("esvio_vddio_detector", "esvio_drive_detector", "esvio_level_converter")
    done = subprocess.run(["signoff", "extract", "signoff/control.toml", *cells], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:]
    models = kit.path("libs.tech", "ngspice", "models")
    head = ["* vddio_first_open_rail_step.sp", f".lib {models / 'cornerMOShv.lib'} mos_tt", ".temp 25",
            ".param vdd=3.3 vddio=3.3", *(f".include {ROOT / 'build' / 'extracted' / (cell + '.spice')}" for cell in cells)]
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "run.sp").write_text("\n".join(head) + "\n" + (CASES / "vddio_first_open_rail_step.sp").read_text())
    environment = {"SPICE_USERINIT_DIR": str(tmp_path), "PATH": os.environ["PATH"]}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-1000:]
    assert figure(done.stdout, "vdd_open_v") <= 0.1
