# ---------------------------------------------------------------------------
# test_run_deck.py  one ngspice deck in a folder of its own
# ---------------------------------------------------------------------------

import pytest

from esvio.char.sim import run_deck

DIVIDER = """* divider
v1 top 0 3.3
r1 top mid 2k
r2 mid 0 1k
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
"""


def test_printed_values_are_read():
    done, found = run_deck(DIVIDER)
    assert done.returncode == 0
    assert float(found["mid_v"]) == pytest.approx(1.1, rel=1e-6)


def test_broken_deck_gives_no_value():
    done, found = run_deck(DIVIDER.replace("r2 mid 0 1k", "x2 mid 0 nosuchcell"))
    assert "mid_v" not in found or done.returncode != 0
