# ---------------------------------------------------------------------------
# esvio_tap.py  guard-ring tap with dense contacts
# ---------------------------------------------------------------------------

from ..canvas import Canvas

SITES = 2
CLASS = "CORE WELLTAP"


def draw(template):
    canvas = Canvas(template, "esvio_tap", SITES)
    canvas.rails()
    canvas.nwell()
    canvas.rings(solid=True, dense=True)
    return canvas
