"""GDS writer"""

from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from ..tech.layers import gds_number

# write with a 1 nm database unit
DBU_UM = 0.001

# map laygo2 transforms to klayout's
_TRANSFORMS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def _box(rect) -> kdb.Box:
    (x0, y0), (x1, y1) = (tuple(int(v) for v in corner) for corner in np.asarray(rect.bbox))

    # grow by the rect's extensions
    hx = int(getattr(rect, "hextension", 0) or 0)
    vy = int(getattr(rect, "vextension", 0) or 0)
    return kdb.Box(x0 - hx, y0 - vy, x1 + hx, y1 + vy)


def _layer_index(layout: kdb.Layout, layer_pair) -> int:
    name, purpose = str(layer_pair[0]), str(layer_pair[1])
    number, datatype = gds_number(name, purpose)
    return layout.layer(number, datatype)


def _fill_cell(layout: kdb.Layout, cell: kdb.Cell, rects) -> None:
    # merge each layer's shapes
    regions: dict[int, kdb.Region] = {}
    for rect in rects:
        index = _layer_index(layout, rect.layer)
        regions.setdefault(index, kdb.Region()).insert(_box(rect))
    for index, region in regions.items():
        cell.shapes(index).insert(region.merged())


def _subcell(layout: kdb.Layout, inst: VirtualInstance, made: dict) -> kdb.Cell:
    # make one subcell per cell name
    name = inst.cellname
    if name in made:
        return made[name]
    cell = layout.create_cell(name)
    _fill_cell(layout, cell, [e for e in inst.native_elements.values() if isinstance(e, Rect)])
    made[name] = cell
    return cell


def _trans(inst) -> kdb.Trans:
    if inst.transform not in _TRANSFORMS:
        raise ValueError(f"transform {inst.transform!r} of {inst.name} is not supported by the GDS writer")
    x, y = (int(v) for v in np.asarray(inst.xy).ravel()[:2])
    return kdb.Trans(_TRANSFORMS[inst.transform], x, y)


def design_to_layout(design, top_name: str | None = None) -> kdb.Layout:
    """A klayout Layout of one laygo2 Design: subcells for its instances, its own rects and pins."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(top_name or design.name)
    made: dict[str, kdb.Cell] = {}
    rects = []

    # Walk the Design ourselves, because laygo2's writer needs gdspy and drops instance transforms.
    for element in design.elements.values():
        items = np.asarray(element, dtype=object).ravel() if isinstance(element, np.ndarray) else [element]
        for item in items:
            if isinstance(item, VirtualInstance):
                sub = _subcell(layout, item, made)
                top.insert(kdb.CellInstArray(sub.cell_index(), _trans(item)))
            elif isinstance(item, Pin):
                _insert_pin(layout, top, item)
            elif isinstance(item, Rect):
                rects.append(item)
            elif isinstance(item, Text):
                # skip texts; labels come from the pins
                continue
            else:
                raise TypeError(f"{type(item).__name__} {getattr(item, 'name', '')} can't be written to GDS")

    # draw loose rects in the top cell
    _fill_cell(layout, top, rects)
    return layout


def _insert_pin(layout: kdb.Layout, top: kdb.Cell, pin: Pin) -> None:
    # draw the pin shape
    metal = str(pin.layer[0])
    box = _box(pin)
    top.shapes(_layer_index(layout, [metal, "pin"])).insert(box)

    # label the net on the metal's text layer
    top.shapes(_layer_index(layout, [metal, "text"])).insert(
        kdb.Text(str(pin.netname), kdb.Trans(box.center().x, box.center().y)))


def write_gds(design, path: Path, top_name: str | None = None) -> Path:
    """Write a laygo2 Design as GDS; returns the path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = design_to_layout(design, top_name)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path
