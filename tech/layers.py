# ----------------------------------------------------------------------------
# layers.py  sky130 layer names and GDS numbers
# ----------------------------------------------------------------------------
"""Kit layer names, as the sky130 layer table spells them, with GDS numbers."""

# ----------------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------------
# name          purpose       (layer, datatype)
LAYERS = {
    "nwell":      {"drawing":  (64, 20), "pin": (64, 16), "label": (64, 5)},
    "pwell":      {"pin":      (122, 16), "label": (64, 59)},
    "diff":       {"drawing":  (65, 20)},
    "tap":        {"drawing":  (65, 44)},
    "poly":       {"drawing":  (66, 20)},
    "licon1":     {"drawing":  (66, 44)},
    "npc":        {"drawing":  (95, 20)},
    "li1":        {"drawing":  (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon":       {"drawing":  (67, 44)},
    "met1":       {"drawing":  (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via":        {"drawing":  (68, 44)},
    "met2":       {"drawing":  (69, 20), "pin": (69, 16), "label": (69, 5)},
    "nsdm":       {"drawing":  (93, 44)},
    "psdm":       {"drawing":  (94, 20)},
    "lvtn":       {"drawing":  (125, 44)},
    "hvtp":       {"drawing":  (78, 44)},
    "areaid.sc":  {"identifier": (81, 4)},
    "prBoundary": {"boundary": (235, 4)},
}


def gds_number(layer):
    """GDS (layer, datatype) of a laygo2 [name, purpose] pair."""
    name, purpose = layer[0], layer[1]
    try:
        return LAYERS[name][purpose]
    except KeyError:
        raise KeyError(f"unknown layer {name}/{purpose}: not in the sky130 layer map") from None
