# ---------------------------------------------------------------------------
# esvio_tiehi.py  hv tie-high
# ---------------------------------------------------------------------------

from ._tie import SITES, draw_tie

CLASS = "CORE TIEHIGH"


def draw(template):
    return draw_tie(template, "esvio_tiehi", "HI", high=True)
