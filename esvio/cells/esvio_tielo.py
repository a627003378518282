# ---------------------------------------------------------------------------
# esvio_tielo.py  hv tie-low
# ---------------------------------------------------------------------------

from ._tie import SITES, draw_tie

CLASS = "CORE TIELOW"


def draw(template):
    return draw_tie(template, "esvio_tielo", "LO", high=False)
