"""Wires, via arrays and cell import in a klayout layout"""

import klayout.db as kdb

from ..export import gds
from ..tech import rules as r
from ..tech.layers import gds_number
from ..tech.rules import nm

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# each cut layer: (lower metal, upper metal, cut side, cut space, space in one direction of an array of more than
# 3 x 3, lower enclosure, upper enclosure). Enclosures are taken on all four sides, the larger of each via's side
# and end rules.
CUTS = {
    "Via1": ("Metal1", "Metal2", nm(r.V1_a), nm(r.V1_b), nm(r.V1_b1), nm(r.V1_c1), nm(r.Mn_c1)),
    "Via2": ("Metal2", "Metal3", nm(r.Vn_a), nm(r.Vn_b), nm(r.Vn_b1), nm(r.Vn_c1), nm(r.Mn_c1)),
    "Via3": ("Metal3", "Metal4", nm(r.Vn_a), nm(r.Vn_b), nm(r.Vn_b1), nm(r.Vn_c1), nm(r.Mn_c1)),
    "Via4": ("Metal4", "Metal5", nm(r.Vn_a), nm(r.Vn_b), nm(r.Vn_b1), nm(r.Vn_c1), nm(r.Mn_c1)),
    "TopVia1": ("Metal5", "TopMetal1", nm(r.TV1_a), nm(r.TV1_b), nm(r.TV1_b), nm(r.TV1_c), nm(r.TV1_d)),
    "TopVia2": ("TopMetal1", "TopMetal2", nm(r.TV2_a), nm(r.TV2_b), nm(r.TV2_b), nm(r.TV2_c), nm(r.TV2_d)),
}

# Give every lone Metal2 to Metal4 landing the least area (M2.d): a via's pad width (0.29 um) by this length.
PAD_SHORT = nm(r.Vn_a) + 2 * nm(r.Mn_c1)
PAD_LONG = 10 * -(-round(r.Mn_d * 1e6) // (10 * PAD_SHORT))
STACK = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def layer(layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    return layout.layer(*gds_number(name, purpose))


def box(cell: kdb.Cell, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
    """One rectangle on a drawing layer; corners in any order."""
    shape = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def cut_count(side: int, cut: int, space: int) -> int:
    return max(0, (side - cut) // (cut + space) + 1)


def via_array(cell: kdb.Cell, cut_layer: str, x0: int, y0: int, x1: int, y1: int, draw_metals: bool = True) -> int:
    """Fill the box with as many cuts as fit inside both metals' enclosures, centred on the 5 nm grid, and draw
    both metals over the box; returns the number of cuts. A box too small for one cut fails."""
    lower, upper, cut, space, wide_space, low_enc, up_enc = CUTS[cut_layer]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if any(v % 5 for v in (x0, y0, x1, y1)):
        raise ValueError(f"{cut_layer}: box ({x0}, {y0}; {x1}, {y1}) is off the 5 nm grid")
    enclosure = max(low_enc, up_enc)
    nx = cut_count(x1 - x0 - 2 * enclosure, cut, space)
    ny = cut_count(y1 - y0 - 2 * enclosure, cut, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"{cut_layer}: box {x1 - x0} x {y1 - y0} nm holds no cut")

    # space the rows wider in an array of more than 3 x 3
    space_y = space
    if nx > 3 and ny > 3 and wide_space > space:
        space_y = wide_space
        ny = cut_count(y1 - y0 - 2 * enclosure, cut, space_y)
    span_x, span_y = nx * cut + (nx - 1) * space, ny * cut + (ny - 1) * space_y
    first_x = x0 + 5 * ((x1 - x0 - span_x) // 10)
    first_y = y0 + 5 * ((y1 - y0 - span_y) // 10)
    for i in range(nx):
        for j in range(ny):
            cx, cy = first_x + i * (cut + space), first_y + j * (cut + space_y)
            box(cell, cut_layer, cx, cy, cx + cut, cy + cut)
    if draw_metals:
        box(cell, lower, x0, y0, x1, y1)
        box(cell, upper, x0, y0, x1, y1)
    return nx * ny


def stack(cell: kdb.Cell, bottom: str, top: str, x0: int, y0: int, x1: int, y1: int, grow: int = 0) -> dict:
    """Via arrays over one box from metal bottom up to metal top; returns the cuts of each level. The metals above
    the bottom one reach grow further up and down, for the least area over a narrow tie."""
    start = METALS.index(bottom)
    end = METALS.index(top)
    counts = {}
    for cut_layer in STACK[start:end]:
        counts[cut_layer] = via_array(cell, cut_layer, x0, y0, x1, y1)
    if grow:
        for metal in METALS[start + 1:end + 1]:
            box(cell, metal, x0, min(y0, y1) - grow, x1, max(y0, y1) + grow)
    return counts


def single_via(cell: kdb.Cell, cut_layer: str, x: int, y: int, horizontal_upper: bool = True) -> None:
    """One Via1..Via4 cut centred at (x, y), with the lower pad long in y and the upper pad long in x, as the
    library's via template draws them, or the upper pad long in y when horizontal_upper is False."""
    lower, upper, cut, _, _, _, _ = CUTS[cut_layer]
    half = cut // 2
    side, end = (nm(r.V1_c), nm(r.V1_c1)) if cut_layer == "Via1" else (nm(r.Vn_c), nm(r.Vn_c1))
    up_side, up_end = nm(r.Mn_c), nm(r.Mn_c1)
    up_half = max(half + up_side, nm(r.Mn_a) // 2)
    box(cell, cut_layer, x - half, y - half, x + half, y + half)
    box(cell, lower, x - half - side, y - half - end, x + half + side, y + half + end)
    if horizontal_upper:
        box(cell, upper, x - half - up_end, y - up_half, x + half + up_end, y + up_half)
    else:
        box(cell, upper, x - up_half, y - half - up_end, x + up_half, y + half + up_end)


def pad(cell: kdb.Cell, name: str, x: int, y: int, vertical: bool, shift: int = 0) -> None:
    """A Metal2 to Metal4 landing of the least area at (x, y), long in y or in x, moved shift along its short side."""
    half_short = PAD_SHORT // 2
    half_long = PAD_LONG // 2
    if vertical:
        box(cell, name, x - half_short + shift, y - half_long, x + half_short + shift, y + half_long)
    else:
        box(cell, name, x - half_long, y - half_short, x + half_long, y + half_short)


def wire(cell: kdb.Cell, name: str, points: list[tuple[int, int]], width: int) -> int:
    """A Manhattan path of rectangles of one width through the points, square ends reaching half the width past
    each point; returns its centre-line length."""
    half = width // 2
    length = 0
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{name} wire {xa, ya} -> {xb, yb} is not horizontal or vertical")
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        length += abs(xb - xa) + abs(yb - ya)
    return length


def import_cell(layout: kdb.Layout, part, name: str) -> kdb.Cell:
    """A library cell (laygo2 Design) copied into the layout under name, with its subcells, without its pin and
    text shapes: the block labels only its own ports."""
    source = gds.design_to_layout(part.design, name)
    top = source.top_cell()
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype in (2, 25):
            for each in [top] + [source.cell(c) for c in top.each_child_cell()]:
                each.shapes(index).clear()
    target = layout.create_cell(name)
    target.copy_tree(top)
    return target


def label(cell: kdb.Cell, metal: str, net: str, rect: kdb.Box) -> None:
    """A port: the pin shape and the net's text on the metal's text layer, at the rect's centre."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal, "pin")).insert(rect)
    centre = rect.center()
    cell.shapes(layer(layout, metal, "text")).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))
