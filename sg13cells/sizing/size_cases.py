"""Size cases of uwb_pg: design files at the ends of the size range and combined sets within it"""

import argparse
import copy
import random
import sys
from pathlib import Path

from .. import design as design_file
from ..blocks import uwb_pg as block
from ..blocks import uwb_pg_layout

COMMAND = "python -m sg13cells.sizing.size_cases"
CASES = design_file.ROOT / "tests" / "cases" / "sizes"
CONFIG = design_file.ROOT / "signoff" / "uwb_pg_sizes.toml"

# the size keys of each table, by kind
WIDTHS = {"buffer": ("wn", "wp"), "tap_buffer": ("wn", "wp"), "nand2": ("wn", "wp"), "nor2": ("wn", "wp"),
          "mp1": ("w",), "mp2": ("w",), "mn1": ("w",), "mn2": ("w",), "delay": ("wn", "wp"),
          "trim_load": ("ws", "wc")}
LENGTHS = {table: ("l",) for table in ("buffer", "tap_buffer", "nand2", "nor2", "mp1", "mp2", "mn1", "mn2", "delay",
                                       "trim_load")}
FINGERS = {table: ("nf",) for table in ("buffer", "tap_buffer", "mp1", "mp2", "mn1", "mn2", "delay")}
UNITS = {"caps": ("c_o_units", "c_d_units")}

# the range: widths 0.5x to 2x inside the models' finger widths, lengths 0.13 to 0.3 um, fingers 1 to 2x
WIDTH_SCALE = (0.5, 2.0)
FINGER_WIDTH = (0.15, 10.0)
LENGTH = (0.13, 0.3)
GRID_UM = 0.005
TRIM_BITS = (1, 6)

# combined sets: every value moved by up to this share at once
SPREAD = 0.2
COMBINED = 6
SEED = 2026


def on_grid(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


def width(value: float, scale: float) -> float:
    return min(max(on_grid(value * scale), FINGER_WIDTH[0]), FINGER_WIDTH[1])


def counts_allowed(c_o: int, c_d: int) -> bool:
    """A common centroid by point symmetry: both counts even, or one odd when the total is odd."""
    odd = (c_o % 2) + (c_d % 2)
    return c_o >= 1 and c_d >= 1 and odd <= (c_o + c_d) % 2


def nearest_counts(c_o: float, c_d: float) -> tuple[int, int]:
    """The allowed pair of whole counts nearest (c_o, c_d), the larger on a tie."""
    pairs = [(a, b) for a in range(1, 2 * round(c_o) + 3) for b in range(1, 2 * round(c_d) + 3) if counts_allowed(a, b)]
    return min(pairs, key=lambda pair: (abs(pair[0] - c_o) + abs(pair[1] - c_d), -pair[0], -pair[1]))


def apply(design: dict, keys: dict, change) -> dict:
    result = copy.deepcopy(design)
    for table, names in keys.items():
        for key in names:
            result[table][key] = change(table, key, result[table][key])
    return result


def range_ends(design: dict) -> dict[str, tuple[str, dict]]:
    """One case a group at each end of its range."""
    caps = design["caps"]
    low_units = nearest_counts(caps["c_o_units"] * 0.5, caps["c_d_units"] * 0.5)
    high_units = nearest_counts(caps["c_o_units"] * 2, caps["c_d_units"] * 2)
    cases = {
        "widths_half": ("every width at 0.5x", apply(design, WIDTHS, lambda t, k, v: width(v, WIDTH_SCALE[0]))),
        "widths_double": ("every width at 2x, at most 10 um", apply(design, WIDTHS,
                                                                    lambda t, k, v: width(v, WIDTH_SCALE[1]))),
        "lengths_long": ("every length at 0.3 um", apply(design, LENGTHS, lambda t, k, v: LENGTH[1])),
        "lengths_015": ("every length at 0.15 um, the first past the 0.13 um pitch",
                        apply(design, LENGTHS, lambda t, k, v: 0.15)),
        "fingers_one": ("every finger count at 1", apply(design, FINGERS, lambda t, k, v: 1)),
        "fingers_double": ("every finger count at 2x", apply(design, FINGERS, lambda t, k, v: 2 * v)),
        "mim_least": (f"C_o and C_d at {low_units[0]} and {low_units[1]} units",
                      apply(design, UNITS, lambda t, k, v: dict(zip(UNITS["caps"], low_units))[k])),
        "mim_most": (f"C_o and C_d at {high_units[0]} and {high_units[1]} units",
                     apply(design, UNITS, lambda t, k, v: dict(zip(UNITS["caps"], high_units))[k])),
        "trim_least": (f"trim at {TRIM_BITS[0]} bit, switch and capacitor fingers at 0.5x",
                       apply(design, {"trim_load": ("ws", "wc")}, lambda t, k, v: width(v, WIDTH_SCALE[0]))),
        "trim_most": (f"trim at {TRIM_BITS[1]} bits, switch and capacitor fingers at 2x",
                      apply(design, {"trim_load": ("ws", "wc")}, lambda t, k, v: width(v, WIDTH_SCALE[1]))),
    }
    cases["trim_least"][1]["trim_load"]["bits"] = TRIM_BITS[0]
    cases["trim_most"][1]["trim_load"]["bits"] = TRIM_BITS[1]
    return cases


def combined(design: dict, count: int = COMBINED, seed: int = SEED) -> dict[str, tuple[str, dict]]:
    """Sets with every width, length and finger count, and both MIM counts, drawn within SPREAD of today's."""
    draw = random.Random(seed)
    cases = {}
    for k in range(1, count + 1):
        def scaled(table, key, value):
            factor = 1 + draw.uniform(-SPREAD, SPREAD)
            if key == "nf":
                return max(1, round(value * factor))
            if key == "l":
                return min(max(on_grid(value * factor), LENGTH[0]), LENGTH[1])
            return min(max(on_grid(value * factor), FINGER_WIDTH[0]), FINGER_WIDTH[1])

        result = apply(design, {**WIDTHS, **LENGTHS, **FINGERS}, scaled)
        units = nearest_counts(design["caps"]["c_o_units"] * (1 + draw.uniform(-SPREAD, SPREAD)),
                               design["caps"]["c_d_units"] * (1 + draw.uniform(-SPREAD, SPREAD)))
        result["caps"].update(dict(zip(UNITS["caps"], units)))
        cases[f"combined_{k}"] = (f"every value within {SPREAD:.0%} of today's, draw {k} of seed {SEED}", result)
    return cases


def case_text(name: str, about: str, design: dict, source: Path) -> str:
    head = (f"# Size case {name} of uwb_pg: {about}. Written by `{COMMAND} --write` from "
            f"{design_file.shown(source)}; do not edit.\n\n")
    return head + design_file.section_text(design)


def config_text(cases: dict[str, tuple[str, dict]]) -> str:
    lines = ["# Sign-off of uwb_pg's size cases: each case's layout and netlist from `make gds`, judged by drc and",
             f"# lvs and extracted. Written by `{COMMAND} --write`; do not edit.",
             'kind = "analog"', 'kit = "ihp-sg13g2"', 'name = "uwb_pg_sizes"', ""]
    for name, (about, values) in cases.items():
        lines += [f"# {about}", "[[cell]]", f'name = "uwb_pg_{name}"', f'layout = "build/size_cases/uwb_pg_{name}.gds"',
                  f'schematic = "build/size_cases/uwb_pg_{name}.spice"', f'ports = "{" ".join(block.ports(values))}"',
                  'parasitics = "rc"', ""]
    return "\n".join(lines)


def all_cases(design: dict) -> dict[str, tuple[str, dict]]:
    cases = {**range_ends(design), **combined(design)}
    for name, (_, values) in cases.items():
        design_file.check(values, Path(f"{name}.toml"))
    return cases


def build(out: Path, cases: Path = CASES) -> list[str]:
    """Each committed case's layout and netlist under out, as uwb_pg_CASE; returns the cases the generator
    refused, each with its one-line reason. A refused case leaves no files, so that its cell fails in signoff."""
    files = sorted(Path(cases).glob("*.toml"))
    if not files:
        raise FileNotFoundError(f"{design_file.shown(cases)}: no size cases")
    refused = []
    for path in files:
        name = f"uwb_pg_{path.stem}"
        gds, netlist = Path(out) / f"{name}.gds", Path(out) / f"{name}.spice"
        for stale in (gds, netlist):
            stale.unlink(missing_ok=True)
        try:
            design = design_file.load(path)
            uwb_pg_layout.write_gds(design, gds, path, name)
            netlist.write_text(block.netlist(design, path, name))
            print(f"{name}: {design_file.shown(gds)}")
        except ValueError as error:
            for stale in (gds, netlist):
                stale.unlink(missing_ok=True)
            refused.append(f"{name}: {error}")
            print(f"{name}: refused: {error}")
    return refused


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--design", type=Path, default=design_file.DESIGN)
    parser.add_argument("--write", action="store_true", help=f"write the cases into {design_file.shown(CASES)}")
    parser.add_argument("--build", type=Path, help="build every committed case's layout and netlist in this folder")
    args = parser.parse_args(argv)
    if args.build:
        try:
            refused = build(args.build)
        except FileNotFoundError as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 1
        print(f"{COMMAND}: {len(refused)} of the cases refused by the generator; signoff judges their cells as missing")
        return 0
    try:
        design = design_file.load(args.design)
        cases = all_cases(design)
    except (design_file.DesignError, FileNotFoundError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    for name, (about, _) in cases.items():
        print(f"{name}: {about}")
    if args.write:
        CASES.mkdir(parents=True, exist_ok=True)
        for name, (about, values) in cases.items():
            (CASES / f"{name}.toml").write_text(case_text(name, about, values, args.design))
        CONFIG.write_text(config_text(cases))
        print(f"wrote {len(cases)} cases into {design_file.shown(CASES)} and {design_file.shown(CONFIG)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
