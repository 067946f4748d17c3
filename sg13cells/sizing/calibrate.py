"""Delay trim code of uwb_pg"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import design as design_file
from ..design import DesignError
from . import signoff_runs as runs
from . import trim_codes
from .signoff_runs import RunError

ROOT = design_file.ROOT
LIMITS = runs.LIMITS
OUT = ROOT / "build" / "calibrate"
COMMAND = "python -m sg13cells.sizing.calibrate"
WRITE_COMMAND = f"{COMMAND} --write"
TABLE = trim_codes.TABLE

PULSE, HOLD = "pulse", "hold"
TYPICAL, SLOW, FAST = "tt", "ss_wcs_hot", "ff_bcs_cold"
HOLD_CORNER = "ff_bcs_hot"
FPEAK, VPP = "fpeak_ghz", "vpp_mv"
FPEAK_ROW = "fpeak"
HOLD_FIGURES = {"idd_high_ua": "high", "idd_low_ua": "low"}

# ratios of the slow and the fast corner's fpeak to tt's, taken where [trim] stores none
START_RATIOS = (0.818, 1.187)
ROUNDS = 3

# Distances to the target that differ by less than this count as equal, because the post script prints
# six significant digits.
TIE_GHZ = 1e-9


class CalibrationError(RunError):
    """The code cannot be chosen from what the runs gave."""


@dataclass(frozen=True)
class Netlist:
    """A key of [trim] and the configuration that simulates its netlist."""

    name: str
    config: Path


NETLISTS = tuple(Netlist(name, ROOT / "signoff" / f"{config}.toml") for name, config in trim_codes.NETLISTS.items())


@dataclass(frozen=True)
class Choice:
    """The stored code of a netlist, the ratios measured there and the target they give; picks lists every
    code picked, the one from the start ratios first."""

    code: int
    low_ratio: float
    high_ratio: float
    target: float
    fpeak: float
    slow_fpeak: float
    fast_fpeak: float
    picks: tuple


# run folders

def run_folder(corner: str, code: int) -> str:
    """The folder that signoff sim gives a run at corner with --at code=N; it takes N as a float."""
    return re.sub(r"[^\w.+-]", "_", f"{corner} code={float(code)}")


def code_figures(out: Path, bench: str, corner: str, codes, wanted=()) -> dict[int, dict[str, float]]:
    """Each code's figures from a signoff sim folder; a code without a run, or with one that cannot be read,
    fails."""
    folders = {code: Path(out) / "spec" / bench / run_folder(corner, code) for code in codes}
    missing = [code for code, folder in folders.items() if not (folder / "post.log").is_file()]
    if missing:
        raise RunError(f"{design_file.shown(out)}: no {bench} run at {corner} for code "
                       f"{', '.join(map(str, missing))}")
    return {code: runs.post_figures(folder, wanted) for code, folder in folders.items()}


def simulate(config: Path, bench: str, corners, codes, out: Path, cores: int | None) -> None:
    """One signoff sim over the corners and codes; it exits 1 where a code misses a row, which is expected."""
    command = ["signoff", "sim", design_file.shown(config), bench, "--corner", ",".join(corners),
               "--at", "code=" + ",".join(map(str, codes)), "--out", out]
    command += ["-j", cores] if cores else []
    print(f"calibrate: {' '.join(map(str, command))}", flush=True)
    runs.run(command, ROOT, Path(out).parent / "logs" / f"{Path(out).name}.log", ok=(0, 1))


# the choice of code

def band(path: Path = LIMITS) -> tuple[float, float]:
    row = runs.row_named(runs.rows(PULSE, path), FPEAK_ROW)
    if row.low is None or row.high is None:
        raise CalibrationError(f"{path}: row {FPEAK_ROW} is not a band")
    return row.low, row.high


def target(low_ratio: float, high_ratio: float, edges: tuple[float, float]) -> float:
    """The tt fpeak that puts the slow corner as far inside the lower band edge as the fast corner lies inside
    the upper one, by ratio."""
    for ratio in (low_ratio, high_ratio):
        if not (math.isfinite(ratio) and ratio > 0):
            raise CalibrationError(f"a corner ratio of {ratio!r}: not a positive number")
    return math.sqrt(edges[0] / low_ratio * edges[1] / high_ratio)


def nearest(fpeaks: dict[int, float], goal: float) -> int:
    """The code whose fpeak is nearest goal. Of two codes equally near, the one with the higher fpeak is
    taken, because with the goal at the band's geometric centre it leaves the larger of the two least
    ratio margins. Of equal fpeaks, the lower code is taken."""
    if not fpeaks:
        raise CalibrationError("no code to pick from")
    distance = {code: abs(fpeak - goal) for code, fpeak in fpeaks.items()}
    closest = min(distance.values())
    tied = [code for code in fpeaks if distance[code] - closest <= TIE_GHZ]
    return min(tied, key=lambda code: (-fpeaks[code], code))


def choose(name: str, fpeaks: dict[int, float], measure: Callable[[int], tuple[float, float]],
           start: tuple[float, float], edges: tuple[float, float], rounds: int = ROUNDS) -> Choice:
    """Pick a code from the start ratios, measure the ratios there and pick again, while the pick moves.
    measure gives the slow and the fast corner's fpeak at a code."""
    code = nearest(fpeaks, target(*start, edges))
    picks = [code]
    print(f"calibrate: {name}: ratios {start[0]:.4f} and {start[1]:.4f} pick code {code}", flush=True)
    for number in range(1, rounds + 1):
        slow, fast = measure(code)
        low_ratio, high_ratio = slow / fpeaks[code], fast / fpeaks[code]
        goal = target(low_ratio, high_ratio, edges)
        picked = nearest(fpeaks, goal)
        print(f"calibrate: {name}: round {number}: at code {code}, r_lo {low_ratio:.4f}, r_hi {high_ratio:.4f}, "
              f"target {goal:.4f} GHz, pick {picked}", flush=True)
        if picked == code:
            return Choice(code, low_ratio, high_ratio, goal, fpeaks[code], slow, fast, tuple(picks))
        code = picked
        picks.append(code)
    raise CalibrationError(f"{name}: the pick still moves after {rounds} rounds (codes "
                           f"{', '.join(map(str, picks))})")


def greatest(values: dict[int, float]) -> tuple[int, float]:
    """The code with the greatest value, the lower code of equals."""
    code = min(values, key=lambda code: (-values[code], code))
    return code, values[code]


def least(values: dict[int, float]) -> tuple[int, float]:
    code = min(values, key=lambda code: (values[code], code))
    return code, values[code]


# the design file

def stored_ratios(data: dict, name: str, path: Path = design_file.DESIGN) -> tuple[float, float] | None:
    """The ratios that [trim] stores for a netlist, or None where it stores neither."""
    table = data.get(TABLE)
    if not isinstance(table, dict):
        return None
    keys = (f"{name}_r_lo", f"{name}_r_hi")
    given = [key for key in keys if key in table]
    if not given:
        return None
    if len(given) == 1:
        missing = next(key for key in keys if key not in table)
        raise DesignError(f"{design_file.shown(path)}: table [{TABLE}] has {given[0]} but no key {missing!r}")
    for key in keys:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise DesignError(f"{design_file.shown(path)}: [{TABLE}] {key} = {value!r}: not a positive number")
    return float(table[keys[0]]), float(table[keys[1]])


def significant(value: float) -> float:
    return float(f"{value:.6g}")


def generated(choices: dict[str, Choice]) -> dict[str, dict]:
    """The [trim] table: each netlist's code, then the ratios, target and tt fpeak that chose it."""
    fields = {name: choice.code for name, choice in choices.items()}
    for name, choice in choices.items():
        fields |= {f"{name}_r_lo": significant(choice.low_ratio), f"{name}_r_hi": significant(choice.high_ratio),
                   f"{name}_target_ghz": significant(choice.target), f"{name}_fpeak_ghz": significant(choice.fpeak)}
    return {TABLE: fields}


HAND_TABLE = re.compile(rf"^\[{TABLE}\]\s*(#.*)?$")


def without_hand_table(text: str) -> str:
    """The design text with a [trim] table written outside the generated markers, and the comment lines just
    above it, replaced by empty markers, so that write_generated puts its block in that place."""
    begin, end = (form.format(command=WRITE_COMMAND) for form in (design_file.BEGIN, design_file.END))
    if begin in text:
        return text
    lines = text.splitlines(keepends=True)
    start = next((k for k, line in enumerate(lines) if HAND_TABLE.match(line.strip())), None)
    if start is None:
        return text

    # take the table's lines up to the next table or marker, leaving the blank and comment lines before it
    stop = start + 1
    while stop < len(lines) and not lines[stop].lstrip().startswith(("[", "# ---")):
        stop += 1
    while stop > start + 1 and (not lines[stop - 1].strip() or lines[stop - 1].lstrip().startswith("#")):
        stop -= 1
    while start > 0 and lines[start - 1].startswith("#") and not lines[start - 1].startswith("# ---"):
        start -= 1
    return "".join(lines[:start]) + f"{begin}\n{end}\n" + "".join(lines[stop:])


def write_design(choices: dict[str, Choice], path: Path) -> Path:
    path = Path(path)
    original = path.read_text()
    path.write_text(without_hand_table(original))
    try:
        return design_file.write_generated(WRITE_COMMAND, generated(choices), path)
    except Exception:
        path.write_text(original)
        raise


# the document

def hold_limits(path: Path = LIMITS) -> dict[str, float]:
    found = {row.figure: row.high for row in runs.rows(HOLD, path)}
    missing = [figure for figure in HOLD_FIGURES if found.get(figure) is None]
    if missing:
        raise CalibrationError(f"{path}: no row bounds {', '.join(missing)} from above")
    return found


def report(choices: dict[str, Choice], sweeps: dict[str, dict[int, dict]], held: dict[int, dict],
           edges: tuple[float, float], limits: dict[str, float], run: str) -> str:
    codes = sorted(next(iter(sweeps.values())))
    lines = [f"The trim code of each netlist, from `{PULSE}` at {TYPICAL} over the {len(codes)} codes and at "
             f"{SLOW} and {FAST} at the chosen code ({run}). The target is sqrt({edges[0]:g} / r_lo x "
             f"{edges[1]:g} / r_hi) GHz, where r_lo and r_hi are the {SLOW} and the {FAST} fpeak over the "
             f"{TYPICAL} fpeak at the same code, so that both corners lie equally far inside the band by ratio. "
             f"The stored code is the one whose {TYPICAL} fpeak is nearest the target, and its ratios were "
             f"measured at that code. A target exactly between two codes' fpeak takes the code with the higher "
             f"fpeak, which keeps the larger least margin by ratio.", "",
             f"| netlist | code | r_lo | r_hi | target (GHz) | fpeak at {TYPICAL} (GHz) | fpeak at {SLOW} (GHz) | "
             f"fpeak at {FAST} (GHz) | codes picked |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, choice in choices.items():
        lines.append(f"| {name} | {choice.code} | {choice.low_ratio:.4f} | {choice.high_ratio:.4f} | "
                     f"{choice.target:.3f} | {choice.fpeak:.3f} | {choice.slow_fpeak:.3f} | {choice.fast_fpeak:.3f} | "
                     f"{', '.join(map(str, choice.picks))} |")

    # fpeak and vpp against code
    lines += ["", f"The `{PULSE}` testbench at {TYPICAL} against the code. A stored code is marked with its "
              f"netlist's name.", "",
              "| code | " + " | ".join(f"{name} fpeak (GHz) | {name} vpp (mV)" for name in sweeps) + " |",
              "|---|" + "---|---|" * len(sweeps)]
    for code in codes:
        stored = [name for name, choice in choices.items() if choice.code == code]
        label = f"{code} ({', '.join(stored)})" if stored else str(code)
        lines.append(f"| {label} | " + " | ".join(f"{sweep[code][FPEAK]:.3f} | {sweep[code][VPP]:.1f}"
                                                 for sweep in sweeps.values()) + " |")

    # held-clock current over the codes
    lines += ["", f"The `{HOLD}` testbench on the extracted netlist at {HOLD_CORNER} over the {len(held)} codes "
              f"gives the supply current below.", "",
              "| clock held | largest (uA) | at code | least (uA) | at code | row limit (uA) |",
              "|---|---|---|---|---|---|"]
    for figure, level in HOLD_FIGURES.items():
        values = {code: found[figure] for code, found in held.items()}
        (high_code, high), (low_code, low) = greatest(values), least(values)
        lines.append(f"| {level} | {high:.4g} | {high_code} | {low:.4g} | {low_code} | {limits[figure]:g} |")
    return "\n".join(lines) + "\n"


# the run

def calibrate(netlist: Netlist, codes: list[int], start: tuple[float, float], edges: tuple[float, float],
              out: Path, collect: bool, cores: int | None) -> tuple[Choice, dict[int, dict]]:
    folder = Path(out) / netlist.name
    sweep = folder / f"{PULSE}_{TYPICAL}"
    if not collect:
        print(f"calibrate: {netlist.name}: {PULSE} at {TYPICAL} over codes {codes[0]} to {codes[-1]}", flush=True)
        simulate(netlist.config, PULSE, [TYPICAL], codes, sweep, cores)
    figures = code_figures(sweep, PULSE, TYPICAL, codes, (FPEAK, VPP))
    for code, found in figures.items():
        print(f"calibrate: {netlist.name}: code {code}: fpeak {found[FPEAK]:.4f} GHz, vpp {found[VPP]:.1f} mV",
              flush=True)

    # measure the corners at a code once
    measured = {}

    def measure(code: int) -> tuple[float, float]:
        if code not in measured:
            corners = folder / f"{PULSE}_code_{code}"
            if not collect:
                simulate(netlist.config, PULSE, [SLOW, FAST], [code], corners, cores)
            measured[code] = tuple(code_figures(corners, PULSE, corner, [code], (FPEAK,))[code][FPEAK]
                                   for corner in (SLOW, FAST))
        return measured[code]

    fpeaks = {code: found[FPEAK] for code, found in figures.items()}
    return choose(netlist.name, fpeaks, measure, start, edges), figures


def held_current(codes: list[int], out: Path, collect: bool, cores: int | None) -> dict[int, dict]:
    folder = Path(out) / NETLISTS[0].name / f"{HOLD}_{HOLD_CORNER}"
    if not collect:
        print(f"calibrate: {NETLISTS[0].name}: {HOLD} at {HOLD_CORNER} over codes {codes[0]} to {codes[-1]}",
              flush=True)
        simulate(NETLISTS[0].config, HOLD, [HOLD_CORNER], codes, folder, cores)
    found = code_figures(folder, HOLD, HOLD_CORNER, codes, tuple(HOLD_FIGURES))
    for figure, level in HOLD_FIGURES.items():
        code, value = greatest({code: values[figure] for code, values in found.items()})
        print(f"calibrate: {HOLD}: largest current with the clock {level}: {value:.4g} uA at code {code}", flush=True)
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg's trim code on the extracted and the "
                                     "allowance netlist: the pulse testbench at tt over every code, and at the "
                                     "slow and the fast corner at the chosen code until the choice holds; then "
                                     "the held-clock current at ff_bcs_hot over every code")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN, help="design file with [trim_load]")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the signoff sim runs")
    parser.add_argument("--cores", type=int, help="cores for each signoff sim (default: signoff's, every core)")
    parser.add_argument("--collect", action="store_true", help="read the run folders without running")
    parser.add_argument("--write", action="store_true", help="put the codes in the design file's [trim]")
    parser.add_argument("--doc", type=Path, help="put the tables between this command's markers in a document")
    parser.add_argument("--run", help="name of the run for the document (default: the command, git describe, "
                        "the date and the signoff version)")
    args = parser.parse_args(argv)

    try:
        data = trim_codes.read(args.design)
        codes = list(range(2 ** trim_codes.bits(data, args.design)))
        edges = band()
        limits = hold_limits()
        named = args.out / "run.txt"
        if not args.collect:
            args.out.mkdir(parents=True, exist_ok=True)
            named.write_text((args.run or runs.run_line(COMMAND)) + "\n")
        if not named.is_file():
            raise RunError(f"{named} does not exist: no run to collect")

        # choose each netlist's code, then measure the held-clock current over every code
        choices, sweeps = {}, {}
        for netlist in NETLISTS:
            start = stored_ratios(data, netlist.name, args.design) or START_RATIOS
            choices[netlist.name], sweeps[netlist.name] = calibrate(netlist, codes, start, edges, args.out,
                                                                    args.collect, args.cores)
            print(f"calibrate: {netlist.name}: code {choices[netlist.name].code}", flush=True)
        held = held_current(codes, args.out, args.collect, args.cores)
        text = report(choices, sweeps, held, edges, limits, named.read_text().strip())
    except (RunError, DesignError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print(text)

    # write the codes and the tables
    try:
        if args.write:
            write_design(choices, args.design)
            print(f"wrote [{TABLE}] into {design_file.shown(args.design)}")
        if args.doc:
            design_file.write_doc_part(COMMAND, text, args.doc)
            print(f"wrote the tables into {args.doc}")
    except (tomllib.TOMLDecodeError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
