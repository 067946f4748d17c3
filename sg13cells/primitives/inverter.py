"""Inverter"""

from ..tech.templates import check_sizes
from . import cmos


def make(wn: float = 0.3, wp: float = 0.6, l: float = 0.13, nf: int = 1, name: str | None = None):
    """wn, wp: finger widths (um); l: gate length (um); nf: fingers of each device."""
    # check the sizes and the finger count
    check_sizes(wn=wn, wp=wp, l=l)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r}: the number of fingers must be a whole number of at least 1")

    # alternate rail and output columns
    n_nets = ["VSS" if i % 2 == 0 else "Y" for i in range(nf + 1)]
    p_nets = ["VDD" if i % 2 == 0 else "Y" for i in range(nf + 1)]

    # name the cell by size
    name = name or f"inv_n{_tag(wn)}_p{_tag(wp)}_l{_tag(l)}_nf{nf}"
    return cmos.build(name, ["A", "Y", "VDD", "VSS"], n_nets, p_nets, ["A"] * nf, wn, wp, l)


def _tag(value_um: float) -> str:
    return f"{round(value_um * 1000)}"
