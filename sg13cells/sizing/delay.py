"""Delay-stage sizing of uwb_pg"""

import argparse
import copy
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .. import sim
from ..blocks import uwb_pg as block
from ..measure import hold, pulse
from ..measure.chain import crossings
from ..measure.vectors import VectorError
from .. import design as design_file

ROOT = design_file.ROOT
BENCH = ROOT / "benches" / "pulse.sp"
LIMITS = ROOT / "signoff" / "uwb_pg.limits.toml"
RUNS = ROOT / "build" / "runs" / "delay"
COMMAND = "python -m sg13cells.sizing.delay --write"
PERIOD = 10e-9
RECORDED = 2
FIGURES = ("vpp_mv", "fpeak_ghz", "bw10_mhz", "energy_pj", "x_drift_mv", "fall_ratio")

# the geometric centre of the 3.1 to 5.1 GHz band, so that fpeak can move by the same ratio either way
TARGET_GHZ = math.sqrt(3.1 * 5.1)

# candidate stages: nmos finger widths, pmos-to-nmos width ratios, one length
STAGE_WN = (0.5, 0.55, 0.6)
STAGE_RATIO = tuple(round(1.9 + 0.05 * k, 2) for k in range(13))
STAGE_L = 0.13

# off-current a um of width at ff, 125 C, 1.2 V from inverter-chain probes of the plan, for the hand column
OFF_NA_PER_UM = {"nmos": 12.6, "pmos": 11.0}


class SizingError(Exception):
    """A sizing run gave no usable figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    res: str
    temp: float
    vdd: float
    seed: int | None = None
    code: int | None = None

    def header(self) -> str:
        text = sim.header(self.process, self.temp, self.vdd, self.cap, self.res, mismatch=self.seed is not None)
        if self.seed is not None:
            text += f".options seed={self.seed}\n"

        # the benches' TRIM sources read the code, and a deck without one fails
        if self.code is not None:
            text += f".param code={self.code}\n"
        return text


@dataclass
class Result:
    name: str
    corner: str
    stage: dict
    figures: dict = field(default_factory=dict)
    taps_ps: list = field(default_factory=list)

    @property
    def stage_delays_ps(self) -> list[float]:
        return [b - a for a, b in zip(self.taps_ps, self.taps_ps[1:])]

    @property
    def stage_delay_ps(self) -> float:
        return float(np.mean(self.stage_delays_ps))


def sizing_code(design: dict | None = None) -> int:
    """The trim code of the schematic runs here: the middle of the range, so that the stage is sized with as
    much trim left above as below."""
    design = design if design is not None else design_file.load()
    bits = design_file.sizes(design, "trim_load", ("bits",))["bits"]
    return 2 ** (bits - 1)


def corners(path: Path = LIMITS, code: int | None = None) -> dict[str, Corner]:
    """The corners of the locked specification, by name, with the trim code (default the sizing code)."""
    code = sizing_code() if code is None else code
    with Path(path).open("rb") as handle:
        limits = tomllib.load(handle)
    found = {}
    for entry in limits.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], entry.get("cap", "typ"),
                                      entry.get("res", "typ"), float(entry["temp"]), float(entry["vdd"]),
                                      code=code)
    if not found:
        raise SizingError(f"{path}: no [[corner]] entries")
    return found


def with_stage(design: dict, stage: dict) -> dict:
    """A copy of the design with the delay stage replaced."""
    changed = copy.deepcopy(design)
    changed["delay"].update(stage)
    return changed


def bench_deck(corner: Corner, netlist: Path, bench: Path) -> str:
    """A bench at a corner as a deck for ngspice -r: its control block turned into .tran and .save cards, with
    the delay line's taps saved too. In batch mode ngspice deletes the -r raw file of a deck that has a control
    block, and SimRunner always passes -r. A bench whose analysis is a card of its own ('run' in the block)
    keeps it."""
    bench = Path(bench)
    deck = bench.read_text()
    control = re.search(r"^\.control\n(.*?)^\.endc\n", deck, re.M | re.S)
    if not control:
        raise SizingError(f"{bench}: no control block")
    lines = [line for line in map(str.strip, control.group(1).splitlines()) if line and not line.startswith("*")]
    tran = [line[len("tran "):] for line in lines if line.startswith("tran ")]
    write = [line[len(f"write {bench.stem}.raw "):] for line in lines if line.startswith(f"write {bench.stem}.raw ")]
    if len(write) != 1 or len(tran) + lines.count("run") != 1:
        raise SizingError(f"{bench}: the control block needs one 'tran' or 'run' line and one "
                          f"'write {bench.stem}.raw' line")

    # refuse control lines that the cards would drop
    # num_threads goes with the block; ngspice_env holds OpenMP at one thread instead.
    other = [line for line in lines if line not in ("set num_threads=1", "run")
             and not line.startswith(("tran ", f"write {bench.stem}.raw "))]
    if other:
        raise SizingError(f"{bench}: the control block's '{other[0]}' has no card")
    taps = " ".join(f"v(xdut.t{k})" for k in range(5))

    # put the expression of each .csparam vector in place of its $& reference, since a card takes braces
    cards = ""
    if tran:
        vectors = dict(re.findall(r"^\.csparam\s+(\w+)\s*=\s*(\{.*\})\s*$", deck, re.M))
        arguments = re.sub(r"\$&(\w+)", lambda match: vectors.get(match[1], match[0]), tran[0])
        if "$&" in arguments:
            raise SizingError(f"{bench}: 'tran {tran[0]}' names a vector with no .csparam line")
        cards = f".tran {arguments}\n"
    cards += f".save {write[0]} {taps}\n"
    return sim.assemble(deck[:control.start()] + cards + deck[control.end():], corner.header(), [netlist])


def pulse_deck(corner: Corner, netlist: Path) -> str:
    """The pulse bench at a corner, as bench_deck makes it."""
    return bench_deck(corner, netlist, BENCH)


def netlist_text(design) -> str:
    """The block's netlist: a design's, or a netlist file's own text."""
    return Path(design).read_text() if isinstance(design, (str, Path)) else block.netlist(design)


def run_all(jobs: list[tuple], workers: int = 2, runs: Path = RUNS) -> dict[str, Path]:
    """Run a bench for each (name, design, corner) or (name, design, corner, bench) through spicelib's
    SimRunner, the pulse bench where a job names none. The design is a design's tables or a netlist file.
    Each worker has its own run folder and runs one ngspice at a time; returns each job's raw file."""
    from spicelib.sim.sim_runner import SimRunner

    # give each worker its folder and runner
    names = [job[0] for job in jobs]
    if len(set(names)) != len(names):
        raise SizingError("job names must differ")
    workers = max(1, min(workers, len(jobs)))
    folders = [sim.run_folder(Path(runs) / f"worker{w}") for w in range(workers)]
    runners = [SimRunner(simulator=sim.kit_ngspice(), parallel_sims=1, output_folder=folder, cwd=folder)
               for folder in folders]

    # deal the jobs round the workers
    raws = {}
    with sim.ngspice_environment():
        for k, (name, design, corner, *bench) in enumerate(jobs):
            folder = folders[k % workers]
            netlist = folder / f"{name}.spice"
            netlist.write_text(netlist_text(design))
            # stage the deck apart, because SimRunner copies it into the output folder
            deck = folder / "decks" / f"{name}.net"
            deck.parent.mkdir(exist_ok=True)
            deck.write_text(bench_deck(corner, netlist, bench[0] if bench else BENCH))
            runners[k % workers].run(deck, run_filename=deck.name, exe_log=True)
            raws[name] = folder / f"{name}.raw"
            print(f"  queued {name} in {folder.name}", flush=True)
        for runner in runners:
            runner.wait_completion()

    # fail on any run without its raw file or with an error in its log
    for name, raw in raws.items():
        log = raw.with_suffix(".log")
        text = log.read_text() if log.is_file() else ""
        if not raw.is_file() or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
            raise SizingError(f"run {name} failed: {raw} missing or errors in {log}:\n{text[-1500:]}")
    return raws


def last_edge(raw_path: Path, vdd: float, period: float = PERIOD):
    """The raw file, its time axis and the last rising clock edge whose period the run completes."""
    raw = RawRead(raw_path, verbose=False)
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    clock = [t for t, direction in crossings(time, raw.get_trace("v(clk)").get_wave(), vdd / 2) if direction > 0]
    clock = [t for t in clock if t + period <= time[-1] * (1 + 1e-9)]
    if not clock:
        raise SizingError(f"{raw_path}: no complete clock period")
    return raw, time, clock[-1]


def tap_times(raw_path: Path, vdd: float, period: float = PERIOD) -> list[float]:
    """Crossing times of taps t0..t4 through vdd/2 after the last complete rising clock edge, in ps."""
    raw, time, start = last_edge(raw_path, vdd, period)
    found = []
    for k in range(5):
        edges = [t for t, _ in crossings(time, raw.get_trace(f"v(xdut.t{k})").get_wave(), vdd / 2)
                 if start < t < start + period / 2]
        if not edges:
            raise SizingError(f"{raw_path}: tap t{k} does not switch after the clock edge at {start * 1e9:.3f} ns")
        found.append((edges[0] - start) * 1e12)
    return found


def x_level(raw_path: Path, vdd: float, period: float = PERIOD) -> float:
    """V(x) at the last complete rising clock edge, where X rests between pulses."""
    raw, time, start = last_edge(raw_path, vdd, period)
    return float(np.interp(start, time, np.asarray(raw.get_trace("v(x)").get_wave(), dtype=float)))


def pulse_figures(raw: Path, vdd: float, recorded: int = RECORDED, period: float = PERIOD) -> dict[str, float]:
    """The figures of the pulse bench's post script for one raw file."""
    try:
        figures = pulse.measure(raw, f"{period:g}", recorded, vdd)
    except VectorError as error:
        raise SizingError(f"pulse measurement of {raw} failed: {error}") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SizingError(f"pulse measurement of {raw} gave no {', '.join(missing)}")
    return figures


def simulate(jobs: list[tuple[str, dict, Corner]], workers: int, runs: Path = RUNS) -> list[Result]:
    raws = run_all(jobs, workers, runs)
    results = []
    for name, design, corner in jobs:
        figures = dict(pulse_figures(raws[name], corner.vdd), x_rest_v=x_level(raws[name], corner.vdd))
        result = Result(name, corner.name, dict(design["delay"]), figures, tap_times(raws[name], corner.vdd))
        print(f"  {name}: fpeak {result.figures['fpeak_ghz']:.3f} GHz, stage {result.stage_delay_ps:.1f} ps, "
              f"vpp {result.figures['vpp_mv']:.0f} mV", flush=True)
        results.append(result)
    return results


def candidates(design: dict) -> list[dict]:
    """Stage sizes of the sweep, each with the design's own finger count."""
    # snap the pmos width to the 5 nm grid
    return [{"wn": wn, "wp": round(round(wn * ratio * 200) / 200, 3), "l": STAGE_L, "nf": design["delay"]["nf"]}
            for wn in STAGE_WN for ratio in STAGE_RATIO]


# how far from its aim the chosen fpeak may lie before the sweep counts as missing the aim
AIM_TOLERANCE = 0.02


def choose(results: list[Result], target: float = TARGET_GHZ) -> Result:
    """The result whose fpeak lies nearest the target; of two equally near, the one with the smaller spread
    between its rising and falling stage delays. A target outside the sweep's reach fails."""
    if not results:
        raise SizingError("no sweep result to choose from")
    peaks = [r.figures["fpeak_ghz"] for r in results]
    if min(abs(p / target - 1) for p in peaks) > AIM_TOLERANCE:
        raise SizingError(f"no stage of the sweep comes within {AIM_TOLERANCE:.0%} of {target:.3f} GHz "
                          f"(fpeak {min(peaks):.3f} to {max(peaks):.3f} GHz): widen the sweep")

    def key(result: Result):
        delays = result.stage_delays_ps
        skew = abs(np.mean(delays[0::2]) - np.mean(delays[1::2]))
        return (round(abs(result.figures["fpeak_ghz"] - target), 3), skew)

    return min(results, key=key)


def sweep(design: dict, workers: int = 2) -> list[Result]:
    """The candidate stages at tt."""
    tt = corners()["tt"]
    jobs = [(f"sweep{k:02d}", with_stage(design, stage), tt) for k, stage in enumerate(candidates(design))]
    print(f"sweep: {len(jobs)} stages at tt", flush=True)
    return simulate(jobs, workers)


def at_corners(design: dict, workers: int = 2, tag: str = "corner") -> list[Result]:
    """The design at every corner of the specification."""
    jobs = [(f"{tag}_{name}", design, corner) for name, corner in corners().items()]
    print(f"corners: {len(jobs)} runs", flush=True)
    return simulate(jobs, workers)


def margin(low_ghz: float, high_ghz: float) -> float:
    """Least relative distance of the lowest and highest fpeak from the band's edges; negative outside."""
    return min(low_ghz / 3.1 - 1, 1 - high_ghz / 5.1)


def retarget(target: float, low_ghz: float, high_ghz: float, centre_ghz: float = TARGET_GHZ) -> float:
    """The tt aim that puts the geometric mean of the corner extremes on centre_ghz (the band's centre, or that
    over the layout's ratio), assuming that every corner's fpeak moves in proportion to tt's."""
    return target * centre_ghz / math.sqrt(low_ghz * high_ghz)


def schematic_centre(layout_ratio: float) -> float:
    """Where the schematic's fpeak must sit so that the extracted layout's lands on the band's centre, given the
    extracted tt fpeak over the schematic's of the last round."""
    if not (math.isfinite(layout_ratio) and 0.5 <= layout_ratio <= 2.0):
        raise SizingError(f"layout ratio {layout_ratio:g}: the extracted over the schematic fpeak must lie in 0.5..2")
    return TARGET_GHZ / layout_ratio


@dataclass
class Attempt:
    target: float
    chosen: Result
    corners: list[Result]

    # extracted over schematic fpeak, which scales the margin to what the layout is expected to give
    layout_ratio: float = 1.0

    @property
    def low(self) -> Result:
        return min(self.corners, key=lambda r: r.figures["fpeak_ghz"])

    @property
    def high(self) -> Result:
        return max(self.corners, key=lambda r: r.figures["fpeak_ghz"])

    @property
    def margin(self) -> float:
        return margin(self.low.figures["fpeak_ghz"] * self.layout_ratio,
                      self.high.figures["fpeak_ghz"] * self.layout_ratio)


def centre(design: dict, results: list[Result], workers: int = 2, attempts: int = 3,
           centre_ghz: float = TARGET_GHZ) -> list[Attempt]:
    """Aim tt at centre_ghz, run every corner, and re-aim from the corner extremes until the aim picks a stage
    already tried, at most attempts times."""
    done, target = [], centre_ghz
    for k in range(attempts):
        chosen = choose(results, target)
        if any(chosen is attempt.chosen for attempt in done):
            print(f"attempt {k + 1}: aim {target:.3f} GHz picks the stage of an earlier attempt; done", flush=True)
            break
        print(f"attempt {k + 1}: aim {target:.3f} GHz, stage wn {chosen.stage['wn']:g} wp {chosen.stage['wp']:g}",
              flush=True)
        done.append(Attempt(target, chosen, at_corners(with_stage(design, chosen.stage), workers, f"a{k + 1}"),
                            TARGET_GHZ / centre_ghz))
        last = done[-1]
        print(f"attempt {k + 1}: fpeak {last.low.figures['fpeak_ghz']:.3f} ({last.low.corner}) to "
              f"{last.high.figures['fpeak_ghz']:.3f} GHz ({last.high.corner}), margin {last.margin:.1%}", flush=True)
        target = retarget(target, last.low.figures["fpeak_ghz"], last.high.figures["fpeak_ghz"], centre_ghz)
    return done


# fpeak spread by cause: each extreme corner's MOS section, cap section and temperature one at a time
def spread_corners() -> list[Corner]:
    named = corners()
    tt = named["tt"]
    found = []
    for name in ("ss_wcs_hot", "ff_bcs_cold"):
        corner = named[name]
        found += [Corner(f"{name}: MOS only", corner.process, "typ", "typ", tt.temp, tt.vdd, code=tt.code),
                  Corner(f"{name}: MIM only", "tt", corner.cap, "typ", tt.temp, tt.vdd, code=tt.code),
                  Corner(f"{name}: temperature only", "tt", "typ", "typ", corner.temp, tt.vdd, code=tt.code)]
    found += [Corner(f"tt at {vdd:g} V", "tt", "typ", "typ", tt.temp, vdd, code=tt.code) for vdd in (1.08, 1.32)]
    return found


def spread(design: dict, workers: int = 2) -> list[Result]:
    jobs = [(f"spread{k}", design, corner) for k, corner in enumerate(spread_corners())]
    print(f"spread: {len(jobs)} runs", flush=True)
    return simulate(jobs, workers)


# mismatch samples at tt, a first look at the spread row
SAMPLES = 20


def mismatch(design: dict, workers: int = 2, samples: int = SAMPLES) -> list[Result]:
    tt = corners()["tt"]
    jobs = [(f"sample{seed:02d}", design, Corner(f"tt, seed {seed}", "tt", tt.cap, tt.res, tt.temp, tt.vdd, seed,
                                                       tt.code))
            for seed in range(1, samples + 1)]
    print(f"mismatch: {len(jobs)} samples at tt", flush=True)
    return simulate(jobs, workers)


def mismatch_table(results: list[Result]) -> str:
    fpeak = np.array([r.figures["fpeak_ghz"] for r in results])
    vpp = np.array([r.figures["vpp_mv"] for r in results])
    drift = max(abs(r.figures["x_drift_mv"]) for r in results)
    return ("| samples | fpeak mean (GHz) | sigma / mean | fpeak range (GHz) | vpp range (mV) | largest X drift (mV) |\n"
            "|---|---|---|---|---|---|\n"
            f"| {len(results)} | {fpeak.mean():.3f} | {fpeak.std(ddof=1) / fpeak.mean():.4f} | "
            f"{fpeak.min():.3f} .. {fpeak.max():.3f} | {vpp.min():.0f} .. {vpp.max():.0f} | {drift:.2f} |")


# held-clock current through the hold bench

HOLD_BENCH = ROOT / "benches" / "hold.sp"


def hold_currents(design: dict, runs: Path = RUNS) -> dict[str, dict[str, float]]:
    """idd_low_ua and idd_high_ua of the hold bench at every corner."""
    found = {}
    for name, corner in corners().items():
        # keep the netlist beside the run folder, which the run empties first
        folder = Path(runs) / f"hold_{name}"
        netlist = Path(runs) / f"hold_{name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(block.netlist(design))
        sim.run_ngspice(sim.assemble(HOLD_BENCH.read_text(), corner.header(), [netlist]), folder, "hold")
        try:
            figures = hold.measure(folder / "hold.raw", corner.vdd)
        except VectorError as error:
            raise SizingError(f"hold measurement at {name} failed: {error}") from error
        found[name] = figures
        print(f"  hold {name}: {figures['idd_high_ua']:.3f} / {figures['idd_low_ua']:.3f} uA, clock high / low",
              flush=True)
    return found


# leakage

@dataclass
class Leak:
    part: str
    kind_width: dict
    from_vdd_ua: float
    to_vss_ua: float

    def hand_ua(self) -> float:
        return sum(OFF_NA_PER_UM[kind] * width for kind, width in self.kind_width.items()) / 1000


def _devices(cell_lines: list[str]) -> list[tuple[str, str, str, str, float]]:
    """(drain, gate, source, kind, width um) of each device line of a primitive."""
    devices = []
    for line in cell_lines:
        fields = line.split()
        model = next((f for f in fields if f.startswith("sg13_lv_")), None)
        if model is None:
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        width = float(params["w"].rstrip("u"))
        devices.append((fields[1], fields[2], fields[3], "nmos" if "nmos" in model else "pmos", width))
    return devices


def hold_deck(design: dict, corner: Corner) -> tuple[str, list[tuple[str, str, str]]]:
    """An op deck of the block's parts at top level, each part on its own VDD and VSS sources, the clock held
    at 0 and at vdd by a two-point dc sweep. Returns the deck and each part's (instance, VDD source, VSS
    source), a source name empty where the part has no such pin."""
    cells = block.parts(design)
    lines, parts, sources = [], [], []
    for line in block.top_lines(design):
        fields = line.split()
        instance, cell, nets = fields[0], fields[-1], fields[1:-1]
        vdd = f"vdd_{instance.lower()}" if "VDD" in nets else ""
        vss = f"vss_{instance.lower()}" if "VSS" in nets else ""
        nets = [vdd if net == "VDD" else vss if net == "VSS" else net for net in nets]
        lines.append(" ".join([instance] + nets + [cell]))
        parts.append((instance, vdd, vss))
        sources += [f"V{vdd} {vdd} 0 {{vdd}}"] if vdd else []
        sources += [f"V{vss} {vss} 0 0"] if vss else []
    subckts = "\n".join(block.spice.subckt(c.name, c.ports, c.device_lines) for c in cells.values())
    deck = (f"uwb_pg held-clock currents by part\n{corner.header()}{subckts}\n"
            "VCLK CLK 0 0\n" + "\n".join(sources) + "\n" + "\n".join(lines) +
            "\nRL OUT 0 50\nLBW LD BW 1.5n\nRBW BW 0 0.4\n"
            ".control\nset num_threads=1\ndc vclk 0 {vdd} {vdd}\nwrite hold_parts.raw all\n.endc\n.end\n")
    return deck.replace("{vdd}", f"{corner.vdd:g}"), parts


def leakage(design: dict, corner_name: str = "ff_bcs_hot", runs: Path = RUNS) -> dict[str, list[Leak]]:
    """Current of each part from its VDD and into its VSS with the clock held low and high, and its off-width
    by device kind."""
    corner = corners()[corner_name]
    deck, parts = hold_deck(design, corner)
    log = sim.run_ngspice(deck, Path(runs) / "hold", "hold_parts")
    raw = RawRead(log.with_name("hold_parts.raw"), verbose=False)
    names = {name.lower(): name for name in raw.get_trace_names()}
    if "v(clk)" not in names:
        raise SizingError("hold run wrote no v(clk)")
    clock = np.asarray(raw.get_trace(names["v(clk)"]).get_wave(), dtype=float)
    if len(clock) != 2 or abs(clock[0]) > 1e-3 or abs(clock[1] - corner.vdd) > 1e-3:
        raise SizingError(f"hold sweep holds clock levels {clock}, not 0 and {corner.vdd:g} V")
    cells = block.parts(design)
    tops = {line.split()[0]: line.split() for line in block.top_lines(design)}

    def current(source: str, index: int, sign: float) -> float:
        if not source:
            return 0.0
        key = f"i(v{source})"
        if key not in names:
            raise SizingError(f"hold run wrote no {key}")
        return sign * float(np.real(raw.get_trace(names[key]).get_wave()[index])) * 1e6

    table = {}
    for level, index in (("low", 0), ("high", 1)):
        table[level] = [Leak(instance, _off_width(raw, names, index, tops[instance], cells, corner.vdd),
                             current(vdd, index, -1.0), current(vss, index, 1.0))
                        for instance, vdd, vss in parts]
    return table


def _node_voltage(raw, names, index, net: str, vdd: float) -> float:
    if net in ("0", "VSS"):
        return 0.0
    if net.startswith("vss_"):
        return 0.0
    if net.startswith("vdd_") or net == "VDD":
        return vdd
    key = f"v({net.lower()})"
    if key not in names:
        raise SizingError(f"hold run wrote no {key}")
    return float(np.real(raw.get_trace(names[key]).get_wave()[index]))


def _off_width(raw, names, index, instance_fields, cells, vdd) -> dict:
    """Width of the part's devices whose gate holds them off, by kind. A gate on an internal net counts as on."""
    instance, nets, cell_name = instance_fields[0], instance_fields[1:-1], instance_fields[-1]
    cell = next(c for c in cells.values() if c.name == cell_name)
    ports = dict(zip(cell.ports, nets))
    widths = {"nmos": 0.0, "pmos": 0.0}
    for _, gate, _, kind, width in _devices(cell.device_lines):
        if gate not in ports:
            continue
        level = _node_voltage(raw, names, index, ports[gate], vdd)
        if (kind == "nmos" and level < vdd / 2) or (kind == "pmos" and level > vdd / 2):
            widths[kind] += width
    return widths


# report

def corner_table(results: list[Result], hold: dict | None = None) -> str:
    head = ("| corner | stage delay (ps) | stage rising / falling (ps) | fpeak (GHz) | vpp (mV) | bw10 (MHz) | "
            "energy (pJ) | fall ratio | X at rest (V) | X drift (mV) |")
    rule = "|---|---|---|---|---|---|---|---|---|---|"
    if hold is not None:
        head += " held high / low (uA) |"
        rule += "---|"
    lines = [head, rule]
    for r in results:
        delays = r.stage_delays_ps
        f = r.figures
        line = (f"| {r.corner} | {r.stage_delay_ps:.1f} | {np.mean(delays[0::2]):.1f} / {np.mean(delays[1::2]):.1f} | "
                f"{f['fpeak_ghz']:.3f} | {f['vpp_mv']:.0f} | {f['bw10_mhz']:.0f} | {f['energy_pj']:.2f} | "
                f"{f['fall_ratio']:.4f} | {f['x_rest_v']:.3f} | {f['x_drift_mv']:.2f} |")
        if hold is not None:
            line += f" {hold[r.corner]['idd_high_ua']:.3f} / {hold[r.corner]['idd_low_ua']:.3f} |"
        lines.append(line)
    return "\n".join(lines)


def sweep_table(results: list[Result], chosen: Result) -> str:
    lines = ["| stage wn / wp / l (um) | stage delay (ps) | fpeak (GHz) | vpp (mV) | chosen |",
             "|---|---|---|---|---|"]
    for r in results:
        s = r.stage
        lines.append(f"| {s['wn']:g} / {s['wp']:g} / {s['l']:g} | {r.stage_delay_ps:.1f} | "
                     f"{r.figures['fpeak_ghz']:.3f} | {r.figures['vpp_mv']:.0f} | {'yes' if r is chosen else ''} |")
    return "\n".join(lines)


def attempt_table(attempts: list[Attempt]) -> str:
    lines = ["| attempt | tt aim (GHz) | stage wn / wp (um) | tt fpeak (GHz) | lowest fpeak (GHz) | highest fpeak (GHz) "
             "| margin to the band, times the layout ratio |",
             "|---|---|---|---|---|---|---|"]
    for k, a in enumerate(attempts, 1):
        lines.append(f"| {k} | {a.target:.3f} | {a.chosen.stage['wn']:g} / {a.chosen.stage['wp']:g} | "
                     f"{a.chosen.figures['fpeak_ghz']:.3f} | {a.low.figures['fpeak_ghz']:.3f} ({a.low.corner}) | "
                     f"{a.high.figures['fpeak_ghz']:.3f} ({a.high.corner}) | {a.margin:.1%} |")
    return "\n".join(lines)


def spread_table(results: list[Result], tt: Result) -> str:
    lines = ["| run | stage delay (ps) | fpeak (GHz) | fpeak / tt | vpp (mV) |", "|---|---|---|---|---|"]
    for r in [tt] + results:
        lines.append(f"| {r.corner} | {r.stage_delay_ps:.1f} | {r.figures['fpeak_ghz']:.3f} | "
                     f"{r.figures['fpeak_ghz'] / tt.figures['fpeak_ghz']:.3f} | {r.figures['vpp_mv']:.0f} |")
    return "\n".join(lines)


def leakage_table(table: dict[str, list[Leak]]) -> str:
    lines = ["| part | clock | off nmos / pmos (um) | from VDD (uA) | into VSS (uA) | hand estimate (uA) |",
             "|---|---|---|---|---|---|"]
    for level, rows in table.items():
        for leak in rows:
            lines.append(f"| {leak.part} | {level} | {leak.kind_width['nmos']:g} / {leak.kind_width['pmos']:g} | "
                         f"{leak.from_vdd_ua:.3f} | {leak.to_vss_ua:.3f} | {leak.hand_ua():.3f} |")
        lines.append(f"| all parts | {level} | | {sum(leak.from_vdd_ua for leak in rows):.3f} | "
                     f"{sum(leak.to_vss_ua for leak in rows):.3f} | |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.sizing.delay")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one folder each")
    parser.add_argument("--write", action="store_true", help="write the chosen stage into designs/uwb_pg.toml")
    parser.add_argument("--doc", type=Path, help="write the tables into this document, between their markers")
    parser.add_argument("--layout-ratio", type=float, default=1.0,
                        help="extracted tt fpeak over the schematic's, from the last extracted run (default 1)")
    args = parser.parse_args(argv)

    # check the design file and its block before any run, so that a bad value fails on one line
    try:
        design = design_file.load()
        block.netlist(design)
    except (design_file.DesignError, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    # sweep the stage at tt, then centre fpeak over the corners, on the schematic aimed below the band's centre
    # by the layout's ratio
    aim = schematic_centre(args.layout_ratio)
    print(f"centre on the schematic: {aim:.3f} GHz (band centre {TARGET_GHZ:.3f} GHz over layout ratio "
          f"{args.layout_ratio:g})", flush=True)
    results = sweep(design, args.workers)
    attempts = centre(design, results, args.workers, centre_ghz=aim)
    best = max(attempts, key=lambda a: a.margin)
    chosen = best.chosen
    print(f"chosen stage: wn {chosen.stage['wn']:g} um, wp {chosen.stage['wp']:g} um, l {chosen.stage['l']:g} um, "
          f"fpeak {chosen.figures['fpeak_ghz']:.3f} GHz at tt, margin {best.margin:.1%}", flush=True)
    design = with_stage(design, chosen.stage)
    if args.write:
        design_file.write_generated(COMMAND, {"delay": design["delay"]})
        print(f"wrote [delay] into {design_file.DESIGN}")

    # study the chosen design
    tt = next(r for r in best.corners if r.corner == "tt")
    causes = spread(design, args.workers)
    samples = mismatch(design, args.workers)
    hold = hold_currents(design)
    table = leakage(design)
    tables = (f"Aimed on the schematic at {aim:.3f} GHz, the band's centre ({TARGET_GHZ:.3f} GHz) over the layout "
              f"ratio {args.layout_ratio:g} (extracted tt fpeak over the schematic's).\n\n"
              f"### Stage sweep at tt\n\n{sweep_table(results, chosen)}\n\n"
              f"### Attempts at centring\n\n{attempt_table(attempts)}\n\n"
              f"### Chosen stage at each corner\n\n{corner_table(best.corners, hold)}\n\n"
              f"### fpeak by cause\n\n{spread_table(causes, tt)}\n\n"
              f"### Mismatch at tt\n\n{mismatch_table(samples)}\n\n"
              f"### Held-clock current by part at ff_bcs_hot\n\n{leakage_table(table)}\n")
    print(tables)
    if args.doc:
        design_file.write_doc_part(f"{COMMAND.replace(' --write', '')} --doc {args.doc}", tables, args.doc)
        print(f"wrote the tables into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
