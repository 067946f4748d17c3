"""UWB pulse measurement"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from sg13cells.measure.pulse import main, parse_seconds, PulseError
from .raw_cases import FIGURE, missing, not_a_number, random_bytes, run_module, truncated

VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = 10 * NS
OPTIONS = ("--period", "10n", "--pulses", "2", "--vdd", str(VDD))
FIGURES = ["bw10_mhz", "energy_pj", "fall_ratio", "fourier_dev_db", "fpeak_ghz", "inband_pct", "vpp_mv", "x_drift_mv"]

# The clock crosses 0.6 V rising at 1.01 ns and every 10 ns after, and falling 5 ns after each rise.
CLOCK = f"pulse(0 {VDD} 1n 20p 20p 4.98n 10n)"
FIRST = 1.01 * NS
LAST = FIRST + PERIOD
STOP = 21.5 * NS

# Seventh derivative of a Gaussian in its Hermite form, up to scale, of u = (t - t0) / sigma.
SHAPE = ".func g7(u) {u * (u * u * (u * u * (u * u - 21) + 105) - 105) * exp(-u * u / 2)}"
SPAN = np.linspace(-12, 12, 2_400_001)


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


def echoed_peak(sigma: float, copy: float) -> float:
    """Peak in Hz of the spectrum of a pulse and its copy 5 ns later, on a dense grid."""
    frequency = np.linspace(1e9, 10e9, 900_001)
    echoed = power(frequency, sigma) * (1 + copy ** 2 + 2 * copy * np.cos(2 * np.pi * frequency * 5 * NS))
    return float(frequency[np.argmax(echoed)])


def gaussian(amplitude: float, sigma: float, rise: float = LAST, copy: float = 0.0) -> str:
    """The pulse 2.5 ns after rise, and a copy copy times as large 2.5 ns after the falling edge."""
    pulse = f"{amplitude:.15g} * g7((time - {rise + 2.5 * NS:.15g}) / {sigma:.15g})"
    if copy:
        pulse += f" + {amplitude * copy:.15g} * g7((time - {rise + 7.5 * NS:.15g}) / {sigma:.15g})"
    return pulse


def simulate(folder: Path, out: str = "0", x: str = "dc 0", supply: str = "dc 1m", clock: str = CLOCK,
             analysis: str = f"tran 1p {STOP:.15g}", written: str = "v(clk) v(out) v(x) i(vvdd)") -> Path:
    """Ideal sources on clk, out, x and the supply's load; return the raw file."""
    lines = ["pulse bench", SHAPE, f"vclk clk 0 {clock}", f"vvdd vdd 0 {VDD}", f"idraw vdd 0 {supply}",
             f"bout out 0 v={out}", f"vx x 0 {x}",
             ".control", "set num_threads=1", analysis, f"write pulse.raw {written}", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pulse.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and (folder / "pulse.raw").is_file(), run.stdout + run.stderr
    return folder / "pulse.raw"


def measure(raw: Path, *options: str) -> subprocess.CompletedProcess:
    return run_module("sg13cells.measure.pulse", raw, *(options or OPTIONS))


def figures_of(capsys, raw: Path, *options: str) -> dict[str, float]:
    status = main([str(raw), *(options or OPTIONS)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    return {name: float(value) for name, value in FIGURE.findall(printed.out)}


def trapezoids(pulses) -> str:
    """PWL current of (start, height, flat top) pulses, each with 10 ps edges."""
    points = ["0 0"]
    for start, height, top in pulses:
        points += [f"{start:.15g} 0", f"{start + 10 * PS:.15g} {height:.15g}",
                   f"{start + 10 * PS + top:.15g} {height:.15g}", f"{start + 20 * PS + top:.15g} 0"]
    return f"pwl({' '.join(points)})"


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory) -> Path:
    return simulate(tmp_path_factory.mktemp("pulse"), out=gaussian(0.01, 105 * PS), x="pwl(0 0 30n 9m)")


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


@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("limit_ghz", [3.1, 5.1])
def test_fpeak_either_side_of_band_limit(limit_ghz, side, tmp_path, capsys):
    target = limit_ghz * (1 + side * 0.005)
    raw = simulate(tmp_path, out=gaussian(0.01, sigma_for(target * 1e9)))
    figures = figures_of(capsys, raw)
    print(f"pulse: fpeak {figures['fpeak_ghz']} GHz for a pulse built at {target:.6g} GHz, limit {limit_ghz} GHz")

    assert (figures["fpeak_ghz"] > limit_ghz) == (side > 0)


@pytest.mark.parametrize("sigma_ps", [80, 105, 130])
def test_bw10_and_inband_against_analytic_spectrum(sigma_ps, tmp_path, capsys):
    sigma = sigma_ps * PS
    raw = simulate(tmp_path, out=gaussian(0.01, sigma))
    figures = figures_of(capsys, raw)

    # find the -10 dB points on a dense grid of the analytic spectrum
    frequency = np.linspace(1e6, 20e9, 2_000_001)
    within = frequency[power(frequency, sigma) >= 0.1 * power(frequency, sigma).max()]
    bw10 = (within[-1] - within[0]) * 1e-6

    # integrate the analytic spectrum over the band
    peak = math.sqrt(7) / (2 * math.pi * sigma)
    inband = quad(power, 3.1e9, 5.1e9, args=(sigma,), epsabs=0)[0]
    total = quad(power, 0, 10 * peak, args=(sigma,), epsabs=0, points=[peak])[0]
    inband_pct = 100 * inband / total
    print(f"pulse: sigma {sigma_ps} ps, bw10 {figures['bw10_mhz']} MHz against {bw10:.6g}, "
          f"in band {figures['inband_pct']} % against {inband_pct:.6g}")

    assert figures["bw10_mhz"] == pytest.approx(bw10, rel=0.01)
    assert figures["inband_pct"] == pytest.approx(inband_pct, abs=1)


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


def test_fall_ratio_of_a_copy_after_the_falling_edge(tmp_path, capsys):
    raw = simulate(tmp_path, out=gaussian(0.01, 105 * PS, copy=0.3))
    figures = figures_of(capsys, raw)
    print(f"pulse: fall_ratio {figures['fall_ratio']} for a copy at 30 %")

    assert figures["fall_ratio"] == pytest.approx(0.3, abs=1e-3)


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
    assert figures["fpeak_ghz"] == pytest.approx(echoed_peak(s2, c2) * 1e-9, rel=0.005)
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


@pytest.mark.parametrize("make, options, reason", [
    (missing, (), "no such raw file"),
    (random_bytes, (), "not a readable raw file"),
    (truncated, (), "cannot read the vectors"),
    (not_a_number, (), "non-finite values"),
    (without_x, (), "no vector v(x)"),
    (ac_sweep, (), "complex vectors"),
    (dc_sweep, (), "no vector time"),
    (too_short, (), "rises through 0.6 V 0 times"),
    (as_given, ("--period", "10n", "--pulses", "3"), "2 complete clock periods in 21.5 ns, 3 asked"),
    (slow_clock, (), "not 10 ns within 1 %"),
    (stuck_clock, (), "clk does not fall in the period from 11.0100 ns"),
    (flat_output, (), "v(out) is flat"),
    (as_given, ("--period", "10x", "--pulses", "2"), "not a positive time"),
    (as_given, ("--period", "10n", "--pulses", "0"), "record at least one period"),
], ids=lambda item: getattr(item, "__name__", None))
def test_undecided_pulse_fails(make, options, reason, tmp_path, raw_file):
    run = measure(make(tmp_path, raw_file), *options)
    print(f"pulse: {make.__name__}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)
