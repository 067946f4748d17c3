"""Pre-layout allowance probes of uwb_pg"""

import argparse
import copy
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .. import design as design_file
from .. import sim
from ..blocks import uwb_pg as block
from ..export import spice
from ..measure.chain import crossings
from ..measure.vectors import VectorError, read as read_vectors
from ..measure.wires import is_piece, logical_lines, split_element, value_of
from ..primitives import inverter, nand2, nor2
from . import delay
from . import signoff_runs as runs

ROOT = design_file.ROOT
COMMAND = "python -m sg13cells.sizing.allowance"
RUNS = ROOT / "build" / "allowance"
RESULTS = RUNS / "results.json"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# one device of the operating-point probe, gate and drain at mid-supply
PROBE_W_UM = 1.0
PROBE_L_UM = 0.13
BIAS_V = 0.6
OP_VARIABLES = ("cgg", "cgd", "cgsol", "cgdol")

# the stage probe's input edge and period
PROBE_EDGE_S = 20e-12
PROBE_PERIOD_S = 2e-9

# the tap buffer's whole width split over one finger and over four
BUFFER_FINGERS = (1, 4)


class AllowanceError(Exception):
    """A probe gave no usable figure."""


# operating point of one device

def device_name(kind: str, pre_layout: int) -> str:
    return f"x{kind[0]}{pre_layout}"


def op_variable(kind: str, pre_layout: int, variable: str) -> str:
    """ngspice's name of an operating-point variable of the PSP device inside the kit's subcircuit."""
    return f"@n.{device_name(kind, pre_layout)}.nsg13_lv_{kind}[{variable}]"


def op_deck(corner: delay.Corner) -> str:
    """Both kinds at pre_layout 0 and 1 in one op deck, each device biased on its own nodes."""
    lines = ["pre_layout allowance of one device", corner.header().rstrip("\n"),
             f"VDD vdd 0 {corner.vdd:g}", f"VBIAS mid 0 {BIAS_V:g}"]
    for kind in ("nmos", "pmos"):
        rail = "0" if kind == "nmos" else "vdd"
        for pre_layout in (0, 1):
            lines.append(f"{device_name(kind, pre_layout)} mid mid {rail} {rail} sg13_lv_{kind} "
                         f"w={PROBE_W_UM:g}u l={PROBE_L_UM:g}u ng=1 m=1 pre_layout={pre_layout}")
    names = [op_variable(kind, pre_layout, variable) for kind in ("nmos", "pmos") for pre_layout in (0, 1)
             for variable in OP_VARIABLES]
    lines += [".control", "set num_threads=1", "op"] + [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")


def printed_values(text: str, names) -> dict[str, float]:
    """The value of each named vector from ngspice's print lines. ngspice prints nothing for an unknown
    device variable, so a name without its line fails, as does a repeated or unreadable one."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in found:
            raise AllowanceError(f"{name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise AllowanceError(f"cannot read '{line.strip()}' as NAME = NUMBER") from None
        if not math.isfinite(value):
            raise AllowanceError(f"'{line.strip()}' is not a finite number")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise AllowanceError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


@dataclass(frozen=True)
class GateCaps:
    """One device's gate capacitances in fF, whole (intrinsic and both overlaps) and toward the drain."""

    whole: float
    to_drain: float


def gate_caps(values: dict[str, float], kind: str, pre_layout: int) -> GateCaps:
    def value(variable):
        return values[op_variable(kind, pre_layout, variable)] * 1e15

    return GateCaps(value("cgg") + value("cgsol") + value("cgdol"), value("cgd") + value("cgdol"))


def allowance(values: dict[str, float], kind: str, width_um: float = PROBE_W_UM) -> dict[str, float]:
    """What pre_layout=1 adds to the gate of one device, per um of gate width, and its share of the whole."""
    with_it, without = gate_caps(values, kind, 1), gate_caps(values, kind, 0)
    if not with_it.whole > 0 or not without.whole > 0:
        raise AllowanceError(f"{kind}: gate capacitance {with_it.whole:g} / {without.whole:g} fF is not positive")
    added = with_it.whole - without.whole
    return {"whole_ff_per_um": with_it.whole / width_um, "bare_ff_per_um": without.whole / width_um,
            "allowance_ff_per_um": added / width_um, "share": added / with_it.whole,
            "to_drain_ff_per_um": (with_it.to_drain - without.to_drain) / width_um}


def run_op(corner: delay.Corner, runs: Path = RUNS) -> dict[str, dict[str, float]]:
    log = sim.run_ngspice(op_deck(corner), Path(runs) / "op", "op")
    names = [op_variable(kind, pre_layout, variable) for kind in ("nmos", "pmos") for pre_layout in (0, 1)
             for variable in OP_VARIABLES]
    values = printed_values(log.read_text(), names)
    found = {kind: allowance(values, kind) for kind in ("nmos", "pmos")}
    for kind, figures in found.items():
        print(f"  op {kind}: allowance {figures['allowance_ff_per_um']:.3f} fF/um, "
              f"{figures['share']:.0%} of {figures['whole_ff_per_um']:.3f} fF/um", flush=True)
    return found


# one delay stage into each tap buffer

def buffer_sizes(design: dict, fingers: int) -> dict:
    """The tap buffer of the design with its whole width over the given number of fingers."""
    size = design_file.sizes(design, "tap_buffer", ("wn", "wp", "l", "nf"))
    return {"wn": round(size["wn"] * size["nf"] / fingers, 4), "wp": round(size["wp"] * size["nf"] / fingers, 4),
            "l": size["l"], "nf": fingers}


def stage_deck(design: dict, corner: delay.Corner) -> str:
    """For each buffer, an input stage shapes the edge into the stage under test, whose output drives the next
    stage and the buffer, and the buffer drives a NAND2 and a NOR2 input as an inner tap does."""
    stage = design_file.sizes(design, "delay", ("wn", "wp", "l", "nf"))
    cells = [inverter.make(**stage, name="probe_stage"),
             nand2.make(**design_file.sizes(design, "nand2", ("wn", "wp", "l")), name="probe_nand2"),
             nor2.make(**design_file.sizes(design, "nor2", ("wn", "wp", "l")), name="probe_nor2")]
    cells += [inverter.make(**buffer_sizes(design, fingers), name=f"probe_buffer_nf{fingers}")
              for fingers in BUFFER_FINGERS]
    lines = ["one delay stage into the tap buffer", corner.header().rstrip("\n")]
    lines += [spice.subckt(cell.name, cell.ports, cell.device_lines) for cell in cells]
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
              f"VIN in 0 PULSE(0 {{vdd}} {PROBE_PERIOD_S / 4:g} {PROBE_EDGE_S:g} {PROBE_EDGE_S:g} "
              f"{PROBE_PERIOD_S / 2 - PROBE_EDGE_S:g} {PROBE_PERIOD_S:g})"]
    for fingers in BUFFER_FINGERS:
        k = f"nf{fingers}"
        lines += [f"Xdrive_{k} in a_{k} VDD VSS probe_stage", f"Xstage_{k} a_{k} t_{k} VDD VSS probe_stage",
                  f"Xnext_{k} t_{k} n_{k} VDD VSS probe_stage", f"Xbuffer_{k} t_{k} b_{k} VDD VSS probe_buffer_{k}",
                  f"Xnand_{k} b_{k} VDD y_{k} VDD VSS probe_nand2", f"Xnor_{k} VSS b_{k} z_{k} VDD VSS probe_nor2"]
    saved = " ".join(f"v(a_nf{fingers}) v(t_nf{fingers})" for fingers in BUFFER_FINGERS)
    lines += [".control", "set num_threads=1", f"tran 0.5p {2 * PROBE_PERIOD_S:g}", f"write stage.raw {saved}",
              ".endc", ".end"]
    return "\n".join(lines).replace("{vdd}", f"{corner.vdd:g}") + "\n"


def edge_delays(time, stage_in, stage_out, vdd: float, start: float) -> dict[str, float]:
    """The stage's falling delay (input rising, output falling) and rising delay, in ps, for the first input
    edge of each direction after start."""
    level = vdd / 2
    inputs = [(t, d) for t, d in crossings(time, stage_in, level) if t > start]
    outputs = crossings(time, stage_out, level)
    found = {}
    for name, direction in (("fall_ps", 1), ("rise_ps", -1)):
        edge = next((t for t, d in inputs if d == direction), None)
        if edge is None:
            raise AllowanceError(f"the stage's input has no {'rising' if direction > 0 else 'falling'} edge "
                                 f"after {start * 1e9:g} ns")
        answer = next((t for t, d in outputs if d == -direction and t > edge), None)
        if answer is None:
            raise AllowanceError(f"the stage's output does not answer the input edge at {edge * 1e9:.3f} ns")
        found[name] = (answer - edge) * 1e12
    return found


def run_stage(design: dict, corner: delay.Corner, runs: Path = RUNS) -> dict[str, dict]:
    folder = Path(runs) / "stage"
    sim.run_ngspice(stage_deck(design, corner), folder, "stage")
    wanted = [f"v({node}_nf{fingers})" for fingers in BUFFER_FINGERS for node in ("a", "t")]
    try:
        vectors = read_vectors(folder / "stage.raw", ["time"] + wanted, foreign="(?!)", least=100)
    except VectorError as error:
        raise AllowanceError(str(error)) from error
    time = np.abs(vectors["time"])
    found = {}
    for fingers in BUFFER_FINGERS:
        # judge the second period, after the first has set every node
        figures = edge_delays(time, vectors[f"v(a_nf{fingers})"], vectors[f"v(t_nf{fingers})"], corner.vdd,
                              PROBE_PERIOD_S)
        found[f"nf{fingers}"] = dict(figures, buffer=buffer_sizes(design, fingers))
        print(f"  stage into the {fingers}-finger buffer: fall {figures['fall_ps']:.1f} ps, "
              f"rise {figures['rise_ps']:.1f} ps", flush=True)
    return found


# extracted netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    parameters: dict

    def width_um(self) -> float:
        value = value_of(self.parameters.get("w", ""))
        if value is None or not value > 0:
            raise AllowanceError(f"{self.name}: no positive width in w={self.parameters.get('w')}")
        return value * 1e6


@dataclass
class Extracted:
    path: Path
    capacitors: list[tuple[str, str, float]]
    devices: list[Device]
    nodes: set[str]

    def pieces(self, net: str) -> set[str]:
        found = {node for node in self.nodes if is_piece(node, net)}
        if not found:
            raise AllowanceError(f"{self.path}: no net {net}")
        return found

    def coupling_ff(self, first: str, second: str) -> float:
        """Sum of the capacitors between pieces of two nets; no such capacitor fails."""
        self.pieces(first), self.pieces(second)
        values = [farads for a, b, farads in self.capacitors
                  if (is_piece(a, first) and is_piece(b, second)) or (is_piece(a, second) and is_piece(b, first))]
        if not values:
            raise AllowanceError(f"{self.path}: no capacitor between {first} and {second}")
        return sum(values) * 1e15

    def total_ff(self, net: str) -> float:
        """Sum of the capacitors from pieces of a net to any other net."""
        self.pieces(net)
        values = [farads for a, b, farads in self.capacitors if is_piece(a, net) != is_piece(b, net)]
        if not values:
            raise AllowanceError(f"{self.path}: no capacitor on net {net}")
        return sum(values) * 1e15

    def gated(self, model: str, gate: str, terminal: str | None = None) -> list[Device]:
        """The devices of a model whose gate is a piece of gate (and one of whose channel ends is a piece of
        terminal); none fails."""
        found = [device for device in self.devices if device.model == model and is_piece(device.gate, gate)
                 and (terminal is None or is_piece(device.drain, terminal) or is_piece(device.source, terminal))]
        if not found:
            raise AllowanceError(f"{self.path}: no {model} with its gate on {gate}"
                                 f"{'' if terminal is None else ' and a channel end on ' + terminal}")
        return found


def read_extracted(path: Path) -> Extracted:
    """Capacitors and MOS devices of a flat extracted netlist; an R, C or X line that cannot be read fails, and
    so does any other element."""
    path = Path(path)
    if not path.is_file():
        raise AllowanceError(f"{path}: no such netlist")
    capacitors, devices, nodes = [], [], set()
    try:
        lines = logical_lines(path.read_text(), path)
    except (VectorError, UnicodeDecodeError) as error:
        raise AllowanceError(f"{path}: {error}") from error
    for number, line in lines:
        where = f"{path}:{number}"
        kind = line[0].lower()
        if kind == ".":
            continue
        fields = split_element(line)
        if kind not in "rcx" or fields is None:
            raise AllowanceError(f"{where}: cannot read '{line}'")
        positional, parameters = fields
        if kind in "rc":
            value = value_of(positional[3]) if len(positional) == 4 else None
            if value is None or not (math.isfinite(value) and value >= 0):
                raise AllowanceError(f"{where}: cannot read '{line}' as {kind.upper()}name node node value")
            if kind == "c":
                capacitors.append((positional[1], positional[2], value))
            nodes.update(positional[1:3])
            continue
        if len(positional) < 3:
            raise AllowanceError(f"{where}: cannot read '{line}' as Xname nodes model")
        model, terminals = positional[-1], positional[1:-1]
        if model in MOS_MODELS:
            if len(terminals) != 4:
                raise AllowanceError(f"{where}: {model} with {len(terminals)} terminals, not 4")
            devices.append(Device(positional[0], model, *terminals[:3], parameters))
        nodes.update(terminals)
    if not capacitors:
        raise AllowanceError(f"{path}: no capacitors; the extraction must hold its wiring capacitance")
    if not devices:
        raise AllowanceError(f"{path}: no MOS devices")
    return Extracted(path, capacitors, devices, nodes)


def extract(config: str, cell: str, runs: Path = RUNS) -> Path:
    """signoff's extraction of one cell into the run folder."""
    folder = Path(runs) / "extracted"
    done = subprocess.run(["signoff", "extract", config, cell, "--to", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    if done.returncode or not path.is_file():
        raise AllowanceError(f"signoff extract {config} {cell} failed (exit {done.returncode}):\n"
                             f"{done.stdout[-1500:]}{done.stderr[-1500:]}")
    print(f"  extracted {cell}: {path}", flush=True)
    return path


def tap_inputs(design: dict) -> list[tuple[str, str]]:
    """(tap, the net on its stage's gate) of each tap of the delay line."""
    stages = design_file.sizes(design, "delay", ("stages",))["stages"]
    return [(f"t{k}", "clk_d" if k == 0 else f"t{k - 1}") for k in range(stages + 1)]


def tap_couplings(extracted: Extracted, design: dict) -> list[dict]:
    """Each tap's extracted wiring from its stage's gate to its drain, and per um of the stage's width."""
    found = []
    for tap, gate in tap_inputs(design):
        width = sum(device.width_um() for model in MOS_MODELS for device in extracted.gated(model, gate, tap))
        farads = extracted.coupling_ff(gate, tap)
        found.append({"tap": tap, "gate": gate, "width_um": width, "ff": farads, "ff_per_um": farads / width})
    return found


def extremes(rows: list[dict], key: str) -> tuple[dict, dict]:
    """The rows with the least and the largest value of key; the first of equal ones."""
    if not rows:
        raise AllowanceError("no rows to compare")
    return min(rows, key=lambda row: row[key]), max(rows, key=lambda row: row[key])


def shaping_gate(extracted: Extracted, design: dict, part: str = "mp2") -> dict:
    """A shaping device's gate net: its extracted width, coupling to X and whole capacitance."""
    kind = next(kind for name, kind, _, _ in block.LOBES if name == part)
    size = design_file.sizes(design, part, ("w", "nf"))
    net = f"g{part}"
    width = sum(device.width_um() for device in extracted.gated(f"sg13_lv_{kind}", net, "x"))
    if not math.isclose(width, size["w"] * size["nf"], rel_tol=1e-6):
        raise AllowanceError(f"{extracted.path}: {part}'s extracted gate width {width:g} um, not the design's "
                             f"{size['w'] * size['nf']:g} um")
    return {"part": part, "kind": kind, "width_um": width, "to_x_ff": extracted.coupling_ff(net, "x"),
            "total_ff": extracted.total_ff(net)}


def device_gate(extracted: Extracted, model: str = "sg13_lv_nmos") -> dict:
    """The gate-to-drain and gate-to-source capacitance of a single-device cell with ports D, G and S."""
    width = sum(device.width_um() for device in extracted.gated(model, "g"))
    drain, source = extracted.coupling_ff("g", "d"), extracted.coupling_ff("g", "s")
    return {"width_um": width, "to_drain_ff": drain, "to_source_ff": source,
            "ff_per_um": (drain + source) / width}


# the block with each tap buffer and with the drawn junction areas

AREA_KEYS = ("as", "ad", "ps", "pd")


def drawn_areas(extracted: Extracted, design: dict, part: str) -> list[str]:
    """The device lines of a gate part with the junction areas and perimeters that the layout draws. Every
    instance of the part must draw the same, since all share one subcircuit."""
    cell = block.parts(design)[part]
    instances = [line.split() for line in block.top_lines(design) if line.split()[-1] == cell.name]
    if not instances:
        raise AllowanceError(f"the block has no instance of {cell.name}")
    lines = []
    for line in cell.device_lines:
        fields = line.split()
        name, nets, model = fields[0], fields[1:5], fields[5]
        areas = None
        for instance in instances:
            ports = dict(zip(cell.ports, instance[1:-1]))
            drain, gate, source = (ports.get(net, f"{instance[0]}_{net}").lower() for net in nets[:3])
            matches = [device for device in extracted.gated(model, gate)
                       if {is_piece(device.drain, drain), is_piece(device.source, drain)} == {True, False}
                       and {is_piece(device.drain, source), is_piece(device.source, source)} == {True, False}]
            if len(matches) != 1:
                raise AllowanceError(f"{extracted.path}: {len(matches)} devices for {instance[0]}.{name} "
                                     f"({model}, gate {gate}, drain {drain}, source {source}), not 1")
            device = matches[0]
            missing = [key for key in AREA_KEYS if value_of(device.parameters.get(key, "")) is None]
            if missing:
                raise AllowanceError(f"{extracted.path}: {device.name} has no {', '.join(missing)}")

            # swap the ends where the layout names the schematic's drain its source
            flipped = is_piece(device.source, drain)
            drawn = {key: device.parameters[{"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if flipped else key]
                     for key in AREA_KEYS}
            if areas is not None and any(value_of(drawn[key]) != value_of(areas[key]) for key in AREA_KEYS):
                raise AllowanceError(f"{cell.name}.{name}: the instances draw different junctions "
                                     f"({areas} and {drawn})")
            areas = drawn
        lines.append(f"{line} " + " ".join(f"{key}={areas[key]}" for key in AREA_KEYS))
    return lines


def netlist_with(design: dict, lines: dict[str, list[str]]) -> str:
    """The block's netlist with the device lines of some parts replaced."""
    cells = block.parts(design)
    text = ["* uwb_pg schematic netlist with the NAND2 and NOR2 junction areas drawn in the layout, written by "
            f"`{COMMAND}`\n"]
    for part, cell in cells.items():
        text.append(spice.subckt(cell.name, cell.ports, lines.get(part, cell.device_lines)))
    text.append(spice.subckt("uwb_pg", block.ports(design), block.top_lines(design)))
    return "\n".join(text)


def with_buffer(design: dict, fingers: int) -> dict:
    changed = copy.deepcopy(design)
    changed["tap_buffer"].update(buffer_sizes(design, fingers))
    return changed


def run_block(design: dict, extracted: Extracted, corner: delay.Corner, workers: int,
              runs: Path = RUNS) -> dict[str, dict]:
    """The pulse bench at tt on the schematic with each tap buffer and with the drawn gate junctions."""
    patched = Path(runs) / "drawn_areas.spice"
    patched.write_text(netlist_with(design, {part: drawn_areas(extracted, design, part) for part in ("nand2", "nor2")}))
    jobs = [(f"buffer_nf{fingers}", with_buffer(design, fingers), corner) for fingers in BUFFER_FINGERS]
    jobs.append(("drawn_areas", patched, corner))
    raws = delay.run_all(jobs, workers, Path(runs) / "block")
    found = {}
    for name, _, _ in jobs:
        figures = delay.pulse_figures(raws[name], corner.vdd)
        found[name] = {key: figures[key] for key in ("fpeak_ghz", "vpp_mv", "bw10_mhz", "energy_pj")}
        print(f"  block {name}: fpeak {figures['fpeak_ghz']:.3f} GHz, vpp {figures['vpp_mv']:.0f} mV", flush=True)
    return found


# run and report

def run_name(argv: list[str]) -> str:
    """The command, sources, date and signoff version of this run; a tool that cannot answer fails."""
    answers = [runs.answer("git", "describe", "--always", "--dirty", root=ROOT),
               runs.answer("signoff", "--version", root=ROOT)]
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    return f"`{' '.join([COMMAND] + argv)}` on the sources of {answers[0]}, {date}, {answers[1]}"


def run(argv: list[str], workers: int, runs: Path = RUNS) -> dict:
    design = design_file.load()
    tt = delay.corners()["tt"]
    Path(runs).mkdir(parents=True, exist_ok=True)
    results = {"run": run_name(argv), "workers": workers, "stage": design_file.sizes(design, "delay", ("wn", "wp"))}

    print("operating point of one device", flush=True)
    results["op"] = run_op(tt, runs)

    print("one delay stage into each tap buffer", flush=True)
    results["stage_delay"] = run_stage(design, tt, runs)

    print("extracted gate capacitance", flush=True)
    block_path = extract("signoff/uwb_pg.toml", "uwb_pg", runs)
    ring_path = extract("signoff/primitives.toml", "nmos_ptap_ring", runs)
    extracted = read_extracted(block_path)
    results["taps"] = tap_couplings(extracted, design)
    results["mp2"] = shaping_gate(extracted, design, "mp2")
    results["ring"] = device_gate(read_extracted(ring_path))

    print("the block at tt", flush=True)
    results["block"] = run_block(design, extracted, tt, workers, runs)
    return results


def report(results: dict) -> str:
    op, taps, mp2, ring = results["op"], results["taps"], results["mp2"], results["ring"]
    stage = results["stage"]
    least, largest = extremes(taps, "ff")
    text = [f"Run: {results['run']}, one core each ngspice run, {results['workers']} at a time, at tt.", ""]

    # operating point
    text += [f"Operating point of one {PROBE_W_UM:g} um by {PROBE_L_UM:g} um device, gate and drain at "
             f"{BIAS_V:g} V, with the kit's PSP variables (cgg with both overlaps, cgsol and cgdol):", "",
             "| device | gate, pre_layout=1 (fF/um) | gate, pre_layout=0 (fF/um) | allowance (fF/um) | "
             "of the whole | allowance to the drain (fF/um) |",
             "|---|---|---|---|---|---|"]
    for kind in ("nmos", "pmos"):
        f = op[kind]
        text.append(f"| {kind.upper()} | {f['whole_ff_per_um']:.3f} | {f['bare_ff_per_um']:.3f} | "
                    f"{f['allowance_ff_per_um']:.3f} | {f['share'] * 100:.0f} % | {f['to_drain_ff_per_um']:.3f} |")

    # stage probe
    text += ["", f"One delay stage (wn {stage['wn']:g}, wp {stage['wp']:g} um), driven by a stage of its own size "
             "and loaded by the next stage and the tap buffer, which drives a NAND2 and a NOR2 input:", "",
             "| tap buffer | stage falling delay (ps) | stage rising delay (ps) |", "|---|---|---|"]
    for fingers in BUFFER_FINGERS:
        f = results["stage_delay"][f"nf{fingers}"]
        b = f["buffer"]
        text.append(f"| {fingers} x {b['wn']:g} / {b['wp']:g} um | {f['fall_ps']:.1f} | {f['rise_ps']:.1f} |")

    # block
    text += ["", "The pulse bench on the schematic (pre_layout=1):", "",
             "| schematic | fpeak (GHz) | vpp (mV) | bw10 (MHz) | energy (pJ) |", "|---|---|---|---|---|"]
    labels = {f"buffer_nf{fingers}": f"tap buffer of {fingers} finger{'s' if fingers > 1 else ''}"
              for fingers in BUFFER_FINGERS}
    labels["drawn_areas"] = "NAND2 and NOR2 with the layout's junction areas"
    for name, f in results["block"].items():
        text.append(f"| {labels[name]} | {f['fpeak_ghz']:.3f} | {f['vpp_mv']:.0f} | {f['bw10_mhz']:.0f} | "
                    f"{f['energy_pj']:.2f} |")

    # extraction
    text += ["", "Extracted wiring capacitance:", "", "| reading | fF | fF per um of gate width |", "|---|---|---|"]
    for row in taps:
        text.append(f"| stage of {row['tap']}, gate ({row['gate']}) to drain | {row['ff']:.3f} | "
                    f"{row['ff_per_um']:.3f} |")
    text += [f"| MP2 gate, {mp2['width_um']:g} um, to X | {mp2['to_x_ff']:.2f} | "
             f"{mp2['to_x_ff'] / mp2['width_um']:.3f} |",
             f"| MP2 gate net, in all | {mp2['total_ff']:.2f} | {mp2['total_ff'] / mp2['width_um']:.3f} |",
             f"| MP2's allowance from the operating point | "
             f"{op[mp2['kind']]['allowance_ff_per_um'] * mp2['width_um']:.1f} | "
             f"{op[mp2['kind']]['allowance_ff_per_um']:.3f} |",
             f"| nmos_ptap_ring, {ring['width_um']:g} um, gate to drain | {ring['to_drain_ff']:.3f} | |",
             f"| nmos_ptap_ring, gate to source | {ring['to_source_ff']:.3f} | |",
             f"| nmos_ptap_ring, gate to drain and source | {ring['to_drain_ff'] + ring['to_source_ff']:.3f} | "
             f"{ring['ff_per_um']:.3f} |"]
    text += ["", f"The taps' gate-to-drain wiring runs from {least['ff']:.3f} fF ({least['tap']}) to "
             f"{largest['ff']:.3f} fF ({largest['tap']})."]
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=COMMAND, description="the kit's pre_layout allowance on one device, one "
                                     "delay stage into each tap buffer, the block at tt with each buffer and with "
                                     "the drawn gate junctions, and the extracted gate capacitance")
    parser.add_argument("--workers", type=int, default=1, help="block runs at a time, one folder and core each")
    parser.add_argument("--doc", type=Path, help="put the tables between this command's markers in a document")
    parser.add_argument("--results", type=Path, help="report the results file of an earlier run instead of running")
    args = parser.parse_args(argv)

    try:
        if args.results:
            results = json.loads(args.results.read_text())
        else:
            results = run(argv, args.workers)
            RESULTS.write_text(json.dumps(results, indent=1) + "\n")
            print(f"wrote {RESULTS}", flush=True)
        text = report(results)
    except (AllowanceError, runs.RunError, delay.SizingError, RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"allowance: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.doc:
        design_file.write_doc_part(COMMAND, text, args.doc)
        print(f"wrote the tables into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
