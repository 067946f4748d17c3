"""N-well guard ring"""

from laygo2.object.database import Design

from . import rings
from .cell import Cell


def make(inner_box, net: str = "VDD", name: str = "ntap_ring") -> Cell:
    """A closed ring of n-well taps (Activ, Cont, Metal1) around inner_box (nm), NWell under the ring and
    all it holds; port: net."""
    design = Design(name=name, libname="sg13cells")
    rings.add_ring(design, "ntap", inner_box, net)
    return Cell(name=name, design=design, ports=[net], device_lines=[])


def surround(cell: Cell, net: str = "VDD", name: str | None = None) -> Cell:
    """The cell's pmos devices inside an n-well ring; the ring's net is their bulk and well."""
    return rings.surround(cell, "ntap", net, name)
