"""16-pulse energy record"""

import subprocess
from pathlib import Path

import pytest

from sg13cells.measure.energy import main
from .raw_cases import (cut_in_header, empty, FIGURE, ROOT, missing, not_a_number, random_bytes,
                        run_deck as run_deck_in, run_module, truncated, without_command)

DECK = ROOT / "tests" / "cases" / "energy16.sp"
OPTIONS = ("--period", "10n", "--pulses", "16", "--last", "2", "--vdd", "1.2")
FIGURES = ["energy_pj", "energy_meas_pj", "energy_last2_pj", "crosscheck_pct", "record_pct", "x_drift_mv"]

# The case draws 2 pC a period in packets and 10 uA throughout: 2.1 pC, 2.52 pJ a recorded pulse at 1.2 V.
HAND_PJ = (2e-12 + 10e-6 * 10e-9) * 1.2 * 1e12
PACKET_C = 2.1e-12

# ngspice averages between its own time points inside the window, so with 5 ps steps its average can be
# off by up to 10 ps over 160 ns, 6e-5.
TIGHT = 1e-4


def run_deck(folder: Path, deck: str) -> Path:
    """The deck run by ngspice in folder; returns the folder holding energy16.raw and energy16.meas."""
    return run_deck_in(folder, "energy16", deck).parent


def with_extra_charge(deck: str, charge: float) -> str:
    """The deck drawing charge more in each of the last 2 recorded periods, as a 100 ps square at 166 ns and
    176 ns; a negative charge is returned to the supply."""
    current = charge / 100e-12
    source = (f"IRECENT vdd 0 pwl(0 0 166n 0 166.001n {current:.15g} 166.1n {current:.15g} 166.101n 0 "
              f"176n 0 176.001n {current:.15g} 176.1n {current:.15g} 176.101n 0)\n")
    return deck.replace("VOUT out 0 0\n", source + "VOUT out 0 0\n")


def record_charge(pct: float) -> float:
    """Extra charge in each of the last 2 periods that puts their energy pct % off the 16's. With q the extra,
    last2 - all16 = q - 2q / 16 and all16 = Q + q / 8 a period."""
    ratio = pct / 100
    return ratio * PACKET_C / (7 / 8 - ratio / 8)


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, Path]:
    deck = DECK.read_text()
    early = deck.replace("rise=3", "rise=2").replace("rise=19", "rise=18")
    beyond = deck.replace("rise=19", "rise=40")
    assert early != deck and beyond != deck
    folders = {"good": run_deck(tmp_path_factory.mktemp("good"), deck),
               "early": run_deck(tmp_path_factory.mktemp("early"), early),
               "failed": run_deck(tmp_path_factory.mktemp("failed"), beyond)}
    for pct in (0.99, 1.01, -0.99, -1.01):
        folders[f"record{pct:+}"] = run_deck(tmp_path_factory.mktemp("record"),
                                             with_extra_charge(deck, record_charge(pct)))
    return folders


def measure(raw: Path, meas: Path, *options: str) -> subprocess.CompletedProcess:
    return run_module("sg13cells.measure.energy", raw, "--meas", str(meas), *(options or OPTIONS))


def figures_of(capsys, folder: Path, meas: Path | None = None) -> dict[str, float]:
    status = main([str(folder / "energy16.raw"), "--meas", str(meas or folder / "energy16.meas"), *OPTIONS])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    return {name: float(value) for name, value in FIGURE.findall(printed.out)}


def edited_meas(tmp_path, folder: Path, t_first: float = 0.0, t_last: float = 0.0, iavg: float = 1.0) -> Path:
    """The run's meas file with its times shifted by t_first and t_last and its average scaled by iavg."""
    values = {}
    for line in (folder / "energy16.meas").read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    path = tmp_path / "edited.meas"
    path.write_text(f"t_first = {values['t_first'] + t_first:.9e}\nt_last = {values['t_last'] + t_last:.9e}\n"
                    f"iavg = {values['iavg'] * iavg:.9e}\n")
    return path


def test_only_figures_on_stdout(runs):
    folder = runs["good"]
    run = measure(folder / "energy16.raw", folder / "energy16.meas")
    print(f"energy: {run.stderr.strip()}")

    assert run.returncode == 0, run.stderr
    assert [name for name, _ in FIGURE.findall(run.stdout)] == FIGURES
    assert len(run.stdout.splitlines()) == len(FIGURES)
    assert run.stderr.startswith("energy: energy16.raw: ")


def test_meas_file_format(runs):
    lines = (runs["good"] / "energy16.meas").read_text().splitlines()
    print(f"energy: ngspice wrote {lines}")

    assert [line.split()[:2] for line in lines] == [["t_first", "="], ["t_last", "="], ["iavg", "="]]


def test_three_energies_against_hand_value(runs, capsys):
    figures = figures_of(capsys, runs["good"])
    print(f"energy: {figures} against {HAND_PJ:.6g} pJ by hand")

    for name in ("energy_pj", "energy_meas_pj", "energy_last2_pj"):
        assert figures[name] == pytest.approx(HAND_PJ, rel=TIGHT), name
    assert figures["crosscheck_pct"] < TIGHT * 100
    assert figures["record_pct"] < 1e-6
    assert figures["x_drift_mv"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("scale, above", [(1 / (1 - 0.0099), False), (1 / (1 - 0.0101), True),
                                          (1 / (1 + 0.0099), False), (1 / (1 + 0.0101), True)],
                         ids=["meas_above_under", "meas_above_over", "meas_below_under", "meas_below_over"])
def test_crosscheck_either_side_of_one_percent(scale, above, runs, tmp_path, capsys):
    # scaling the average by 1 / (1 - r) puts the integral r below it, relative to it
    figures = figures_of(capsys, runs["good"], edited_meas(tmp_path, runs["good"], iavg=scale))
    print(f"energy: .meas average x {scale:.6f}, crosscheck {figures['crosscheck_pct']} %")

    assert (figures["crosscheck_pct"] > 1) == above


@pytest.mark.parametrize("pct", [0.99, 1.01, -0.99, -1.01])
def test_record_either_side_of_one_percent(pct, runs, capsys):
    figures = figures_of(capsys, runs[f"record{pct:+}"])
    print(f"energy: last 2 periods built {pct:+} % off, read {figures['record_pct']} %; "
          f"{figures['energy_last2_pj']} against {figures['energy_pj']} pJ")

    assert figures["record_pct"] == pytest.approx(abs(pct), rel=TIGHT)
    assert (figures["energy_last2_pj"] > figures["energy_pj"]) == (pct > 0)
    assert figures["crosscheck_pct"] < TIGHT * 100


@pytest.mark.parametrize("name, reason", [
    ("early", "is not the record of 16 periods"),
    ("failed", "no t_first, t_last, iavg"),
], ids=["a_period_early", "meas_out_of_run"])
def test_meas_of_another_window_fails(name, reason, runs):
    # ngspice leaves the print file empty when a meas fails
    folder = runs[name]
    run = measure(folder / "energy16.raw", folder / "energy16.meas")
    print(f"energy: {name}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)


@pytest.mark.parametrize("t_first, t_last, fails", [
    (0.0, -10e-9, True),
    (10e-9, 0.0, True),
    (0.9e-12, -0.9e-12, False),
    (1.1e-12, 0.0, True),
    (0.0, -1.1e-12, True),
], ids=["last_a_period_early", "first_a_period_late", "inside_1ps", "first_past_1ps", "last_past_1ps"])
def test_meas_window_tolerance(t_first, t_last, fails, runs, tmp_path):
    folder = runs["good"]
    run = measure(folder / "energy16.raw", edited_meas(tmp_path, folder, t_first, t_last))
    print(f"energy: window moved {t_first * 1e12:g} and {t_last * 1e12:g} ps: {run.stderr.strip()}")

    assert run.returncode == (1 if fails else 0)
    assert ("is not the record of 16 periods" in run.stderr) == fails


# make meas files that cannot be read
def meas_missing(tmp_path, folder):
    return tmp_path / "absent.meas"


def meas_empty(tmp_path, folder):
    path = tmp_path / "empty.meas"
    path.write_text("")
    return path


def meas_binary(tmp_path, folder):
    path = tmp_path / "binary.meas"
    path.write_bytes(bytes(range(256)) * 4)
    return path


def meas_edited(text_of):
    def make(tmp_path, folder):
        path = tmp_path / "garbled.meas"
        path.write_text(text_of((folder / "energy16.meas").read_text()))
        return path
    make.__name__ = text_of.__name__
    return make


def not_a_number_value(text):
    return text.replace("iavg = ", "iavg = x")


def without_iavg(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("iavg"))


def repeated_name(text):
    return text + text.splitlines()[0] + "\n"


def unknown_name(text):
    return text + "ipeak = 1e-3\n"


def failed_meas(text):
    return text.replace("t_last = ", "t_last = nan ")


def positive_average(text):
    return text.replace("iavg = -", "iavg = ")


@pytest.mark.parametrize("make, reason", [
    (meas_missing, "no such meas file"),
    (meas_empty, "no t_first, t_last, iavg"),
    (meas_binary, "not a readable meas file"),
    (meas_edited(not_a_number_value), "line 3: not 'name = number'"),
    (meas_edited(without_iavg), "no iavg"),
    (meas_edited(repeated_name), "t_first given twice"),
    (meas_edited(unknown_name), "ipeak is none of t_first, t_last, iavg"),
    (meas_edited(failed_meas), "line 2: not 'name = number'"),
    (meas_edited(positive_average), "delivers no charge"),
], ids=lambda item: getattr(item, "__name__", None))
def test_unreadable_meas_fails(make, reason, runs, tmp_path):
    folder = runs["good"]
    run = measure(folder / "energy16.raw", make(tmp_path, folder))
    print(f"energy: {make.__name__}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)


@pytest.mark.parametrize("make, reason", [
    (missing, "no such raw file"),
    (empty, "empty raw file, 0 bytes"),
    (cut_in_header, "cut off or not a raw file"),
    (random_bytes, "not a readable raw file"),
    (truncated, "cut off, cannot read the vectors"),
    (not_a_number, "non-finite values"),
], ids=lambda item: getattr(item, "__name__", None))
def test_unreadable_raw_fails(make, reason, runs, tmp_path):
    folder = runs["good"]
    run = measure(make(tmp_path, folder / "energy16.raw"), folder / "energy16.meas")
    print(f"energy: {make.__name__}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr
    assert not FIGURE.findall(run.stdout)


@pytest.mark.parametrize("options, reason", [
    (("--period", "10n", "--pulses", "16", "--last", "0"), "--last 0"),
    (("--period", "10n", "--pulses", "16", "--last", "16"), "--last 16"),
    (("--period", "10n", "--pulses", "19", "--last", "2"), "18 complete clock periods in 182.5 ns, 19 asked"),
    (("--period", "10x", "--pulses", "16", "--last", "2"), "not a positive time"),
], ids=["last_zero", "last_all", "too_many_pulses", "bad_period"])
def test_bad_options_fail(options, reason, runs):
    folder = runs["good"]
    run = measure(folder / "energy16.raw", folder / "energy16.meas", *options)
    print(f"energy: {' '.join(options)}: {run.stderr.strip()}")

    assert run.returncode == 1
    assert reason in run.stderr


def test_a_raw_file_without_command_line_reads_as_ngspice(runs, tmp_path):
    folder = runs["good"]
    run = measure(without_command(tmp_path, folder / "energy16.raw"), folder / "energy16.meas")
    print(f"energy: no Command line: {run.stderr.strip()}")

    assert run.returncode == 0, run.stderr
    assert run.stdout == measure(folder / "energy16.raw", folder / "energy16.meas").stdout
