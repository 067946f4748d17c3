"""uwb_pg's extracted netlist with the kit's pre_layout allowance"""

import argparse
import sys
from pathlib import Path

from .. import design as design_file
from . import pre_layout
from .signoff_runs import RunError

ROOT = design_file.ROOT
SOURCE = ROOT / "build" / "extracted" / "uwb_pg.spice"
TARGET = ROOT / "build" / "extracted" / "uwb_pg_allowance.spice"


def allowance(text: str, models: set[str], source: str = "netlist") -> tuple[str, int]:
    """The netlist with pre_layout=1 on every kit MOS instance, and their count. An included file fails,
    because its devices would keep their own pre_layout."""
    pre_layout.check_cells(text, source)
    return pre_layout.set_pre_layout(text, 1, models, source)


def write(source: Path, target: Path, models: set[str] | None = None) -> int:
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise RunError(f"{design_file.shown(source)} does not exist: run signoff extract first")
    text, count = allowance(source.read_text(), models or pre_layout.mos_models(), design_file.shown(source))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return count


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.sizing.allowance_netlist",
                                     description="the extracted netlist with pre_layout=1 on every kit MOS "
                                                 "instance, the netlist of signoff/uwb_pg_allowance.toml")
    parser.add_argument("source", type=Path, nargs="?", default=SOURCE, help="extracted netlist")
    parser.add_argument("target", type=Path, nargs="?", default=TARGET, help="allowance netlist to write")
    args = parser.parse_args(argv)
    try:
        count = write(args.source, args.target)
    except (RunError, OSError) as error:
        print(f"allowance_netlist: {error}", file=sys.stderr)
        return 1
    print(f"allowance_netlist: {design_file.shown(args.target)}: pre_layout=1 on {count} MOS instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
