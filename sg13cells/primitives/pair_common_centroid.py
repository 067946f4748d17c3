"""Common-centroid differential pair"""

from . import matched
from .cell import Cell
from .pair_interdigitated import BULK


def make(kind: str = "nmos", w: float = 1.0, l: float = 0.26, nf: int = 4, name: str | None = None) -> Cell:
    """Ports DA DB GA GB S and the bulk (VSS for nmos, VDD for pmos). Devices A and B of nf fingers each
    sit in one row as ABBA, repeated, two fingers about each drain, between a dummy at each end; w per
    finger and l in um."""
    if kind not in BULK:
        raise ValueError(f"kind must be 'nmos' or 'pmos', not {kind!r}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 4 or nf % 4:
        raise ValueError(f"nf = {nf!r}: the common-centroid pair needs a multiple of 4 fingers per device, "
                         f"an even number of two-finger units for ABBA")
    units = nf // (2 * matched.FINGERS_PER_UNIT)
    row = matched.Row(units=tuple("ABBA" * units), drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"},
                      source="S")
    name = name or f"pair_cc_{kind}_nf{nf}"
    return matched.build(name, kind, w, l, row, BULK[kind], ["DA", "DB", "GA", "GB", "S", BULK[kind]])
