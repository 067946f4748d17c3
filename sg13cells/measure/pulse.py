"""UWB pulse measurement"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .chain import crossings
from .vectors import VectorError, read as read_vectors, report, significant

VECTORS = ["time", "v(clk)", "v(out)", "v(x)", "i(vvdd)"]
PERIOD_TOLERANCE = 0.01

# A million points of 1 ps give bins of exactly 1 MHz.
STEP = 1e-12
POINTS = 1_000_000
BIN = 1e6
BAND = (3.1e9, 5.1e9)
BW_DB = 10.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
SECONDS = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?s?", re.I)


class PulseError(VectorError):
    """The raw file cannot decide the pulse."""


@dataclass(frozen=True)
class Window:
    """One recorded clock period from its rising edge to its end, with the falling edge inside it, in s."""

    rise: float
    fall: float
    end: float


@dataclass(frozen=True)
class Spectrum:
    """Peak frequency and bw10 band edges in Hz, the share of energy in band in percent, and the level of
    each 1 MHz bin in dB."""

    peak: float
    lower: float
    upper: float
    inband_pct: float
    levels_db: np.ndarray


def parse_seconds(text: str) -> float:
    """A positive time in s, as plain seconds or with a SPICE scale suffix."""
    match = SECONDS.fullmatch(text.strip())
    value = float(match[1]) * SCALE[(match[2] or "").lower()] if match else math.nan
    if not (math.isfinite(value) and value > 0):
        raise PulseError(f"--period {text}: not a positive time such as 10n, 1u or 1e-8")
    return value


def piece(time, values, start: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    """The trace's own points between start and end, with the values at both ends interpolated."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return (np.concatenate([[start], time[inside], [end]]),
            np.concatenate([ends[:1], values[inside], ends[1:]]))


def peak_to_peak(time, values, start: float, end: float) -> float:
    _, part = piece(time, values, start, end)
    return float(part.max() - part.min())


def record(time, clock, vdd: float, period: float, pulses: int) -> list[Window]:
    """The last pulses complete clock periods; the clock must rise once a period and fall inside each."""
    level = vdd / 2
    edges = crossings(time, clock, level)
    rising = [t for t, direction in edges if direction > 0]
    falling = [t for t, direction in edges if direction < 0]

    # check the clock period
    if len(rising) < 2:
        raise PulseError(f"clk rises through {level:g} V {len(rising)} times, too few to check its period")
    spacing = np.diff(rising)
    off = np.flatnonzero(np.abs(spacing - period) > PERIOD_TOLERANCE * period)
    if len(off):
        k = off[0]
        raise PulseError(f"clk rises {spacing[k] * 1e9:.4f} ns apart at {rising[k + 1] * 1e9:.4f} ns, "
                         f"not {period * 1e9:g} ns within 1 %")

    # take the last complete periods
    complete = [t for t in rising if t + period <= time[-1]]
    if len(complete) < pulses:
        raise PulseError(f"{len(complete)} complete clock periods in {time[-1] * 1e9:g} ns, {pulses} asked")
    windows = []
    for rise in complete[-pulses:]:
        fall = next((t for t in falling if rise < t < rise + period), None)
        if fall is None:
            raise PulseError(f"clk does not fall in the period from {rise * 1e9:.4f} ns")
        windows.append(Window(rise, fall, rise + period))
    return windows


def band_edge(levels_db, below: int, floor: float) -> float:
    """Frequency where the level crosses floor between bins below and below + 1."""
    fraction = (floor - levels_db[below]) / (levels_db[below + 1] - levels_db[below])
    return (below + fraction) * BIN


def spectrum(time, values, start: float, end: float) -> Spectrum:
    """Peak, bw10 band and in-band share of the trace from start to end."""
    count = int((end - start) / STEP + 1e-6)
    if count > POINTS:
        raise PulseError(f"a period of {(end - start) * 1e9:g} ns does not fit the {POINTS * STEP * 1e6:g} us FFT")

    # resample and transform
    samples = np.interp(start + STEP * np.arange(count), time, values)
    magnitude = np.abs(np.fft.rfft(samples, POINTS)) * STEP
    power = magnitude ** 2
    if not power.max() > 0:
        raise PulseError("v(out) resampled at 1 ps is zero over the whole period")
    levels_db = 10 * np.log10(np.maximum(power, power.max() * 1e-30))

    # refine the peak on a parabola through three bins
    k = 1 + int(np.argmax(levels_db[1:]))
    if k + 1 >= len(levels_db):
        raise PulseError("the spectrum of v(out) peaks at the Nyquist frequency of the 1 ps resampling")
    left, middle, right = levels_db[k - 1:k + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    peak = (k + shift) * BIN

    # walk out from the peak to the bw10 edges
    floor = levels_db[k] - BW_DB
    under = levels_db < floor
    lower = np.flatnonzero(under[:k])
    upper = np.flatnonzero(under[k + 1:])
    if not len(lower) or not len(upper):
        side = "down to DC" if not len(lower) else "up to the Nyquist frequency"
        raise PulseError(f"the spectrum of v(out) stays within {BW_DB:g} dB of its peak {side}")

    # weigh the one-sided bins by energy
    weight = np.full(len(power), 2.0)
    weight[[0, -1]] = 1.0
    energy = weight * power
    frequency = BIN * np.arange(len(power))
    inband = energy[(frequency >= BAND[0]) & (frequency <= BAND[1])].sum()
    return Spectrum(peak, band_edge(levels_db, int(lower[-1]), floor), band_edge(levels_db, k + int(upper[0]), floor),
                    float(100 * inband / energy.sum()), levels_db)


def fourier(time, values, start: float, end: float, frequency: float) -> complex:
    """Fourier integral from start to end of the trace drawn straight between its points, in V s."""
    times, part = piece(time, values, start, end)
    omega = 2 * math.pi * frequency
    turn = np.exp(-1j * omega * (times - start))

    # integrate by parts, one straight segment at a time
    # A zero-length segment is a step, whose term is the limit of the difference quotient.
    width = np.diff(times)
    quotient = np.where(width > 0, np.diff(turn) / np.where(width > 0, width, 1.0), -1j * omega * turn[:-1])
    ends = 1j * (part[-1] * turn[-1] - part[0] * turn[0]) / omega
    return complex(ends + np.sum(np.diff(part) * quotient) / omega ** 2)


def measure(path: Path, period_text: str, pulses: int, vdd: float) -> dict[str, float]:
    period = parse_seconds(period_text)
    if pulses < 1:
        raise PulseError(f"--pulses {pulses}: record at least one period")
    if not (math.isfinite(vdd) and vdd > 0):
        raise PulseError(f"vdd must be positive, not {vdd:g} V")

    # read the transient
    # No vector in this bench names a dut, so the foreign pattern matches nothing.
    vectors = read_vectors(path, VECTORS, foreign="(?!)", least=2)
    time, out, x = vectors["time"], vectors["v(out)"], vectors["v(x)"]
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise PulseError(f"{path}: time does not run forward over {len(time)} points")

    # find the recorded periods
    windows = record(time, vectors["v(clk)"], vdd, period, pulses)
    last = windows[-1]
    print(f"pulse: {path.name}: {len(time)} points to {time[-1] * 1e9:g} ns; {pulses} periods of {period * 1e9:g} ns "
          f"from {windows[0].rise * 1e9:.4f} ns, the pulse from {last.rise * 1e9:.4f} ns", file=sys.stderr)

    # measure the pulse and what follows the falling edge
    vpp = peak_to_peak(time, out, last.rise, last.fall)
    if not vpp > 0:
        raise PulseError(f"v(out) is flat from {last.rise * 1e9:.4f} to {last.fall * 1e9:.4f} ns")
    fall_ratio = peak_to_peak(time, out, last.fall, last.end) / vpp

    # check the FFT against the direct integral
    found = spectrum(time, out, last.rise, last.end)
    deviation = 0.0
    for frequency in (found.peak, found.lower, found.upper):
        direct = abs(fourier(time, out, last.rise, last.end, frequency))
        if not direct > 0:
            raise PulseError(f"the direct Fourier integral of v(out) is zero at {frequency * 1e-9:g} GHz")
        transformed = np.interp(frequency / BIN, np.arange(len(found.levels_db)), found.levels_db)
        deviation = max(deviation, abs(20 * math.log10(direct) - transformed))

    # integrate the supply charge over the record
    times, current = piece(time, vectors["i(vvdd)"], windows[0].rise, last.end)
    energy = -np.trapezoid(current, times) * vdd / pulses

    # take the change of X over the pulse's period
    drift = abs(np.interp(last.end, time, x) - np.interp(last.rise, time, x))

    return {
        "vpp_mv": significant(vpp * 1e3),
        "fpeak_ghz": significant(found.peak * 1e-9),
        "bw10_mhz": significant((found.upper - found.lower) * 1e-6),
        "inband_pct": significant(found.inband_pct),
        "fall_ratio": significant(fall_ratio),
        "fourier_dev_db": significant(deviation),
        "x_drift_mv": significant(drift * 1e3),
        "energy_pj": significant(energy * 1e12),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.pulse",
                                     description="pulse shape, spectrum and energy of the uwb_pg bench, from the "
                                                 "raw file of a transient")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--period", required=True, help="clock period in s, SPICE suffixes allowed (10n, 1u)")
    parser.add_argument("--pulses", type=int, required=True, help="clock periods recorded at the end of the run")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD") or "1.2",
                        help="supply in V (default: $SIGNOFF_VDD, else 1.2)")
    args = parser.parse_args(argv)

    return report("pulse", lambda: measure(args.raw, args.period, args.pulses, args.vdd))


if __name__ == "__main__":
    sys.exit(main())
