# ---------------------------------------------------------------------------
# kit.py  paths into the installed IHP SG13G2 kit
# ---------------------------------------------------------------------------

import json
import os
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(value) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must name the folder that holds {KIT}")
    return path


def path(*parts: str) -> Path:
    found = root().joinpath(*parts)
    if not found.exists():
        raise KitError(f"the kit has no {found}")
    return found


@lru_cache(maxsize=None)
def rules() -> dict:
    """Rule values of the kit's KLayout deck, by rule name with '_' for '.'."""
    source = path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        values = json.loads(source.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{source} could not be read: {error}") from error
    return {name: float(value) for name, value in values.items() if isinstance(value, (int, float))}


def rule(name: str) -> float:
    key = name.replace(".", "_")
    try:
        return rules()[key]
    except KeyError:
        raise KitError(f"the kit's rule deck has no value for {name}") from None


def models() -> Path:
    return path("libs.tech", "ngspice", "models")
