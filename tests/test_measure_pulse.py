"""UWB pulse measurement"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from sg13cells.measure import pulse as pulse_module
from sg13cells.measure.pulse import fcc_mask, main, parse_seconds, PulseError
from .raw_cases import (cut_in_header, empty, FIGURE, missing, not_a_number, random_bytes, run_deck, run_module,
                        truncated, without_command)

VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = 10 * NS
OPTIONS = ("--period", "10n", "--pulses", "2", "--vdd", str(VDD))
FIGURES = ["bw10_mhz", "energy_pj", "fall_ratio", "fcc_margin_db", "fourier_dev_db", "fpeak_ghz", "inband_pct",
           "vpp_mv", "x_drift_mv"]
WINDOW = re.compile(r"pulse window ([\d.]+) to ([\d.]+) ns")

# The clock crosses 0.6 V rising at 1.01 ns and every 10 ns after, and falling 5 ns after each rise.
CLOCK = f"pulse(0 {VDD} 1n 20p 20p 4.98n 10n)"
FIRST = 1.01 * NS
LAST = FIRST + PERIOD
STOP = 21.5 * NS

# Seventh derivative of a Gaussian in its Hermite form, up to scale, of u = (t - t0) / sigma.
SHAPE = ".func g7(u) {u * (u * u * (u * u * (u * u - 21) + 105) - 105) * exp(-u * u / 2)}"
SPAN = np.linspace(-12, 12, 2_400_001)

# the limits of the FCC hand-held mask at the two band edges the test pulses meet
LIMIT_AT_3G1 = -61.3
LIMIT_AT_10G6 = -61.3


def g7(u):
    return u * (u * u * (u * u * (u * u - 21) + 105) - 105) * np.exp(-u * u / 2)


def synthetic_pp(amplitude: float) -> float:
    return amplitude * float(np.ptp(g7(SPAN)))


def sigma_for(fpeak: float) -> float:
    return math.sqrt(7) / (2 * math.pi * fpeak)


def power(frequency, sigma):
    """|V(f)|^2 of the pulse, up to scale, as f^14 exp(-(2 pi f sigma)^2) over its value at the peak."""
    ratio = frequency / (math.sqrt(7) / (2 * math.pi * sigma))
    return ratio ** 14 * np.exp(7 * (1 - ratio ** 2))


def transform(frequency, parts):
    """V(f) in V s of a sum of pulses (amplitude, sigma, centre). A pulse a g7((t - t0) / sigma) is -a sigma
    times the 7th derivative of exp(-u^2 / 2), so its transform is j a sigma sqrt(2 pi) nu^7 exp(-nu^2 / 2)
    exp(-j omega t0) with nu = omega sigma."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    total = 0j
    for amplitude, sigma, centre in parts:
        nu = omega * sigma
        total = total + 1j * amplitude * sigma * math.sqrt(2 * math.pi) * nu ** 7 * np.exp(-nu ** 2 / 2) \
            * np.exp(-1j * omega * centre)
    return total


def density_dbm_per_mhz(spectrum):
    """Spectral density of a train of the pulse at 100 MHz into 50 ohm, one-sided, in dBm per MHz."""
    return 10 * np.log10(2 * np.abs(spectrum) ** 2 / PERIOD / 50 * 1e6 * 1e3)


def peak_and_bw10(frequency, levels):
    """Peak and contiguous -10 dB span around it of levels on a dense frequency grid, in Hz."""
    k = int(np.argmax(levels))
    under = levels < levels[k] / 10
    lower = np.flatnonzero(under[:k])[-1] + 1
    upper = k + np.flatnonzero(under[k:])[0] - 1
    return frequency[k], frequency[upper] - frequency[lower]


def inband_pct(sigma: float) -> float:
    peak = math.sqrt(7) / (2 * math.pi * sigma)
    inband = quad(power, 3.1e9, 5.1e9, args=(sigma,), epsabs=0)[0]
    total = quad(power, 0, 10 * peak, args=(sigma,), epsabs=0, points=[peak])[0]
    return 100 * inband / total


def pulse_at(amplitude: float, sigma: float, centre: float) -> str:
    return f"{amplitude:.15g} * g7((time - {centre:.15g}) / {sigma:.15g})"


def gaussian(amplitude: float, sigma: float, rise: float = LAST, copy: float = 0.0) -> str:
    """The pulse 2.5 ns after rise, and a copy copy times as large 2.5 ns after the falling edge."""
    pulse = pulse_at(amplitude, sigma, rise + 2.5 * NS)
    if copy:
        pulse += " + " + pulse_at(amplitude * copy, sigma, rise + 7.5 * NS)
    return pulse


def simulate(folder: Path, out: str = "0", x: str = "dc 0", supply: str = "dc 1m", clock: str = CLOCK,
             analysis: str = f"tran 1p {STOP:.15g}", written: str = "v(clk) v(out) v(x) i(vvdd)") -> Path:
    """Ideal sources on clk, out, x and the supply's load; return the raw file."""
    lines = ["pulse bench", SHAPE, f"vclk clk 0 {clock}", f"vvdd vdd 0 {VDD}", f"idraw vdd 0 {supply}",
             f"bout out 0 v={out}", f"vx x 0 {x}",
             ".control", "set num_threads=1", analysis, f"write pulse.raw {written}", ".endc", ".end"]

    return run_deck(folder, "pulse", "\n".join(lines) + "\n")


def measure(raw: Path, *options: str) -> subprocess.CompletedProcess:
    return run_module("sg13cells.measure.pulse", raw, *(options or OPTIONS))


def run_main(capsys, raw: Path, *options: str) -> tuple[dict[str, float], str]:
    status = main([str(raw), *(options or OPTIONS)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    return {name: float(value) for name, value in FIGURE.findall(printed.out)}, printed.err


def figures_of(capsys, raw: Path, *options: str) -> dict[str, float]:
    return run_main(capsys, raw, *options)[0]


def trapezoids(pulses) -> str:
    """PWL current of (start, height, flat top) pulses, each with 10 ps edges."""
    points = ["0 0"]
    for start, height, top in pulses:
        points += [f"{start:.15g} 0", f"{start + 10 * PS:.15g} {height:.15g}",
                   f"{start + 10 * PS + top:.15g} {height:.15g}", f"{start + 20 * PS + top:.15g} 0"]
    return f"pwl({' '.join(points)})"


# the clean pulse: 105 ps, X ramping by 3 mV a period, 1 mA from the supply
CLEAN = {"out": gaussian(0.01, 105 * PS), "x": "pwl(0 0 30n 9m)"}


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory) -> Path:
    return simulate(tmp_path_factory.mktemp("pulse"), **CLEAN)


@pytest.fixture(scope="module")
def clean_figures(raw_file) -> dict[str, float]:
    run = measure(raw_file)
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}


def test_parse_seconds():
    assert parse_seconds("10n") == pytest.approx(1e-8)
    assert parse_seconds("1u") == pytest.approx(1e-6)
    assert parse_seconds("1e-8") == pytest.approx(1e-8)
    assert parse_seconds("2.5Meg") == pytest.approx(2.5e6)
    assert parse_seconds("10ns") == pytest.approx(1e-8)
    for bad in ("", "n", "10x", "0", "-10n", "1e", "10 n", "nan"):
        with pytest.raises(PulseError):
            parse_seconds(bad)


def test_only_figures_on_stdout(raw_file):
    run = measure(raw_file)
    print(f"pulse: {run.stderr.strip()}")

    assert run.returncode == 0, run.stderr
    assert sorted(name for name, _ in FIGURE.findall(run.stdout)) == FIGURES
    assert len(run.stdout.splitlines()) == len(FIGURES)
    assert run.stderr.startswith("pulse: pulse.raw: ")


@pytest.mark.parametrize("sigma_ps", [80, 105, 130])
def test_fpeak_and_vpp(sigma_ps, tmp_path, capsys):
    sigma = sigma_ps * PS
    raw = simulate(tmp_path, out=gaussian(0.01, sigma))
    figures = figures_of(capsys, raw)
    expected = math.sqrt(7) / (2 * math.pi * sigma)
    print(f"pulse: sigma {sigma_ps} ps, fpeak {figures['fpeak_ghz']} GHz against {expected * 1e-9:.6g}, "
          f"vpp {figures['vpp_mv']} mV against {synthetic_pp(0.01) * 1e3:.6g}")

    assert figures["fpeak_ghz"] == pytest.approx(expected * 1e-9, rel=0.005)
    assert figures["vpp_mv"] == pytest.approx(synthetic_pp(0.01) * 1e3, rel=0.01)


@pytest.mark.parametrize("sigma_ps", [80, 105, 130])
def test_bw10_and_inband_against_analytic_spectrum(sigma_ps, tmp_path, capsys):
    sigma = sigma_ps * PS
    raw = simulate(tmp_path, out=gaussian(0.01, sigma))
    figures = figures_of(capsys, raw)

    # find the -10 dB points on a dense grid of the analytic spectrum
    frequency = np.linspace(1e6, 20e9, 2_000_001)
    within = frequency[power(frequency, sigma) >= 0.1 * power(frequency, sigma).max()]
    bw10 = (within[-1] - within[0]) * 1e-6
    expected_pct = inband_pct(sigma)
    print(f"pulse: sigma {sigma_ps} ps, bw10 {figures['bw10_mhz']} MHz against {bw10:.6g}, "
          f"in band {figures['inband_pct']} % against {expected_pct:.6g}")

    assert figures["bw10_mhz"] == pytest.approx(bw10, rel=0.002)
    assert figures["inband_pct"] == pytest.approx(expected_pct, abs=0.1)


@pytest.mark.parametrize("copy", [0.002, 0.3])
def test_copy_after_the_falling_edge_leaves_the_spectrum(copy, tmp_path, capsys, clean_figures):
    raw = simulate(tmp_path, out=gaussian(0.01, 105 * PS, copy=copy), x=CLEAN["x"])
    figures = figures_of(capsys, raw)
    print(f"pulse: copy at {copy:.1%} 5 ns later, fpeak {figures['fpeak_ghz']} GHz against "
          f"{clean_figures['fpeak_ghz']} clean, bw10 {figures['bw10_mhz']} against {clean_figures['bw10_mhz']} MHz")

    assert figures["fpeak_ghz"] == pytest.approx(clean_figures["fpeak_ghz"], rel=0.001)
    for name in ("bw10_mhz", "inband_pct", "fcc_margin_db", "vpp_mv"):
        assert figures[name] == pytest.approx(clean_figures[name], rel=1e-4, abs=1e-4)
    assert figures["fall_ratio"] == pytest.approx(copy, rel=0.01)


@pytest.mark.parametrize("offset", [0.02, -0.02], ids=["plus_20mv", "minus_20mv"])
def test_offset_reads_the_same_figures(offset, tmp_path, capsys, clean_figures):
    raw = simulate(tmp_path, out=f"{offset} + {CLEAN['out']}", x=CLEAN["x"])
    figures = figures_of(capsys, raw)
    print(f"pulse: {offset * 1e3:+g} mV offset reads {figures}")

    assert set(figures) == set(clean_figures)
    for name, value in clean_figures.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-4), name


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("limit_ghz", [3.1, 5.1])
def test_fpeak_either_side_of_band_limit(limit_ghz, side, tmp_path, capsys):
    target = limit_ghz * (1 + side * 0.005)
    raw = simulate(tmp_path, out=gaussian(0.01, sigma_for(target * 1e9)))
    figures = figures_of(capsys, raw)
    print(f"pulse: fpeak {figures['fpeak_ghz']} GHz for a pulse built at {target:.6g} GHz, limit {limit_ghz} GHz")

    assert (figures["fpeak_ghz"] > limit_ghz) == (side > 0)


# build a case whose figure sits just past its limit on the given side
def vpp_case(side):
    return {"out": gaussian(0.25 * (1 + side * 0.005) / synthetic_pp(1.0), 105 * PS)}, "vpp_mv", 250


def comb_bw10(spacing: float) -> float:
    """bw10 in Hz of a 105 ps pulse and its copy spacing later, from the analytic spectrum."""
    frequency = np.arange(2e9, 6e9, 20e3)
    return peak_and_bw10(frequency, power(frequency, 105 * PS) * np.cos(np.pi * frequency * spacing) ** 2)[1]


def bw10_case(side):
    # two equal pulses cut the spectrum into lobes about 1 / spacing wide
    target = 500e6 * (1 + side * 0.01)
    spacing = 1.59 * NS
    for _ in range(4):
        spacing *= comb_bw10(spacing) / target
    assert comb_bw10(spacing) == pytest.approx(target, rel=0.001)
    start = LAST + 1.5 * NS
    out = f"{pulse_at(0.01, 105 * PS, start)} + {pulse_at(0.01, 105 * PS, start + spacing)}"
    return {"out": out}, "bw10_mhz", 500


def energy_case(side):
    current = 4.7e-12 * (1 + side * 0.005) / (VDD * PERIOD)
    return {"out": CLEAN["out"], "supply": f"dc {current:.15g}"}, "energy_pj", 4.7


def inband_case(side):
    # the wider pulse, whose peak lies below the band
    sigma = brentq(lambda s: inband_pct(s) - (70 + side * 0.5), 105 * PS, 200 * PS, xtol=1e-16)
    return {"out": gaussian(0.01, sigma)}, "inband_pct", 70


def fall_ratio_case(side):
    return {"out": gaussian(0.01, 105 * PS, copy=0.1 * (1 + side * 0.01))}, "fall_ratio", 0.1


def x_drift_case(side):
    slope = 5e-3 * (1 + side * 0.01) / PERIOD
    return {"out": CLEAN["out"], "x": f"pwl(0 0 {STOP:.15g} {slope * STOP:.15g})"}, "x_drift_mv", 5


def fcc_case(side):
    # margin scales as -20 log of the amplitude; the 4 GHz pulse meets the mask first at 3.1 GHz
    sigma = sigma_for(4e9)
    margin = LIMIT_AT_3G1 - density_dbm_per_mhz(transform(3.1e9, [(1.0, sigma, 0.0)]))
    amplitude = 10 ** ((margin - side * 0.1) / 20)
    return {"out": gaussian(amplitude, sigma)}, "fcc_margin_db", 0


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("case", [vpp_case, bw10_case, energy_case, inband_case, fall_ratio_case, x_drift_case,
                                  fcc_case], ids=lambda case: case.__name__.removesuffix("_case"))
def test_either_side_of_each_limit(case, side, tmp_path, capsys):
    sources, name, limit = case(side)
    figures = figures_of(capsys, simulate(tmp_path, **sources))
    print(f"pulse: {name} = {figures[name]} for a case built {'above' if side > 0 else 'below'} {limit}")

    assert (figures[name] > limit) == (side > 0)


@pytest.mark.parametrize("null_ghz", [4.3, 3.7], ids=["lower_lobe_higher", "upper_lobe_higher"])
def test_peak_and_bw10_of_two_unequal_lobes(null_ghz, tmp_path, capsys):
    # a pulse less its copy 1 / null later has a notch at null, between two lobes of unequal height
    sigma = 105 * PS
    spacing = 1 / (null_ghz * 1e9)
    centre = LAST + 2.5 * NS
    frequency = np.arange(1e9, 9e9, 20e3)
    levels = np.abs(transform(frequency, [(0.01, sigma, 0.0), (-0.01, sigma, spacing)])) ** 2
    peak, bw10 = peak_and_bw10(frequency, levels)
    raw = simulate(tmp_path, out=f"{pulse_at(0.01, sigma, centre)} - {pulse_at(0.01, sigma, centre + spacing)}")
    figures = figures_of(capsys, raw)
    print(f"pulse: notch at {null_ghz} GHz, fpeak {figures['fpeak_ghz']} GHz against {peak * 1e-9:.6g}, "
          f"bw10 {figures['bw10_mhz']} MHz against {bw10 * 1e-6:.6g}")

    assert (peak < null_ghz * 1e9) == (null_ghz > 4)
    assert figures["fpeak_ghz"] == pytest.approx(peak * 1e-9, rel=0.002)
    assert figures["bw10_mhz"] == pytest.approx(bw10 * 1e-6, rel=0.002)


def test_fcc_mask_table():
    frequency_ghz = [0.1, 0.96, 1.2, 1.61, 1.8, 1.99, 2.5, 3.1, 4.0, 10.6, 20.0, 400.0]
    expected = [-41.3, -75.3, -75.3, -75.3, -63.3, -63.3, -61.3, -61.3, -41.3, -61.3, -61.3, -61.3]
    assert list(fcc_mask(np.array(frequency_ghz) * 1e9)) == expected


@pytest.mark.parametrize("fpeak_ghz, edge_ghz, limit", [(4.0, 3.1, LIMIT_AT_3G1), (9.0, 10.6, LIMIT_AT_10G6)],
                         ids=["least_below_band", "least_above_band"])
def test_fcc_margin_against_closed_form(fpeak_ghz, edge_ghz, limit, tmp_path, capsys):
    sigma = sigma_for(fpeak_ghz * 1e9)
    density = density_dbm_per_mhz(transform(edge_ghz * 1e9, [(0.01, sigma, 0.0)]))
    figures, progress = run_main(capsys, simulate(tmp_path, out=gaussian(0.01, sigma)))
    print(f"pulse: {fpeak_ghz} GHz pulse, {density:.6g} dBm/MHz at {edge_ghz} GHz by the closed form, margin "
          f"{figures['fcc_margin_db']} dB against {limit - density:.6g}")

    assert figures["fcc_margin_db"] == pytest.approx(limit - density, abs=0.02)
    assert f"least FCC margin at {edge_ghz:.4f} GHz" in progress


def test_energy_of_constant_current(raw_file, capsys):
    figures = figures_of(capsys, raw_file)
    print(f"pulse: 1 mA drawn over 2 periods of 10 ns at 1.2 V, energy {figures['energy_pj']} pJ a pulse")

    assert figures["energy_pj"] == pytest.approx(12, rel=1e-6)


def test_energy_counts_only_the_record(tmp_path, capsys):
    # draw 5 mA before and after the record, 2 and 3 mA inside it
    supply = trapezoids([(3 * NS, 5e-3, 1 * NS), (13 * NS, 2e-3, 0.5 * NS), (23 * NS, 3e-3, 0.5 * NS),
                         (31.2 * NS, 5e-3, 0.1 * NS)])
    raw = simulate(tmp_path, out=gaussian(0.01, 105 * PS, rise=LAST + PERIOD), supply=supply,
                   analysis=f"tran 1p {STOP + PERIOD:.15g}")
    figures = figures_of(capsys, raw)
    expected = (2e-3 + 3e-3) * 0.51e-9 * VDD / 2 * 1e12
    print(f"pulse: energy {figures['energy_pj']} pJ a pulse against {expected:.6g} by hand")

    assert figures["energy_pj"] == pytest.approx(expected, rel=1e-6)


def test_x_drift_of_a_ramp(raw_file, capsys):
    figures = figures_of(capsys, raw_file)
    print(f"pulse: x_drift {figures['x_drift_mv']} mV on a ramp of 0.3 mV/ns")

    assert figures["x_drift_mv"] == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("step", ["1p", "5p"])
def test_fourier_cross_check(step, tmp_path, capsys):
    raw = simulate(tmp_path, out=gaussian(0.01, 105 * PS), analysis=f"tran {step} {STOP:.15g}")
    figures = figures_of(capsys, raw)
    print(f"pulse: ngspice step {step}, FFT against the direct integral {figures['fourier_dev_db']} dB")

    assert 0 <= figures["fourier_dev_db"] < 0.1


@pytest.mark.parametrize("extra_db, expected", [
    ((0.03, 0.0, -0.07), 0.07),
    ((-0.07, 0.0, 0.03), 0.07),
    ((0.0, 0.095, 0.0), 0.095),
    ((0.0, 0.105, 0.0), 0.105),
], ids=["upper_edge_worst", "peak_worst", "just_under_limit", "just_over_limit"])
def test_fourier_dev_takes_the_largest_difference(extra_db, expected, raw_file, monkeypatch, capsys):
    # put a known error into the direct integral at the peak, lower and upper edge in turn
    direct = pulse_module.fourier
    calls = []

    def skewed(time, values, start, end, frequency):
        calls.append(frequency)
        return direct(time, values, start, end, frequency) * 10 ** (extra_db[len(calls) - 1] / 20)

    monkeypatch.setattr(pulse_module, "fourier", skewed)
    figures = figures_of(capsys, raw_file)
    print(f"pulse: errors of {extra_db} dB read as fourier_dev {figures['fourier_dev_db']} dB")

    assert len(calls) == 3
    assert figures["fourier_dev_db"] == pytest.approx(expected, abs=0.002)
    assert (figures["fourier_dev_db"] > 0.1) == (expected > 0.1)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_window_follows_the_supply(vdd, tmp_path, capsys):
    # With 1 ns clock edges from 0 to vdd, a crossing at 0.6 V would lie 56 ps later at 1.08 V, 45 ps earlier at 1.32 V.
    clock = f"pulse(0 {vdd} 1n 1n 1n 4n 10n)"
    raw = simulate(tmp_path, out=CLEAN["out"], clock=clock, analysis=f"tran 1p {STOP + NS:.15g}")
    figures, progress = run_main(capsys, raw, "--period", "10n", "--pulses", "2", "--vdd", str(vdd))
    start, end = (float(value) for value in WINDOW.search(progress).groups())
    print(f"pulse: vdd {vdd} V, pulse window {start} to {end} ns, fpeak {figures['fpeak_ghz']} GHz")

    assert start == pytest.approx(11.5, abs=1e-4)
    assert end == pytest.approx(16.5, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_last_period_is_read(reverse, tmp_path, capsys):
    # each period: amplitude, sigma, copy after the falling edge, slope of x in V/s
    periods = [(0.008, 90 * PS, 0.5, 0.6e6), (0.012, 120 * PS, 0.2, 0.2e6)]
    if reverse:
        periods.reverse()
    (a1, s1, c1, d1), (a2, s2, c2, d2) = periods
    out = f"{gaussian(a1, s1, rise=FIRST, copy=c1)} + {gaussian(a2, s2, rise=LAST, copy=c2)}"
    x = f"pwl(0 0 {LAST:.15g} {d1 * LAST:.15g} {STOP:.15g} {d1 * LAST + d2 * (STOP - LAST):.15g})"
    raw = simulate(tmp_path, out=out, x=x)
    figures = figures_of(capsys, raw)
    print(f"pulse: last period built with vpp {synthetic_pp(a2) * 1e3:.6g} mV, read {figures['vpp_mv']}; "
          f"earlier {synthetic_pp(a1) * 1e3:.6g} mV")

    assert figures["vpp_mv"] == pytest.approx(synthetic_pp(a2) * 1e3, rel=0.01)
    assert figures["fpeak_ghz"] == pytest.approx(math.sqrt(7) / (2 * math.pi * s2) * 1e-9, rel=0.005)
    assert figures["fall_ratio"] == pytest.approx(c2, abs=1e-3)
    assert figures["x_drift_mv"] == pytest.approx(d2 * PERIOD * 1e3, rel=1e-6)


# make raw files the measurement cannot decide
def as_given(tmp_path, raw_file):
    return raw_file


def without_x(tmp_path, raw_file):
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), written="v(clk) v(out) i(vvdd)")


def ac_sweep(tmp_path, raw_file):
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), analysis="ac lin 1 1g 1g")


def dc_sweep(tmp_path, raw_file):
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), analysis="dc vvdd 1.2 1.2 0.1")


def too_short(tmp_path, raw_file):
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), analysis="tran 1p 0.5n")


def slow_clock(tmp_path, raw_file):
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), clock=f"pulse(0 {VDD} 1n 20p 20p 5.23n 10.5n)",
                    analysis=f"tran 1p {STOP + NS:.15g}")


def stuck_clock(tmp_path, raw_file):
    clock = f"pwl(0 0 1n 0 1.02n {VDD} 6n {VDD} 6.02n 0 11n 0 11.02n {VDD})"
    return simulate(tmp_path, out=gaussian(0.01, 105 * PS), clock=clock)


def flat_output(tmp_path, raw_file):
    return simulate(tmp_path)


def step_output(tmp_path, raw_file):
    return simulate(tmp_path, out=f"time > {LAST + 2.5 * NS:.15g} ? 0.1 : 0")


@pytest.mark.parametrize("make, options, reason", [
    (missing, (), "no such raw file"),
    (empty, (), "empty raw file, 0 bytes"),
    (cut_in_header, (), "cut off or not a raw file"),
    (random_bytes, (), "not a readable raw file"),
    (truncated, (), "cut off, cannot read the vectors"),
    (not_a_number, (), "non-finite values"),
    (without_x, (), "no vector v(x)"),
    (ac_sweep, (), "complex vectors"),
    (dc_sweep, (), "no vector time"),
    (too_short, (), "rises through 0.6 V 0 times"),
    (as_given, ("--period", "10n", "--pulses", "3"), "2 complete clock periods in 21.5 ns, 3 asked"),
    (slow_clock, (), "not 10 ns within 1 %"),
    (stuck_clock, (), "clk does not fall in the period from 11.0100 ns"),
    (flat_output, (), "v(out) is flat"),
    (step_output, (), "stays within 10 dB of its peak down to DC"),
    (as_given, ("--period", "10x", "--pulses", "2"), "not a positive time"),
    (as_given, ("--period", "10n", "--pulses", "0"), "record at least one period"),
    (as_given, ("--period", "10n", "--pulses", "2", "--vdd", "0"), "vdd must be positive"),
], ids=lambda item: getattr(item, "__name__", None))
def test_undecided_pulse_fails(make, options, reason, tmp_path, raw_file):
    run = measure(make(tmp_path, raw_file), *options)
    print(f"pulse: {make.__name__}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)


def test_a_raw_file_without_command_line_reads_as_ngspice(tmp_path, raw_file, clean_figures):
    run = measure(without_command(tmp_path, raw_file))
    print(f"pulse: no Command line: {run.stderr.strip()}")

    assert run.returncode == 0, run.stderr
    assert {name: float(value) for name, value in FIGURE.findall(run.stdout)} == clean_figures
