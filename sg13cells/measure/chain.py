"""Delay-chain bench measurement"""

import argparse
import os
import sys
from dataclasses import dataclass
from itertools import count, takewhile
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .vectors import VectorError, report, significant


class ChainError(VectorError):
    """The raw file cannot decide the matching of the chain."""


@dataclass(frozen=True)
class StageDelay:
    """Delay of one stage after the edge-th edge of in; output is +1 when its output rises, -1 when it falls."""

    edge: int
    stage: int
    output: int
    delay: float


def crossings(time, values, level) -> list[tuple[float, int]]:
    """Each pass of values through level as (time, +1 rising or -1 falling), interpolated between points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level

    # interpolate each change of side
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), 1 if above[k + 1] else -1))
    return found


def edge_name(direction: int) -> str:
    return "rising" if direction > 0 else "falling"


def stage_delays(time, traces, vdd: float) -> list[StageDelay]:
    """Delay of each matched stage after each edge of in; traces are v(in), v(t0), v(t1) ... v(tN)."""
    level = vdd / 2
    edges = crossings(time, traces[0], level)
    if {direction for _, direction in edges} != {1, -1}:
        rising = sum(direction > 0 for _, direction in edges)
        raise ChainError(f"in needs a rising and a falling edge through {level:g} V, "
                         f"not {rising} rising and {len(edges) - rising} falling")
    taps = [crossings(time, trace, level) for trace in traces[1:]]

    delays = []
    for k, (start, direction) in enumerate(edges):
        end = edges[k + 1][0] if k + 1 < len(edges) else np.inf
        where = f"the {edge_name(direction)} edge of in at {start * 1e9:.4f} ns"

        # take each tap's first crossing before the next edge
        hits = []
        for i, tap in enumerate(taps):
            hit = next(((t, d) for t, d in tap if start < t < end), None)
            if hit is None:
                raise ChainError(f"t{i} does not cross {level:g} V after {where}")
            hits.append(hit)

        # subtract the crossing of each stage input
        for stage in range(1, len(hits)):
            delay = hits[stage][0] - hits[stage - 1][0]
            if delay <= 0:
                raise ChainError(f"stage {stage} has a delay of {delay * 1e12:.3f} ps after {where}")
            delays.append(StageDelay(k, stage, hits[stage][1], delay))
    return delays


def stage_groups(delays: list[StageDelay]) -> list[list[tuple[int, float]]]:
    """(stage, delay) lists of the stages whose outputs switch the same way after one edge of in."""
    groups: dict[tuple[int, int], list[tuple[int, float]]] = {}
    for item in delays:
        groups.setdefault((item.edge, item.output), []).append((item.stage, item.delay))
    return list(groups.values())


def mismatch_pct(groups) -> tuple[float, int]:
    """Largest |delay - group mean| / group mean in percent, and its stage; a tie goes to the earlier entry."""
    groups = list(groups)
    if not groups:
        raise ChainError("no stage delays to compare")

    # compare each stage with its group mean
    worst_pct, worst_stage = -1.0, 0
    for group in groups:
        if len(group) < 2:
            stages = ", ".join(str(stage) for stage, _ in group)
            raise ChainError(f"stage {stages} alone switches this way after one edge of in: nothing to compare")
        mean = sum(delay for _, delay in group) / len(group)
        for stage, delay in group:
            pct = abs(delay - mean) / mean * 100
            if pct > worst_pct:
                worst_pct, worst_stage = pct, stage
    return worst_pct, worst_stage


def mean_delay(delays: list[StageDelay], output: int) -> float:
    chosen = [item.delay for item in delays if item.output == output]
    if not chosen:
        raise ChainError(f"no stage output is {edge_name(output)}")
    return sum(chosen) / len(chosen)


def read_chain(path: Path, stages: int | None = None) -> tuple[np.ndarray, list[np.ndarray]]:
    """Time axis and the traces v(in), v(t0) ... v(tN) of the bench's raw file; N must equal stages if given."""
    if not path.is_file():
        raise ChainError(f"{path}: no such raw file")

    # read the header
    # Catch every exception here, since spicelib raises assorted types on a garbled or truncated file.
    try:
        raw = RawRead(path, verbose=False)
        names = {name.lower() for name in raw.get_trace_names()}
    except Exception as error:
        raise ChainError(f"{path}: not a readable raw file ({type(error).__name__}: {error})") from error

    # check the axis, the input and two taps
    missing = [name for name in ("time", "v(in)", "v(t0)", "v(t1)") if name not in names]
    if missing:
        raise ChainError(f"{path}: no trace {', '.join(missing)} among {', '.join(sorted(names)) or 'nothing'}")
    wanted = ["v(in)"] + list(takewhile(lambda name: name in names, (f"v(t{i})" for i in count())))
    extra = sorted(name for name in names if name.startswith("v(t") and name not in wanted)
    if extra:
        raise ChainError(f"{path}: taps {', '.join(extra)} do not follow on from v(t0) without a gap")
    if stages is not None and len(wanted) - 2 != stages:
        raise ChainError(f"{path}: {len(wanted) - 2} stages recorded, the bench has {stages}")

    # read the traces before the axis
    # spicelib loads the data lazily and reports no axis until some trace has been read.
    try:
        traces = [np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in wanted]
        time = np.asarray(raw.get_axis(), dtype=float)
    except Exception as error:
        raise ChainError(f"{path}: cannot read the traces ({type(error).__name__}: {error})") from error

    # reject garbled data
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ChainError(f"{path}: time does not run forward over {len(time)} points")
    if not all(np.all(np.isfinite(values)) and len(values) == len(time) for values in [time, *traces]):
        raise ChainError(f"{path}: traces hold non-finite values or differ in length from time")
    return time, traces


def measure(path: Path, vdd: float, stages: int | None = None) -> dict[str, float | int]:
    if not vdd > 0:
        raise ChainError(f"vdd must be positive, not {vdd:g} V")
    time, traces = read_chain(path, stages)
    print(f"chain: {path.name}: {len(traces) - 2} matched stages, {time[-1] * 1e9:g} ns at vdd {vdd:g} V")

    # measure and compare the stages
    delays = stage_delays(time, traces, vdd)
    pct, worst = mismatch_pct(stage_groups(delays))
    return {
        "stage_mismatch_pct": significant(pct),
        "tpd_rise_ps": round(mean_delay(delays, 1) * 1e12, 3),
        "tpd_fall_ps": round(mean_delay(delays, -1) * 1e12, 3),
        "worst_stage": worst,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.chain",
                                     description="stage-delay matching of the chain bench, from its raw file")
    parser.add_argument("raw", type=Path, help="raw file written by the bench")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD") or "1.2",
                        help="supply in V (default: $SIGNOFF_VDD, else 1.2)")
    parser.add_argument("--stages", type=int, help="matched stages the raw file must hold")
    args = parser.parse_args(argv)

    return report("chain", lambda: measure(args.raw, args.vdd, args.stages))


if __name__ == "__main__":
    sys.exit(main())
