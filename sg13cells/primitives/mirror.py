"""Current mirror with dummies"""

from . import matched
from .cell import Cell
from .pair_interdigitated import BULK


def make(kind: str = "nmos", w: float = 1.0, l: float = 0.5, nf: int = 4, ratios=(1,),
         name: str | None = None) -> Cell:
    """Ports REF OUT1..OUTn and the rail (VSS for nmos, VDD for pmos), which is the sources' net and the
    ring's. The diode-connected reference has nf fingers and output k has ratios[k] x nf; their two-finger
    units interleave about the row's centre, between a dummy at each end; w per finger and l in um."""
    if kind not in BULK:
        raise ValueError(f"kind must be 'nmos' or 'pmos', not {kind!r}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 4 or nf % 4:
        raise ValueError(f"nf = {nf!r}: the reference needs a multiple of 4 fingers, an even number of "
                         f"two-finger units to mirror about the centre")
    ratios = tuple(ratios)
    if not ratios:
        raise ValueError("ratios = (): the mirror needs at least one output")
    counts = {"R": nf // matched.FINGERS_PER_UNIT}
    for k, ratio in enumerate(ratios, start=1):
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio > 0:
            raise ValueError(f"ratios[{k - 1}] = {ratio!r}: a ratio must be a positive number")
        units = ratio * counts["R"]
        if units != int(units) or int(units) % 2:
            raise ValueError(f"ratios[{k - 1}] = {ratio!r}: ratio x nf must be a multiple of 4 fingers")
        counts[f"O{k}"] = int(units)

    # interleave the units about the centre
    outputs = [f"OUT{k}" for k in range(1, len(ratios) + 1)]
    drains = {"R": "REF", **{f"O{k}": net for k, net in enumerate(outputs, start=1)}}
    row = matched.Row(units=tuple(matched.centred(counts)), drains=drains, gates=dict.fromkeys(drains, "REF"),
                      source=BULK[kind])
    name = name or f"mirror_{kind}_nf{nf}_" + "_".join(f"{ratio:g}" for ratio in ratios)
    return matched.build(name, kind, w, l, row, BULK[kind], ["REF", *outputs, BULK[kind]])
