"""Two-input NOR"""

from ..tech.templates import check_sizes
from . import cmos


def make(wn: float = 0.3, wp: float = 1.2, l: float = 0.13, name: str | None = None):
    """wn, wp: finger widths (um) of each nmos and each pmos; l: gate length (um)."""
    # check the sizes
    check_sizes(wn=wn, wp=wp, l=l)

    # put nmos in parallel
    n_nets = ["VSS", "Y", "VSS"]

    # put pmos in series, A next to the output and B next to VDD
    p_nets = ["VDD", "pmid", "Y"]

    # name the cell by size
    name = name or f"nor2_n{round(wn * 1000)}_p{round(wp * 1000)}_l{round(l * 1000)}"
    return cmos.build(name, ["A", "B", "Y", "VDD", "VSS"], n_nets, p_nets, ["B", "A"], wn, wp, l)
