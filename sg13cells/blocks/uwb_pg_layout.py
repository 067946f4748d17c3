"""uwb_pg layout"""

import copy
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance

from .. import design as design_file
from ..export import gds
from ..export.gds import DBU_UM
from ..primitives import mos, rings
from ..primitives.cell import Cell
from ..tech import rules as r
from ..tech.rules import nm
from ..tech.templates import BASE_PITCH, mos_geometry
from . import uwb_pg_parts
from . import wiring as w

PITCH = BASE_PITCH

# Space logic cells of different heights two pitches apart, shaping gates too, so that an NWell never comes
# within NW.d of a neighbour's nmos and each gate's input stub clears the next gate.
CELL_GAP = 2 * PITCH

# Every gate wire rises (PMOS) or falls (NMOS) this far from its gate's output to its device's gate bar.
GATE_RISE = 2000

# Set the device rows' spacings: MP1 to MP2 and MN1 to MN2 on one gate row each; rings two pitches apart.
MP_SPACE = PITCH
MN_SPACE = 2 * PITCH
RING_GAP = 2 * PITCH

# Keep Metal4 tracks two via pads apart.
TRACK_STEP = 500

# Space the tap buses three times as far, because neighbouring buses switch a tap delay apart and at 0.5 um
# their coupling in the extraction was 20 fF a pair, which slowed the shaping gates' inputs.
BUS_STEP = 1500
WIRE = nm(r.Mn_a)
REACH = nm(r.V1_a) // 2 + nm(r.Mn_c1)

# the narrowest box of a Metal1 to Metal5 stack, one cut of each level inside its enclosures
STACK_LEAST = max(cut + 2 * max(low, up) for _, _, cut, _, _, low, up in
                  (w.CUTS[level] for level in ("Via1", "Via2", "Via3", "Via4")))

# Size power straps and the X strap; TopMetal1 carries 15 mA/um, so 2 um holds the lobes' 15 mA many times.
STRAP = 3000
X_STRAP = 5000
EDGE = 2000


@dataclass
class Placed:
    """A cell placed in the top cell, with its pins in top coordinates."""

    name: str
    cell: kdb.Cell
    trans: kdb.Trans
    pins: dict = field(default_factory=dict)


@dataclass
class Block:
    """The drawn block and where its wires and parts lie, for tests and the doc."""

    layout: kdb.Layout
    top: kdb.Cell
    parts: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)


def _pins(cell: Cell) -> dict:
    """Pin boxes of a library cell in its own coordinates, by net."""
    found = {}
    for element in cell.design.elements.values():
        if isinstance(element, Pin):
            (x0, y0), (x1, y1) = np.asarray(element.xy).astype(int)
            found[element.netname] = kdb.Box(int(x0), int(y0), int(x1), int(y1))
    return found


def _shifted(element, dx: int, prefix: str, dy: int = 0):
    item = copy.deepcopy(element)
    item.xy = np.asarray(item.xy) + np.array([dx, dy])
    if item.name is not None:
        item.name = f"{prefix}{item.name}"
    return item


def ringed_pair(kind: str, first: dict, second: dict, space: int, rail: str, name: str) -> tuple[Cell, list, tuple]:
    """Two transistors on one gate row in one ring of their bulk rail (n-well ring for pmos, substrate ring for
    nmos); returns the cell, each device's x offset, finger width and pins in the cell, and the ring's box."""
    devices = [mos.make(kind, w=size["w"], l=size["l"], nf=size["nf"], bulk=rail) for size in (first, second)]
    dsn = Design(name=name, libname="sg13cells")
    placed, dx = [], 0

    # line the gate bars up, so that both gate wires meet their bars at the same height
    bar_y = _pins(devices[0])["G"].center().y
    for k, device in enumerate(devices):
        dy = bar_y - _pins(device)["G"].center().y
        for element in device.design.elements.values():
            if isinstance(element, (Rect, VirtualInstance)) and not isinstance(element, Pin):
                dsn.append(_shifted(element, dx, f"D{k}_", dy))
        pins = {net: box.moved(dx, dy) for net, box in _pins(device).items()}
        geometry = mos_geometry(kind, device.params["nf"], device.params["w"], device.params["l"])
        placed.append({"dx": dx, "dy": dy, "nf": device.params["nf"], "w": nm(device.params["w"]), "pins": pins,
                       "geometry": geometry})
        dx += geometry.width + space
    ring = rings.add_ring(dsn, "ntap" if kind == "pmos" else "ptap", rings.drawn_box(dsn), rail)
    return Cell(name=name, design=dsn, ports=[], device_lines=[]), placed, ring


class Drawing:
    """The top cell being drawn."""

    def __init__(self, name: str = "uwb_pg"):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.top = self.layout.create_cell(name)
        self.block = Block(self.layout, self.top)
        self.imported: dict[str, kdb.Cell] = {}

    def place(self, name: str, cell: Cell, x: int, y: int, mirror: bool = False) -> Placed:
        """Place a library cell; mirror flips it about the x axis (gates facing down)."""
        if cell.name not in self.imported:
            self.imported[cell.name] = w.import_cell(self.layout, cell, cell.name)
        kcell = self.imported[cell.name]
        trans = kdb.Trans(kdb.Trans.M0 if mirror else kdb.Trans.R0, x, y)
        self.top.insert(kdb.CellInstArray(kcell.cell_index(), trans))
        placed = Placed(name, kcell, trans, {net: box.transformed(trans) for net, box in _pins(cell).items()})
        self.block.parts[name] = placed
        return placed

    def subcell(self, name: str) -> kdb.Cell:
        """A cell of wires drawn in top coordinates, placed at the origin."""
        cell = self.layout.create_cell(name)
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        return cell


def _input_via(cell: kdb.Cell, pad: kdb.Box, x: int, output: kdb.Box, to_metal3: bool = True) -> None:
    """Reach a gate pad (Metal1) through a Metal1 stub to a Via1 at x, clear of the output's Metal2, and on up
    to Metal3."""
    y = pad.center().y
    half = nm(r.V1_a) // 2 + nm(r.V1_c)
    if x < pad.left:
        w.box(cell, "Metal1", x - half, pad.bottom, pad.left, pad.top)
    elif x > pad.right:
        w.box(cell, "Metal1", pad.right, pad.bottom, x + half, pad.top)
    w.single_via(cell, "Via1", x, y)

    # move the landing 10 nm away from the output, so that its corners clear the drain vias' pads by M2.b
    w.pad(cell, "Metal2", x, y, vertical=True, shift=-10 if x < output.center().x else 10)
    if to_metal3:
        w.single_via(cell, "Via2", x, y, horizontal_upper=False)


def _left_via_x(output: kdb.Box) -> int:
    return output.left - nm(r.Mn_b) - REACH


def _right_via_x(output: kdb.Box) -> int:
    return output.right + nm(r.Mn_b) + REACH


def _riser(cell: kdb.Cell, x: int, y_from: int, y_to: int) -> None:
    """Metal3 from a Via2 at (x, y_from) to a Via3 at (x, y_to), where a Metal4 track runs."""
    w.wire(cell, "Metal3", [(x, y_from), (x, y_to)], WIRE)
    w.single_via(cell, "Via3", x, y_to)


def _wire_lengths(cell: kdb.Cell) -> dict:
    """Drawn area over width of each metal of a wire cell, and its cuts, for the doc."""
    layout = cell.layout()
    out = {}
    for name in ("Metal2", "Metal3", "Metal4"):
        region = kdb.Region(cell.shapes(w.layer(layout, name))).merged()
        out[name] = region.area() / WIRE
    for name in ("Via1", "Via2", "Via3"):
        out[name] = cell.shapes(w.layer(layout, name)).size()
    return out


def build(design: dict | None = None, path: Path = design_file.DESIGN, name: str = "uwb_pg") -> Block:
    """The whole block from the design file's sizes, as top cell name; path names the design file in messages."""
    design = design if design is not None else design_file.load(path)
    parts = uwb_pg_parts.parts(design, path)
    stages = design_file.sizes(design, "delay", ("stages",), path)["stages"]
    d = Drawing(name)
    top = d.top

    # --- logic row: input buffers, delay line with a tap buffer above each tap, loads and shaping gates
    buffer, tap_buffer, chain = parts["buffer"], parts["tap_buffer"], parts["delay"]
    if tap_buffer.params["width_nm"] != chain.params["unit_width_nm"]:
        tap, stage = (design_file.sizes(design, table, ("l", "nf"), path) for table in ("tap_buffer", "delay"))
        keys = [key for key in ("l", "nf") if tap[key] != stage[key]] or ["l", "nf"]
        raise design_file.DesignError(
            f"{design_file.shown(path)}: [tap_buffer] {', '.join(f'{k} = {tap[k]!r}' for k in keys)} must equal "
            f"[delay] {', '.join(f'{k} = {stage[k]!r}' for k in keys)}: each tap buffer sits over its delay stage, "
            f"{tap_buffer.params['width_nm']} nm against {chain.params['unit_width_nm']} nm, so that every tap "
            f"wire is the same")
    b0 = d.place("buffer0", buffer, 0, 0)
    b1 = d.place("buffer1", buffer, buffer.params["width_nm"], 0)
    x_chain = 2 * buffer.params["width_nm"] + 3 * PITCH
    ch = d.place("delay", chain, x_chain, 0)
    unit = chain.params["unit_width_nm"]

    # mirror each tap buffer over its stage, sharing the delay line's VDD tie, with its input over its tap's wire
    vdd_tie = _pins(chain)["VDD"]
    tap_pins = _pins(tap_buffer)
    y_taps = vdd_tie.bottom + tap_pins["VDD"].top
    taps = [d.place(f"tap{k}", tap_buffer, ch.pins[f"T{k}"].center().x - tap_pins["Y"].center().x + PITCH, y_taps,
                    mirror=True) for k in range(5)]
    _bridge_wells(d, taps)

    # shaping gates: one gate a lobe at the x that gives every gate wire the same run (below), loads to the left
    gate_cells = {"nand2": parts["nand2"], "nor2": parts["nor2"]}
    y_nand = _pins(parts["nand2"])["Y"].center().y
    y_nor = _pins(parts["nor2"])["Y"].center().y
    out_dx = {gate: _pins(cell)["Y"].right - WIRE // 2 for gate, cell in gate_cells.items()}

    # step the gates' entries by the wider gate, and by how far their outputs lie apart within the cells
    gate_step = (max(cell.params["width_nm"] for cell in gate_cells.values()) + CELL_GAP
                 + abs(out_dx["nand2"] - out_dx["nor2"]))
    x_loads = x_chain + chain.params["width_nm"] + CELL_GAP
    loads = {"load0": d.place("load0", parts["nor2"], x_loads, 0),
             "load4": d.place("load4", parts["nand2"], x_loads + gate_step, 0)}
    x_first_gate = x_loads + 2 * gate_step

    # --- device rows. MN1 and MN2 in a substrate ring below, MP1 and MP2 in an n-well ring above, mirrored so
    # that both rows' gate bars and drains face the channel between them.
    size = {part: design_file.sizes(design, part, ("w", "l", "nf"), path) for part in ("mp1", "mp2", "mn1", "mn2")}

    # The entries: each device's gate bar, at its first gate. Gates in firing order sit at entry - run, so
    # neighbouring entries along x must lie a gate step apart. Widen a row's spacing until they do.
    def entry_dx(device):
        return device["pins"]["G"].left + nm(r.Cnt_a) // 2 + nm(r.Cnt_d)

    spaces = {"pmos": MP_SPACE, "nmos": MN_SPACE}
    for _ in range(8):
        mp_cell, mp_devices, mp_ring_box = ringed_pair("pmos", size["mp1"], size["mp2"], spaces["pmos"], "VDD",
                                                       "uwb_pg_mp")
        mn_cell, mn_devices, mn_ring_box = ringed_pair("nmos", size["mn1"], size["mn2"], spaces["nmos"], "VSS",
                                                       "uwb_pg_mn")
        e_mp = [entry_dx(dev) for dev in mp_devices]
        e_mn = [entry_dx(dev) for dev in mn_devices]

        # place MP1's entry one gate step right of MN1's; MP2 and MN2 follow from the devices' widths
        mp_shift = e_mn[0] + gate_step - e_mp[0]
        order = sorted([("mn1", e_mn[0]), ("mp1", e_mp[0] + mp_shift), ("mp2", e_mp[1] + mp_shift),
                        ("mn2", e_mn[1])], key=lambda item: item[1])
        short = [(b, gate_step - (xb - xa)) for (a, xa), (b, xb) in zip(order, order[1:]) if xb - xa < gate_step]
        if not short:
            break

        # move the later of the first close pair on, by its own row's spacing
        later, need = short[0]
        row = "pmos" if later.startswith("mp") else "nmos"
        spaces[row] += PITCH * -(-need // PITCH)
    else:
        raise design_file.DesignError(f"{design_file.shown(path)}: the gate bars of MP1, MP2, MN1 and MN2 found no "
                                      f"spacing that puts them {gate_step} nm apart along x")

    # logic ring around everything drawn so far plus the gates' extent, then the device rings a gap beyond it
    gate_span = order[-1][1] - order[0][1] + max(gate_step - CELL_GAP, _right_via_x(_pins(parts["nand2"])["Y"]) + REACH)
    logic_right = x_first_gate + gate_span
    logic_top = max(p.cell.bbox().transformed(p.trans).top for p in taps)
    logic_box = ((-nm(r.NW_e), 0), (logic_right + nm(r.NW_e), logic_top))
    lx0, ly0, lx1, ly1 = rings.frame("ptap", logic_box)
    x_mn = lx1 + RING_GAP - mn_ring_box[0]
    x_mn = PITCH * -(-x_mn // PITCH)
    run = x_mn + e_mn[0] - (x_first_gate + out_dx["nor2"])

    # the vertical plan: nand outputs rise GATE_RISE to the MP gate bars, nor outputs fall as far to the MN bars
    mn_g = mn_devices[0]["pins"]["G"].center().y
    mp_g = mp_devices[0]["pins"]["G"].center().y
    y_mn = y_nor - GATE_RISE - mn_g
    y_mp = y_nand + GATE_RISE + mp_g
    mn = d.place("mn", mn_cell, x_mn, y_mn)
    mp = d.place("mp", mp_cell, x_mn + mp_shift, y_mp, mirror=True)
    device_box = {"mn1": (mn, mn_devices[0]), "mn2": (mn, mn_devices[1]), "mp1": (mp, mp_devices[0]),
                  "mp2": (mp, mp_devices[1])}

    # the shaping gates at entry - run
    gates = {}
    for part, kind, gate, _ in uwb_pg_parts.LOBES:
        placed, device = device_box[part]
        entry_x = placed.trans * kdb.Point(entry_dx(device), 0)
        gates[part] = d.place(f"g{part}", gate_cells[gate], entry_x.x - run - out_dx[gate], 0)

    _bridge_wells(d, [ch] + list(loads.values()) + list(gates.values()))

    # --- logic ring and its supply taps
    logic_ring = Cell(name="uwb_pg_logic_ring", design=Design(name="uwb_pg_logic_ring", libname="sg13cells"),
                      ports=[], device_lines=[])
    rings.add_ring(logic_ring.design, "ptap", logic_box, "VSS")
    d.place("logic_ring", logic_ring, 0, 0)
    band = rings.BAND

    _draw_clock_path(d, b0, b1, ch)
    d.block.wires["tap"] = _draw_tap_wires(d, ch, taps, stages)
    d.block.wires["tap_bus"], bus_cell, x_jogs = _draw_tap_buses(d, taps, gates, loads)
    d.block.wires["gate"] = _draw_gate_wires(d, gates, device_box, entry_dx, y_nand, y_nor)
    _tie_load_inputs(d, loads)

    # --- X: drains strapped up to Metal5 over each device, a Metal5 sheet over the channel, then up to TopMetal2
    plates = [_drain_straps(d, placed, device) for placed, device in device_box.values()]
    mn_top = max(p.top for p, placed in zip(plates, device_box.values()) if placed[0] is mn)
    mp_bottom = min(p.bottom for p, placed in zip(plates, device_box.values()) if placed[0] is mp)
    x0 = min(p.left for p in plates)
    x1 = max(p.right for p in plates)
    sheet = kdb.Box(x0, mn_top, x1, mp_bottom)
    w.box(top, "Metal5", x0, mn_top, x1, mp_bottom)
    top.shapes(w.layer(d.layout, "Metal5", "text")).insert(kdb.Text("X", kdb.Trans(sheet.center().x, sheet.center().y)))

    # the channel between the rings' bands holds the TopVia1 and TopVia2 arrays
    mn_ring_top = y_mn + mn_ring_box[3]
    mp_ring_bottom = y_mp - mp_ring_box[3]
    via_box = kdb.Box(x0, mn_ring_top, x1, mp_ring_bottom)
    x_cuts = {"TopVia1": w.via_array(top, "TopVia1", via_box.left, via_box.bottom, via_box.right, via_box.top),
              "TopVia2": w.via_array(top, "TopVia2", via_box.left, via_box.bottom, via_box.right, via_box.top)}
    d.block.straps["x_cuts"] = x_cuts

    # --- supply: VSS on a TopMetal1 strap along the bottom, VDD along the top
    right = max(mn.cell.bbox().transformed(mn.trans).right, mp.cell.bbox().transformed(mp.trans).right)
    mn_ring = kdb.Box(*mn_ring_box).moved(x_mn, y_mn)
    mp_ring = kdb.Box(*mp_ring_box).transformed(mp.trans)
    vss_y1 = min(ly0, mn_ring.bottom) + band + nm(r.pSD_c1)
    vss_y0 = min(ly0, mn_ring.bottom) - STRAP
    vdd_y0 = min(y for y in (mp_ring.top - band - 2 * PITCH, ly1 - band - 2 * PITCH))
    vdd_y1 = max(ly1, mp_ring.top) + STRAP
    left = lx0 - EDGE
    vss = w.box(top, "TopMetal1", left, vss_y0, right, vss_y1)
    vdd = w.box(top, "TopMetal1", left, vdd_y0, right, vdd_y1)
    d.block.straps.update({"VSS": vss, "VDD": vdd})
    _logic_supply(d, (lx0, ly0, lx1, ly1), [b0, b1], ch, taps, list(gates.values()) + list(loads.values()), vss, vdd,
                  d.block.wires["tap_bus"], bus_cell, x_jogs)
    _device_supply(d, mn, mn_devices, mn_ring, below=True, strap=vss, plates=plates)
    _device_supply(d, mp, mp_devices, mp_ring, below=False, strap=vdd, plates=plates)

    # fill TopMetal1 between the logic ring's and MN's stacks where the VSS strap's top lies under both
    fill_top = ly0 + band
    if vss_y1 < fill_top:
        w.box(top, "TopMetal1", lx1, vss_y1 - band, mn_ring.left, fill_top)

    # --- the MIM array right of the devices, X to C_o's bus, OUT and LD to the right edge
    caps = parts["caps"]
    cap_pins = _pins(caps)
    probe = gds.design_to_layout(caps.design, "probe")
    cap_box = probe.top_cell().bbox()
    x_strap = right + EDGE
    x_caps = x_strap + X_STRAP + EDGE - cap_box.left
    y_caps = vdd_y1 - cap_pins["TA"].top
    cp = d.place("caps", caps, x_caps, y_caps)
    _draw_x_strap(d, via_box, x_strap, cp.pins["TA"])
    x_edge = cp.cell.bbox().transformed(cp.trans).right + EDGE
    out = w.box(top, "TopMetal2", cp.pins["TB"].right - WIRE, cp.pins["TB"].bottom, x_edge, cp.pins["TB"].top)
    ld = w.box(top, "Metal5", cp.pins["N"].right - WIRE, cp.pins["N"].bottom, x_edge, cp.pins["N"].top)
    d.block.straps.update({"OUT": out, "LD": ld})

    # --- ports
    clk_y = b0.pins["A"].center().y
    clk = kdb.Box(left, clk_y - WIRE // 2, left + EDGE, clk_y + WIRE // 2)
    w.label(top, "Metal2", "CLK", clk)
    w.label(top, "TopMetal2", "OUT", kdb.Box(x_edge - EDGE, out.bottom, x_edge, out.top))
    w.label(top, "Metal5", "LD", kdb.Box(x_edge - EDGE, ld.bottom, x_edge, ld.top))
    w.label(top, "TopMetal1", "VDD", kdb.Box(left, vdd.bottom, left + EDGE, vdd.top))
    w.label(top, "TopMetal1", "VSS", kdb.Box(left, vss.bottom, left + EDGE, vss.top))
    w.box(top, "Metal2", left, clk.bottom, max(b0.pins["A"].left, _left_via_x(b0.pins["Y"])), clk.top)

    # run each trim bit's track on to the left edge
    for bit in [port for port in chain.ports if port.startswith("TRIM")]:
        track = ch.pins[bit]
        w.box(top, "Metal4", left, track.bottom, track.left + WIRE, track.top)
        w.label(top, "Metal4", bit, kdb.Box(left, track.bottom, left + EDGE, track.top))
    return d.block


def _well(placed: Placed) -> kdb.Box:
    layout = placed.cell.layout()
    return kdb.Region(placed.cell.begin_shapes_rec(w.layer(layout, "NWell"))).bbox().transformed(placed.trans)


def _bridge_wells(d: Drawing, row: list) -> None:
    """Fill NWell between neighbouring cells over the height both wells share, since two wells of one net less
    than NW.b apart would leave a notch."""
    row = sorted(row, key=lambda p: p.trans.disp.x)
    for a, b in zip(row, row[1:]):
        wa, wb = _well(a), _well(b)
        if wb.left <= wa.right or wb.left - wa.right >= nm(r.NW_b):
            continue
        w.box(d.top, "NWell", wa.right, max(wa.bottom, wb.bottom), wb.left, min(wa.top, wb.top))


def _draw_clock_path(d: Drawing, b0: Placed, b1: Placed, ch: Placed) -> None:
    """CLK into the first buffer, the first into the second, the second into the delay line's input."""
    top = d.top
    x = _left_via_x(b0.pins["Y"])
    _input_via(top, b0.pins["A"], x, b0.pins["Y"], to_metal3=False)
    x1 = _left_via_x(b1.pins["Y"])
    _input_via(top, b1.pins["A"], x1, b1.pins["Y"], to_metal3=False)
    y = b0.pins["Y"].center().y
    w.wire(top, "Metal2", [(b0.pins["Y"].center().x, y), (x1, y)], WIRE)
    jog = (b1.cell.bbox().transformed(b1.trans).right + ch.pins["IN"].left) // 2
    jog = 5 * (jog // 5)
    y_in = ch.pins["IN"].center().y
    w.wire(top, "Metal2", [(b1.pins["Y"].center().x, y), (jog, y), (jog, y_in), (ch.pins["IN"].center().x, y_in)],
           WIRE)


def _draw_tap_wires(d: Drawing, ch: Placed, taps: list, stages: int) -> dict:
    """Each tap of the delay line straight up on Metal3 to its own buffer's input: five equal wires."""
    wires = {}
    for k, tap in enumerate(taps):
        cell = d.subcell(f"uwb_pg_tap_wire{k}")
        x = _left_via_x(tap.pins["Y"])
        y_tap = ch.pins[f"T{k}"].center().y
        w.single_via(cell, "Via2", x, y_tap, horizontal_upper=False)
        _input_via(cell, tap.pins["A"], x, tap.pins["Y"])
        w.wire(cell, "Metal3", [(x, y_tap), (x, tap.pins["A"].center().y)], WIRE)
        wires[f"t{k}"] = cell
    return wires


def _draw_tap_buses(d: Drawing, taps: list, gates: dict, loads: dict) -> dict:
    """Each buffered tap b_k on its own Metal4 track under the tap buffers' outputs, down on Metal3 to every gate it
    feeds: NAND2 (b_i, b_j) and NOR2 (b_i, b_j) with the earlier tap on input A, in a cell of their own. Returns
    each track's box, the cell, and the x right of every jog."""
    top = d.subcell("uwb_pg_tap_buses")
    feeds = {k: [] for k in range(5)}
    for part, _, _, k in uwb_pg_parts.LOBES:
        feeds[k].append(gates[part].pins["A"])
        feeds[k + 1].append(gates[part].pins["B"])
    feeds[0].append(loads["load0"].pins["A"])
    feeds[4].append(loads["load4"].pins["A"])

    # Run the tracks under the outputs, clear of the Metal2 to Metal5 stacks on the shaping gates' VDD ties, which
    # lie at about the outputs' height. Over the delay line they lie BUS_STEP apart, and a Metal3 jog left of the
    # gates brings each onto a track TRACK_STEP apart just above the gate wires' tracks.
    y_output = min(t.pins["Y"].center().y for t in taps)
    y_gate_wires = gates["mp1"].pins["Y"].center().y + 3 * GATE_RISE // 4
    # The top track keeps under the Metal5 sheet on the gates' VDD ties (_logic_supply), so where a taller gate
    # raises its output the tracks close up on the gate wires, by as much as one step.
    tie_bottom = min(p.pins["VDD"].bottom for p in list(gates.values()) + list(loads.values()))
    y_limit = tie_bottom - 2 * nm(r.Mn_c1) - nm(r.Mn_b) - WIRE // 2
    y_close = {k: min(y_gate_wires + (2 + k) * TRACK_STEP, y_limit - (len(taps) - 1 - k) * TRACK_STEP)
               for k in range(len(taps))}
    if y_close[0] < y_gate_wires + TRACK_STEP:
        raise ValueError(f"the tap buses' tracks do not fit between the gate wires at {y_gate_wires} nm and the "
                         f"gates' VDD ties at {tie_bottom} nm")
    y_spread = {k: y_output - (len(taps) - k) * BUS_STEP for k in range(len(taps))}
    x_gates = min(p.cell.bbox().transformed(p.trans).left for p in list(gates.values()) + list(loads.values()))
    x_jog = {k: x_gates - 2 * TRACK_STEP - k * TRACK_STEP for k in range(len(taps))}
    spans = {}
    for k, tap in enumerate(taps):
        x_out = tap.pins["Y"].center().x
        y_out = tap.pins["Y"].center().y
        w.single_via(top, "Via2", x_out, y_out, horizontal_upper=False)
        _riser(top, x_out, y_out, y_spread[k])
        xs = []
        for pad in feeds[k]:
            gate = next(p for p in list(gates.values()) + list(loads.values())
                        if p.pins["A"] == pad or p.pins["B"] == pad)
            x = _right_via_x(gate.pins["Y"]) if pad == gate.pins["A"] else _left_via_x(gate.pins["Y"])
            _input_via(top, pad, x, gate.pins["Y"])
            _riser(top, x, pad.center().y, y_close[k])
            xs.append(x)
        if not x_out < x_jog[k] < min(xs):
            raise ValueError(f"tap bus b{k}: its jog at {x_jog[k]} nm is not between its buffer and its gates")
        spans[k] = (x_out, xs)

    # Run every track from the first tap's riser to the last gate's riser, because the taps lie far apart along
    # the loaded delay line and each buffer must drive the same wire.
    left = min(x_out for x_out, _ in spans.values())
    right = max(max(xs) for _, xs in spans.values())
    buses = {}
    for k in spans:
        w.wire(top, "Metal4", [(left, y_spread[k]), (x_jog[k], y_spread[k])], WIRE)
        # jog on Metal3 across the other tracks, or on Metal4 where the two tracks nearly meet
        if abs(y_close[k] - y_spread[k]) < 2 * TRACK_STEP:
            w.wire(top, "Metal4", [(x_jog[k], y_spread[k]), (x_jog[k], y_close[k])], WIRE)
        else:
            w.single_via(top, "Via3", x_jog[k], y_spread[k])
            _riser(top, x_jog[k], y_spread[k], y_close[k])
        w.wire(top, "Metal4", [(x_jog[k], y_close[k]), (right, y_close[k])], WIRE)
        buses[f"b{k}"] = kdb.Box(left - WIRE // 2, y_spread[k] - WIRE // 2, right + WIRE // 2, y_close[k] + WIRE // 2)
    return buses, top, max(x_jog.values()) + WIRE // 2


def _draw_gate_wires(d: Drawing, gates: dict, device_box: dict, entry_dx, y_nand: int, y_nor: int) -> dict:
    """The four gate wires, each from its gate's output up (PMOS) or down (NMOS) on Metal3 to its own Metal4
    track, across to above its device's first gate, and on Metal3 to the gate bar: the same Metal3 rise, the same
    Metal4 run and the same cuts for all four."""
    wires = {}
    tracks = {"mp1": y_nand + GATE_RISE // 4, "mp2": y_nand + 3 * GATE_RISE // 4,
              "mn1": y_nor - GATE_RISE // 4, "mn2": y_nor - 3 * GATE_RISE // 4}
    for part, _, _, _ in uwb_pg_parts.LOBES:
        placed, device = device_box[part]
        gate = gates[part]
        cell = d.subcell(f"uwb_pg_gate_wire_{part}")
        entry = placed.trans * kdb.Point(entry_dx(device), device["pins"]["G"].center().y)
        x_out = gate.pins["Y"].right - WIRE // 2
        y_out = gate.pins["Y"].center().y
        y_track = tracks[part]
        w.single_via(cell, "Via2", x_out, y_out, horizontal_upper=False)
        _riser(cell, x_out, y_out, y_track)
        w.wire(cell, "Metal4", [(x_out, y_track), (entry.x, y_track)], WIRE)
        _riser(cell, entry.x, entry.y, y_track)
        w.single_via(cell, "Via1", entry.x, entry.y)
        w.pad(cell, "Metal2", entry.x, entry.y, vertical=False)
        w.single_via(cell, "Via2", entry.x, entry.y, horizontal_upper=False)
        wires[part] = cell
    return wires


def _tie_load_inputs(d: Drawing, loads: dict) -> None:
    """The loads' B inputs to their rails: load0 (NOR2) to VSS, load4 (NAND2) to VDD, on Metal2."""
    top = d.top
    for name, rail in (("load0", "VSS"), ("load4", "VDD")):
        load = loads[name]
        x = _left_via_x(load.pins["Y"])
        pad = load.pins["B"]
        _input_via(top, pad, x, load.pins["Y"], to_metal3=False)
        y_rail = _rail_y(load, rail)
        w.wire(top, "Metal2", [(x, pad.center().y), (x, y_rail)], WIRE)
        w.single_via(top, "Via1", x, y_rail, horizontal_upper=False)


def _rail_y(placed: Placed, rail: str) -> int:
    return placed.pins[rail].center().y


def _drain_straps(d: Drawing, placed: Placed, device: dict) -> kdb.Box:
    """Strap every drain column of a shaping device: Via1 cuts up its Metal1, a Metal2 stripe on it, Via2 cuts
    between them, and a Metal3-Metal4-Metal5 plate over the drains joined by Via3 and Via4 arrays. Returns the
    plate in top coordinates."""
    top = d.top
    h = max(device["w"], nm(r.Cnt_a) + 2 * nm(r.Cnt_c))
    dx, dy = device["dx"], device["dy"]
    cut, space = nm(r.V1_a), nm(r.V1_b)
    step = cut + space
    via_top = h - 20 - nm(r.V1_c1) - cut // 2
    ys = [dy + via_top - k * step for k in range((via_top + 150 - nm(r.V1_c1) - cut // 2) // step + 1)]
    via_top += dy
    columns = [dx + device["geometry"].column_x(i) for i in range(1, device["nf"] + 1, 2)]
    trans = placed.trans
    for x in columns:
        lo = min(ys) - cut // 2 - nm(r.Mn_c1)

        # end the stripe at the drain bar's edge, which gives the top cut its end enclosure along x
        hi = via_top + WIRE // 2
        stripe = kdb.Box(x - WIRE // 2, lo, x + WIRE // 2, hi).transformed(trans)
        w.box(top, "Metal2", stripe.left, stripe.bottom, stripe.right, stripe.top)
        for y in ys:
            c = trans * kdb.Point(x, y)
            w.box(top, "Via1", c.x - cut // 2, c.y - cut // 2, c.x + cut // 2, c.y + cut // 2)
        for y in ys[:-1]:
            c = trans * kdb.Point(x, y - step // 2)
            w.box(top, "Via2", c.x - cut // 2, c.y - cut // 2, c.x + cut // 2, c.y + cut // 2)
    plate = kdb.Box(columns[0] - REACH, min(ys) - cut // 2 - nm(r.Mn_c1), columns[-1] + REACH,
                    dy + h - 50).transformed(trans)
    w.box(top, "Metal3", plate.left, plate.bottom, plate.right, plate.top)
    w.via_array(top, "Via3", plate.left, plate.bottom, plate.right, plate.top)
    w.via_array(top, "Via4", plate.left, plate.bottom, plate.right, plate.top)
    return plate


def _logic_supply(d: Drawing, ring: tuple, buffers: list, ch: Placed, taps: list, gates: list, vss: kdb.Box,
                  vdd: kdb.Box, buses: dict, bus_cell: kdb.Cell, x_jogs: int) -> None:
    """Join the logic cells' VSS ties to the ring's bands on Metal1, the ring's bottom band up to the VSS strap,
    and every VDD tie up to Metal5: a strip over the delay line's ties and a sheet under the VDD strap, apart over
    the tap buses and joined by narrow risers."""
    top = d.top
    lx0, ly0, lx1, ly1 = ring
    band = rings.BAND
    inner_left, inner_right = lx0 + band, lx1 - band

    # VSS: bottom ties down to the band, the tap buffers' top ties up to the band
    w.box(top, "Metal1", inner_left, ly0 + band, inner_right, min(p.pins["VSS"].bottom for p in [ch] + buffers))
    for tap in taps:
        w.box(top, "Metal1", tap.pins["VSS"].left, tap.pins["VSS"].top, tap.pins["VSS"].right, ly1 - band)
    w.stack(top, "Metal1", "TopMetal1", lx0, max(vss.bottom, ly0 - 2 * PITCH - band), lx1, ly0 + band)

    # VDD: a stack on each tie, clear of the tap wires, to a Metal5 sheet
    boxes = []
    inset = 2 * nm(r.Mn_b)
    ties = [buffer.pins["VDD"] for buffer in buffers]
    if min(tie.width() for tie in ties) - 2 * inset < STACK_LEAST:
        # take both abutting one-finger buffers' ties as one, because a single one holds no Via1 inside the inset
        ties = [kdb.Box(min(t.left for t in ties), max(t.bottom for t in ties), max(t.right for t in ties),
                        min(t.top for t in ties))]
    for tie in ties:
        boxes.append((tie.left + inset, tie.bottom, tie.right - inset, tie.top))
    tie = ch.pins["VDD"]
    # between each tap wire and the next, or the line's last stage
    wires = [_left_via_x(tap.pins["Y"]) for tap in taps]
    unit = taps[1].trans.disp.x - taps[0].trans.disp.x
    ends = wires[1:] + [min(wires[-1] + unit, ch.cell.bbox().transformed(ch.trans).right)]
    for x, end in zip(wires, ends):
        boxes.append((x + WIRE // 2 + nm(r.Mn_b) + 5, tie.bottom, end - WIRE // 2 - nm(r.Mn_b) - 5, tie.top))
    first = _left_via_x(taps[0].pins["Y"])
    boxes.append((ch.trans.disp.x + PITCH // 5 - 2, tie.bottom, first - WIRE // 2 - nm(r.Mn_b), tie.top))
    for gate in gates:
        tie = gate.pins["VDD"]
        x = _left_via_x(gate.pins["Y"])
        boxes.append((x + WIRE // 2 + 2 * nm(r.Mn_b) + REACH, tie.bottom, tie.right - nm(r.Mn_b), tie.top))
    # refuse a stack that comes within a space of the buses on Metal2 to Metal4
    grow = 2 * nm(r.Mn_c1)
    low_count = len(boxes) - len(gates)
    for x0, y0, x1, y1 in boxes:
        stack = kdb.Region(kdb.Box(x0, y0 - grow, x1, y1 + grow).enlarged(nm(r.Mn_b) - 1, nm(r.Mn_b) - 1))
        for metal in ("Metal2", "Metal3", "Metal4"):
            bus = kdb.Region(bus_cell.begin_shapes_rec(w.layer(d.layout, metal)))
            if not bus.interacting(stack).is_empty():
                raise ValueError(f"the VDD stack on the tie at ({x0}, {y0}) nm comes within {metal}'s space of a "
                                 f"tap bus")
    for x0, y0, x1, y1 in boxes:
        w.stack(top, "Metal1", "Metal5", x0, y0, x1, y1, grow=grow)

    # Keep Metal5 off the tap buses, because a sheet over them added 10 fF to each and slowed the shaping gates'
    # inputs. The strip over the delay line's and buffers' ties lies under the buses, the sheet over the gates'
    # ties above them, and the two meet through 1 um risers between the taps.
    low, high = boxes[:low_count], boxes[low_count:]
    bus_bottom = min(box.bottom for box in buses.values())
    bus_top = max(box.top for box in buses.values())
    strip_top = max(b[3] for b in low) + grow
    if strip_top + nm(r.Mn_b) > bus_bottom:
        raise ValueError("the VDD strip over the delay line's ties reaches the tap buses")
    gate_bottom = min(b[1] for b in high) - grow
    sheet_bottom = min(gate_bottom, vdd.bottom - grow)
    w.box(top, "Metal5", inner_left, min(b[1] for b in low) - grow, inner_right, strip_top)
    if sheet_bottom - nm(r.Mn_b) >= bus_top:
        w.box(top, "Metal5", inner_left, sheet_bottom, inner_right, vdd.top - nm(r.TV1_c))
    else:
        # a gate's tie lies lower than the tracks over the delay line: start the sheet there only right of the jogs
        sheet_bottom = min(bus_top + nm(r.Mn_b), vdd.bottom - grow)
        x_split = x_jogs + nm(r.Mn_b)
        w.box(top, "Metal5", inner_left, sheet_bottom, x_split, vdd.top - nm(r.TV1_c))
        w.box(top, "Metal5", x_split, gate_bottom, inner_right, vdd.top - nm(r.TV1_c))
    xs = [tap.pins["Y"].center().x for tap in taps]
    risers = [(inner_left, min(xs) - 2 * WIRE)]
    risers += [((a + b) // 2 - 500, (a + b) // 2 + 500) for a, b in zip(xs, xs[1:])]
    for x0, x1 in risers:
        w.box(top, "Metal5", x0, strip_top - grow, x1, sheet_bottom + grow)
    w.via_array(top, "TopVia1", inner_left, vdd.bottom, inner_right, vdd.top - nm(r.TV1_c))


def _device_supply(d: Drawing, placed: Placed, devices: list, ring: kdb.Box, below: bool, strap: kdb.Box,
                   plates: list) -> None:
    """Join each device's source bar to the ring's band on its side with Metal1, and the band with Metal1 widened
    outward up to the TopMetal1 strap through via arrays the ring's width."""
    top = d.top
    band = rings.BAND
    for device in devices:
        bar = device["pins"]["S"].transformed(placed.trans)
        if below:
            w.box(top, "Metal1", bar.left, ring.bottom + band, bar.right, bar.bottom)
        else:
            w.box(top, "Metal1", bar.left, bar.top, bar.right, ring.top - band)
    # keep the sheet under the nearer source bar, since the other device's columns may reach below it
    bars = [device["pins"]["S"].transformed(placed.trans) for device in devices]
    if below:
        y0, y1 = max(strap.bottom, ring.bottom - 2 * PITCH - band), min(b.top for b in bars)
    else:
        y0, y1 = max(b.bottom for b in bars), min(strap.top, ring.top + 2 * PITCH + band)
    w.box(top, "Metal1", ring.left, y0, ring.right, y1)

    # Hold the stack's upper metals Mn.f from a drain plate that runs beside it for more than Mn.f's run, since
    # the plates join the wide X sheet; the Metal1 box still reaches the source bars.
    s0, s1 = y0, y1
    for plate in plates:
        run = min(plate.right, ring.right) - max(plate.left, ring.left)
        if run <= nm(r.Mn_f_cr):
            continue
        if below and plate.bottom - s1 < nm(r.Mn_f):
            s1 = plate.bottom - nm(r.Mn_f)
        if not below and s0 - plate.top < nm(r.Mn_f):
            s0 = plate.top + nm(r.Mn_f)
    if s1 - s0 < STACK_LEAST:
        raise ValueError("the source stack under the shaping devices has no room beside the drain plates")
    w.stack(top, "Metal1", "TopMetal1", ring.left, s0, ring.right, s1)


def _draw_x_strap(d: Drawing, via_box: kdb.Box, x_strap: int, bus: kdb.Box) -> None:
    """TopMetal2 from the channel's TopVia2 array right, up the array's left side and into C_o's bus."""
    top = d.top
    w.box(top, "TopMetal2", via_box.left, via_box.bottom, x_strap + X_STRAP, via_box.top)
    w.box(top, "TopMetal2", x_strap, via_box.bottom, x_strap + X_STRAP, bus.top)
    w.box(top, "TopMetal2", x_strap, bus.bottom, bus.left + WIRE, bus.top + X_STRAP - (bus.top - bus.bottom))


def write_gds(design: dict | None, path: Path, source: Path = design_file.DESIGN, name: str = "uwb_pg") -> Path:
    """The block's layout written to path as GDS; source names the design file in messages."""
    block = build(design, source, name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    block.layout.write(str(path), options)
    return path
