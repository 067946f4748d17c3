"""The showcase cells that signoff judges (signoff/primitives.toml), by name.

Sizes (W per finger / L, um):
- inv_min: minimum inverter, nmos 0.15/0.13, pmos 0.15/0.13 (narrow fingers: dog-bone S/D pads).
- inv_2l:  inverter at 2 x minimum L, nmos 0.30/0.26, pmos 0.60/0.26 (the delay-stage length).
- nand2_x1: NAND2, each nmos 0.60/0.13, each pmos 0.60/0.13.
- nor2_x1:  NOR2, each nmos 0.30/0.13, each pmos 1.20/0.13.
Range cells, so that drc and lvs see the template at the ends of the models' range and off the 10 nm steps:
- inv_w10_l10: nmos and pmos 10/10, one finger each (largest finger).
- inv_nf4: four fingers, nmos 0.50/0.13, pmos 1.00/0.13 (shared S/D columns).
- inv_w155_l135: nmos and pmos 0.155/0.135 (dog bone, a width and length on odd 5 nm steps).
"""

from .primitives import inverter, nand2, nor2

SHOWCASE = {
    "inv_min": lambda: inverter.make(wn=0.15, wp=0.15, l=0.13, name="inv_min"),
    "inv_2l": lambda: inverter.make(wn=0.3, wp=0.6, l=0.26, name="inv_2l"),
    "nand2_x1": lambda: nand2.make(wn=0.6, wp=0.6, l=0.13, name="nand2_x1"),
    "nor2_x1": lambda: nor2.make(wn=0.3, wp=1.2, l=0.13, name="nor2_x1"),
    "inv_w10_l10": lambda: inverter.make(wn=10.0, wp=10.0, l=10.0, name="inv_w10_l10"),
    "inv_nf4": lambda: inverter.make(wn=0.5, wp=1.0, l=0.13, nf=4, name="inv_nf4"),
    "inv_w155_l135": lambda: inverter.make(wn=0.155, wp=0.155, l=0.135, name="inv_w155_l135"),
}


def make(name: str):
    """The showcase cell of that name; an unknown name fails."""
    if name not in SHOWCASE:
        raise KeyError(f"no showcase cell {name!r}; known: {', '.join(SHOWCASE)}")
    return SHOWCASE[name]()
