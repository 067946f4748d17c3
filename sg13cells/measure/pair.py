"""Differential-pair offset measurement"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .vectors import DUT_NAME, VectorError, once_each, read as read_vectors, report, significant

DRAIN_TOLERANCE = 1e-3


class PairError(VectorError):
    """The raw file cannot decide the offset of a pair."""


def pair_vectors(name: str) -> list[str]:
    return [f"v(ga_{name})", f"v(gb_{name})", f"v(da_{name})", f"v(db_{name})", f"i(vda_{name})", f"i(vdb_{name})"]


def dut_names(duts) -> list[str]:
    names = [dut.lower() for dut in duts]
    if not names:
        raise PairError("name at least one pair with --dut")
    bad = [name for name in names if not DUT_NAME.fullmatch(name)]
    if bad:
        raise PairError(f"pair names {', '.join(bad)} are not made of letters, digits and underscores")
    return list(once_each([(name, None) for name in names], "pairs"))


def read_pairs(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Vectors of the named pairs in the bench's raw file, by lower-case name; a sweep needs two points."""
    wanted = [vector for name in names for vector in pair_vectors(name)]
    return read_vectors(path, wanted, foreign=r"i\(vda_.+\)", least=2)


def balance_point(vid, difference) -> float:
    """vid where difference changes sign, interpolated; exactly one change is allowed, an exact zero counts as one."""
    vid = np.asarray(vid, dtype=float)
    difference = np.asarray(difference, dtype=float)
    steps = np.diff(vid)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise PairError("the differential input does not sweep strictly one way")

    # collect exact zeros and changes of sign between points
    sign = np.sign(difference)
    zeros = np.flatnonzero(sign == 0)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    count = len(zeros) + len(changes)
    if count == 0:
        raise PairError(f"no balance point between {vid[0] * 1e3:g} and {vid[-1] * 1e3:g} mV")
    if count > 1:
        raise PairError(f"{count} balance points between {vid[0] * 1e3:g} and {vid[-1] * 1e3:g} mV")
    if len(zeros):
        return float(vid[zeros[0]])

    # interpolate the one change
    k = changes[0]
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return float(vid[k] + fraction * (vid[k + 1] - vid[k]))


def pair_offset(vectors: dict[str, np.ndarray], name: str) -> float:
    """Signed input offset of one pair in V."""
    drains = np.max(np.abs(vectors[f"v(da_{name})"] - vectors[f"v(db_{name})"]))
    if drains > DRAIN_TOLERANCE:
        raise PairError(f"{name}: drains up to {drains * 1e3:.4f} mV apart, the bench must hold them equal")

    vid = vectors[f"v(ga_{name})"] - vectors[f"v(gb_{name})"]
    difference = np.abs(vectors[f"i(vda_{name})"]) - np.abs(vectors[f"i(vdb_{name})"])
    try:
        return balance_point(vid, difference)
    except PairError as error:
        raise PairError(f"{name}: {error}") from error


def measure(path: Path, duts) -> dict[str, float]:
    names = dut_names(duts)
    traces = read_pairs(path, names)
    points = len(traces[f"v(ga_{names[0]})"])
    print(f"pair: {path.name}: pairs {', '.join(names)}; sweep points {points}")

    # find each balance point
    offsets = {name: pair_offset(traces, name) for name in names}
    worst = max(names, key=lambda name: abs(offsets[name]))
    balances = ", ".join(f"{name} at {offsets[name] * 1e3:+.4f} mV" for name in names)
    print(f"pair: balanced {balances}; worst {worst}")

    figures = {f"offset_{name}_mv": significant(abs(offsets[name]) * 1e3) for name in names}
    figures["offset_mv"] = significant(abs(offsets[worst]) * 1e3)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.pair",
                                     description="input offset of differential pairs, from the raw file of a dc sweep")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--dut", action="append", default=[], metavar="NAME",
                        help="pair whose vectors end in _NAME; give once for each pair")
    args = parser.parse_args(argv)

    return report("pair", lambda: measure(args.raw, args.dut))


if __name__ == "__main__":
    sys.exit(main())
