"""Current-mirror ratio measurement"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .vectors import DUT_NAME, VectorError, once_each, read as read_vectors, report, significant

DRAIN_TOLERANCE = 1e-3


class MirrorError(VectorError):
    """The raw file cannot decide the ratio of a mirror."""


@dataclass(frozen=True)
class OutputRatio:
    """Worst point of one output: the measured ratio there and its error against the drawn ratio in percent."""

    output: int
    point: int
    ratio: float
    pct: float


def parse_dut(text: str) -> tuple[str, list[float]]:
    """NAME:R1,R2,... as the lower-case name and the drawn ratio of each output."""
    name, colon, listed = text.partition(":")
    name = name.strip().lower()
    if not colon:
        raise MirrorError(f"--dut {text}: give NAME:R1,R2,... with a ratio for each output")
    if not DUT_NAME.fullmatch(name):
        raise MirrorError(f"--dut {text}: the name is not made of letters, digits and underscores")
    if not listed.strip():
        raise MirrorError(f"--dut {text}: no ratios after the colon")

    # take each ratio as a finite positive number
    ratios = []
    for item in listed.split(","):
        try:
            ratio = float(item)
        except ValueError:
            ratio = math.nan
        if not (math.isfinite(ratio) and ratio > 0):
            raise MirrorError(f"--dut {text}: ratio '{item.strip()}' is not a positive number")
        ratios.append(ratio)
    return name, ratios


def parse_duts(texts) -> dict[str, list[float]]:
    if not texts:
        raise MirrorError("name at least one mirror with --dut NAME:R1,R2,...")
    return once_each([parse_dut(text) for text in texts], "mirrors")


def mirror_vectors(name: str, outputs: int) -> list[str]:
    vectors = [f"i(vref_{name})", f"v(ref_{name})"]
    for k in range(1, outputs + 1):
        vectors += [f"i(vout{k}_{name})", f"v(out{k}_{name})"]
    return vectors


def read_mirrors(path: Path, duts: dict[str, list[float]]) -> dict[str, np.ndarray]:
    """Vectors of the named mirrors in the bench's raw file, by lower-case name."""
    wanted = [vector for name, ratios in duts.items() for vector in mirror_vectors(name, len(ratios))]
    return read_vectors(path, wanted, foreign=r"i\(v(ref|out\d+)_.+\)")


def worst_points(vectors: dict[str, np.ndarray], name: str, ratios: list[float]) -> list[OutputRatio]:
    """Worst point of each output of one mirror; every point must hold the outputs at the reference's drain voltage."""
    reference = np.abs(vectors[f"i(vref_{name})"])
    idle = np.flatnonzero(~(reference > 0))
    if len(idle):
        raise MirrorError(f"{name}: no reference current at point {idle[0]}")

    found = []
    for k, drawn in enumerate(ratios, start=1):
        # check the output's drain voltage
        offset = np.abs(vectors[f"v(out{k}_{name})"] - vectors[f"v(ref_{name})"])
        if np.max(offset) > DRAIN_TOLERANCE:
            raise MirrorError(f"{name}: out{k} sits {np.max(offset) * 1e3:.4f} mV off the reference's drain voltage")

        # take the point furthest from the drawn ratio
        ratio = np.abs(vectors[f"i(vout{k}_{name})"]) / reference
        pct = np.abs(ratio - drawn) / drawn * 100
        point = int(np.argmax(pct))
        found.append(OutputRatio(k, point, float(ratio[point]), float(pct[point])))
    return found


def measure(path: Path, duts: dict[str, list[float]]) -> dict[str, float]:
    vectors = read_mirrors(path, duts)
    points = len(vectors[f"i(vref_{next(iter(duts))})"])
    outputs = sum(len(ratios) for ratios in duts.values())
    print(f"mirror: {path.name}: mirrors {', '.join(duts)}; outputs {outputs}, points {points}")

    # compare each output with its drawn ratio
    figures = {}
    worst_name, worst = None, None
    for name, ratios in duts.items():
        found = worst_points(vectors, name, ratios)
        for item in found:
            figures[f"ratio_{name}_out{item.output}"] = significant(item.ratio)
        largest = max(found, key=lambda item: item.pct)
        figures[f"ratio_err_{name}_pct"] = significant(largest.pct)
        if worst is None or largest.pct > worst.pct:
            worst_name, worst = name, largest

    print(f"mirror: worst {worst_name} out{worst.output}, ratio {worst.ratio:.5f} against "
          f"{duts[worst_name][worst.output - 1]:g} at point {worst.point}")
    figures["ratio_err_pct"] = significant(worst.pct)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.mirror",
                                     description="output ratios of current mirrors, from the raw file of an op")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--dut", action="append", default=[], metavar="NAME:R1,R2,...",
                        help="mirror whose vectors end in _NAME, with the drawn ratio of each output")
    args = parser.parse_args(argv)

    return report("mirror", lambda: measure(args.raw, parse_duts(args.dut)))


if __name__ == "__main__":
    sys.exit(main())
