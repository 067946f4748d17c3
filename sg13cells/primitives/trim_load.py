"""Switched-capacitor trim load"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..tech import rules as r
from ..tech.grids import placement_grid
from ..tech.rules import nm
from ..tech.templates import (BASE_PITCH, COLUMN_M1_GAP_SIDE, COLUMN_M1_WIDTH, TIE_HEIGHT, check_sizes,
                              mos_geometry, mos_netlist_line, mos_template, tie_template)
from .cmos import GAP, GATE_PAD_HALF, NMOS_BOTTOM, RAIL_TO_PMOS, TIE_MARGIN, gate_bar
from .cell import Cell

# Keep the two rows of each device one Activ space apart, and put the gate pitch at two contacted pitches at least,
# so that a gate contact and its Metal1 fit between two S/D columns.
ROW_SPACE = nm(r.Act_b)
LEAST_PITCH = 2 * BASE_PITCH

COLUMN_HALF = COLUMN_M1_WIDTH // 2
CONTACT_HALF = nm(r.Cnt_a) // 2
VIA_HALF = nm(r.V1_a) // 2
M2_HALF = nm(r.Mn_a) // 2

# Land each Via1 on the N wire on a Metal1 pad long in x, so that the pad keeps M1.b from the capacitor gate bars.
N_PAD_HALF_X = VIA_HALF + nm(r.V1_c1)
N_PAD_HALF_Y = VIA_HALF + nm(r.V1_c)

# size the Metal1 and Metal2 under each bit's Via1 for the least areas
TRIM_M1_HEIGHT = 10 * -(-round(r.M1_d * 1e6) // (10 * COLUMN_M1_WIDTH))
TRIM_M2_HALF = 10 * -(-round(r.Mn_d * 1e6) // (10 * nm(r.Mn_a))) // 2


def _rect(x0, y0, x1, y1, layer, netname=None):
    return Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"],
                netname=netname)


def column_nets(bits: int) -> list[str]:
    """The net of each S/D column of the switch rows. Every finger has N on one side and its bit's own node on the
    other; bit 0 and bit 1 have one gate column each, so they go to the ends."""
    nets = ["c0", "N"]
    for bit in range(2, bits):
        nets += [f"c{bit}", "N"] * 2 ** (bit - 2)
    if bits > 1:
        nets.append("c1")
    return nets


def gate_bits(nets: list[str]) -> list[int]:
    """The bit of each gate column, from the node on one of its sides."""
    return [int(next(net for net in pair if net != "N")[1:]) for pair in zip(nets, nets[1:])]


def _groups(bits_of_gates: list[int]) -> list[tuple[int, list[int]]]:
    """Runs of neighbouring gates of one bit: (bit, gate indices)."""
    groups = []
    for j, bit in enumerate(bits_of_gates):
        if groups and groups[-1][0] == bit:
            groups[-1][1].append(j)
        else:
            groups.append((bit, [j]))
    return groups


def _gate_centre(g, j: int) -> int:
    return 5 * (sum(g.gate_x(j)) // 10)


def make(bits: int = 3, ws: float = 0.2, wc: float = 0.85, l: float = 0.13, frame_wn: float = 1.1,
         frame_wp: float = 2.35, name: str | None = None) -> Cell:
    """Ports N TRIM0..TRIM{bits-1} VDD VSS. Bit i switches 2^i NMOS fingers (ws) from N to its node c{i}, whose
    2^i PMOS fingers (wc, source and drain on VDD) are the capacitor. The rows and ties are those of
    inverter.make(wn=frame_wn, wp=frame_wp), so that the cell abuts a delay stage; sizes in um."""
    # check the bit count and the sizes
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise ValueError(f"bits = {bits!r}: the number of bits must be a whole number of at least 1")
    check_sizes(ws=ws, wc=wc, l=l, frame_wn=frame_wn, frame_wp=frame_wp)
    frame_n = mos_geometry("nmos", 1, frame_wn, l, width_name="frame_wn")
    frame_p = mos_geometry("pmos", 1, frame_wp, l, width_name="frame_wp")
    least = max(LEAST_PITCH, mos_geometry("nmos", 1, ws, l, width_name="ws").pitch,
                mos_geometry("pmos", 1, wc, l, width_name="wc").pitch)
    nets = column_nets(bits)
    gate_count = len(nets) - 1
    switch = mos_geometry("nmos", gate_count, ws, l, least, width_name="ws")
    capacitor = mos_geometry("pmos", gate_count, wc, l, least, width_name="wc")
    pitch, width = switch.pitch, switch.width
    name = name or f"trim_load_b{bits}_s{round(ws * 1000)}_c{round(wc * 1000)}_l{round(l * 1000)}"

    # stack the rows of the frame
    y_nt = NMOS_BOTTOM + frame_n.height
    y_gate = y_nt + GAP // 2
    y_pb = y_nt + GAP
    y_pt = y_pb + frame_p.height
    ntap_y = y_pt + RAIL_TO_PMOS
    height = ntap_y + TIE_HEIGHT + TIE_MARGIN

    # Put the switches in two rows, the upper one with every gate column and the lower one without the first,
    # which holds bit 0's single finger. Their gates run on from one row through the other to the bit bars above.
    two_rows = gate_count > 1
    h_switch, h_capacitor = switch.height, capacitor.height
    y_lower = NMOS_BOTTOM
    y_upper = NMOS_BOTTOM + (h_switch + ROW_SPACE if two_rows else 0)
    y_trim = y_upper + h_switch + GAP // 2

    # put each bit's Via1 and Metal2 pad one Metal2 space under the N wire
    y_trim_via = y_gate - M2_HALF - nm(r.Mn_b) - M2_HALF

    # put the capacitors the same way below the VDD tie, the lower row with every gate column
    y_cap_upper = y_pt
    y_cap_lower = y_pt - (h_capacitor + ROW_SPACE if two_rows else 0)
    cap_bottom = y_cap_lower - h_capacitor
    y_node = cap_bottom - GAP // 2

    # check that both stacks fit the frame
    if y_upper + h_switch > y_nt:
        raise ValueError(f"ws = {ws} um: the two switch rows need {2 * h_switch + ROW_SPACE} nm, more than the "
                         f"{frame_n.height} nm NMOS row of frame_wn = {frame_wn} um")
    node_gap = y_node - GATE_PAD_HALF - (y_gate + N_PAD_HALF_Y)
    if cap_bottom < y_pb or node_gap < nm(r.M1_b):
        raise ValueError(f"wc = {wc} um: the two capacitor rows and their gate bars do not fit between the N wire "
                         f"and the VDD tie of frame_wp = {frame_wp} um")
    trim_top = max(y_trim + CONTACT_HALF + nm(r.M1_c1), y_trim_via + VIA_HALF + nm(r.V1_c1))
    if y_node - GATE_PAD_HALF - trim_top < nm(r.M1_b):
        raise ValueError(f"ws = {ws} um: the bit bars come within M1.b of the capacitor gate bars in the frame of "
                         f"frame_wn = {frame_wn} um and frame_wp = {frame_wp} um")

    # place ties and rows
    grid = placement_grid()
    dsn = Design(name=name, libname="sg13cells")
    rows = [(tie_template("ptap").generate(name="TIE_VSS", params={"width": width}), 0, TIE_MARGIN),
            (mos_template("nmos").generate(name="MS_UPPER", params={"nf": gate_count, "w": ws, "l": l,
                                                                     "pitch": pitch}), 0, y_upper),
            (mos_template("pmos").generate(name="MC_LOWER", params={"nf": gate_count, "w": wc, "l": l,
                                                                     "pitch": pitch}, transform="MX"),
             0, y_cap_lower),
            (tie_template("ntap").generate(name="TIE_VDD", params={"width": width}), 0, ntap_y)]
    if two_rows:
        rows += [(mos_template("nmos").generate(name="MS_LOWER", params={"nf": gate_count - 1, "w": ws, "l": l,
                                                                          "pitch": pitch}), pitch, y_lower),
                 (mos_template("pmos").generate(name="MC_UPPER", params={"nf": gate_count - 1, "w": wc, "l": l,
                                                                          "pitch": pitch}, transform="MX"),
                  pitch, y_cap_upper)]
    for inst, x, y in rows:
        dsn.place(grid=grid, inst=inst, mn=grid.mn([x, y]))

    # cover the capacitors and the tie with NWell
    dsn.append(_rect(-nm(r.NW_e), y_pb - nm(r.NW_c), width + nm(r.NW_e), ntap_y + TIE_HEIGHT + nm(r.NW_e), "NWell"))

    # run every capacitor column up to the VDD tie
    for i in range(len(nets)):
        x = capacitor.column_x(i)
        bottom = y_cap_lower - h_capacitor + COLUMN_M1_GAP_SIDE
        dsn.append(_rect(x - COLUMN_HALF, bottom, x + COLUMN_HALF, ntap_y, "Metal1"))

    # run switch columns up, N to a Via1 on the N wire and each node to its capacitors' gate bar
    lower_top = y_lower + h_switch - COLUMN_M1_GAP_SIDE
    upper_top = y_upper + h_switch - COLUMN_M1_GAP_SIDE
    via1_cut = nm(r.V1_a)
    n_columns = []
    for i, net in enumerate(nets):
        x = switch.column_x(i)
        bottom = lower_top if two_rows and i > 0 else upper_top
        top = y_gate + N_PAD_HALF_Y if net == "N" else y_node
        dsn.append(_rect(x - COLUMN_HALF, bottom, x + COLUMN_HALF, top, "Metal1"))
        if net == "N":
            n_columns.append(x)
            dsn.append(_rect(x - N_PAD_HALF_X, y_gate - N_PAD_HALF_Y, x + N_PAD_HALF_X, y_gate + N_PAD_HALF_Y,
                             "Metal1"))
            dsn.append(_rect(x - via1_cut // 2, y_gate - via1_cut // 2, x + via1_cut // 2, y_gate + via1_cut // 2,
                             "Via1"))

    # join the N columns on a Metal2 bar at the frame's gate level
    reach = VIA_HALF + nm(r.Mn_c1)
    n_bar = _rect(n_columns[0] - reach, y_gate - M2_HALF, n_columns[-1] + reach, y_gate + M2_HALF, "Metal2", "N")
    dsn.append(n_bar)
    labels = {"N": ("Metal2", n_bar)}

    # Contact each node's capacitor gates on one bar, and widen the bar's Metal1 over the node's switch columns
    # that lie past its end gates.
    node_bars = []
    groups = _groups(gate_bits(nets))
    for bit, gates in groups:
        bar = gate_bar(dsn, capacitor, gates, y_node, f"c{bit}")
        xs = [switch.column_x(i) for i, net in enumerate(nets) if net == f"c{bit}"]
        x0 = min(int(bar.xy[0][0]), min(xs) - COLUMN_HALF)
        x1 = max(int(bar.xy[1][0]), max(xs) + COLUMN_HALF)
        dsn.append(_rect(x0, y_node - GATE_PAD_HALF, x1, y_node + GATE_PAD_HALF, "Metal1"))
        node_bars.append((x0, x1))
    node_bars.sort()
    for (_, right), (left, _) in zip(node_bars, node_bars[1:]):
        if left - right < nm(r.M1_b):
            raise ValueError(f"wc = {wc} um: two capacitor gate bars come within M1.b at pitch {pitch} nm")

    # Join each bit's switch gates on a poly bar with one contact, because a Metal1 bar would cut the columns'
    # Metal1 that runs up past it. The contact's Metal1 drops to a Via1 under the N wire.
    trim_pads = {}
    for bit, gates in groups:
        first, last = _gate_centre(switch, gates[0]), _gate_centre(switch, gates[-1])
        dsn.append(_rect(first - GATE_PAD_HALF, y_trim - GATE_PAD_HALF, last + GATE_PAD_HALF, y_trim + GATE_PAD_HALF,
                         "GatPoly"))
        x = _gate_centre(switch, gates[len(gates) // 2])
        dsn.append(_rect(x - CONTACT_HALF, y_trim - CONTACT_HALF, x + CONTACT_HALF, y_trim + CONTACT_HALF, "Cont"))
        bottom = min(y_trim - CONTACT_HALF - nm(r.M1_c1), y_trim_via - VIA_HALF - nm(r.V1_c1),
                     trim_top - TRIM_M1_HEIGHT)
        dsn.append(_rect(x - COLUMN_HALF, bottom, x + COLUMN_HALF, trim_top, "Metal1"))
        dsn.append(_rect(x - via1_cut // 2, y_trim_via - via1_cut // 2, x + via1_cut // 2, y_trim_via + via1_cut // 2,
                         "Via1"))
        pad = _rect(x - TRIM_M2_HALF, y_trim_via - M2_HALF, x + TRIM_M2_HALF, y_trim_via + M2_HALF, "Metal2",
                    f"TRIM{bit}")
        dsn.append(pad)
        trim_pads[bit] = pad
        labels[f"TRIM{bit}"] = ("Metal2", pad)

    # pin every port
    labels["VSS"] = ("Metal1", _rect(0, TIE_MARGIN, width, TIE_MARGIN + TIE_HEIGHT, "Metal1"))
    labels["VDD"] = ("Metal1", _rect(0, ntap_y, width, ntap_y + TIE_HEIGHT, "Metal1"))
    ports = ["N"] + [f"TRIM{bit}" for bit in range(bits)] + ["VDD", "VSS"]
    for net in ports:
        metal, rect = labels[net]
        dsn.append(Pin(xy=np.array(rect.xy), layer=[metal, "pin"], netname=net, name=f"pin_{net}"))

    # write one switch and one capacitor line a bit
    lines = []
    for bit in range(bits):
        fingers = 2 ** bit
        lines.append(mos_netlist_line(f"MS{bit}", mos_geometry("nmos", fingers, ws, l, pitch), "N", f"TRIM{bit}",
                                      f"c{bit}", "VSS"))
        lines.append(mos_netlist_line(f"MC{bit}", mos_geometry("pmos", fingers, wc, l, pitch), "VDD", f"c{bit}",
                                      "VDD", "VDD"))
    return Cell(name=name, design=dsn, ports=ports, device_lines=lines,
                params={"bits": bits, "ws": ws, "wc": wc, "l": l, "frame_wn": frame_wn, "frame_wp": frame_wp,
                        "pitch": pitch, "width_nm": width, "height_nm": height,
                        "trim_x": {bit: int(sum(pad.xy[:, 0]) // 2) for bit, pad in trim_pads.items()},
                        "trim_y": y_trim_via, "gate_y": y_gate, "switch_bar_y": y_trim, "capacitor_bar_y": y_node})
