# ---------------------------------------------------------------------------
# test_gating_mixed.py  stand-in bench for the hv sf, lv ss corner
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import pytest

from esvio.paths import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import gating_mixed  # noqa: E402

SCRIPT = ROOT / "benches" / "gating_mixed.py"
LIMITS = ROOT / "signoff" / "control.limits.toml"
STEP = 1e-3          # how far past a limit a case lies, as a share of it


def limit() -> float:
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "gating_settle")


def script(tmp_path, *options, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--folder", str(tmp_path / "runs"), "--netlists", "schematic",
                           *options],
                          cwd=ROOT, env=env or dict(os.environ), capture_output=True, text=True)


def judged(monkeypatch, capsys, figures: dict) -> tuple:
    monkeypatch.setattr(gating_mixed, "run", lambda *arguments: figures)
    status = gating_mixed.main(["gating_mixed.py"])
    return status, capsys.readouterr()


# Limit and conditions

def test_limit_is_the_locked_row():
    assert gating_mixed.limit() == limit()


def test_conditions():
    assert (gating_mixed.HV_SECTION, gating_mixed.LV_SECTION) == ("mos_sf", "mos_ss")
    assert (gating_mixed.VDD, gating_mixed.VDDL, gating_mixed.TEMPERATURES) == (3.3, 1.08, (-40, 125))


def test_deck_loads_each_family_once(tmp_path):
    models = gating_mixed.kit(os.environ.get("PDK_ROOT"))
    text = gating_mixed.deck(models, "mos_sf", "mos_ss", 125, gating_mixed.schematics())
    lines = text.split("\n")
    assert lines[0].startswith("* gating.sp")
    assert [line.split()[-1] for line in lines if line.startswith(".lib")] == ["mos_sf", "mos_ss"]
    assert any(line.startswith(".lib") and line.split()[1].endswith("cornerMOShv.lib") and line.endswith("mos_sf") for line in lines)
    assert any(line.startswith(".lib") and line.split()[1].endswith("cornerMOSlv.lib") and line.endswith("mos_ss") for line in lines)
    assert ".temp 125" in lines


# Just past the limit, at either temperature

@pytest.mark.parametrize("figures", [{-40: 1e-5, 125: "past"}, {-40: "past", 125: 1e-5}], ids=["hot", "cold"])
def test_just_past_the_limit_fails(monkeypatch, capsys, figures):
    figures = {temperature: limit() * (1 + STEP) if share == "past" else share for temperature, share in figures.items()}
    status, printed = judged(monkeypatch, capsys, figures)
    assert status == 1
    assert "settle_error_share over" in printed.err


def test_just_inside_the_limit_passes(monkeypatch, capsys):
    status, printed = judged(monkeypatch, capsys, {-40: limit() * (1 - STEP), 125: limit() * (1 - STEP)})
    assert status == 0, printed.err
    assert printed.out.count("settle_error_share = ") == 2


@pytest.mark.parametrize("cold, hot", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_temperature_first(cold, hot):
    over = gating_mixed.failures({-40: cold, 125: hot}, limit())
    assert over == ([-40, 125] if cold > hot else [125, -40])


# Model sections and kit files

@pytest.mark.parametrize("option", ["--hv", "--lv"])
def test_garbled_section_fails(tmp_path, option):
    done = script(tmp_path, option, "mos_sx")
    assert done.returncode == 1 and "settle_error_share" not in done.stdout
    assert "has no section mos_sx" in done.stderr


def test_missing_kit_file_fails(tmp_path):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    real = gating_mixed.kit(os.environ.get("PDK_ROOT"))
    (kit / "models" / "cornerMOShv.lib").symlink_to(real / "models" / "cornerMOShv.lib")
    (kit / "osdi").symlink_to(real / "osdi")
    done = script(tmp_path, env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert done.returncode == 1 and "settle_error_share" not in done.stdout
    assert "cornerMOSlv.lib does not exist" in done.stderr


def test_unset_kit_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = script(tmp_path, env=env)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr


def test_failed_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((ROOT / "benches" / "gating.sp").read_text().replace("esvio_predriver\n", "esvio_predrive\n"))
    done = script(tmp_path, "--deck", str(deck), "--temps", "125")
    assert done.returncode == 1 and "settle_error_share" not in done.stdout
    assert "ngspice failed" in done.stderr


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(gating_mixed.BenchError, match="no extracted netlist .*esvio_vddl_detector.spice; run signoff extract"):
        gating_mixed.extracted(folder=tmp_path)


def test_extracted_netlists_in_cell_order(tmp_path):
    for cell in gating_mixed.cells():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    assert [path.stem for path in gating_mixed.extracted(folder=tmp_path)] == gating_mixed.cells()


def test_garbled_temperature_fails(tmp_path):
    done = script(tmp_path, "--temps=-40,hot")
    assert done.returncode == 1
    assert "gating_mixed.py: " in done.stderr
