"""Showcase build command"""

import argparse
import sys
from pathlib import Path

from . import showcase


def build(out: Path, names: list[str]) -> None:
    # write each cell's GDS and netlist
    for name in names or list(showcase.SHOWCASE):
        cell = showcase.make(name)
        gds = cell.write_gds(out / "gds" / f"{name}.gds")
        spice = cell.write_netlist(out / "netlists" / f"{name}.spice")
        print(f"{name}: {gds} {spice}")


def main(argv=None) -> int:
    # parse the command line
    parser = argparse.ArgumentParser(prog="python -m sg13cells")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write GDS and netlists of the showcase cells")
    b.add_argument("--out", type=Path, default=Path("build"))
    b.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    # run the command
    if args.command == "build":
        build(args.out, args.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
