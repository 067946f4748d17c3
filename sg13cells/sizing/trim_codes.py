"""Trim codes of uwb_pg's netlists"""

import argparse
import sys
import tomllib
from pathlib import Path

from .. import design as design_file
from ..design import DesignError

ROOT = design_file.ROOT
OUT = ROOT / "build" / "trim"
TABLE = "trim"
BITS_TABLE = "trim_load"

# each key of [trim], and the configuration whose [spice] include reads its code file
NETLISTS = {"extracted": "uwb_pg", "allowance": "uwb_pg_allowance"}


def read(path: Path = design_file.DESIGN) -> dict:
    """The design file as a dict, unchecked; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{design_file.shown(path)}: no design file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{design_file.shown(path)}: not TOML ({error})") from None


def whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def bits(data: dict, path: Path = design_file.DESIGN) -> int:
    """[trim_load] bits, a whole number of at least 1."""
    value = design_file.sizes(data, BITS_TABLE, ("bits",), path)["bits"]
    if not whole(value) or value < 1:
        raise DesignError(f"{design_file.shown(path)}: [{BITS_TABLE}] bits = {value!r}: not a whole number of "
                          f"at least 1")
    return value


def codes(data: dict, path: Path = design_file.DESIGN) -> dict[str, int]:
    """The code of each netlist from [trim], each a whole number from 0 to 2^bits - 1."""
    width = bits(data, path)
    count = 2 ** width
    found = design_file.sizes(data, TABLE, tuple(NETLISTS), path)
    for key, value in found.items():
        if not whole(value) or not 0 <= value < count:
            raise DesignError(f"{design_file.shown(path)}: [{TABLE}] {key} = {value!r}: not a whole number from 0 "
                              f"to {count - 1} ([{BITS_TABLE}] bits = {width})")
    return found


def write(data: dict, out: Path, path: Path = design_file.DESIGN) -> dict[Path, int]:
    """A file `.param code=N` for each netlist's configuration, named after it."""
    found = codes(data, path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for key, config in NETLISTS.items():
        target = out / f"{config}.spice"
        target.write_text(f".param code={found[key]}\n")
        written[target] = found[key]
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.sizing.trim_codes",
                                     description="the trim code of each of uwb_pg's netlists, from the design "
                                                 "file's [trim], as an ngspice .param file for its configuration")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN, help="design file")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the code files")
    args = parser.parse_args(argv)
    try:
        written = write(read(args.design), args.out, args.design)
    except (DesignError, OSError) as error:
        print(f"trim_codes: {error}", file=sys.stderr)
        return 1
    for target, code in written.items():
        print(f"trim_codes: {design_file.shown(target)}: code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
