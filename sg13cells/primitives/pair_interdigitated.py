"""Interdigitated differential pair"""

from . import matched
from .cell import Cell

BULK = {"nmos": "VSS", "pmos": "VDD"}


def make(kind: str = "nmos", w: float = 1.0, l: float = 0.26, nf: int = 4, name: str | None = None) -> Cell:
    """Ports DA DB GA GB S and the bulk (VSS for nmos, VDD for pmos). Devices A and B of nf fingers each
    alternate unit by unit (ABAB..), two fingers about each drain, between a dummy at each end; w per finger
    and l in um."""
    if kind not in BULK:
        raise ValueError(f"kind must be 'nmos' or 'pmos', not {kind!r}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 2 or nf % 2:
        raise ValueError(f"nf = {nf!r}: the interdigitated pair needs an even number of fingers per device, "
                         f"two about each drain")
    units = nf // matched.FINGERS_PER_UNIT
    row = matched.Row(units=tuple("AB" * units), drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"},
                      source="S")
    name = name or f"pair_id_{kind}_nf{nf}"
    return matched.build(name, kind, w, l, row, BULK[kind], ["DA", "DB", "GA", "GB", "S", BULK[kind]])
