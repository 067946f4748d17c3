"""NOR2: two parallel sg13_lv_nmos and two series sg13_lv_pmos (A next to the output, B next to VDD)."""

from . import cmos


def make(wn: float = 0.3, wp: float = 1.2, l: float = 0.13, name: str | None = None):
    """Ports A B Y VDD VSS. wn, wp: finger widths (um) of each nmos and each pmos; l: gate length (um)."""
    n_nets = ["VSS", "Y", "VSS"]
    p_nets = ["VDD", "pmid", "Y"]
    name = name or f"nor2_n{round(wn * 1000)}_p{round(wp * 1000)}_l{round(l * 1000)}"
    return cmos.build(name, ["A", "B", "Y", "VDD", "VSS"], n_nets, p_nets, ["B", "A"], wn, wp, l)
