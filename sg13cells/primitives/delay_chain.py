"""Chain of matched delay stages"""

import copy

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from ..tech import rules as r
from ..tech.rules import nm
from ..tech.templates import via_template
from . import inverter
from .cmos import GATE_PAD_HALF
from .cell import Cell


def _shifted(element, dx: int, prefix: str):
    item = copy.deepcopy(element)
    item.xy = np.asarray(item.xy) + np.array([dx, 0])
    if item.name is not None:
        item.name = f"{prefix}{item.name}"
    return item


def _renamed(line: str, prefix: str, nets: dict) -> str:
    fields = line.split()
    fields[0] = f"X{prefix}{fields[0][1:]}"
    for k in range(1, 5):
        fields[k] = nets.get(fields[k], fields[k])
    return " ".join(fields)


def make(stages: int = 6, wn: float = 0.3, wp: float = 0.6, l: float = 0.26, nf: int = 1,
         inverting: bool = True, name: str | None = None) -> Cell:
    """Ports IN T0..T{stages} VDD VSS. A dummy stage drives T0 from IN and another loads T{stages}, so every
    matched stage sees the same neighbours; stage k takes T{k-1} and drives T{k}. A stage is one inverter,
    or two in series when inverting is False; wn, wp per finger and l in um."""
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 2:
        raise ValueError(f"stages = {stages!r}: a matched chain needs at least 2 stages")
    unit = inverter.make(wn=wn, wp=wp, l=l, nf=nf, name="unit")
    per_stage = 1 if inverting else 2
    name = name or f"chain{stages}_{'inv' if inverting else 'buf'}_n{round(wn * 1000)}_p{round(wp * 1000)}" \
                   f"_l{round(l * 1000)}_nf{nf}"

    # list every inverter with its input and output net
    units = []
    for stage in range(stages + 2):
        out = "tail" if stage == stages + 1 else f"T{stage}"
        source = "IN" if stage == 0 else units[-1][2]
        for k in range(per_stage):
            net_out = out if k == per_stage - 1 else f"{out}_mid"
            units.append((stage, source, net_out))
            source = net_out

    dsn = Design(name=name, libname="sg13cells")
    cells = [unit] * len(units)

    # lay the units side by side, each at the sum of the widths before it
    offsets = [0]
    for cell in cells:
        offsets.append(offsets[-1] + cell.params["width_nm"])
    lines = []
    for i, (_, net_in, net_out) in enumerate(units):
        prefix = f"U{i}_"
        for element in cells[i].design.elements.values():
            if isinstance(element, (Rect, VirtualInstance)) and not isinstance(element, Pin):
                dsn.append(_shifted(element, offsets[i], prefix))
        nets = {"A": net_in, "Y": net_out}
        lines += [_renamed(line, prefix, nets) for line in cells[i].device_lines]

    # wire each output to the next input on Metal2, through a Via1 onto its gate pad
    m2_half = nm(r.Mn_a) // 2
    reach = nm(r.V1_a) // 2 + nm(r.Mn_c1)
    via1 = via_template(1)
    wires = {}
    last_drain_x = None
    for i, cell in enumerate(cells):
        pins = {p.netname: p for p in cell.design.elements.values() if isinstance(p, Pin)}
        gate_pad = np.asarray(pins["A"].xy)
        gate_y = int(gate_pad[0][1] + gate_pad[1][1]) // 2
        first_drain_x = int(pins["Y"].xy[0][0]) + m2_half

        # Land the Via1 on the first gate and start the wire at the previous unit's last drain. With more than one
        # finger the output bar runs along the gate pad on the same track, so a wire any longer would cross it.
        gate_x = int(gate_pad[0][0]) + GATE_PAD_HALF

        # At the 0.51 um pitch the wire's end would come within M2.b of the first drain, so the Via1 moves left
        # onto a Metal1 stub of the gate pad, as tall as the pad to keep its M1.b from the S/D columns.
        via_x = min(gate_x, first_drain_x - m2_half - nm(r.Mn_b) - reach)
        dx = offsets[i]
        via = via1.generate(name=f"V1_in{i}")
        via.xy = np.array([via_x + dx, gate_y])
        dsn.append(via)
        if via_x < gate_x:
            stub_left = via_x - nm(r.V1_a) // 2 - nm(r.V1_c)
            stub = [[stub_left + dx, int(gate_pad[0][1])], [int(gate_pad[0][0]) + dx, int(gate_pad[1][1])]]
            dsn.append(Rect(xy=np.asarray(stub), layer=["Metal1", "drawing"]))

        # Give the front dummy the same wire, from where an output would be, so that its input load matches.
        if last_drain_x is None:
            last_drain_x = int(pins["Y"].xy[1][0]) - m2_half - cell.params["width_nm"]
        x0 = last_drain_x - m2_half
        wires[i] = Rect(xy=np.array([[x0, gate_y - m2_half], [via_x + dx + reach, gate_y + m2_half]]),
                        layer=["Metal2", "drawing"])
        dsn.append(wires[i])
        last_drain_x = int(pins["Y"].xy[1][0]) - m2_half + dx

    # label the input, every tap and the rails
    labels = [("IN", wires[0], 0)]
    for i, (_, _, net_out) in enumerate(units):
        if net_out.startswith("T") and not net_out.endswith("_mid"):
            output = next(p for p in cells[i].design.elements.values() if isinstance(p, Pin) and p.netname == "Y")
            labels.append((net_out, output, offsets[i]))
    first = {p.netname: p for p in cells[0].design.elements.values() if isinstance(p, Pin)}
    labels += [("VDD", first["VDD"], 0), ("VSS", first["VSS"], 0)]
    for net, pin, dx in labels:
        metal = "Metal2" if pin is wires[0] else pin.layer[0]
        dsn.append(Pin(xy=np.asarray(pin.xy) + np.array([dx, 0]), layer=[metal, "pin"], netname=net,
                       name=f"pin_{net}"))

    ports = ["IN"] + [f"T{k}" for k in range(stages + 1)] + ["VDD", "VSS"]
    return Cell(name=name, design=dsn, ports=ports, device_lines=lines,
                params={"stages": stages, "wn": wn, "wp": wp, "l": l, "nf": nf, "inverting": inverting,
                        "unit_width_nm": unit.params["width_nm"], "width_nm": offsets[-1],
                        "height_nm": unit.params["height_nm"]})
