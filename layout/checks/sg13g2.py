"""Layers and rule values shared by our own checks of IHP SG13G2 layouts."""
import json
import os

import klayout.db as db

from gds import Miss, read

# GDS layers of the kit's KLayout deck (rule_decks/layers_def.drc, the same numbers as sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

RULES_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def default_rules():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Miss("PDK_ROOT is not set, so the kit's rule values can't be found")
    return os.path.join(root, RULES_FILE)


def rule_values(path, keys):
    try:
        with open(path, encoding="utf-8") as channel:
            rules = json.load(channel)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Miss(f"{path}: no drc_rules table to read ({error})")
    values = {}
    for key in keys:
        value = rules.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise Miss(f"{path}: no value for {key}")
        values[key] = float(value)
    return values


def region(layout, top, name):
    """The merged shapes of one layer, flattened into the top cell, or none when the layer is absent."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def layer_name(name):
    return "{}/{}".format(*LAYERS[name])


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


def um(layout, value):
    return value * layout.dbu
