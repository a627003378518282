# ---------------------------------------------------------------------------
# esvio_fill_1.py  filler of 1 site
# ---------------------------------------------------------------------------

from ._filler import CLASS, draw_filler

SITES = 1


def draw(template):
    return draw_filler(template, "esvio_fill_1", SITES)
