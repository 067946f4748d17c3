"""Bench raw-file vectors"""

import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np
from spicelib import RawRead


# name a dut as the bench's vector suffix, in lower case
DUT_NAME = re.compile(r"[a-z0-9_]+")

# the lines that end a raw file's header, binary or text, and how far into the file to look for them
BINARY = b"Binary:\n"
VALUES = b"Values:\n"
HEADER_BYTES = 1 << 20


class VectorError(Exception):
    """The raw file does not hold the vectors a measurement needs."""


def once_each(duts: list[tuple[str, object]], noun: str) -> dict:
    """(name, value) pairs as a dict; a name given twice fails."""
    repeated = sorted(name for name, times in Counter(name for name, _ in duts).items() if times > 1)
    if repeated:
        raise VectorError(f"{noun} named more than once: {', '.join(repeated)}")
    return dict(duts)


def report(tag: str, compute) -> int:
    """Print the figures that compute returns as 'name = value', or its error on stderr with exit status 1."""
    try:
        figures = compute()
    except VectorError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def significant(value: float) -> float:
    # keep six digits, so that a figure a hair past its limit is not rounded back onto it
    return float(f"{value:.6g}")


def cut_off(path: Path, raw: RawRead, size: int) -> None:
    """Fail when the binary data of the first plot holds fewer bytes than its points and vectors need, 8 a
    value, or 16 for complex ones."""
    with path.open("rb") as handle:
        head = handle.read(HEADER_BYTES)
    binary, values = head.find(BINARY), head.find(VALUES)
    if binary < 0 and values < 0:
        raise VectorError(f"{path}: no Binary: or Values: line in its first {HEADER_BYTES} bytes")
    if binary < 0 or 0 <= values < binary:
        return

    # count the data bytes after the Binary: line
    found = size - binary - len(BINARY)
    expected = raw.nPoints * raw.nVariables * (16 if "complex" in raw.flags else 8)
    if found < expected:
        raise VectorError(f"{path}: cut off, cannot read the vectors: the data holds {found} of the {expected} bytes "
                          f"of {raw.nPoints} points of {raw.nVariables} vectors")


def read(path: Path, wanted: list[str], foreign: str, least: int = 1, ac: bool = False) -> dict[str, np.ndarray]:
    """The wanted vectors by lower-case name, each finite and of one length of at least least points; complex
    from an ac analysis when ac is set, else real. Any other stored vector that fully matches the pattern
    foreign is an error, as a dut the caller did not name."""
    if not path.is_file():
        raise VectorError(f"{path}: no such raw file")
    size = path.stat().st_size
    if not size:
        raise VectorError(f"{path}: empty raw file, 0 bytes")

    # read the header
    # Catch every exception here, since spicelib raises assorted types on a garbled or truncated file. Read
    # every file as ngspice's, because spicelib can only guess the simulator from a Command line, which ngspice
    # writes from version 44 on.
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        flags = raw.flags
    except Exception as error:
        raise VectorError(f"{path}: not a readable raw file ({type(error).__name__}: {error})") from error
    if not raw.plots:
        raise VectorError(f"{path}: cut off or not a raw file, with no whole plot header in its {size} bytes")
    cut_off(path, raw, size)

    # check the kind of analysis, since a cast to float would keep only the real part of ac vectors
    if ac != ("complex" in flags):
        found = "complex vectors of an ac analysis" if "complex" in flags else "real vectors"
        raise VectorError(f"{path}: {found} (flags {' '.join(flags) or 'none'}), not those of "
                          f"{'an ac analysis' if ac else 'a dc or op analysis'}")

    # An op plot has no scale of its own: ngspice writes its first node voltage ahead of the listed
    # vectors, twice if that node is listed too, and RawRead cannot read a file with a name repeated.
    repeated = sorted(name for name, times in Counter(name.lower() for name in names).items() if times > 1)
    if repeated:
        raise VectorError(f"{path}: vector {', '.join(repeated)} written twice; write the op plot without a "
                          f"vector list, or sweep one point with dc")
    stored = {name.lower(): name for name in names}

    # check that every wanted vector is there and no foreign one
    missing = [vector for vector in wanted if vector not in stored]
    if missing:
        raise VectorError(f"{path}: no vector {', '.join(missing)} among {', '.join(sorted(stored)) or 'nothing'}")
    others = sorted(vector for vector in stored if re.fullmatch(foreign, vector) and vector not in wanted)
    if others:
        raise VectorError(f"{path}: {', '.join(others)} in the raw file but not named with --dut")

    # read the vectors
    try:
        kind = complex if ac else float
        vectors = {vector: np.asarray(raw.get_trace(stored[vector]).get_wave(), dtype=kind) for vector in wanted}
    except Exception as error:
        raise VectorError(f"{path}: cannot read the vectors ({type(error).__name__}: {error})") from error

    # reject garbled data
    lengths = {len(values) for values in vectors.values()}
    if len(lengths) != 1:
        raise VectorError(f"{path}: vectors differ in length ({', '.join(str(n) for n in sorted(lengths))} points)")
    if lengths.pop() < least:
        raise VectorError(f"{path}: the vectors hold fewer than {least} points")
    if not all(np.all(np.isfinite(values)) for values in vectors.values()):
        raise VectorError(f"{path}: vectors hold non-finite values")
    return vectors
