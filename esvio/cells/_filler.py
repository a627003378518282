# ---------------------------------------------------------------------------
# _filler.py  fillers that carry wells, rails and ties
# ---------------------------------------------------------------------------

from ..canvas import Canvas

CLASS = "CORE SPACER"


def draw_filler(template, name, sites):
    canvas = Canvas(template, name, sites)
    canvas.rails()
    canvas.nwell()
    canvas.rings()
    return canvas
