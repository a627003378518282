# ---------------------------------------------------------------------------
# test_gating_measure.py  gating post script against ngspice measures
# ---------------------------------------------------------------------------

import os
import re
import sys

import pytest

from esvio.paths import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import gating  # noqa: E402
import gating_mixed  # noqa: E402
from waveform import readings, table  # noqa: E402

HALF = 1 / (2 * 40e6)
LOAD = "1p"          # slows the outputs, so that every window holds a sizeable error
VDD = gating_mixed.VDD

# Dout and OE in each half period, as benches/gating.sp drives them
SLOTS = [(0, 0)] * 2 + [(1, 1), (0, 0)] * 4 + [(1, 0), (0, 1)] * 4


def measures() -> list:
    """ngspice commands that take the largest distance from the expected rail in each judged window."""
    lines = [f"let {name}_{rail} = abs(v({name}){' - v(vdd)' * (rail == 'high')})" for name in ("up", "dn", "oeh") for rail in ("high", "low")]
    for slot, (dout, oe) in enumerate(SLOTS):
        expected = {"up": not (dout and oe), "dn": oe and not dout, "oeh": oe}
        for name, high in expected.items():
            lines.append(f"meas tran error_{slot}_{name} max {name}_{'high' if high else 'low'} "
                         f"from={(slot + 0.8) * HALF:.6e} to={(slot + 1) * HALF:.6e}")
    return lines


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gating_measure")
    models = gating_mixed.kit(os.environ.get("PDK_ROOT"))
    text = gating_mixed.deck(models, "mos_tt", "mos_tt", 25, gating_mixed.schematics())
    assert "load = 50f" in text and text.count("wrdata gating.txt") == 1
    text = text.replace("load = 50f", f"load = {LOAD}").replace("wrdata gating.txt", "\n".join(measures()) + "\nwrdata gating.txt")
    share = gating_mixed.simulate(folder, text, gating_mixed.spiceinit(models))
    log = (folder / "run.log").read_text()
    measured = {(int(slot), f"v({name})"): float(value) / VDD
                for slot, name, value in re.findall(r"(?m)^error_(\d+)_(\w+)\s*=\s*(\S+)", log)}
    columns = table(folder / gating.DATA, [*gating.SUPPLIES, *gating.INPUTS, *gating.OUTPUTS])
    posted = {(slot, name): found for found, name, slot in gating.errors(columns, readings(log, [gating.HALF])[gating.HALF])}
    return share, measured, posted


def test_every_window_was_measured(run):
    _, measured, posted = run
    assert len(measured) == 3 * len(SLOTS)
    assert measured.keys() == posted.keys()


def test_figure_matches_the_measures(run):
    share, measured, _ = run
    assert share > 0.2
    assert share == pytest.approx(max(measured.values()), rel=0.01)


def test_each_window_matches_its_measure(run):
    _, measured, posted = run
    for key, value in measured.items():
        assert posted[key] == pytest.approx(value, rel=0.01, abs=1e-3), key
