"""Capacitor-array ratio measurement"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .vectors import DUT_NAME, VectorError, once_each, read as read_vectors, report, significant

COUNT = re.compile(r"[0-9]+")
LOSS_LIMIT = 0.1


class CapsError(VectorError):
    """The raw file cannot decide the ratio of a capacitor array."""


@dataclass(frozen=True)
class ArrayRatio:
    """Worst point of one array: its frequency, both capacitances in F, the ratio and its error in percent."""

    point: int
    frequency: float
    ca: float
    cb: float
    ratio: float
    pct: float


def parse_dut(text: str) -> tuple[str, tuple[int, int]]:
    """NAME:UA:UB as the lower-case name and the drawn unit counts of capacitors a and b."""
    fields = text.split(":")
    if len(fields) != 3:
        raise CapsError(f"--dut {text}: give NAME:UA:UB with the unit counts of capacitors a and b")
    name = fields[0].strip().lower()
    if not DUT_NAME.fullmatch(name):
        raise CapsError(f"--dut {text}: the name is not made of letters, digits and underscores")

    # take each count as a positive integer
    counts = []
    for field in fields[1:]:
        field = field.strip()
        if not (COUNT.fullmatch(field) and int(field) > 0):
            raise CapsError(f"--dut {text}: unit count '{field}' is not a positive integer")
        counts.append(int(field))
    return name, (counts[0], counts[1])


def parse_duts(texts) -> dict[str, tuple[int, int]]:
    if not texts:
        raise CapsError("name at least one array with --dut NAME:UA:UB")
    return once_each([parse_dut(text) for text in texts], "arrays")


def array_vectors(name: str) -> list[str]:
    return [f"v(n_{name})", f"i(vta_{name})", f"i(vtb_{name})"]


def read_arrays(path: Path, duts: dict[str, tuple[int, int]]) -> dict[str, np.ndarray]:
    """Frequency and the vectors of the named arrays in the bench's raw file, by lower-case name."""
    wanted = ["frequency"] + [vector for name in duts for vector in array_vectors(name)]
    return read_vectors(path, wanted, foreign=r"i\(vt[ab]_.+\)", ac=True)


def worst_point(vectors: dict[str, np.ndarray], name: str, counts: tuple[int, int]) -> ArrayRatio:
    """Point of one array furthest from its drawn ratio; both branches must be capacitive at every point."""
    frequency = vectors["frequency"].real
    drive = vectors[f"v(n_{name})"]
    dead = np.flatnonzero(~(np.abs(drive) > 0))
    if len(dead):
        raise CapsError(f"{name}: no ac drive on n_{name} at {frequency[dead[0]]:g} Hz")

    capacitance = {}
    for plate in "ab":
        admittance = vectors[f"i(vt{plate}_{name})"] / drive
        value = np.abs(admittance.imag) / (2 * np.pi * frequency)

        # check that the branch is capacitive
        # An open branch and an admittance that overflows fail here as well as a lossy one.
        lossless = np.abs(admittance.real) <= LOSS_LIMIT * np.abs(admittance.imag)
        capacitive = lossless & (value > 0) & np.isfinite(value)
        bad = np.flatnonzero(~capacitive)
        if len(bad):
            k = bad[0]
            raise CapsError(f"{name}: capacitor {plate} is not capacitive at {frequency[k]:g} Hz, admittance "
                            f"{admittance[k].real:.4g}{admittance[k].imag:+.4g}j S")
        capacitance[plate] = value

    # take the point furthest from the drawn ratio
    drawn = counts[0] / counts[1]
    ratio = capacitance["a"] / capacitance["b"]
    pct = np.abs(ratio - drawn) / drawn * 100
    k = int(np.argmax(pct))
    return ArrayRatio(k, float(frequency[k]), float(capacitance["a"][k]), float(capacitance["b"][k]),
                      float(ratio[k]), float(pct[k]))


def measure(path: Path, duts: dict[str, tuple[int, int]]) -> dict[str, float]:
    vectors = read_arrays(path, duts)
    frequency = vectors["frequency"].real
    print(f"caps: {path.name}: arrays {', '.join(duts)}; points {len(frequency)}, "
          f"{frequency.min():g} to {frequency.max():g} Hz")

    # check the frequency axis
    low = np.flatnonzero(~(frequency > 0))
    if len(low):
        raise CapsError(f"{path}: frequency {frequency[low[0]]:g} Hz at point {low[0]}, the sweep must stay above zero")

    # compare each array with its drawn ratio
    figures = {}
    worst_name, worst = None, None
    for name, counts in duts.items():
        found = worst_point(vectors, name, counts)
        figures[f"ca_{name}_ff"] = significant(found.ca * 1e15)
        figures[f"cb_{name}_ff"] = significant(found.cb * 1e15)
        figures[f"ratio_{name}"] = significant(found.ratio)
        figures[f"ratio_err_{name}_pct"] = significant(found.pct)
        if worst is None or found.pct > worst.pct:
            worst_name, worst = name, found

    ua, ub = duts[worst_name]
    print(f"caps: worst {worst_name}, ratio {worst.ratio:.6f} against {ua}:{ub} drawn at {worst.frequency:g} Hz "
          f"(point {worst.point})")
    figures["ratio_err_pct"] = significant(worst.pct)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.caps",
                                     description="capacitance ratios of capacitor arrays, from the raw file of an ac")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--dut", action="append", default=[], metavar="NAME:UA:UB",
                        help="array whose vectors end in _NAME, with the drawn unit counts of capacitors a and b")
    args = parser.parse_args(argv)

    return report("caps", lambda: measure(args.raw, parse_duts(args.dut)))


if __name__ == "__main__":
    sys.exit(main())
