# ---------------------------------------------------------------------------
# esvio_fill_2.py  filler of 2 sites
# ---------------------------------------------------------------------------

from ._filler import CLASS, draw_filler

SITES = 2


def draw(template):
    return draw_filler(template, "esvio_fill_2", SITES)
