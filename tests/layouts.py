"""Layouts read back for tests"""

import klayout.db as kdb

from sg13cells.tech.layers import gds_number


def written(cell, folder) -> kdb.Layout:
    """The cell's GDS written to folder and read back."""
    layout = kdb.Layout()
    layout.read(str(cell.write_gds(folder / f"{cell.name}.gds")))
    return layout


def region(layout, layer, purpose="drawing") -> kdb.Region:
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds_number(layer, purpose)))).merged()


def texts(layout, metal) -> list:
    """(string, point) of each label on a metal's text layer in the top cell."""
    shapes = layout.top_cell().shapes(layout.layer(*gds_number(metal, "text")))
    return [(shape.text.string, kdb.Point(shape.text.x, shape.text.y)) for shape in shapes.each()]
