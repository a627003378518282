# ---------------------------------------------------------------------------
# test_char_retry.py  a transient that ngspice gives up on runs once more
# ---------------------------------------------------------------------------

import re
import subprocess

import pytest

from esvio.char import plan, sim
from esvio.char.corners import Corner
from esvio.char.settings import settings
from esvio.char.sim import Cell, SimulationError, columns, run_batch
from esvio.logic import Function
from esvio.paths import ROOT

SPEC = settings()
TYP = Corner("typ", "tt", 3.3, 25)
MAX_STEP = 2e-12


def inverter():
    return Cell("esvio_inv_1", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], ["VDD", "VSS"], ROOT / "inverter.spice",
                {"A": "VDD", "Y": "VDD"}, {})


def points():
    function = Function(["A"], ["Y"], {(0,): {"Y": 1}, (1,): {"Y": 0}})
    found = [entry[-1] for entry in plan.timing_points(function, SPEC)]
    return found[:2]


def fake_ngspice(abort_first: set, abort_retry: set, log_word="aborted"):
    """Writes every table of the deck in the run folder, short for the named
    points, whose runs it reports as aborted in the log."""
    seen = []

    def run(command, cwd, env, stdout, stderr):
        text = (cwd / "batch.sp").read_text()
        first = float(re.search(r"^tran (\S+)", text, re.M)[1])
        retry = first < MAX_STEP / 10 * 0.99
        seen.append(first)
        abort = abort_retry if retry else abort_first
        width = len(columns(inverter()))
        for stop, name in re.findall(r"^tran \S+ (\S+) .*\nwrdata (\S+)\.txt", text, re.M):
            stop = float(stop)
            rows = 2 if name in abort else 50
            lines = [" ".join(f"{stop * k / 49:.6e}" if i == 0 else "1.0" for i in range(width + 1)) for k in range(rows)]
            (cwd / f"{name}.txt").write_text("\n".join(lines) + "\n")
        stdout.write(f"tran simulation(s) {log_word}\n" if abort else "done\n")
        return subprocess.CompletedProcess(command, 0)

    return run, seen


def test_short_run_is_run_again_with_a_smaller_first_step(tmp_path, monkeypatch):
    chosen = points()
    run, seen = fake_ngspice({chosen[1].name}, set())
    monkeypatch.setattr(sim.subprocess, "run", run)
    found = run_batch(inverter(), TYP, chosen, tmp_path / "batch", "", MAX_STEP, SPEC["run"]["run_steps"])
    assert set(found) == {point.name for point in chosen}
    assert seen == [pytest.approx(MAX_STEP / 10), pytest.approx(MAX_STEP / 100)]
    retry = (tmp_path / "batch" / "retry" / "batch.sp").read_text()
    assert chosen[1].name in retry and chosen[0].name not in retry


def test_run_that_fails_again_stops_the_batch(tmp_path, monkeypatch):
    chosen = points()
    run, _ = fake_ngspice({chosen[0].name}, {chosen[0].name})
    monkeypatch.setattr(sim.subprocess, "run", run)
    with pytest.raises(SimulationError, match=chosen[0].name):
        run_batch(inverter(), TYP, chosen, tmp_path / "batch", "", MAX_STEP, SPEC["run"]["run_steps"])


def test_short_table_without_an_abort_is_not_retried(tmp_path, monkeypatch):
    chosen = points()
    run, seen = fake_ngspice({chosen[0].name}, set(), log_word="written")
    monkeypatch.setattr(sim.subprocess, "run", run)
    with pytest.raises(SimulationError):
        run_batch(inverter(), TYP, chosen, tmp_path / "batch", "", MAX_STEP, SPEC["run"]["run_steps"])
    assert len(seen) == 1
