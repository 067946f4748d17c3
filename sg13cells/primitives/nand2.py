"""NAND2: two series sg13_lv_nmos (A next to the output, B next to VSS) and two parallel sg13_lv_pmos."""

from . import cmos


def make(wn: float = 0.6, wp: float = 0.6, l: float = 0.13, name: str | None = None):
    """Ports A B Y VDD VSS. wn, wp: finger widths (um) of each nmos and each pmos; l: gate length (um)."""
    n_nets = ["VSS", "nmid", "Y"]
    p_nets = ["VDD", "Y", "VDD"]
    name = name or f"nand2_n{round(wn * 1000)}_p{round(wp * 1000)}_l{round(l * 1000)}"
    return cmos.build(name, ["A", "B", "Y", "VDD", "VSS"], n_nets, p_nets, ["B", "A"], wn, wp, l)
