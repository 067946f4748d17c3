"""Crossings of uwb_pg's corners"""

import argparse
import datetime
import math
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import design as design_file
from ..measure import hold
from ..measure.pulse import parse_seconds
from ..measure.vectors import VectorError
from . import delay, trim_codes
from .delay import Corner, SizingError

ROOT = design_file.ROOT
CONFIG = ROOT / "signoff" / "uwb_pg.toml"
LIMITS = delay.LIMITS
RUNS = ROOT / "build" / "runs" / "crossings"
COMMAND = "python -m sg13cells.sizing.crossings"

# benches run here, and the run that serves each bench a row names
PULSE = "pulse_short"
HOLD = "hold"
SOURCE = {"pulse": PULSE, "pulse_short": PULSE, "hold": HOLD}

# The passives crossings name no temperature, so each runs where it comes nearest a limit, which runs at
# -40, 27 and 125 C showed. Slow MOS with the smallest C_d nears the vpp floor at 125 C, since vpp falls with
# heat. Fast MOS with the largest C_d nears the top of the fpeak band at -40 C, because the cold fast devices
# raise fpeak far more than the larger C_d lowers it; at 125 C it only raises energy and the held-clock
# current, with a third of their margin or more left, and the held current never sees the cap section.
# The block holds no kit resistor, so the res section changes nothing yet, and ss_passives_bcs simulates
# exactly as ss_bcs_hot does until one enters.
CROSSINGS = (
    Corner("ss_cold", "ss", "typ", "typ", -40, 1.2),
    Corner("ff_hot_low", "ff", "typ", "typ", 125, 1.08),
    Corner("ss_passives_bcs", "ss", "bcs", "bcs", 125, 1.2),
    Corner("ff_passives_wcs", "ff", "wcs", "wcs", -40, 1.2),
)


class CrossingError(SizingError):
    """A crossing gave no figure to judge, or there is nothing to judge it by."""


@dataclass(frozen=True)
class Row:
    """A spec row as judged here: the run that prints its figure and its bounds."""

    name: str
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""

    def margin(self, value: float) -> float:
        """Distance inside the nearer bound in the row's unit; negative past it."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides)

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} .. {self.high:g}{unit}"
        return f">= {self.low:g}{unit}" if self.low is not None else f"<= {self.high:g}{unit}"

    @property
    def heading(self) -> str:
        return f"{self.name} ({self.unit})" if self.unit else self.name


@dataclass
class Verdict:
    row: Row
    worst: str
    value: float
    misses: list = field(default_factory=list)


@dataclass(frozen=True)
class Setup:
    """What the sign-off configuration runs: the schematic netlist, each bench's deck, the pulse record."""

    netlist: Path
    decks: dict
    period: float
    pulses: int


def rows(paths=(LIMITS, CONFIG)) -> list[Row]:
    """Every row that bounds a figure of the benches run here at each corner. Stretch rows, statistics over
    samples and rows held to named corners or supplies are left out, and a per-sample row falls together
    with the corner row of the same figure and bounds."""
    found = {}
    for path in paths:
        with Path(path).open("rb") as handle:
            entries = tomllib.load(handle).get("spec", [])
        for entry in entries:
            if entry.get("stretch") or any(key in entry for key in ("statistic", "corners", "at")):
                continue
            bench, _, figure = entry["figure"].partition(".")
            if bench not in SOURCE:
                continue
            if "min" not in entry and "max" not in entry:
                raise CrossingError(f"{path}: row {entry['name']} has neither min nor max")
            row = Row(entry["name"], SOURCE[bench], figure, entry.get("min"), entry.get("max"), entry.get("unit", ""))
            found.setdefault((row.bench, row.figure, row.low, row.high), row)
    if not found:
        raise CrossingError(f"no row of {', '.join(str(path) for path in paths)} bounds a figure of "
                            f"{PULSE} or {HOLD}")
    return list(found.values())


def setup(config: Path = CONFIG, netlist: Path | None = None) -> Setup:
    """The schematic, the two benches' decks and the pulse record of the sign-off configuration. A netlist
    given here, such as the extracted layout's, takes the schematic's place and must exist."""
    with Path(config).open("rb") as handle:
        data = tomllib.load(handle)
    cells = [cell for cell in data.get("cell", []) if cell.get("schematic")]
    if len(cells) != 1:
        raise CrossingError(f"{config}: {len(cells)} cells with a schematic, not one")
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    missing = [name for name in (PULSE, HOLD) if name not in benches]
    if missing:
        raise CrossingError(f"{config}: no bench {', '.join(missing)}")

    # take the record from the pulse bench's post command
    post = shlex.split(benches[PULSE].get("post", ""))
    options = dict(zip(post, post[1:]))
    if "--period" not in options or "--pulses" not in options:
        raise CrossingError(f"{config}: the post command of {PULSE} gives no --period and --pulses")
    try:
        period, pulses = parse_seconds(options["--period"]), int(options["--pulses"])
    except (VectorError, ValueError) as error:
        raise CrossingError(f"{config}: the post command of {PULSE}: {error}") from error
    if netlist is not None and not Path(netlist).is_file():
        raise CrossingError(f"netlist {netlist} does not exist")
    return Setup(Path(netlist) if netlist is not None else ROOT / cells[0]["schematic"],
                 {name: ROOT / benches[name]["deck"] for name in (PULSE, HOLD)}, period, pulses)


def simulate(crossings=CROSSINGS, workers: int = 2, runs: Path = RUNS, config: Path = CONFIG,
             netlist: Path | None = None, code: int | None = None) -> dict[str, Path]:
    """Both benches at every crossing, the pulse runs first so that they spread over the workers, on the
    schematic or on the netlist given, at the trim code given (default the extracted netlist's stored one)."""
    found = setup(config, netlist)
    code = stored_code() if code is None else code
    jobs = [(f"{corner.name}_{bench}", found.netlist, replace(corner, code=code), found.decks[bench])
            for bench in (PULSE, HOLD) for corner in crossings]
    print(f"crossings: {len(jobs)} runs of {found.netlist.name}, {workers} at a time", flush=True)
    return delay.run_all(jobs, workers, runs)


def collect(raws: dict[str, Path], crossings=CROSSINGS, config: Path = CONFIG) -> dict[str, dict]:
    """Each crossing's figures by bench, from the runs' raw files."""
    found = setup(config)
    figures = {}
    for corner in crossings:
        pulse_raw, hold_raw = raws[f"{corner.name}_{PULSE}"], raws[f"{corner.name}_{HOLD}"]
        try:
            held = hold.measure(hold_raw, corner.vdd)
        except VectorError as error:
            raise CrossingError(f"hold measurement of {hold_raw} failed: {error}") from error
        figures[corner.name] = {PULSE: delay.pulse_figures(pulse_raw, corner.vdd, found.pulses, found.period),
                                HOLD: held}
        shown = figures[corner.name][PULSE]
        print(f"  {corner.name}: vpp {shown['vpp_mv']:.0f} mV, fpeak {shown['fpeak_ghz']:.3f} GHz, "
              f"held {held['idd_low_ua']:.3f} / {held['idd_high_ua']:.3f} uA", flush=True)
    return figures


def judge(judged: list[Row], figures: dict[str, dict]) -> list[Verdict]:
    """Each row's worst crossing, the one least inside its bounds (the first of equals), and every crossing
    that misses it. A crossing without the row's figure fails."""
    if not figures:
        raise CrossingError("no crossing to judge")
    verdicts = []
    for row in judged:
        values = []
        for crossing, benches in figures.items():
            value = benches.get(row.bench, {}).get(row.figure)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossingError(f"{crossing}: {row.bench} gave no {row.figure} for row {row.name}")
            values.append((crossing, float(value)))
        worst = min(values, key=lambda item: row.margin(item[1]))
        verdicts.append(Verdict(row, *worst, [(c, v) for c, v in values if row.margin(v) < 0]))
    return verdicts


def source_name() -> str:
    """The commit of the sources and today's date."""
    def git(*arguments) -> str:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise CrossingError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"make crossings on the sources of {commit}{changed}, {datetime.date.today().isoformat()}"


def number(value: float) -> str:
    return f"{value:.4g}"


def report(crossings, verdicts: list[Verdict], figures: dict[str, dict], run: str) -> str:
    """The crossings, their figures with each miss marked, and each row's worst crossing, in markdown."""
    missed = [v for v in verdicts if v.misses]
    if missed:
        summary = "; ".join(f"{v.row.name} at " + ", ".join(f"{c} ({number(value)}{' ' + v.row.unit if v.row.unit else ''})"
                                                            for c, value in v.misses) for v in missed)
        summary = f"missed: {summary}"
    else:
        summary = "every row is met"
    lines = [f"{PULSE} and {HOLD} at {len(crossings)} crossings ({run}), judged against {len(verdicts)} rows; "
             f"{summary}.", "",
             "| crossing | MOS | cap | res | temp (C) | vdd (V) |", "|---|---|---|---|---|---|"]
    lines += [f"| {c.name} | {c.process} | {c.cap} | {c.res} | {c.temp:g} | {c.vdd:g} |" for c in crossings]

    # figures, each miss marked
    lines += ["", "| crossing | " + " | ".join(v.row.heading for v in verdicts) + " |",
              "|---|" + "---|" * len(verdicts)]
    for c in crossings:
        cells = []
        for v in verdicts:
            value = figures[c.name][v.row.bench][v.row.figure]
            cells.append(number(value) + (" (miss)" if v.row.margin(value) < 0 else ""))
        lines.append(f"| {c.name} | " + " | ".join(cells) + " |")

    # each row's worst crossing
    lines += ["", "| row | figure | limit | worst crossing | value | verdict |", "|---|---|---|---|---|---|"]
    for v in verdicts:
        verdict = "missed at " + ", ".join(c for c, _ in v.misses) if v.misses else "met"
        lines.append(f"| {v.row.name} | {v.row.bench}.{v.row.figure} | {v.row.limit} | {v.worst} | "
                     f"{number(v.value)} | {verdict} |")
    return "\n".join(lines) + "\n"


def stored_code(key: str = "extracted") -> int:
    """The trim code that designs/uwb_pg.toml stores for a netlist."""
    return trim_codes.codes(trim_codes.read())[key]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg's shortest pulse testbench and its "
                                     "held-clock testbench at the crossings of its corners, judged against "
                                     "every row they print")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one folder each")
    parser.add_argument("--doc", type=Path, help="put the tables between this command's markers in a document")
    parser.add_argument("--netlist", type=Path, help="simulate this netlist of uwb_pg, such as the extracted "
                        "layout's, in place of the schematic")
    parser.add_argument("--code", type=int, help="trim code (default: the extracted netlist's stored code)")
    args = parser.parse_args(argv)

    # run and judge; a missed row is a result, a failed run is not
    try:
        code = stored_code() if args.code is None else args.code
        run = source_name() + (f", netlist {args.netlist}" if args.netlist else ", schematic netlist") + \
            f", trim code {code}"
        judged = rows()
        figures = collect(simulate(CROSSINGS, args.workers, RUNS, CONFIG, args.netlist, code))
        verdicts = judge(judged, figures)
    except (SizingError, VectorError, design_file.DesignError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text = report(CROSSINGS, verdicts, figures, run)
    print(text)
    missed = sum(1 for v in verdicts if v.misses)
    print(f"crossings: {missed} of {len(verdicts)} rows missed" if missed else
          f"crossings: all {len(verdicts)} rows met")
    if args.doc:
        design_file.write_doc_part(COMMAND, text, args.doc)
        print(f"wrote the tables into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
