"""Guard rings of taps"""

from math import ceil, floor

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance

from ..export import gds
from ..tech import rules as r
from ..tech.layers import gds_number
from ..tech.rules import nm
from ..tech.templates import BASE_PITCH, LIBNAME, TIE_HEIGHT
from .cell import Cell

# The ring check finds ring cells in a GDS by the names that cell_name gives them
KINDS = ("ptap", "ntap")
BAND = TIE_HEIGHT

# Keep every guarded shape this far inside the ring's Activ. Around a substrate ring the guarded
# cell's own pSD keeps pSD.b from the ring's pSD (which overlaps the ring by pSD.c1), its N+ Activ
# pSD.d and its NWell NW.f; the ring's 0.3 um Metal1 keeps the wide-line space M1.e.
CLEARANCE = {
    "ptap": max(nm(r.pSD_b) + nm(r.pSD_c1), nm(r.pSD_d) + nm(r.pSD_c1), nm(r.NW_f), nm(r.Act_b), nm(r.M1_e)),
    "ntap": max(nm(r.Act_b), nm(r.M1_e)),
}


def _rect(x0, y0, x1, y1, layer, purpose="drawing"):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])


def _band(x0, y0, x1, y1, width, layer, tag):
    """Four sides of a closed band whose outer edge is the box given."""
    return {
        f"{tag}_bottom": _rect(x0, y0, x1, y0 + width, layer),
        f"{tag}_top": _rect(x0, y1 - width, x1, y1, layer),
        f"{tag}_left": _rect(x0, y0, x0 + width, y1, layer),
        f"{tag}_right": _rect(x1 - width, y0, x1, y1, layer),
    }


def _side_contacts(length: int) -> list[int]:
    """Contact centres along a vertical side, clear of the contacts in the corners' bands."""
    half = nm(r.Cnt_a) // 2
    lowest = nm(r.Cnt_c) + nm(r.Cnt_a) + nm(r.Cnt_b) + half
    span = length - 2 * lowest
    if span < 0:
        return []
    count = span // BASE_PITCH + 1
    first = lowest + 5 * ((span - (count - 1) * BASE_PITCH) // 10)
    return [first + k * BASE_PITCH for k in range(count)]


def ring_shapes(kind: str, width: int, height: int) -> dict:
    """Every shape of a ring over [0, width] x [0, height]; width on the placement pitch."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    if width % BASE_PITCH or width < 3 * BASE_PITCH:
        raise ValueError(f"width = {width} nm: must be a multiple of {BASE_PITCH} nm, at least {3 * BASE_PITCH}")
    if height % nm(r.GRID) or height < 3 * BASE_PITCH:
        raise ValueError(f"height = {height} nm: must be on the grid and at least {3 * BASE_PITCH} nm")
    shapes = {}
    shapes.update(_band(0, 0, width, height, BAND, "Activ", "activ"))
    shapes.update(_band(0, 0, width, height, BAND, "Metal1", "metal1"))

    # contacts on the S/D column positions along the bottom and top, spaced evenly up the sides
    half = nm(r.Cnt_a) // 2
    centre = BAND // 2
    for k in range(width // BASE_PITCH):
        x = BASE_PITCH // 2 + k * BASE_PITCH
        for side, y in (("b", centre), ("t", height - centre)):
            shapes[f"cont_{side}{k}"] = _rect(x - half, y - half, x + half, y + half, "Cont")
    for k, y in enumerate(_side_contacts(height)):
        for side, x in (("l", centre), ("r", width - centre)):
            shapes[f"cont_{side}{k}"] = _rect(x - half, y - half, x + half, y + half, "Cont")

    if kind == "ptap":
        e = nm(r.pSD_c1)
        shapes.update(_band(-e, -e, width + e, height + e, BAND + 2 * e, "pSD", "psd"))
    else:
        # fill the inside with NWell too, so the guarded pmos shares the ring's well
        e = nm(r.NW_e)
        shapes["nwell"] = _rect(-e, -e, width + e, height + e, "NWell")
    return shapes


def cell_prefix(kind: str) -> str:
    return f"{kind}_ring"


def cell_name(kind: str, width: int, height: int) -> str:
    return f"{cell_prefix(kind)}_{width}x{height}"


def ring_instance(kind: str, width: int, height: int, x: int, y: int, name: str) -> VirtualInstance:
    shapes = ring_shapes(kind, width, height)
    pins = {"RING": Pin(xy=np.array([[0, 0], [width, BAND]]), layer=["Metal1", "pin"], netname="RING")}
    return VirtualInstance(xy=np.array([x, y]), libname=LIBNAME, cellname=cell_name(kind, width, height),
                           native_elements=shapes, unit_size=np.array([width, height]), pins=pins, name=name,
                           params={"kind": kind, "width": width, "height": height})


def frame(kind: str, inner_box) -> tuple[int, int, int, int]:
    """Ring outer box around an inner box (nm): x on the placement pitch, y on the 5 nm grid."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    (x0, y0), (x1, y1) = inner_box
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"inner box {inner_box} is empty")
    reach = CLEARANCE[kind] + BAND
    step = nm(r.GRID)
    rx0 = floor((x0 - reach) / BASE_PITCH) * BASE_PITCH
    rx1 = ceil((x1 + reach) / BASE_PITCH) * BASE_PITCH
    ry0 = floor((y0 - reach) / step) * step
    ry1 = ceil((y1 + reach) / step) * step

    # grow a ring around a small box to the least size that holds contacts on every side
    least = 3 * BASE_PITCH
    if ry1 - ry0 < least:
        grow = step * ceil((least - (ry1 - ry0)) / 2 / step)
        ry0, ry1 = ry0 - grow, ry1 + grow
    if rx1 - rx0 < least:
        grow = BASE_PITCH * ceil((least - (rx1 - rx0)) / 2 / BASE_PITCH)
        rx0, rx1 = rx0 - grow, rx1 + grow
    return rx0, ry0, rx1, ry1


def add_ring(design, kind: str, inner_box, net: str):
    """Place a closed ring around inner_box in a laygo2 Design, with its net labelled on Metal1."""
    x0, y0, x1, y1 = frame(kind, inner_box)
    width, height = x1 - x0, y1 - y0
    design.append(ring_instance(kind, width, height, x0, y0, name=f"RING_{net}"))
    design.append(Pin(xy=np.array([[x0, y0], [x1, y0 + BAND]]), layer=["Metal1", "pin"], netname=net,
                      name=f"pin_{net}_ring"))
    return x0, y0, x1, y1


def drawn_box(design) -> tuple[tuple[int, int], tuple[int, int]]:
    """Bounding box of every shape of a Design, as written to GDS."""
    layout = gds.design_to_layout(design, "bbox")
    box = layout.top_cell().bbox()
    if box.empty():
        raise ValueError(f"design {design.name} has no shapes to put a ring around")
    return (box.left, box.bottom), (box.right, box.top)


def _refuse_substrate_devices(cell: Cell) -> None:
    # an n-well ring fills its inside with NWell, which would turn any nmos or substrate tie into a short
    layout = gds.design_to_layout(cell.design, "check")
    top = layout.top_cell()
    activ, nwell = (kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number(name)))) for name in ("Activ", "NWell"))
    outside = activ - nwell
    if not outside.is_empty():
        raise ValueError(f"cell {cell.name} has Activ outside NWell at {outside.bbox()}: an n-well ring can guard "
                         f"only pmos devices in their well")


def surround(cell: Cell, kind: str, net: str, name: str | None = None) -> Cell:
    """The cell inside a ring of the given kind, drawn into the cell's own Design. The ring's net is the
    devices' bulk: a new port, or a port the cell has already (such as its tie rail)."""
    if kind == "ntap":
        _refuse_substrate_devices(cell)
    add_ring(cell.design, kind, drawn_box(cell.design), net)
    if name:
        cell.design.name = name
    ports = cell.ports if net in cell.ports else cell.ports + [net]
    return Cell(name=name or cell.name, design=cell.design, ports=ports,
                device_lines=cell.device_lines, params=dict(cell.params, ring=kind))
