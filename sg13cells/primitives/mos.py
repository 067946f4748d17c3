"""Single transistor with contacted gate"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import rules as r
from ..tech.grids import placement_grid
from ..tech.rules import nm
from ..tech.templates import COLUMN_M1_RAIL_SIDE, COLUMN_M1_WIDTH, mos_geometry, mos_netlist_line, mos_template, \
    via_template
from .cmos import GAP, gate_bar
from .cell import Cell

# Source bar on Metal1 under the device, one Metal1 space below the S/D columns' ends
SOURCE_BAR_TOP = -COLUMN_M1_RAIL_SIDE - nm(r.M1_b)
SOURCE_BAR_HEIGHT = COLUMN_M1_WIDTH


def _rect(x0, y0, x1, y1, layer, netname=None):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=netname)


def make(kind: str = "nmos", w: float = 1.0, l: float = 0.13, nf: int = 1, bulk: str | None = None,
         name: str | None = None) -> Cell:
    """Ports D G S. Columns alternate S, D from the left; w per finger and l in um. The bulk net is not a
    port here: a ring or the cell above supplies it (default VSS for nmos, VDD for pmos)."""
    g = mos_geometry(kind, nf, w, l)
    bulk = bulk or ("VSS" if kind == "nmos" else "VDD")
    name = name or f"{kind}_w{g.w}_l{g.l}_nf{nf}"
    dsn = Design(name=name, libname="sg13cells")
    device = mos_template(kind).generate(name="M", params={"nf": nf, "w": w, "l": l})
    dsn.place(grid=placement_grid(), inst=device, mn=[0, 0])

    labels = {}
    half = COLUMN_M1_WIDTH // 2
    sources = [g.column_x(i) for i in range(0, nf + 1, 2)]
    drains = [g.column_x(i) for i in range(1, nf + 1, 2)]

    # join sources on Metal1 under the device
    if len(sources) > 1:
        for x in sources:
            dsn.append(_rect(x - half, SOURCE_BAR_TOP, x + half, -COLUMN_M1_RAIL_SIDE, "Metal1"))
        bar = _rect(sources[0] - half, SOURCE_BAR_TOP - SOURCE_BAR_HEIGHT, sources[-1] + half, SOURCE_BAR_TOP,
                    "Metal1", "S")
        dsn.append(bar)
        labels["S"] = ("Metal1", bar)
    else:
        labels["S"] = ("Metal1", _column(g, sources[0]))

    # join drains on Metal2 through a Via1 near the gate side of each column
    if len(drains) > 1:
        m2_half = nm(r.Mn_a) // 2
        y = g.via_centre_y
        via1 = via_template(1)
        for x in drains:
            via = via1.generate(name=f"V1_D_{x}")
            via.xy = np.array([x, y])
            dsn.append(via)
        reach = nm(r.V1_a) // 2 + nm(r.Mn_c1)
        bar = _rect(drains[0] - reach, y - m2_half, drains[-1] + reach, y + m2_half, "Metal2", "D")
        dsn.append(bar)
        labels["D"] = ("Metal2", bar)
    else:
        labels["D"] = ("Metal1", _column(g, drains[0]))

    # contact the gates on one poly and Metal1 bar above the device
    bar = gate_bar(dsn, g, range(nf), g.height + GAP // 2, "G")
    labels["G"] = ("Metal1", bar)

    for net, (metal, rect) in labels.items():
        dsn.append(Pin(xy=np.array(rect.xy), layer=[metal, "pin"], netname=net, name=f"pin_{net}"))
    line = mos_netlist_line(f"M{kind[0].upper()}0", g, "D", "G", "S", bulk)
    return Cell(name=name, design=dsn, ports=["D", "G", "S"], device_lines=[line],
                params={"kind": kind, "w": w, "l": l, "nf": nf, "bulk": bulk})


def _column(g, x):
    bottom, top = g.column_m1_y
    half = COLUMN_M1_WIDTH // 2
    return _rect(x - half, bottom, x + half, top, "Metal1")
