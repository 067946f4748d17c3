"""Shared cases for the bench post scripts"""

import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def run_deck(folder: Path, name: str, text: str, timeout: int = 60) -> Path:
    """Write the deck NAME.sp in folder and run ngspice on it; the run must pass and write NAME.raw."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert run.returncode == 0 and (folder / f"{name}.raw").is_file(), run.stdout + run.stderr
    return folder / f"{name}.raw"


def dut_options(duts) -> list[str]:
    return [item for dut in duts for item in ("--dut", dut)]


def run_module(module: str, raw: Path, *options: str) -> subprocess.CompletedProcess:
    """The post script run as the bench runs it, from the project's root."""
    return subprocess.run([sys.executable, "-m", module, str(raw), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures_of(capsys, main, raw: Path, *duts: str) -> tuple[dict[str, float], str]:
    """Figures and progress of a post script's main run in this process."""
    status = main([str(raw), *dut_options(duts)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    return {name: float(value) for name, value in FIGURE.findall(printed.out)}, printed.out


# make broken raw files from a good one
def missing(tmp_path, raw_file):
    return tmp_path / "absent.raw"


def random_bytes(tmp_path, raw_file):
    path = tmp_path / "random.raw"
    path.write_bytes(np.random.default_rng(7).bytes(8192))
    return path


def truncated(tmp_path, raw_file):
    path = tmp_path / "truncated.raw"
    data = raw_file.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def cut_short(tmp_path, raw_file):
    path = tmp_path / "truncated.raw"
    path.write_bytes(raw_file.read_bytes()[:-8])
    return path


def not_a_number(tmp_path, raw_file):
    path = tmp_path / "nan.raw"
    path.write_bytes(raw_file.read_bytes()[:-8] + struct.pack("<d", float("nan")))
    return path


def empty(tmp_path, raw_file):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    return path


def cut_in_header(tmp_path, raw_file):
    path = tmp_path / "header.raw"
    data = raw_file.read_bytes()
    path.write_bytes(data[: data.index(b"Variables:")])
    return path


def without_command(tmp_path, raw_file):
    """The raw file as ngspice before version 44 writes it, with no Command line."""
    path = tmp_path / "no_command.raw"
    lines = raw_file.read_bytes().split(b"\n")
    kept = [line for line in lines if not line.startswith(b"Command:")]
    assert len(kept) == len(lines) - 1, "the raw file has no Command line to drop"
    path.write_bytes(b"\n".join(kept))
    return path
