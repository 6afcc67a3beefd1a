"""IHP SG13G2 as installed under PDK_ROOT: layers, rule values and paths."""

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
CELL_PREFIX = "sg13g2_"

LAYERS = (
    "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
    "NWell", "pSD", "nSD", "prBoundary",
)

# Shapes go on drawing, pins on pin, labels on text. The kit's cells draw
# prBoundary on its boundary purpose, and so do we.
PURPOSES = {"drawing": "drawing", "pin": "pin", "text": "text", "boundary": "boundary"}


class KitError(Exception):
    pass


def root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} is missing")
    return path


def layer_properties_file() -> Path:
    return root() / "libs.tech/klayout/tech/sg13g2.lyp"


def drc_rules_file() -> Path:
    return root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def stdcell_dir() -> Path:
    return root() / "libs.ref/sg13g2_stdcell"


def stdcell_cdl() -> Path:
    """The standard cells' schematics as the kit gives them for LVS."""
    return stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"


def stdcell_spice() -> Path:
    """The standard cells' netlists as the kit gives them for simulation."""
    return stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


@lru_cache(maxsize=None)
def layer_map() -> dict[tuple[str, str], tuple[int, int]]:
    """(name, purpose) to (layer, datatype), read from the kit's layer properties."""
    path = layer_properties_file()
    if not path.is_file():
        raise KitError(f"{path} is missing")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "." not in name:
            continue
        layer_name, purpose = name.rsplit(".", 1)
        number, datatype = source.split("@")[0].split("/")
        table[(layer_name, purpose)] = (int(number), int(datatype))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    key = (name, PURPOSES.get(purpose, purpose))
    try:
        return layer_map()[key]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} is not in {layer_properties_file()}") from None


@lru_cache(maxsize=None)
def drc_rules() -> dict[str, float]:
    path = drc_rules_file()
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return json.loads(path.read_text())["drc_rules"]


def rule(name: str) -> float:
    """A rule value of the kit's DRC deck by its name there, such as Gat_c."""
    try:
        return float(drc_rules()[name])
    except KeyError:
        raise KitError(f"rule {name} is not in {drc_rules_file()}") from None
