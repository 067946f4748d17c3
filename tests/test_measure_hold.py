"""Held-clock supply current measurement"""

import subprocess
from pathlib import Path

import pytest

from sg13cells.measure.hold import main
from .raw_cases import (cut_in_header, cut_short, empty, FIGURE, missing, not_a_number, random_bytes, run_deck,
                        run_module, truncated, without_command)

VDD = 1.2
UA = 1e-6
SWEEP = f"dc vclk 0 {VDD} {VDD}"


def simulate(folder: Path, low: float = 1.5 * UA, high: float = 0.4 * UA, analysis: str = SWEEP,
             written: str = "v(clk) i(vvdd)") -> Path:
    """Draw low from the supply with clk at 0 and high with clk at vdd, straight in between; return the raw file."""
    lines = ["hold bench", "vclk clk 0 0", f"vvdd vdd 0 {VDD}",
             f"bdraw vdd 0 i={low:.15g} + ({high - low:.15g}) * v(clk) / {VDD}",
             ".control", "set num_threads=1", analysis, f"write hold.raw {written}", ".endc", ".end"]

    return run_deck(folder, "hold", "\n".join(lines) + "\n")


def measure(raw: Path) -> subprocess.CompletedProcess:
    return run_module("sg13cells.measure.hold", raw, "--vdd", str(VDD))


def figures_of(capsys, raw: Path) -> dict[str, float]:
    status = main([str(raw), "--vdd", str(VDD)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    return {name: float(value) for name, value in FIGURE.findall(printed.out)}


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory) -> Path:
    return simulate(tmp_path_factory.mktemp("hold"))


def test_only_figures_on_stdout(raw_file):
    run = measure(raw_file)
    print(f"hold: {run.stderr.strip()}")

    assert run.returncode == 0, run.stderr
    assert [name for name, _ in FIGURE.findall(run.stdout)] == ["idd_low_ua", "idd_high_ua"]
    assert len(run.stdout.splitlines()) == 2


@pytest.mark.parametrize("low, high", [(1.5, 0.4), (0.4, 1.5), (-0.3, 0.8)],
                         ids=["low_larger", "high_larger", "low_negative"])
def test_both_levels_read(low, high, tmp_path, capsys):
    raw = simulate(tmp_path, low * UA, high * UA)
    figures = figures_of(capsys, raw)
    print(f"hold: built {low} and {high} uA, read {figures['idd_low_ua']} and {figures['idd_high_ua']} uA")

    assert figures["idd_low_ua"] == pytest.approx(low, rel=1e-6)
    assert figures["idd_high_ua"] == pytest.approx(high, rel=1e-6)


def test_sweep_order_does_not_matter(tmp_path, capsys):
    raw = simulate(tmp_path, 1.5 * UA, 0.4 * UA, analysis=f"dc vclk {VDD} 0 -{VDD}")
    figures = figures_of(capsys, raw)
    print(f"hold: swept down, read {figures['idd_low_ua']} and {figures['idd_high_ua']} uA")

    assert figures["idd_low_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["idd_high_ua"] == pytest.approx(0.4, rel=1e-6)


# make raw files the measurement cannot decide
def three_points(tmp_path, raw_file):
    return simulate(tmp_path, analysis=f"dc vclk 0 {VDD} {VDD / 2}")


def without_vdd_point(tmp_path, raw_file):
    return simulate(tmp_path, analysis=f"dc vclk 0 {VDD / 2} {VDD / 2}")


def without_supply(tmp_path, raw_file):
    return simulate(tmp_path, written="v(clk)")


def transient(tmp_path, raw_file):
    return simulate(tmp_path, analysis="tran 1n 10n")


def ac_sweep(tmp_path, raw_file):
    return simulate(tmp_path, analysis="ac lin 1 1g 1g")


@pytest.mark.parametrize("make, reason", [
    (missing, "no such raw file"),
    (empty, "empty raw file, 0 bytes"),
    (cut_in_header, "cut off or not a raw file"),
    (random_bytes, "not a readable raw file"),
    (truncated, "cut off"),
    (cut_short, "cut off, cannot read the vectors"),
    (not_a_number, "non-finite values"),
    (three_points, "holds 3 points, not two"),
    (without_vdd_point, "0 points with clk within 1 mV of vdd"),
    (without_supply, "no vector i(vvdd)"),
    (transient, "not two with clk at 0 and at 1.2 V"),
    (ac_sweep, "complex vectors"),
], ids=lambda item: getattr(item, "__name__", None))
def test_undecided_current_fails(make, reason, tmp_path, raw_file):
    run = measure(make(tmp_path, raw_file))
    print(f"hold: {make.__name__}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)


def test_a_raw_file_without_command_line_reads_as_ngspice(tmp_path, raw_file, capsys):
    figures = figures_of(capsys, without_command(tmp_path, raw_file))
    expected = figures_of(capsys, raw_file)
    print(f"hold: no Command line: {figures}, with it: {expected}")

    assert figures == expected
