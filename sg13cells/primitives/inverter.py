"""Inverter: nf fingers of sg13_lv_nmos and sg13_lv_pmos on shared gates, with its own ties."""

from . import cmos


def make(wn: float = 0.3, wp: float = 0.6, l: float = 0.13, nf: int = 1, name: str | None = None):
    """Ports A Y VDD VSS. wn, wp: finger widths (um); l: gate length (um); nf: fingers of each device."""
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r}: the number of fingers must be a whole number of at least 1")
    n_nets = ["VSS" if i % 2 == 0 else "Y" for i in range(nf + 1)]
    p_nets = ["VDD" if i % 2 == 0 else "Y" for i in range(nf + 1)]
    name = name or f"inv_n{_tag(wn)}_p{_tag(wp)}_l{_tag(l)}_nf{nf}"
    return cmos.build(name, ["A", "Y", "VDD", "VSS"], n_nets, p_nets, ["A"] * nf, wn, wp, l)


def _tag(value_um: float) -> str:
    return f"{round(value_um * 1000)}"
