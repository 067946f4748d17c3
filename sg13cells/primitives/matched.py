"""Row of matched devices"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import rules as r
from ..tech.grids import placement_grid
from ..tech.rules import nm
from ..tech.templates import COLUMN_M1_GAP_SIDE, COLUMN_M1_RAIL_SIDE, COLUMN_M1_WIDTH, mos_geometry, \
    mos_netlist_line, mos_template, via_template
from . import rings
from .cell import Cell
from .cmos import GAP, gate_bar

# A unit is two fingers about one drain (S D S). Each end of the row holds one dummy finger with its gate
# and both sides on the source net, which LVS drops as a shorted device.
FINGERS_PER_UNIT = 2

# Metal2 track pitch, and the Via1 pads on Metal1 and Metal2
TRACK_PITCH = 5 * -(-(nm(r.Mn_a) + nm(r.Mn_b)) // 5)
VIA_M1_HALF = nm(r.V1_a) // 2 + nm(r.V1_c1)
VIA_M2_HALF = nm(r.V1_a) // 2 + nm(r.Mn_c1)
M2_HALF = nm(r.Mn_a) // 2

# Keep the source bar at most 0.3 um tall, so that M1.e (wide line) never applies to it.
SOURCE_BAR_HEIGHT = 300
DUMMY_PAD_HALF = nm(r.Cnt_a) // 2 + nm(r.Cnt_d)
BULK_STRAP_WIDTH = 300


@dataclass(frozen=True)
class Row:
    """Device labels in placement order, one a unit, and the nets of each label."""

    units: tuple[str, ...]
    drains: dict
    gates: dict
    source: str

    def check(self) -> None:
        labels = set(self.units)
        for what, nets in (("drain", self.drains), ("gate", self.gates)):
            missing = labels - set(nets)
            if missing:
                raise ValueError(f"units {sorted(missing)} have no {what} net")
        if len(set(self.drains[label] for label in labels)) != len(labels):
            raise ValueError("two devices of the row share a drain net")


def _rect(x0, y0, x1, y1, layer, netname=None):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=netname)


def _via1(dsn, x: int, y: int, tag: str) -> None:
    via = via_template(1).generate(name=f"V1_{tag}_{x}_{y}")
    via.xy = np.array([x, y])
    dsn.append(via)


def _pin(dsn, net: str, metal: str, rect: Rect) -> None:
    dsn.append(Pin(xy=np.array(rect.xy), layer=[metal, "pin"], netname=net, name=f"pin_{net}"))


def spread(counts: dict) -> list[str]:
    """Labels with the given unit counts in an even interleave: each slot goes to the label furthest behind
    its share, the first listed on a tie, and not to the label of the slot before while another is left."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for slot in range(total):
        left = [label for label in counts if placed[label] < counts[label]]
        choices = [label for label in left if not order or label != order[-1]] or left
        label = max(choices, key=lambda k: (slot + 1) * counts[k] / total - placed[k])
        placed[label] += 1
        order.append(label)
    return order


def centred(counts: dict) -> list[str]:
    """An even interleave mirrored about the row's centre, so every label shares one centroid; each count
    must be even."""
    odd = [label for label, count in counts.items() if count % 2]
    if odd:
        raise ValueError(f"units of {', '.join(odd)}: a row mirrored about its centre needs an even count of each")
    half = spread({label: count // 2 for label, count in counts.items()})
    return half + half[::-1]


def build(name: str, kind: str, w: float, l: float, row: Row, bulk: str, ports: list[str]) -> Cell:
    """The row's devices, wired and pinned, inside a guard ring on bulk (ptap for nmos, ntap for pmos).
    Drains run on Metal2 tracks across the row, gates on Metal2 tracks above it (or one gate bar when all
    devices share the gate), sources on a Metal1 bar below it."""
    row.check()
    units = len(row.units)
    nf = units * FINGERS_PER_UNIT + 2
    g = mos_geometry(kind, nf, w, l)
    h = g.height
    dsn = Design(name=name, libname="sg13cells")
    device = mos_template(kind).generate(name="M", params={"nf": nf, "w": w, "l": l})
    dsn.place(grid=placement_grid(), inst=device, mn=[0, 0])

    # name each S/D column
    labels_in_order = [label for label in row.drains if label in row.units]
    drain_nets = [row.drains[label] for label in labels_in_order]
    columns = [row.source, row.source]
    for label in row.units:
        columns += [row.drains[label], row.source]
    columns.append(row.source)

    # stack drain tracks down from the gate side
    tracks = {net: g.via_centre_y - k * TRACK_PITCH for k, net in enumerate(drain_nets)}
    column_bottom = min(-COLUMN_M1_RAIL_SIDE, min(tracks.values()) - VIA_M1_HALF)
    bar_top = column_bottom - nm(r.M1_b)
    bar_bottom = bar_top - SOURCE_BAR_HEIGHT
    bar_centre = (bar_top + bar_bottom) // 2
    half = COLUMN_M1_WIDTH // 2
    first, last = g.column_x(0), g.column_x(nf)

    # run each drain to its track
    labels = {}
    drain_x = [g.column_x(i) for i, net in enumerate(columns) if net in tracks]
    for net, y in tracks.items():
        for i, column_net in enumerate(columns):
            if column_net != net:
                continue
            x = g.column_x(i)
            if column_bottom < -COLUMN_M1_RAIL_SIDE:
                dsn.append(_rect(x - half, column_bottom, x + half, -COLUMN_M1_RAIL_SIDE, "Metal1"))
            _via1(dsn, x, y, net)

        # give every drain track the same length, centred on the row
        track = _rect(min(drain_x) - VIA_M2_HALF, y - M2_HALF, max(drain_x) + VIA_M2_HALF, y + M2_HALF,
                      "Metal2", net)
        dsn.append(track)
        labels[net] = ("Metal2", track)

    # join sources and the dummy ends on the bar
    for i, net in enumerate(columns):
        if net == row.source:
            x = g.column_x(i)
            dsn.append(_rect(x - half, bar_top, x + half, -COLUMN_M1_RAIL_SIDE, "Metal1"))
    bar = _rect(first - half, bar_bottom, last + half, bar_top, "Metal1", row.source)
    dsn.append(bar)
    labels[row.source] = ("Metal1", bar)
    for j in (0, nf - 1):
        _dummy_gate(dsn, g, j, bar_centre)

    # contact the gates above the row; a diode's port stays on its drain track
    y_gate = h + GAP // 2
    for net, item in _gates(dsn, g, row, columns, y_gate).items():
        labels.setdefault(net, item)

    # pin the ports
    missing = [net for net in ports if net not in labels and net != bulk]
    if missing:
        raise ValueError(f"{name}: ports {missing} are on no wire of the row")
    for net in ports:
        if net in labels:
            metal, rect = labels[net]
            _pin(dsn, net, metal, rect)

    # write one line a device, and one for the two dummies
    lines = []
    for label in labels_in_order:
        count = row.units.count(label) * FINGERS_PER_UNIT
        device = mos_geometry(kind, count, w, l, g.pitch)
        lines.append(mos_netlist_line(f"M{label}", device, row.drains[label], row.gates[label], row.source, bulk))
    dummies = mos_geometry(kind, 2, w, l, g.pitch)
    lines.append(mos_netlist_line("MDUMMY", dummies, row.source, row.source, row.source, bulk))

    cell = Cell(name=name, design=dsn, ports=list(ports), device_lines=lines,
                params={"kind": kind, "w": w, "l": l, "units": " ".join(row.units), "pitch": g.pitch})

    # ring the row, and strap the source bar to the ring when it is the bulk
    ring_kind = "ptap" if kind == "nmos" else "ntap"
    frame = rings.frame(ring_kind, rings.drawn_box(dsn))
    cell = rings.surround(cell, ring_kind, bulk, name)
    if row.source == bulk:
        centre = 5 * ((first + last) // 10)
        dsn.append(_rect(centre - BULK_STRAP_WIDTH // 2, frame[1] + rings.BAND // 2,
                         centre + BULK_STRAP_WIDTH // 2, bar_bottom, "Metal1", bulk))
    return cell


def _dummy_gate(dsn, g, j: int, y: int) -> None:
    """Run dummy gate j down to a poly contact inside the source bar."""
    left, right = g.gate_x(j)
    centre = 5 * ((left + right) // 10)
    gate_bottom = g.channel_y[0] - nm(r.Gat_c)
    dsn.append(_rect(left, y, right, gate_bottom, "GatPoly"))
    dsn.append(_rect(centre - DUMMY_PAD_HALF, y - DUMMY_PAD_HALF, centre + DUMMY_PAD_HALF, y + DUMMY_PAD_HALF,
                     "GatPoly"))
    cut = nm(r.Cnt_a) // 2
    dsn.append(_rect(centre - cut, y - cut, centre + cut, y + cut, "Cont"))


def _gates(dsn, g, row: Row, columns: list[str], y_gate: int) -> dict:
    """Contact the gates: one bar for a shared gate, else a bar a unit and a Metal2 track a gate net."""
    nets = list(dict.fromkeys(row.gates[label] for label in row.units))
    half = COLUMN_M1_WIDTH // 2
    labels = {}

    # share one bar, and tie diode drains up to it
    if len(nets) == 1:
        bar = gate_bar(dsn, g, range(1, g.nf - 1), y_gate, nets[0])
        labels[nets[0]] = ("Metal1", bar)
        for i, net in enumerate(columns):
            if net == nets[0]:
                x = g.column_x(i)
                dsn.append(_rect(x - half, g.height - COLUMN_M1_GAP_SIDE, x + half, y_gate, "Metal1"))
        return labels

    # bar each unit's two gates, and lift it to its net's track
    if any(row.drains[label] == row.gates[label] for label in row.units):
        raise ValueError("a diode-connected device needs a gate shared by the whole row")
    tracks = {net: y_gate + k * TRACK_PITCH for k, net in enumerate(nets)}
    centres = {net: [] for net in nets}
    for u, label in enumerate(row.units):
        net = row.gates[label]
        gate_bar(dsn, g, (1 + 2 * u, 2 + 2 * u), y_gate, net)
        x = g.column_x(2 + 2 * u)
        y = tracks[net]
        if y > y_gate:
            dsn.append(_rect(x - half, y_gate, x + half, y + VIA_M1_HALF, "Metal1"))
        _via1(dsn, x, y, net)
        centres[net].append(x)

    # give every gate track the same length
    every = [x for xs in centres.values() for x in xs]
    for net, y in tracks.items():
        track = _rect(min(every) - VIA_M2_HALF, y - M2_HALF, max(every) + VIA_M2_HALF, y + M2_HALF, "Metal2", net)
        dsn.append(track)
        labels[net] = ("Metal2", track)
    return labels
