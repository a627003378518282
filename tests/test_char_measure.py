# ---------------------------------------------------------------------------
# test_char_measure.py  the characteriser's own measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from esvio.char import measure

NAMES = ["v(a)", "v(y)", "i(vvdd)", "i(vvss)", "i(va)"]


def ramp_waves(delay=100e-12, vdd=3.3):
    """Input rises from 1 ns to 1.1 ns, output falls later by delay, 1 ps steps."""
    t = np.arange(0, 3e-9, 1e-12)
    vin = np.clip((t - 1e-9) / 100e-12, 0, 1) * vdd
    vout = (1 - np.clip((t - 1e-9 - delay) / 200e-12, 0, 1)) * vdd
    zero = np.zeros_like(t)
    return measure.Waves(t, dict(zip(NAMES, [vin, vout, zero, zero, zero])), "synthetic")


def write_rows(path, rows):
    path.write_text(" time " + " ".join(NAMES) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


# Crossings and windows

def test_crossing_inside_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.crossing(t, v, 1.0, True, (1.5 - 1e-9, 1.5 + 1e-9)) == pytest.approx(1.5)


def test_crossing_just_outside_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 2.0, 2.0])
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(t, v, 1.0, True, (1.5 + 1e-9, None))
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(t, v, 1.0, True, (None, 1.5 - 1e-9))


def test_crossing_wrong_direction():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([2.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.crossing(t, v, 1.0, True)


def test_delay_and_slew_of_a_known_edge():
    found = measure.edge_timing(ramp_waves(100e-12), "v(a)", "v(y)", True, False, (0.0, 3.3))
    # input 50% at 1.05 ns, output 50% at 1.2 ns, output 80% to 20% over 120 ps
    assert found["delay"] == pytest.approx(150e-12, abs=0.5e-12)
    assert found["slew"] == pytest.approx(120e-12, abs=0.5e-12)


def test_output_that_does_not_settle_fails():
    waves = ramp_waves(100e-12)
    waves.columns["v(y)"] = np.maximum(waves.columns["v(y)"], 0.2)
    with pytest.raises(measure.MeasureError, match="ends at 0.2"):
        measure.edge_timing(waves, "v(a)", "v(y)", True, False, (0.0, 3.3))


def test_swapped_edge_is_not_measured():
    with pytest.raises(measure.MeasureError):
        measure.edge_timing(ramp_waves(), "v(a)", "v(y)", True, True, (0.0, 3.3))


# Worst of

@pytest.mark.parametrize("values, largest, key", [
    ({"rise": 2.0, "fall": 3.0}, True, "fall"),
    ({"fall": 3.0, "rise": 2.0}, True, "fall"),
    ({"rise": 2.0, "fall": 3.0}, False, "rise"),
    ({"fall": 3.0, "rise": 2.0}, False, "rise"),
])
def test_worst_in_both_orders(values, largest, key):
    assert measure.worst(values, largest)[0] == key


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError, match="no value"):
        measure.worst({})
    with pytest.raises(measure.MeasureError, match="no finite value"):
        measure.worst({"rise": float("nan"), "fall": 1.0})


# Charge

def test_charge_of_a_constant_current():
    t = np.linspace(0, 1e-9, 11)
    waves = measure.Waves(t, {"i(va)": np.full_like(t, -2e-6)}, "synthetic")
    assert measure.charge(waves, "i(va)") == pytest.approx(2e-15)


# ngspice output

def test_wrdata_is_read(tmp_path):
    path = tmp_path / "run.txt"
    write_rows(path, [[n * 1e-12, 0, 3.3, 0, 0, 0] for n in range(5)])
    waves = measure.read_wrdata(path, NAMES)
    assert waves["v(y)"][-1] == pytest.approx(3.3)


def test_missing_output(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrote no run.txt"):
        measure.read_wrdata(tmp_path / "run.txt", NAMES)


def test_truncated_output(tmp_path):
    path = tmp_path / "run.txt"
    write_rows(path, [[n * 1e-12, 0, 3.3, 0, 0, 0] for n in range(5)])
    path.write_text(path.read_text()[:-25])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, NAMES)


@pytest.mark.parametrize("bad", ["nan", "1.0e+00x", "inf"])
def test_garbled_output(tmp_path, bad):
    path = tmp_path / "run.txt"
    rows = [[f"{n * 1e-12:.6e}", "0", "3.3", "0", "0", "0"] for n in range(5)]
    rows[2][2] = bad
    path.write_text(" time " + " ".join(NAMES) + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, NAMES)


def test_wrong_columns(tmp_path):
    path = tmp_path / "run.txt"
    write_rows(path, [[n * 1e-12, 0, 3.3, 0, 0, 0] for n in range(5)])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, NAMES[:-1])


def test_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd v(a) i(vvdd)\n 3.3 0 -2e-12\n")
    waves = measure.read_operating_point(path, ["v(a)", "i(vvdd)"])
    assert waves["i(vvdd)"][-1] == pytest.approx(-2e-12)
    path.write_text(" vdd v(a) i(vvdd)\n")
    with pytest.raises(measure.MeasureError, match="one row"):
        measure.read_operating_point(path, ["v(a)", "i(vvdd)"])


# Settling

def settle_waves(tail_volts):
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 2e-9, 0.0, 1.0)
    v = np.where((t >= 4e-9) & (t < 5e-9), tail_volts, v)
    return measure.Waves(t, {"v(q)": v}, "synthetic")


def test_settling_just_inside_share():
    # 0.9795 V is within 2.1% of the 1 V rail: settled at 2 ns
    found = measure.settling(settle_waves(0.9795), "v(q)", (0.0, 1.0), 0.021, 1e-9)
    assert found == pytest.approx(1e-9, abs=1e-11)


def test_settling_just_outside_share():
    # 0.978 V lies outside 2.1%: the output settles only at 5 ns
    found = measure.settling(settle_waves(0.978), "v(q)", (0.0, 1.0), 0.021, 1e-9)
    assert found == pytest.approx(4e-9, abs=1e-11)


def test_settling_refuses_an_unsettled_end():
    waves = settle_waves(1.0)
    waves.columns["v(q)"][-1] = 0.5
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.settling(waves, "v(q)", (0.0, 1.0), 0.02, 0.0)


def test_delay_between_two_swings():
    # input swings to 3.3 V, output to 1.2 V: each is timed at its own half
    t = np.arange(0, 3e-9, 1e-12)
    vin = np.clip((t - 1e-9) / 100e-12, 0, 1) * 3.3
    vout = np.clip((t - 1.2e-9) / 200e-12, 0, 1) * 1.2
    zero = np.zeros_like(t)
    waves = measure.Waves(t, dict(zip(NAMES, [vin, vout, zero, zero, zero])), "synthetic")
    found = measure.edge_timing(waves, "v(a)", "v(y)", True, True, (0.0, 1.2), input_rails=(0.0, 3.3))
    assert found["delay"] == pytest.approx(0.25e-9, abs=0.5e-12)
