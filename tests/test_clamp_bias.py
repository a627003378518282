# ---------------------------------------------------------------------------
# test_clamp_bias.py  Vbias from the thresholds and its post script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import pytest

from esvio.paths import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import clamp_bias                      # noqa: E402
import clamp_bias_dc                   # noqa: E402

POST = ROOT / "benches" / "clamp_bias_dc.py"
LIMITS = ROOT / "signoff" / "control.limits.toml"
STEP = 1e-3          # how far past a limit a case lies, as a share of it


def pin_limit() -> float:
    rows = tomllib.loads((ROOT / "signoff" / "clamp_bias.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "clamp_bias_dc.pin_shift_v")


def limit() -> float:
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "clamp_bias_dc.vbias_error_v")


# Topology

def test_hand_calculation():
    # Two stages of W/L 0.6, so the threshold current is 100 nA * 0.6 = 60 nA,
    # log10 = -7.2218, 0.7782 of the way from 10 nA to 100 nA. Stage 1's source
    # goes 1.0 V to 1.1 V there, so its threshold is 1.0 + 0.1 * 0.7782 =
    # 1.0778 V; the chain top goes 2.1 V to 2.3 V, so Vbias = 2.1 + 0.2 *
    # 0.7782 = 2.2556 V and stage 2's threshold 1.1778 V.
    found = clamp_bias.threshold_sum([-8.0, -7.0], [[1.0, 1.1], [2.1, 2.3]], 0.6)
    assert found["vbias"] == pytest.approx(2.25563, abs=1e-4)
    assert found["current"] == pytest.approx(60e-9, rel=1e-6)
    assert found["drops"] == pytest.approx([1.07782, 1.17782], abs=1e-4)


def test_threshold_current_outside_the_sweep_fails():
    with pytest.raises(clamp_bias.BiasError, match="outside the swept currents"):
        clamp_bias.threshold_sum([-9.0, -8.0], [[1.0, 1.1], [2.1, 2.3]], 0.6)


def test_unequal_curves_fail():
    with pytest.raises(clamp_bias.BiasError, match="unequal"):
        clamp_bias.threshold_sum([-9.0, -8.0, -7.0], [[1.0, 1.1], [2.1, 2.3]], 0.6)


def test_schematic_stack():
    assert clamp_bias.stack(clamp_bias.SCHEMATIC.read_text()) == [(1.00, 0.30), (1.00, 0.30)]


def test_devices_that_feed_the_chain_are_not_read():
    text = clamp_bias.SCHEMATIC.read_text()
    assert "XMO VBIAS G VDD VDD sg13_hv_pmos l=1.00u w=1.20u" in text
    changed = text.replace("XMO VBIAS G VDD VDD sg13_hv_pmos l=1.00u w=1.20u",
                           "XMO VBIAS G VDD VDD sg13_hv_pmos l=1.00u w=2.40u")
    assert clamp_bias.stack(changed) == [(1.00, 0.30), (1.00, 0.30)]


@pytest.mark.parametrize("old, new, message", [
    ("XMC1 VSS VSS C VDD", "XMC1 VSS VSS C C", "bulk on C"),
    ("XMC2 C C VBIAS VDD", "XMC2 Y Y VBIAS VDD", "below Y"),
    ("XMC2 C C VBIAS VDD", "XMC2 C VSS VBIAS VDD", "below VBIAS"),
    ("XMR1 G G VDD VDD", "XMR1 C C VBIAS VDD", "2 diode-connected PMOS below VBIAS"),
    ("XMC1 VSS VSS C VDD", "XMC1 VBIAS VBIAS C VDD", "loop"),
    ("l=1.00u w=0.30u", "l=1.OOu w=0.30u", "unexpected line"),
    (".subckt esvio_clamp_bias", ".subckt esvio_clamp", "no subcircuit"),
])
def test_garbled_schematic_fails(old, new, message):
    text = clamp_bias.SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(clamp_bias.BiasError, match=message):
        clamp_bias.stack(text.replace(old, new, 1))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / clamp_bias.DATA
    path.write_text(" v-sweep v(exponent) v(s1) v(s2)\n-9 -9 1.0 2.1\n-8 -8 1.1 x\n")
    with pytest.raises(clamp_bias.BiasError, match="not a number"):
        clamp_bias.curves(path, 2)
    with pytest.raises(clamp_bias.BiasError, match="does not exist"):
        clamp_bias.curves(tmp_path / "missing.txt", 2)


def test_unknown_process_fails(tmp_path):
    with pytest.raises(clamp_bias.BiasError, match="nokit"):
        clamp_bias.deck(tmp_path, "nokit", 25, 3.3, [(0.5, 0.3)])


# Error figure against its limit

@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_the_limit(sign):
    bar = limit()
    computed = 2.25
    assert clamp_bias_dc.error(computed + sign * bar * (1 + STEP), computed) > bar
    assert clamp_bias_dc.error(computed + sign * bar * (1 - STEP), computed) <= bar


@pytest.mark.parametrize("loaded", [[2.30, 2.36], [2.36, 2.30]])
def test_pin_shift_takes_the_larger_move_in_either_order(loaded):
    assert clamp_bias_dc.pin_shift(2.35, loaded) == pytest.approx(0.05)


def test_pin_shift_just_past_the_limit():
    bar = pin_limit()
    assert clamp_bias_dc.pin_shift(2.0, [2.0 + bar * (1 + STEP), 2.0]) > bar
    assert clamp_bias_dc.pin_shift(2.0, [2.0, 2.0 - bar * (1 - STEP)]) <= bar


# Post script

def post(folder, log: str | None, **corner) -> subprocess.CompletedProcess:
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder)} | {f"SIGNOFF_{key.upper()}": str(value) for key, value in corner.items()}
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_post_without_log_fails(tmp_path):
    done = post(tmp_path, None, process="tt", temp=25, vdd=3.3)
    assert done.returncode == 1 and "run.log" in done.stderr


LOADED = "vbias_in_v = 2.352\nvbias_out_v = 2.348\n"


def test_post_with_garbled_vbias_fails(tmp_path):
    done = post(tmp_path, "vbias_v = 2.2.5\n" + LOADED, process="tt", temp=25, vdd=3.3)
    assert done.returncode == 1 and "not a number" in done.stderr


def test_post_without_loaded_reading_fails(tmp_path):
    done = post(tmp_path, "vbias_v = 2.35\nvbias_in_v = 2.352\n", process="tt", temp=25, vdd=3.3)
    assert done.returncode == 1 and "vbias_out_v" in done.stderr


def test_post_without_corner_fails(tmp_path):
    done = post(tmp_path, "vbias_v = 2.25\n" + LOADED, temp=25, vdd=3.3)
    assert done.returncode == 1 and "SIGNOFF_PROCESS" in done.stderr


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_post_at_typ(tmp_path):
    # 2.3500 V is a reading made up for the test; the two PMOS thresholds at
    # 30 nA add to 2.3982 V (a run of this script)
    done = post(tmp_path, "vbias_v = 2.3500\n" + LOADED, process="tt", temp=25, vdd=3.3)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["vbias_computed_v"]) == pytest.approx(2.3982, abs=1e-3)
    assert float(lines["vbias_error_v"]) == pytest.approx(2.3982 - 2.3500, abs=1e-3)
    assert float(lines["pin_shift_v"]) == pytest.approx(0.002, abs=1e-6)
    drops = float(lines["vtp1_v"]) + float(lines["vtp2_v"])
    assert drops == pytest.approx(float(lines["vbias_computed_v"]), abs=1e-5)


# Verilog view without logic

def test_verilog_has_the_port_and_no_function():
    from esvio import logic, netlist, views
    circuit = netlist.read(clamp_bias.SCHEMATIC)
    with pytest.raises(logic.LogicError):
        logic.evaluate(circuit)
    text = views.verilog(circuit, has_logic=False)
    assert "module esvio_clamp_bias (VBIAS);" in text and "output VBIAS;" in text
    assert "assign" not in text
