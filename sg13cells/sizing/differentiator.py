"""Differentiator network of uwb_pg"""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from functools import cache
from pathlib import Path

import numpy as np
import sympy
from scipy.optimize import minimize_scalar

from .. import sim
from ..measure.vectors import VectorError, read as read_vectors
from ..tech.kit import kit_file
from .. import design

COMMAND = "python -m sg13cells.sizing.differentiator"
RUNS = design.ROOT / "build" / "runs" / "differentiator"
MODELS = "libs.tech/ngspice/models"

# network of the reference paper, section II.C
R_LOAD = 50.0
L_BOND = 1.5e-9
C_PAPER = 0.4e-12
F_CHECK = 4e9

# skin-effect resistance at 4 GHz of about 1.5 mm of 25 um gold wire
R_BOND = 0.4

# N to substrate of cmim_co_cd, 43.6 fF for 897 fF of capacitors, as a share of C_o + C_d
BOTTOM_PLATE = 0.0486

# stands in for an ideal DC block, so that the full network reduces to equation (1)
C_BLOCK = 1e-6

UNIT_UM = 8.1
CD_UNITS = range(2, 13)
CO_UNITS = range(2, 31)

# corners of the spectral-peak study
BAND = (3.1e9, 5.1e9)
SLOW = 1.26
FAST = 0.80
CAP_SLOW = 1.1
CAP_FAST = 0.9
TOLERANCE = 0.005

# limits of the C_o choice
SHARE_MIN = 0.9

# Size C_o at the tt output that leaves 250 mV at ss_bcs_hot, since the schematic's vpp there is about 0.53
# times its tt value. Keep X within 0.6 +- 0.25 V, so that the conducting device keeps |Vds| >= 0.35 V.
OUTPUT_PP = 0.5
SWING_MAX = 0.5

FREQUENCIES = np.arange(0.2e9, 30e9, 2e6)
SIGMAS = np.arange(40e-12, 250e-12, 1e-12)
SHAPING = {"mp1": "sg13_lv_pmos", "mp2": "sg13_lv_pmos", "mn1": "sg13_lv_nmos", "mn2": "sg13_lv_nmos"}

# a pattern that no vector name matches
NO_FOREIGN = r"(?!)"


DesignError = design.DesignError


# MIM unit

def kit_values() -> tuple[float, float]:
    """Area capacitance (F/um2) of the typical corner and perimeter capacitance (F/um) of the cmim model."""
    corners = kit_file(f"{MODELS}/cornerCAP.lib")
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corners.read_text(), re.M | re.S | re.I)
    if not typical:
        raise ValueError(f"{corners}: no cap_typ section")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", typical.group(1))
    if not area:
        raise ValueError(f"{corners}: no cap_carea in the cap_typ section")

    models = kit_file(f"{MODELS}/capacitors_mod.lib")
    perimeter = re.search(r"\.model cmim_core C \(.*CJSW=([0-9.eE+-]+)", models.read_text())
    if not perimeter:
        raise ValueError(f"{models}: no CJSW in the cmim_core model")
    return float(area.group(1)), float(perimeter.group(1))


def unit_capacitance(side_um: float = UNIT_UM) -> float:
    """Capacitance in F of one square MIM unit at typical."""
    area, perimeter = kit_values()
    return area * side_um ** 2 + perimeter * 4 * side_um


# equation (1)

def by_name(expression):
    """The expression over plain sympy symbols, so that lcapy's results compare with ours."""
    return expression.subs({symbol: sympy.Symbol(symbol.name) for symbol in expression.free_symbols})


def equation_one():
    """V_out / I of equation (1) in the reference paper, section II.C, over the symbols s, R_L, L and C."""
    s, r, l, c = sympy.symbols("s R_L L C")
    return r * l * s / (r + 1 / (c * s) + l * s)


@cache
def equation_one_lcapy():
    import lcapy

    # lcapy's I1 n 0 drives current into n, the reverse of the SPICE order
    circuit = lcapy.Circuit("I1 n 0 s 1\nL1 n 0 L\nC1 n out C\nRL out 0 R_L")
    return by_name(circuit["out"].V(lcapy.s).sympy)


def equation_one_value(frequency: float = F_CHECK, r: float = R_LOAD, l: float = L_BOND, c: float = C_PAPER) -> complex:
    s, r_l, l_d, c_d = sympy.symbols("s R_L L C")
    return complex(equation_one().subs({s: 2j * sympy.pi * frequency, r_l: r, l_d: l, c_d: c}))


def compare_equation_one(frequencies=(1e9, 4e9, 8e9)) -> tuple[object, float]:
    """Simplified difference of the sympy and lcapy forms and their largest relative numeric deviation."""
    formula, netlist = equation_one(), equation_one_lcapy()
    difference = sympy.simplify(formula - netlist)

    # evaluate both at the paper's values
    s, r, l, c = sympy.symbols("s R_L L C")
    values = {r: R_LOAD, l: L_BOND, c: C_PAPER}
    deviation = 0.0
    for frequency in frequencies:
        point = {**values, s: 2j * sympy.pi * frequency}
        a, b = complex(formula.subs(point)), complex(netlist.subs(point))
        deviation = max(deviation, abs(a - b) / abs(a))
    return difference, deviation


# full and old networks

FULL = """I1 x 0 s 1
Cx x 0 C_x
Co x n C_o
Cbp n 0 C_bp
Ld n b L_d
Rbw b 0 R_bw
Cd n out C_d
RL out 0 R_L"""

OLD = """I1 x 0 s 1
Co x m C_o
Ld m 0 L_d
Cd x out C_d
RL out 0 R_L"""

ARGUMENTS = ("s", "C_x", "C_o", "C_bp", "L_d", "R_bw", "C_d", "R_L")


@dataclass(frozen=True)
class Network:
    """Element values in SI units; the bottom plates on N add bottom_plate x (C_o + C_d) to substrate."""

    c_o: float
    c_d: float
    c_x: float = 0.0
    l_d: float = L_BOND
    r_bw: float = R_BOND
    r_l: float = R_LOAD
    bottom_plate: float = BOTTOM_PLATE

    @property
    def c_bp(self) -> float:
        return self.bottom_plate * (self.c_o + self.c_d)

    def corner(self, cap_scale: float) -> "Network":
        return replace(self, c_o=self.c_o * cap_scale, c_d=self.c_d * cap_scale)

    def values(self) -> tuple[float, ...]:
        return self.c_x, self.c_o, self.c_bp, self.l_d, self.r_bw, self.c_d, self.r_l


def paper_network(c_d: float = C_PAPER) -> Network:
    """The full network reduced to equation (1): ideal DC block, no parasitics, no wire resistance."""
    return Network(c_o=C_BLOCK, c_d=c_d, c_x=0.0, r_bw=0.0, bottom_plate=0.0)


@cache
def full_network() -> dict[str, object]:
    """V(out)/I, V(x)/I and V(n)/I of the full network for a current I into X, as polynomial ratios in s."""
    import lcapy

    circuit = lcapy.Circuit(FULL)
    return {node: sympy.cancel(by_name(circuit[node].V(lcapy.s).sympy)) for node in ("out", "x", "n")}


@cache
def old_network():
    """V(out)/I of the old network, C_o in series with L_d from X to ground and C_d from X to OUT."""
    import lcapy

    return sympy.cancel(by_name(lcapy.Circuit(OLD)["out"].V(lcapy.s).sympy))


@cache
def _evaluators() -> dict[str, object]:
    symbols = [sympy.Symbol(name) for name in ARGUMENTS]
    return {node: sympy.lambdify(symbols, expression, "numpy") for node, expression in full_network().items()}


def responses(network: Network, frequencies) -> dict[str, np.ndarray]:
    """Complex V(out)/I, V(x)/I, V(n)/I at each frequency (Hz, above zero) of the full network."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    found = {node: np.broadcast_to(function(s, *network.values()), s.shape).astype(complex)
             for node, function in _evaluators().items()}
    if not all(np.all(np.isfinite(values)) for values in found.values()):
        raise ValueError(f"the full network has no finite response for {network}")
    return found


def old_value(c_o: float, c_d: float, frequency: float = F_CHECK, l: float = L_BOND, r: float = R_LOAD) -> complex:
    names = {name: sympy.Symbol(name) for name in ARGUMENTS}
    point = {names["s"]: 2j * sympy.pi * frequency, names["C_o"]: c_o, names["C_d"]: c_d, names["L_d"]: l,
             names["R_L"]: r}
    return complex(old_network().subs(point))


def co_share(network: Network, frequency: float = F_CHECK) -> float:
    """|I_Co / I|, the share of the drain current that reaches N through C_o."""
    response = responses(network, [frequency])
    across = response["x"][0] - response["n"][0]
    return float(abs(across * 2j * np.pi * frequency * network.c_o))


# ngspice .ac check

def ac_magnitudes(deck: str, folder: Path, vectors: list[str], frequency: float) -> dict[str, float]:
    sim.run_ngspice(deck, folder, "ac")
    found = read_vectors(Path(folder) / "ac.raw", ["frequency"] + vectors, NO_FOREIGN, ac=True)
    if len(found["frequency"]) != 1 or abs(found["frequency"][0].real / frequency - 1) > 1e-9:
        raise ValueError(f"{folder}/ac.raw: not the single point at {frequency:g} Hz")
    return {vector: float(abs(found[vector][0])) for vector in vectors}


def ac_control(frequency: float, vectors: list[str]) -> str:
    return (f".control\nset num_threads=1\nac lin 1 {frequency:.9g} {frequency:.9g}\n"
            f"write ac.raw {' '.join(vectors)}\n.endc\n.end\n")


def spice_equation_one(folder: Path, c: float = C_PAPER, l: float = L_BOND, r: float = R_LOAD,
                       frequency: float = F_CHECK) -> float:
    """|V(out)| in ohm of a 1 A ac current into N of the R_L-L-C part, from ngspice."""
    deck = ("uwb_pg differentiator, the R_L-L-C_d part of equation (1)\n"
            "I1 0 n dc 0 ac 1\n"
            f"Ld n 0 {l:.9g}\nCd n out {c:.9g}\nRL out 0 {r:.9g}\n"
            + ac_control(frequency, ["v(out)"]))
    return ac_magnitudes(deck, folder, ["v(out)"], frequency)["v(out)"]


def spice_full(network: Network, folder: Path, frequency: float = F_CHECK) -> dict[str, float]:
    """|V(out)| and |V(x)| in ohm of a 1 A ac current into X of the full network, from ngspice."""
    n = network
    deck = ("uwb_pg differentiator, full network\n"
            "I1 0 x dc 0 ac 1\n"
            f"Cx x 0 {n.c_x:.9g}\nCo x n {n.c_o:.9g}\nCbp n 0 {n.c_bp:.9g}\n"
            f"Ld n b {n.l_d:.9g}\nRbw b 0 {n.r_bw:.9g}\nCd n out {n.c_d:.9g}\nRL out 0 {n.r_l:.9g}\n"
            + ac_control(frequency, ["v(out)", "v(x)"]))
    found = ac_magnitudes(deck, folder, ["v(out)", "v(x)"], frequency)
    return {"out": found["v(out)"], "x": found["v(x)"]}


# drain capacitance at X

@dataclass(frozen=True)
class Device:
    """A shaping transistor: w per finger and l in um, nf fingers."""

    name: str
    model: str
    w: float
    l: float
    nf: int


def _number(data: dict, table: str, key: str, path: Path) -> float:
    value = design.sizes(data, table, (key,), path)[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise DesignError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    return float(value)


def shaping_devices(path: Path = design.DESIGN) -> list[Device]:
    """The shaping transistors whose drains meet at X, as the design file sizes them."""
    data = design.load(path)
    devices = []
    for name, model in SHAPING.items():
        w, l, nf = (_number(data, name, key, path) for key in ("w", "l", "nf"))
        if nf != int(nf):
            raise DesignError(f"{path}: [{name}] nf = {nf:g} is not a whole number")
        devices.append(Device(name, model, w, l, int(nf)))
    return devices


def supply(path: Path = design.DESIGN) -> float:
    return _number(design.load(path), "supply", "vdd", path)


def drain_deck(devices: list[Device], vdd: float) -> str:
    lines = ["uwb_pg drain capacitance at X, shaping devices off",
             "vsup vdd 0 {vdd}",
             "vx x 0 dc {vdd/2} ac 1"]

    # turn each device off, PMOS gates at VDD and NMOS gates at 0 V
    for device in devices:
        rail = "vdd" if "pmos" in device.model else "0"
        lines.append(f"X{device.name.upper()} x {rail} {rail} {rail} {device.model} w={device.w * device.nf:.6g}u "
                     f"l={device.l:.6g}u ng={device.nf} m=1")
    deck = "\n".join(lines) + "\n" + ac_control(F_CHECK, ["i(vx)"])
    return sim.assemble(deck, sim.header("tt", vdd=vdd))


def measure_cx(folder: Path, path: Path = design.DESIGN, devices: list[Device] | None = None) -> float:
    """C_x in F from one ngspice .ac at 4 GHz at tt, X at vdd/2 through a 1 V ac source."""
    vdd = supply(path)
    devices = shaping_devices(path) if devices is None else devices
    sim.run_ngspice(drain_deck(devices, vdd), folder, "ac")
    found = read_vectors(Path(folder) / "ac.raw", ["frequency", "i(vx)"], NO_FOREIGN, ac=True)

    # take the charging current, which leaves the source's positive terminal
    current = -found["i(vx)"][0]
    capacitance = current.imag / (2 * np.pi * found["frequency"][0].real)
    if not capacitance > 0 or abs(current.real) > abs(current.imag):
        raise ValueError(f"{folder}/ac.raw: X does not load the source as a capacitance ({current:g} A)")
    return float(capacitance)


# spectral peak against the band

def corner_margin(peak: float) -> float:
    return min(peak / BAND[0] - 1, 1 - peak / BAND[1])


def spectral_peak(log_transfer: np.ndarray, sigma: float) -> float:
    """Frequency of the largest |I(f) T(f)| for the ideal current of width sigma, on FREQUENCIES."""
    x = 2 * np.pi * FREQUENCIES * sigma
    level = 5 * np.log(FREQUENCIES) - x ** 2 / 2 + log_transfer
    k = int(np.argmax(level))
    if k in (0, len(level) - 1):
        raise ValueError(f"spectral peak for sigma = {sigma * 1e12:.1f} ps at the edge of the frequency grid")

    # fit a parabola through the top three points
    shift = 0.5 * (level[k - 1] - level[k + 1]) / (level[k - 1] - 2 * level[k] + level[k + 1])
    return float(FREQUENCIES[k] + shift * (FREQUENCIES[1] - FREQUENCIES[0]))


@dataclass(frozen=True)
class CdRow:
    """One C_d of the study: f0 and Q of the R_L-L-C_d part, |T_full| at 4 GHz, best sigma at tt, the
    spectral peaks at tt, slow and fast, and the worst margin of slow and fast."""

    units: int
    c_d: float
    f0: float
    q: float
    t_check: float
    sigma: float
    peaks: tuple[float, float, float]
    margin: float


def best_sigma(network: Network, slow: float = SLOW, fast: float = FAST) -> tuple[float, float]:
    """The tt sigma that maximises the worst band margin over the slow and fast corners, and that margin."""
    logs = [np.log(np.abs(responses(network.corner(scale), FREQUENCIES)["out"])) for scale in (CAP_SLOW, CAP_FAST)]
    scales = (slow, fast)

    def worst(sigma: float) -> float:
        return min(corner_margin(spectral_peak(log, sigma * scale)) for log, scale in zip(logs, scales))

    # scan sigma on the grid's peaks
    margins = np.full(len(SIGMAS), np.inf)
    for log, scale in zip(logs, scales):
        x = 2 * np.pi * FREQUENCIES[None, :] * SIGMAS[:, None] * scale
        peaks = FREQUENCIES[np.argmax(5 * np.log(FREQUENCIES) - x ** 2 / 2 + log, axis=1)]
        margins = np.minimum(margins, np.minimum(peaks / BAND[0] - 1, 1 - peaks / BAND[1]))
    k = int(np.argmax(margins))
    if k in (0, len(SIGMAS) - 1):
        raise ValueError(f"best sigma at the edge of {SIGMAS[0] * 1e12:g}..{SIGMAS[-1] * 1e12:g} ps for {network}")

    # refine between the neighbours
    found = minimize_scalar(lambda sigma: -worst(sigma), bounds=(SIGMAS[k - 1], SIGMAS[k + 1]), method="bounded",
                            options={"xatol": 1e-16})
    return float(found.x), worst(float(found.x))


def cd_study(template: Network, unit: float, slow: float = SLOW, fast: float = FAST,
             units=CD_UNITS) -> list[CdRow]:
    """Each C_d of units MIM units in the template network, with its best sigma and margin."""
    rows = []
    for count in units:
        network = replace(template, c_d=count * unit)
        sigma, margin = best_sigma(network, slow, fast)

        # record the peaks of the three corners
        peaks = []
        for sigma_scale, cap_scale in ((1.0, 1.0), (slow, CAP_SLOW), (fast, CAP_FAST)):
            log = np.log(np.abs(responses(network.corner(cap_scale), FREQUENCIES)["out"]))
            peaks.append(spectral_peak(log, sigma * sigma_scale))

        f0 = 1 / (2 * np.pi * np.sqrt(network.l_d * network.c_d))
        q = np.sqrt(network.l_d / network.c_d) / network.r_l
        t_check = float(abs(responses(network, [F_CHECK])["out"][0]))
        rows.append(CdRow(count, network.c_d, float(f0), float(q), t_check, sigma, tuple(peaks), margin))
    return rows


def choose_cd(margins: dict[int, float], tolerance: float = TOLERANCE) -> int:
    """The smallest unit count whose margin is within tolerance of the best."""
    if not margins:
        raise ValueError("no C_d margins to choose from")
    best = max(margins.values())
    return min(count for count, margin in margins.items() if margin >= best - tolerance - 1e-12)


# time responses and the C_o choice

def time_responses(network: Network, sigma: float, step: float = 1e-12, points: int = 2 ** 14,
                   delay: float = 2e-9) -> dict[str, np.ndarray]:
    """Drain current, V(out), V(x) and the voltage across C_o for the ideal current of width sigma, by inverse
    FFT; the scale is arbitrary and the same for all four."""
    frequency = np.fft.rfftfreq(points, step)
    x = 2 * np.pi * frequency * sigma
    current = (1j * x) ** 5 * np.exp(-x ** 2 / 2 - 2j * np.pi * frequency * delay)

    # leave out the DC point, where Z_X has its pole; the current has no DC part
    response = responses(network, frequency[1:])
    transfers = {"out": response["out"], "x": response["x"], "co": response["x"] - response["n"]}
    waves = {"time": np.arange(points) * step, "current": np.fft.irfft(current, points)}
    for name, transfer in transfers.items():
        waves[name] = np.fft.irfft(np.concatenate(([0], current[1:] * transfer)), points)
    return waves


def peak_to_peak(values: np.ndarray) -> float:
    return float(np.max(values) - np.min(values))


@dataclass(frozen=True)
class CoRow:
    """One C_o of the study: the current share at 4 GHz and, for OUTPUT_PP at the output, the peak-to-peak
    of the drain current, V(x) and the voltage across C_o."""

    units: int
    c_o: float
    share: float
    current_pp: float
    x_pp: float
    co_pp: float

    @property
    def meets(self) -> bool:
        return self.share >= SHARE_MIN and self.x_pp <= SWING_MAX


def co_study(template: Network, sigma: float, unit: float, units=CO_UNITS) -> list[CoRow]:
    rows = []
    for count in units:
        network = replace(template, c_o=count * unit)
        waves = time_responses(network, sigma)
        scale = OUTPUT_PP / peak_to_peak(waves["out"])
        rows.append(CoRow(count, network.c_o, co_share(network), scale * peak_to_peak(waves["current"]),
                          scale * peak_to_peak(waves["x"]), scale * peak_to_peak(waves["co"])))
    return rows


def choose_co(rows: list[CoRow]) -> CoRow:
    for row in sorted(rows, key=lambda row: row.units):
        if row.meets:
            return row
    raise ValueError(f"no C_o of {rows[0].units}..{rows[-1].units} units carries {SHARE_MIN:g} of the current "
                     f"with V(x) within {SWING_MAX:g} V peak to peak")


# sizing

@dataclass(frozen=True)
class Sizing:
    unit: float
    c_x: float
    cd_rows: list[CdRow]
    cd: CdRow
    co_rows: list[CoRow]
    co: CoRow
    passes: int

    def network(self) -> Network:
        return Network(c_o=self.co.c_o, c_d=self.cd.c_d, c_x=self.c_x)


def size(unit: float, c_x: float, slow: float = SLOW, fast: float = FAST, say=print, passes: int = 6) -> Sizing:
    """C_d by the band margin and C_o by current share and X swing, repeated until C_o is the one the C_d
    study assumed; the first pass assumes the largest C_o."""
    c_o_units = CO_UNITS[-1]
    for turn in range(1, passes + 1):
        say(f"pass {turn}: C_d study with C_o = {c_o_units} units ...")
        template = Network(c_o=c_o_units * unit, c_d=unit, c_x=c_x)
        cd_rows = cd_study(template, unit, slow, fast)
        cd = next(row for row in cd_rows if row.units == choose_cd({row.units: row.margin for row in cd_rows}))
        say(f"pass {turn}: C_d = {cd.units} units, sigma {cd.sigma * 1e12:.1f} ps, margin {cd.margin * 100:.2f} %")

        co_rows = co_study(replace(template, c_d=cd.c_d), cd.sigma, unit)
        co = choose_co(co_rows)
        say(f"pass {turn}: C_o = {co.units} units, share {co.share:.3f}, V(x) {co.x_pp:.3f} V peak to peak")
        if co.units == c_o_units:
            return Sizing(unit, c_x, cd_rows, cd, co_rows, co, turn)
        c_o_units = co.units
    raise ValueError(f"C_o did not settle in {passes} passes")


# report

def table(headers: list[str], rows: list[list[str]], markdown: bool) -> str:
    if markdown:
        def line(cells):
            return "| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |"

        rule = "|" + "|".join("---:" for _ in headers) + "|"
        return "\n".join([line(headers), rule] + [line(row) for row in rows])
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [headers] + rows)


def cd_table(sizing: Sizing, markdown: bool = False) -> str:
    headers = ["C_d units", "C_d fF", "f0 GHz", "Q", "|T_full| 4 GHz ohm", "sigma ps", "fpeak tt GHz",
               "fpeak slow GHz", "fpeak fast GHz", "margin %"]
    rows = [[f"{row.units}{' (chosen)' if row is sizing.cd else ''}", f"{row.c_d * 1e15:.0f}", f"{row.f0 / 1e9:.2f}",
             f"{row.q:.2f}", f"{row.t_check:.1f}", f"{row.sigma * 1e12:.1f}",
             *(f"{peak / 1e9:.2f}" for peak in row.peaks), f"{row.margin * 100:.2f}"] for row in sizing.cd_rows]
    return table(headers, rows, markdown)


def co_table(sizing: Sizing, markdown: bool = False) -> str:
    headers = ["C_o units", "C_o fF", "|I_Co/I| 4 GHz", "I pp mA", "V(x) pp V", "V(C_o) pp V", "meets"]
    rows = [[f"{row.units}{' (chosen)' if row is sizing.co else ''}", f"{row.c_o * 1e15:.0f}", f"{row.share:.3f}",
             f"{row.current_pp * 1e3:.2f}", f"{row.x_pp:.3f}", f"{row.co_pp:.3f}", "yes" if row.meets else "no"]
            for row in sizing.co_rows]
    return table(headers, rows, markdown)


def generated(sizing: Sizing) -> dict[str, dict]:
    return {"caps": {"unit_um": UNIT_UM, "c_o_units": sizing.co.units, "c_d_units": sizing.cd.units,
                     "c_x_ff": round(sizing.c_x * 1e15, 1), "sigma_ps": round(sizing.cd.sigma * 1e12, 1),
                     "r_bw_ohm": R_BOND}}


def check_within(name: str, found: float, expected: float, limit: float = 0.01) -> float:
    error = abs(found / expected - 1)
    if not error <= limit:
        raise ValueError(f"{name}: {found:.4g} against {expected:.4g}, {error * 100:.2f} % off")
    return error


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="C_d, C_o and C_x of the uwb_pg differentiator")
    parser.add_argument("--design", type=Path, default=design.DESIGN, help="design file (default: %(default)s)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs (default: %(default)s)")
    parser.add_argument("--slow", type=float, default=SLOW, help="sigma ratio of the slow corner to tt")
    parser.add_argument("--fast", type=float, default=FAST, help="sigma ratio of the fast corner to tt")
    parser.add_argument("--write", action="store_true", help="write the [caps] table into the design file")
    parser.add_argument("--markdown", action="store_true", help="print the tables as markdown, progress on stderr")
    parser.add_argument("--doc", type=Path, help="write the tables into this document, between their markers")
    args = parser.parse_args(argv)
    out = sys.stderr if args.markdown else sys.stdout

    def say(text: str = "") -> None:
        print(text, file=out, flush=True)

    # check the design file before the sizing, so that a bad one fails first
    try:
        design.load(args.design)
        return run(args, say)
    except (ValueError, OSError, RuntimeError, VectorError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1


def run(args: argparse.Namespace, say) -> int:
    # check equation (1) and the old network
    unit = unit_capacitance()
    say(f"MIM unit {UNIT_UM:g} um: {unit * 1e15:.2f} fF at typical")
    say(f"equation (1): {abs(equation_one_value()):.2f} ohm at 4 GHz")
    difference, deviation = compare_equation_one()
    if difference != 0 or deviation > 1e-9:
        raise ValueError(f"lcapy and sympy differ on equation (1): {difference}, {deviation:.2g}")
    say(f"equation (1): lcapy and sympy agree, difference {difference}, {deviation:.1g} at 1, 4 and 8 GHz")
    say(f"old network, C_o 0.5 pF in series with L_d: {abs(old_value(0.5e-12, 0.4e-12)):.2f} ohm at 4 GHz")

    # measure C_x
    say("C_x: ngspice .ac at 4 GHz, tt, shaping devices off ...")
    c_x = measure_cx(args.runs / "cx", args.design)
    say(f"C_x: {c_x * 1e15:.1f} fF")

    # size C_d and C_o
    sizing = size(unit, c_x, args.slow, args.fast, say)
    network = sizing.network()

    # check both parts against ngspice
    paper = spice_equation_one(args.runs / "equation_one")
    error = check_within("ngspice .ac, equation (1) part", paper, abs(equation_one_value()))
    say(f"ngspice .ac, equation (1) part: {paper:.2f} ohm at 4 GHz, {error * 100:.3f} % from the formula")
    full = spice_full(network, args.runs / "full")
    formula = abs(responses(network, [F_CHECK])["out"][0])
    error = check_within("ngspice .ac, full network", full["out"], formula)
    say(f"ngspice .ac, full network: {full['out']:.2f} ohm at 4 GHz, {error * 100:.3f} % from lcapy")

    # report
    co = sizing.co
    if args.doc:
        text = (f"C_d study (C_o = {co.units} units, C_x = {c_x * 1e15:.1f} fF, slow x{args.slow:g}, "
                f"fast x{args.fast:g}):\n\n{cd_table(sizing, markdown=True)}\n\n"
                f"C_o study (C_d = {sizing.cd.units} units):\n\n{co_table(sizing, markdown=True)}\n")
        design.write_doc_part(f"{COMMAND} --doc {args.doc}", text, args.doc)
        say(f"wrote the tables into {args.doc}")
    if args.markdown:
        print(f"Generated by `{COMMAND} --markdown`.\n")
        print(cd_table(sizing, markdown=True))
        print(f"\nGenerated by `{COMMAND} --markdown`.\n")
        print(co_table(sizing, markdown=True))
    else:
        say(f"\nC_d study, C_o = {co.units} units, C_x = {c_x * 1e15:.1f} fF, slow x{args.slow:g}, "
            f"fast x{args.fast:g}")
        say(cd_table(sizing))
        say(f"\nC_o study, C_d = {sizing.cd.units} units, sigma {sizing.cd.sigma * 1e12:.1f} ps, "
            f"{OUTPUT_PP * 1e3:.0f} mV peak to peak at the output")
        say(co_table(sizing))
    say(f"\nchosen: C_d = {sizing.cd.units} units ({sizing.cd.c_d * 1e15:.0f} fF), C_o = {co.units} units "
        f"({co.c_o * 1e15:.0f} fF), sigma {sizing.cd.sigma * 1e12:.1f} ps at tt, margin {sizing.cd.margin * 100:.2f} %")
    say(f"chosen: |I_Co/I| {co.share:.3f} at 4 GHz, V(x) {co.x_pp:.3f} V peak to peak, "
        f"across C_o {co.co_pp:.3f} V peak to peak, |T_full| {formula:.1f} ohm at 4 GHz")

    if args.write:
        path = design.write_generated(f"{COMMAND} --write", generated(sizing), args.design)
        say(f"wrote [caps] into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
