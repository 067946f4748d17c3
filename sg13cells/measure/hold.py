"""Held-clock supply current"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .vectors import VectorError, read as read_vectors, report, significant

CLOCK_TOLERANCE = 1e-3


class HoldError(VectorError):
    """The raw file cannot decide the supply current with the clock held."""


def held_point(clock, level: float, name: str) -> int:
    found = np.flatnonzero(np.abs(clock - level) <= CLOCK_TOLERANCE)
    if len(found) != 1:
        raise HoldError(f"{len(found)} points with clk within 1 mV of {name} ({level:g} V), not one")
    return int(found[0])


def measure(path: Path, vdd: float) -> dict[str, float]:
    if not (math.isfinite(vdd) and vdd > 0):
        raise HoldError(f"vdd must be positive, not {vdd:g} V")

    # read the sweep
    # No vector in this bench names a dut, so the foreign pattern matches nothing.
    vectors = read_vectors(path, ["v(clk)", "i(vvdd)"], foreign="(?!)")
    clock, drawn = vectors["v(clk)"], -vectors["i(vvdd)"]
    if len(clock) != 2:
        raise HoldError(f"{path}: the sweep holds {len(clock)} points, not two with clk at 0 and at {vdd:g} V")
    print(f"hold: {path.name}: clk at {clock[0]:g} and {clock[1]:g} V", file=sys.stderr)

    # take the current at each held level
    low = held_point(clock, 0.0, "0")
    high = held_point(clock, vdd, "vdd")
    if low == high:
        raise HoldError(f"vdd of {vdd:g} V is too close to 0 to tell the held levels apart")
    return {
        "idd_low_ua": significant(drawn[low] * 1e6),
        "idd_high_ua": significant(drawn[high] * 1e6),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.hold",
                                     description="supply current of uwb_pg with the clock held at 0 and at vdd, "
                                                 "from the raw file of a two-point dc sweep")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD") or "1.2",
                        help="supply in V (default: $SIGNOFF_VDD, else 1.2)")
    args = parser.parse_args(argv)

    return report("hold", lambda: measure(args.raw, args.vdd))


if __name__ == "__main__":
    sys.exit(main())
