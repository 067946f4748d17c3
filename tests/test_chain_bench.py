"""Chain bench stage delay against a second simulation and a fanout-of-four estimate"""

from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from sg13cells import showcase, sim
from sg13cells.measure import chain

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
STAGE = 3

# A stage delay agrees with the second simulation within this fraction, which is under half the
# rise/fall skew of the stage, so a swapped edge shows as well as a factor of 2.
AGREEMENT = 0.02

# Logical effort: a stage's delay is tau (p + h) at fanout h, so FO1 / FO4 = (p + 1) / (p + 4).
# The schematic netlist carries no junction areas, which puts p between 0.3 and 1.
FO1_OVER_FO4 = ((0.3 + 1) / (0.3 + 4), (1 + 1) / (1 + 4))
ESTIMATE_MARGIN = 0.15


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return [showcase.make(name).write_netlist(folder / f"{name}.spice") for name in ("chain6_inv2l", "inv_2l")]


@pytest.fixture(scope="module")
def bench_delays(netlists, tmp_path_factory):
    print("chain bench, schematic, tt ...")
    deck = sim.assemble((ROOT / "benches" / "chain.sp").read_text(), sim.header(), netlists)
    folder = tmp_path_factory.mktemp("bench")
    sim.run_ngspice(deck, folder)
    time, traces = chain.read_chain(folder / "chain.raw", stages=6)
    delays = {(item.edge, item.stage): item for item in chain.stage_delays(time, traces, VDD)}
    # IN rises on the first edge, so T3 rises there and falls on the second
    return {"tplh": delays[(0, STAGE)].delay, "tphl": delays[(1, STAGE)].delay}


def test_bench_sees_one_weak_stage(netlists, tmp_path):
    weak = tmp_path / "chain6_inv2l.spice"
    text = netlists[0].read_text()
    assert "XU3_MN0 T3 T2 VSS VSS sg13_lv_nmos w=0.3u" in text
    weak.write_text(text.replace("XU3_MN0 T3 T2 VSS VSS sg13_lv_nmos w=0.3u", "XU3_MN0 T3 T2 VSS VSS sg13_lv_nmos w=0.27u"))

    print("chain bench, stage 3 nmos 10 % narrower, schematic, tt ...")
    deck = sim.assemble((ROOT / "benches" / "chain.sp").read_text(), sim.header(), [weak, netlists[1]])
    sim.run_ngspice(deck, tmp_path / "run")
    figures = chain.measure(tmp_path / "run" / "chain.raw", VDD, stages=6)
    print(figures)
    assert figures["stage_mismatch_pct"] > 2 and figures["worst_stage"] == STAGE


def _crossing(time, values, rising: bool, after: float) -> float:
    above = values > VDD / 2
    change = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not len(change):
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing after {after:g} s")
    k = change[0]
    return float(time[k] + (VDD / 2 - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))


def spicelib_delays(case: str, netlists, folder: Path) -> dict:
    print(f"{case} through spicelib, schematic, tt ...")
    deck = sim.assemble((CASES / f"{case}.sp").read_text(), sim.header(), netlists[1:])
    raw = RawRead(sim.run_spicelib(deck, folder, case), verbose=False)
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    a = np.asarray(raw.get_trace("v(a)").get_wave(), dtype=float)
    y = np.asarray(raw.get_trace("v(y)").get_wave(), dtype=float)
    fall_in = _crossing(time, a, rising=False, after=0)
    rise_in = _crossing(time, a, rising=True, after=fall_in)
    return {"tplh": _crossing(time, y, True, fall_in) - fall_in, "tphl": _crossing(time, y, False, rise_in) - rise_in}


@pytest.fixture(scope="module")
def fo1(netlists, tmp_path_factory):
    return spicelib_delays("stage_fo1", netlists, tmp_path_factory.mktemp("fo1"))


@pytest.fixture(scope="module")
def fo4(netlists, tmp_path_factory):
    return spicelib_delays("stage_fo4", netlists, tmp_path_factory.mktemp("fo4"))


def test_bench_stage_delay_matches_a_second_simulation(bench_delays, fo1):
    for edge in ("tplh", "tphl"):
        print(f"{edge}: bench {bench_delays[edge] * 1e12:.2f} ps, spicelib {fo1[edge] * 1e12:.2f} ps")
        assert bench_delays[edge] == pytest.approx(fo1[edge], rel=AGREEMENT)

    # the tolerance must still tell the two edges apart
    skew = abs(fo1["tplh"] - fo1["tphl"]) / min(fo1.values())
    assert skew > 2 * AGREEMENT, f"rise/fall skew {skew:.1%} is too small to show a swapped edge"


def test_fanout_of_one_against_the_fo4_estimate(fo1, fo4):
    low, high = FO1_OVER_FO4
    for edge in ("tplh", "tphl"):
        ratio = fo1[edge] / fo4[edge]
        print(f"{edge}: FO1 {fo1[edge] * 1e12:.2f} ps, FO4 {fo4[edge] * 1e12:.2f} ps, ratio {ratio:.3f}")
        assert low * (1 - ESTIMATE_MARGIN) <= ratio <= high * (1 + ESTIMATE_MARGIN)
