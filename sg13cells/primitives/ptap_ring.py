"""Substrate guard ring"""

from laygo2.object.database import Design

from . import rings
from .cell import Cell


def make(inner_box, net: str = "VSS", name: str = "ptap_ring") -> Cell:
    """A closed ring of substrate taps (Activ, Cont, Metal1 in pSD) around inner_box (nm); port: net."""
    design = Design(name=name, libname="sg13cells")
    rings.add_ring(design, "ptap", inner_box, net)
    return Cell(name=name, design=design, ports=[net], device_lines=[])


def surround(cell: Cell, net: str = "VSS", name: str | None = None) -> Cell:
    """The cell's devices inside a substrate ring; the ring's net is their bulk."""
    return rings.surround(cell, "ptap", net, name)
