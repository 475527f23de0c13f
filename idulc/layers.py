# ----------------------------------------------------------------------------
# layers.py  GDS numbers of the SG13G2 layers in use
# ----------------------------------------------------------------------------
"""Layer and datatype numbers from the kit's KLayout layer map (sg13g2.map)."""

DRAWING = 0
PIN     = 2
LABEL   = 25

LAYERS = {
    "Activ":       1,
    "GatPoly":     5,
    "Cont":        6,
    "nSD":         7,
    "Metal1":      8,
    "Metal2":      10,
    "pSD":         14,
    "Via1":        19,
    "Via2":        29,
    "Metal3":      30,
    "NWell":       31,
    "nBuLay":      32,
    "ThickGateOx": 44,
    "prBoundary":  189,
}

METALS = ("Metal1", "Metal2", "Metal3")


def number(name, purpose=DRAWING):
    """(layer, datatype) of NAME with PURPOSE."""
    return LAYERS[name], purpose
