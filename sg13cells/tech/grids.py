"""Placement and routing grids"""

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

from . import rules as r
from .rules import nm
from .templates import BASE_PITCH, COLUMN_M1_WIDTH

MANUFACTURING_GRID = nm(r.GRID)


def placement_grid() -> PlacementGrid:
    # place x on the gate pitch
    x = OneDimGrid(name="placement_x", scope=[0, BASE_PITCH], elements=[0])

    # Place y on the 5 nm grid alone, because cells stack their rows from the rules, not on fixed row heights.
    y = OneDimGrid(name="placement_y", scope=[0, MANUFACTURING_GRID], elements=[0])
    return PlacementGrid(name="placement", vgrid=x, hgrid=y)


# set each layer's tracks, in nm
ROUTING = {
    # run Metal1 and Metal3 on the S/D columns
    "Metal1": {"direction": "vertical", "pitch": BASE_PITCH, "offset": BASE_PITCH // 2,
               "width": COLUMN_M1_WIDTH, "min_width": nm(r.M1_a), "min_space": nm(r.M1_b)},
    # round the pitch up to 5 nm
    "Metal2": {"direction": "horizontal", "pitch": 5 * -(-(nm(r.Mn_a) + nm(r.Mn_b)) // 5), "offset": 0,
               "width": nm(r.Mn_a), "min_width": nm(r.Mn_a), "min_space": nm(r.Mn_b)},
    "Metal3": {"direction": "vertical", "pitch": BASE_PITCH, "offset": BASE_PITCH // 2,
               "width": nm(r.Mn_a), "min_width": nm(r.Mn_a), "min_space": nm(r.Mn_b)},
}


def track_grid(layer: str) -> OneDimGrid:
    """The one-dimensional laygo2 grid of a routing layer's track centres."""
    g = ROUTING[layer]
    return OneDimGrid(name=f"{layer}_tracks", scope=[0, g["pitch"]], elements=[g["offset"]])


def track_position(layer: str, index: int) -> int:
    """Centre of track `index` of a routing layer, in nm."""
    return int(np.asarray(track_grid(layer)[index]).ravel()[0])


def nearest_track(layer: str, position_nm: int) -> int:
    """Index of the track whose centre lies at position_nm; a position off the grid fails."""
    g = ROUTING[layer]
    index, rest = divmod(position_nm - g["offset"], g["pitch"])
    if rest:
        raise ValueError(f"{position_nm} nm is not on a {layer} track")
    return int(index)


def on_placement_grid(xy) -> bool:
    x, y = np.asarray(xy)
    return x % BASE_PITCH == 0 and y % MANUFACTURING_GRID == 0
