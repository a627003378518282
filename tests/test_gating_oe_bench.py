# ---------------------------------------------------------------------------
# test_gating_oe_bench.py  OE-only gating bench against the port's wiring
# ---------------------------------------------------------------------------

import re
import tomllib

from esvio.paths import ROOT

DECK = ROOT / "benches" / "gating_oe.sp"
PORT = ROOT / "block" / "esvio_port4.v"
ROWS = ROOT / "signoff" / "predriver.toml"
LIMITS = ROOT / "signoff" / "control.limits.toml"


def instances(text: str, cell: str) -> list:
    return [line.split() for line in text.splitlines() if line.lower().startswith("x") and line.split()[-1] == cell]


def oe_net_of_port() -> str:
    """The net on the OE level-up's Y in the demonstrator."""
    found = re.findall(r"esvio_level_up\s+\w+\s*\(\.A\(oe\),.*\.Y\((\w+)\)\)", PORT.read_text())
    assert len(found) == 1
    return found[0]


# Load of the OE level-up

def test_oe_level_up_drives_as_many_predrivers_as_in_the_port():
    port = re.findall(rf"esvio_predriver\s+\w+\s*\(.*\.OE\({oe_net_of_port()}\)", PORT.read_text())
    level_ups = {line[0]: line for line in instances(DECK.read_text(), "esvio_level_up")}
    oe_high = level_ups["xlevel_oe"][3]
    bench = [line for line in instances(DECK.read_text(), "esvio_predriver") if line[2] == oe_high]
    assert len(port) == 4
    assert len(bench) == len(port)


def test_each_predriver_has_its_own_dout_level_up():
    text = DECK.read_text()
    outputs = {line[3] for line in instances(text, "esvio_level_up") if line[0] != "xlevel_oe"}
    douts = [line[1] for line in instances(text, "esvio_predriver")]
    assert sorted(douts) == sorted(outputs)


# Stimulus

def test_dout_changes_once_while_oe_is_low():
    text = DECK.read_text()
    dout = re.search(r"^vdout\s+dout\s+0\s+pwl\((.*)\)", text, re.M | re.I)
    oe = re.search(r"^voe\s+oe\s+0\s+pulse\((.*)\)", text, re.M | re.I)
    assert dout and oe
    points = dout[1].split()
    assert points[:4] == ["0", "0", "{9.5*half}", "0"] and points[-1] == "{vddl}" and len(points) == 6

    # OE is high from 2, 4, 6, ... half periods for one half period each
    assert oe[1].split()[2] == "{2*half}" and oe[1].split()[-1] == "{2*half}"


def test_row_takes_the_locked_gating_bound():
    row = tomllib.loads(ROWS.read_text())["spec"][0]
    locked = next(item for item in tomllib.loads(LIMITS.read_text())["spec"] if item["name"] == "gating_settle")
    assert row["figure"] == "gating_oe.settle_error_share"
    assert row["max"] == locked["max"]
