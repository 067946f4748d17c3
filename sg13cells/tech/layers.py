"""SG13G2 GDS layer numbers"""

# map kit layer name and purpose to (layer, datatype)
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("nSD", "drawing"): (7, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    # Put port labels on the text purpose, because the kit's LVS deck reads them there.
    ("Metal1", "text"): (8, 25),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("pSD", "drawing"): (14, 0),
    ("Via1", "drawing"): (19, 0),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
    ("NWell", "drawing"): (31, 0),
    ("Via3", "drawing"): (49, 0),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "text"): (50, 25),
    ("Via4", "drawing"): (66, 0),
    ("MIM", "drawing"): (36, 0),
    ("Metal5", "drawing"): (67, 0),
    ("Metal5", "pin"): (67, 2),
    ("Metal5", "text"): (67, 25),
    ("TopVia1", "drawing"): (125, 0),
    ("TopMetal1", "drawing"): (126, 0),
    ("TopMetal1", "pin"): (126, 2),
    ("TopMetal1", "text"): (126, 25),
    ("Vmim", "drawing"): (129, 0),
    ("TopVia2", "drawing"): (133, 0),
    ("TopMetal2", "drawing"): (134, 0),
    ("TopMetal2", "pin"): (134, 2),
    ("TopMetal2", "text"): (134, 25),
    ("ThickGateOx", "drawing"): (44, 0),
    ("prBoundary", "boundary"): (189, 4),
}

# name the routed metals
ROUTING_METALS = ("Metal1", "Metal2", "Metal3")


def gds_number(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(layer, datatype) of a named layer and purpose; unknown names fail."""
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise KeyError(f"layer {name}/{purpose} is not defined in sg13cells.tech.layers") from None
