# ---------------------------------------------------------------------------
# __init__.py  registry of the row-cell generators
# ---------------------------------------------------------------------------

from importlib import import_module

CORE = (
    "esvio_tap",
    "esvio_fill_1",
    "esvio_fill_2",
    "esvio_fill_4",
    "esvio_tiehi",
    "esvio_tielo",
    "esvio_inv_1",
    "esvio_buf_1",
    "esvio_level_converter",
)


def generator(name: str):
    if name not in CORE:
        raise KeyError(f"no generator for {name}; the core cells are {', '.join(CORE)}")
    return import_module(f"{__name__}.{name}")
