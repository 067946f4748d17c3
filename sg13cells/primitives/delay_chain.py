"""Chain of matched delay stages"""

import copy

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from ..tech import rules as r
from ..tech.rules import nm
from ..tech.templates import TIE_HEIGHT, via_template
from . import inverter
from .cmos import GATE_PAD_HALF, TIE_MARGIN
from .cell import Cell

# Space the bit tracks at the least Metal4 pitch rounded up to 10 nm, and keep them clear of the Metal2 to Metal5
# that a block stacks on the VDD tie, which reaches this far below the tie.
TRACK_STEP = 10 * -(-(nm(r.Mn_a) + nm(r.Mn_b)) // 10)
TIE_GROW = 2 * nm(r.Mn_c1)

# make every Metal3 rise at least the least Metal3 area long
RISE_LEAST = 10 * -(-round(r.Mn_d * 1e6) // (10 * nm(r.Mn_a)))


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
         inverting: bool = True, name: str | None = None, load: Cell | None = None) -> Cell:
    """Ports IN T0..T{stages} VDD VSS, then TRIM0.. with a load. A dummy stage drives T0 from IN and another loads
    T{stages}, so every matched stage sees the same neighbours; stage k takes T{k-1} and drives T{k}. A stage is one
    inverter, or two in series when inverting is False; wn, wp per finger and l in um. A load (a trim_load cell) is
    placed right of each inverter that drives T0..T{stages} or the tail, on that output."""
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 2:
        raise ValueError(f"stages = {stages!r}: a matched chain needs at least 2 stages")
    unit = inverter.make(wn=wn, wp=wp, l=l, nf=nf, name="unit")
    if load is not None and load.params.get("height_nm") != unit.params["height_nm"]:
        raise ValueError(f"load = {load.name}: it is {load.params.get('height_nm')} nm tall, the stages "
                         f"{unit.params['height_nm']} nm; make it in the frame of wn = {wn} and wp = {wp}")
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
    loaded = {i: net_out for i, (_, _, net_out) in enumerate(units)
              if load is not None and not net_out.endswith("_mid")}
    load_x = {}
    for i, cell in enumerate(cells):
        offsets.append(offsets[-1] + cell.params["width_nm"])
        if i in loaded:
            load_x[i] = offsets[-1]
            offsets[-1] += load.params["width_nm"]
    lines = []
    for i, (_, net_in, net_out) in enumerate(units):
        prefix = f"U{i}_"
        for element in cells[i].design.elements.values():
            if isinstance(element, (Rect, VirtualInstance)) and not isinstance(element, Pin):
                dsn.append(_shifted(element, offsets[i], prefix))
        nets = {"A": net_in, "Y": net_out}
        lines += [_renamed(line, prefix, nets) for line in cells[i].device_lines]

    # copy a load onto each loaded output, its bit nodes named after the output
    for i, net_out in loaded.items():
        prefix = f"L{i}_"
        for element in load.design.elements.values():
            if isinstance(element, (Rect, VirtualInstance)) and not isinstance(element, Pin):
                dsn.append(_shifted(element, load_x[i], prefix))
        nets = {"N": net_out, **{f"c{bit}": f"{net_out}_c{bit}" for bit in range(load.params["bits"])}}
        lines += [_renamed(line, prefix, nets) for line in load.device_lines]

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

    # carry the tail's output across its load, as far as the other outputs' wires cross theirs
    last = len(cells) - 1
    if last in loaded:
        y = load.params["gate_y"]
        dsn.append(_box(last_drain_x - m2_half, y - m2_half, load_x[last] + load.params["width_nm"], y + m2_half,
                        "Metal2"))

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
    params = {"stages": stages, "wn": wn, "wp": wp, "l": l, "nf": nf, "inverting": inverting,
              "unit_width_nm": unit.params["width_nm"], "width_nm": offsets[-1], "height_nm": unit.params["height_nm"]}
    if load is not None:
        ports += _trim_tracks(dsn, load, list(load_x.values()))
        params.update({"load": load.name, "load_width_nm": load.params["width_nm"], "load_x_nm": load_x,
                       "trim_pads_nm": {bit: [(x + load.params["trim_x"][bit], load.params["trim_y"])
                                              for x in load_x.values()] for bit in range(load.params["bits"])}})
    return Cell(name=name, design=dsn, ports=ports, device_lines=lines, params=params)


def _trim_tracks(dsn: Design, load: Cell, xs: list[int]) -> list[str]:
    """Join each bit across the loads on a Metal4 track above the bit pads, with a Metal3 rise from each load's
    bit pad to the track; returns the bit ports."""
    bits = load.params["bits"]
    pad_y = load.params["trim_y"]
    half = nm(r.Mn_a) // 2
    step = TRACK_STEP
    first = pad_y + step
    last = first + (bits - 1) * step
    ceiling = load.params["height_nm"] - TIE_MARGIN - TIE_HEIGHT - TIE_GROW - nm(r.Mn_b) - half
    if last > ceiling:
        raise ValueError(f"load = {load.name}: its {bits} bit tracks would reach {last + half} nm, past the "
                         f"{ceiling + half} nm that the frame leaves under its VDD tie")

    # rise from each bit pad to its track
    cut = nm(r.Vn_a) // 2
    reach = cut + nm(r.Mn_c1)
    ports = []
    for bit in range(bits):
        y = first + bit * step
        centres = [x + load.params["trim_x"][bit] for x in xs]
        for x in centres:
            dsn.append(_box(x - cut, pad_y - cut, x + cut, pad_y + cut, "Via2"))
            dsn.append(_box(x - half, pad_y - reach, x + half, max(y + reach, pad_y - reach + RISE_LEAST), "Metal3"))
            dsn.append(_box(x - cut, y - cut, x + cut, y + cut, "Via3"))

        # run the track from the chain's left edge to the last rise, and pin it
        track = _box(0, y - half, max(centres) + reach, y + half, "Metal4")
        dsn.append(track)
        dsn.append(Pin(xy=np.array(track.xy), layer=["Metal4", "pin"], netname=f"TRIM{bit}", name=f"pin_TRIM{bit}"))
        ports.append(f"TRIM{bit}")
    return ports


def _box(x0, y0, x1, y1, layer):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"])
