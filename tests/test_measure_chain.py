"""Delay-chain measurement"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sg13cells.measure.chain import ChainError, crossings, mismatch_pct, stage_delays, stage_groups
from .raw_cases import FIGURE, missing, random_bytes, ROOT, truncated

DECK = ROOT / "tests" / "cases" / "chain_edges.sp"
VDD = 1.2
PS = 1e-12


def simulate(deck: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain_edges.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "chain_edges.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "chain.raw"


def measure(raw: Path, *options: str) -> subprocess.CompletedProcess:
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    return subprocess.run([sys.executable, "-m", "sg13cells.measure.chain", *options, str(raw)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def ramp_trace(time, switches_ps, start):
    """A 0..VDD trace starting at start that swings across each switch time in a 20 ps ramp."""
    knots, levels, level = [0.0], [start], start
    for switch in switches_ps:
        knots += [(switch - 10) * PS, (switch + 10) * PS]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(time, knots, levels)


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory) -> Path:
    return simulate(DECK.read_text(), tmp_path_factory.mktemp("chain"))


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.4, 1.0, 1.0, 0.2])
    assert crossings(time, values, 0.6) == [(pytest.approx(4 / 3), 1), (pytest.approx(3.5), -1)]


@pytest.mark.parametrize("worst_last", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("target_pct", [1.99, 2.01])
def test_mismatch_either_side_of_two_percent(target_pct, sign, worst_last):
    mean = 50 * PS
    shift = sign * target_pct / 100 * mean
    others = [mean - shift / 3 + 0.1 * PS, mean - shift / 3, mean - shift / 3 - 0.1 * PS]
    delays = others + [mean + shift] if worst_last else [mean + shift] + others
    group = list(zip([2, 4, 6, 8], delays))

    pct, stage = mismatch_pct([group])

    assert pct == pytest.approx(target_pct, abs=1e-9)
    assert (pct > 2) == (target_pct > 2)
    assert stage == (8 if worst_last else 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_group_wins(reverse):
    small = [(1, 40 * PS), (3, 40.4 * PS)]
    large = [(2, 60 * PS), (4, 61.5 * PS), (6, 60 * PS)]
    groups = [large, small] if reverse else [small, large]

    assert mismatch_pct(groups) == (pytest.approx(1 / 60.5 * 100), 4)


def test_rise_fall_skew_is_not_mismatch():
    time = np.arange(0, 2000, 0.7) * PS
    edges_ps = [100, 1000]

    # build an inverter chain: rising outputs 40 ps, falling 60 ps
    taps = [[edge + 30 for edge in edges_ps]]
    for i in range(1, 7):
        output_rises = [(i % 2 == 1), (i % 2 == 0)]
        taps.append([t + (40 if rises else 60) for t, rises in zip(taps[-1], output_rises)])
    traces = [ramp_trace(time, edges_ps, 0.0)]
    traces += [ramp_trace(time, switches, VDD if i % 2 == 0 else 0.0) for i, switches in enumerate(taps)]

    groups = stage_groups(stage_delays(time, traces, VDD))

    assert sorted(len(group) for group in groups) == [3, 3, 3, 3]
    assert mismatch_pct(groups)[0] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("groups", [[], [[(1, 40 * PS), (3, 41 * PS)], [(2, 60 * PS)]]], ids=["none", "lone_stage"])
def test_nothing_to_compare_fails(groups):
    with pytest.raises(ChainError):
        mismatch_pct(groups)


def test_raw_file_end_to_end(raw_file):
    run = measure(raw_file)

    assert run.returncode == 0, run.stderr
    figures = dict(FIGURE.findall(run.stdout))
    assert sorted(figures) == ["stage_mismatch_pct", "tpd_fall_ps", "tpd_rise_ps", "worst_stage"]
    assert float(figures["stage_mismatch_pct"]) == pytest.approx(0.75 / 59.25 * 100, abs=0.01)
    assert float(figures["tpd_rise_ps"]) == pytest.approx(40.125, abs=0.05)
    assert float(figures["tpd_fall_ps"]) == pytest.approx(59.875, abs=0.05)
    assert figures["worst_stage"] == "2"


def test_stage_count_is_checked_when_given(raw_file):
    assert measure(raw_file, "--stages", "4").returncode == 0
    for wrong in ("3", "5"):
        run = measure(raw_file, "--stages", wrong)
        assert run.returncode == 1 and "4 stages recorded" in run.stderr
        assert not FIGURE.findall(run.stdout)


def without_in(tmp_path, raw_file):
    deck = DECK.read_text()
    assert "write chain.raw v(in) " in deck
    return simulate(deck.replace("write chain.raw v(in) ", "write chain.raw "), tmp_path / "without_in")


def stuck_tap(tmp_path, raw_file):
    deck, changed = re.subn(r"^vt3 .*$", "vt3 t3 0 dc 0", DECK.read_text(), flags=re.M)
    assert changed == 1
    return simulate(deck, tmp_path / "stuck_tap")


def gap_in_taps(tmp_path, raw_file):
    deck = DECK.read_text()
    assert " v(t2) " in deck
    return simulate(deck.replace(" v(t2) ", " "), tmp_path / "gap_in_taps")


@pytest.mark.parametrize("make, reason", [
    (missing, "no such raw file"),
    (random_bytes, "not a readable raw file"),
    (truncated, "cannot read the traces"),
    (without_in, "no trace v(in)"),
    (stuck_tap, "t3 does not cross"),
    (gap_in_taps, "do not follow on from v(t0)"),
], ids=lambda item: getattr(item, "__name__", None))
def test_undecided_check_fails(make, reason, tmp_path, raw_file):
    run = measure(make(tmp_path, raw_file))

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)
