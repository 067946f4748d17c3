"""Results of a uwb_pg sign-off run"""

import argparse
import csv
import hashlib
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from . import mc

COMMAND = "python -m sg13cells.measure.results"
ROOT = design_file.ROOT
LIMITS = ROOT / "signoff" / "uwb_pg.limits.toml"
CONFIG = ROOT / "signoff" / "uwb_pg.toml"
NAME = "uwb_pg"
NAMES = (NAME, "uwb_pg_allowance")
HEADER = ["row", "where", "value", "unit", "netlist"]

# how report.json words a spec item and a stretch row's note
ITEM = re.compile(r"^(\S+)\s.*?\) at (.+?)(?:;|$)")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (missed|met|not measured)\b(.*)$")
OUTSIDE = re.compile(r"(\d+) outside$")

# columns of the corner table: heading and the rows whose values share a cell
COLUMNS = (
    ("vpp", ("vpp",)),
    ("fpeak", ("fpeak",)),
    ("bw10", ("bw10",)),
    ("energy", ("energy",)),
    ("inband", ("inband_energy",)),
    ("FCC margin", ("fcc_outdoor",)),
    ("fall ratio", ("fall_ratio",)),
    ("X drift", ("x_drift",)),
    ("held high / low", ("idd_hold_high", "idd_hold_low")),
)

# decimals shown for each figure
FORMATS = {
    "vpp_mv": ".1f",
    "fpeak_ghz": ".3f",
    "bw10_mhz": ".0f",
    "energy_pj": ".2f",
    "inband_pct": ".1f",
    "fcc_margin_db": ".1f",
    "fall_ratio": ".4f",
    "x_drift_mv": ".3f",
    "idd_high_ua": ".3f",
    "idd_low_ua": ".3f",
    "fourier_dev_db": ".3f",
    "crosscheck_pct": ".2g",
    "record_pct": ".2g",
}


class ResultsError(Exception):
    """The run folder cannot give the results."""


@dataclass(frozen=True)
class Row:
    """A row of the specification as signoff judges it."""

    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: tuple = ()
    at: tuple = ()

    def margin(self, value: float) -> float:
        """Distance inside the nearer bound, in the row's unit; negative past it."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides)

    def met(self, value: float) -> bool:
        return self.margin(value) >= 0

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}" if self.low is not None else f"at most {self.high:g}{unit}"

    def show(self, value: float) -> str:
        if self.statistic:
            return f"{value:.4f}"
        return format(value, FORMATS.get(self.figure.partition(".")[2], ".4g"))


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResultsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not a finite number")
    return value


def load_rows(paths=(LIMITS, CONFIG)) -> tuple[list[str], dict[str, Row]]:
    """The corners and every row of the specification and of the sign-off configuration."""
    corners, found = [], {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ResultsError(f"{path}: no such file")
        try:
            with path.open("rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{path}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        for entry in data.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise ResultsError(f"{path}: row {entry['name']} has neither min nor max")
            if entry["name"] in found:
                raise ResultsError(f"{path}: row {entry['name']} stands twice")
            at = tuple((key, tuple(value if isinstance(value, list) else [value]))
                       for key, value in entry.get("at", {}).items())
            found[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                       entry.get("unit", ""), bool(entry.get("stretch", False)),
                                       int(entry.get("samples", 0)), entry.get("statistic", ""),
                                       tuple(entry.get("corners", ())), at)
    if not corners:
        raise ResultsError(f"no corner in {', '.join(str(path) for path in paths)}")
    return corners, found


def read_values(path: Path) -> dict[tuple[str, str], Value]:
    """signoff's values.csv by row and place; a missing file, a column or field too many or too few,
    a value that is no number and a row given twice at one place fail, naming the line."""
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ResultsError(f"{path}: header {header}, not {HEADER}")
        for fields in reader:
            where = f"{path}, line {reader.line_num}"
            if len(fields) != len(HEADER):
                raise ResultsError(f"{where}: {len(fields)} fields, not {len(HEADER)}: {','.join(fields)!r}")
            row, place, text, unit, netlist = (field.strip() for field in fields)
            if not row or not place:
                raise ResultsError(f"{where}: no row or no place: {','.join(fields)!r}")
            if (row, place) in found:
                raise ResultsError(f"{where}: row {row} at {place} stands twice")
            found[row, place] = Value(row, place, number(text, f"{where}, row {row} at {place}"), unit, netlist,
                                      reader.line_num)
    if not found:
        raise ResultsError(f"{path}: no values")
    return found


def read_report(path: Path) -> dict:
    """signoff's report.json, which must name this block and give a verdict and the checks."""
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ResultsError(f"{path}: not a JSON object")
    missing = [key for key in ("version", "name", "verdict", "checks") if key not in report]
    if missing:
        raise ResultsError(f"{path}: no {', '.join(missing)}")
    if report["name"] not in NAMES:
        raise ResultsError(f"{path}: a run of {report['name']!r}, not of {' or '.join(NAMES)}")
    if not isinstance(report["checks"], dict) or "spec" not in report["checks"]:
        raise ResultsError(f"{path}: no spec check")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check:
            raise ResultsError(f"{path}: check {name} has no status")
    return report


def places(row: Row, corners: list[str]) -> list[str]:
    """Where signoff judges a row, in values.csv's spelling."""
    if row.samples and row.statistic:
        return [f"{mc.CORNER}, {row.statistic} of {row.samples} samples"]
    if row.samples:
        return [f"{mc.CORNER} sample {k}" for k in range(1, row.samples + 1)]
    chosen = list(row.corners) or corners
    if not row.at:
        return chosen
    keys = [key for key, _ in row.at]
    points = list(itertools.product(*(values for _, values in row.at)))
    return [f"{corner} " + " ".join(f"{key}={value:g}" for key, value in zip(keys, point))
            for corner in chosen for point in points]


def entries(values: dict, row: Row, corners: list[str], path: Path) -> list[Value]:
    """The row's value at each place it is judged; a missing one fails, naming row and place."""
    found = []
    for place in places(row, corners):
        if (row.name, place) not in values:
            raise ResultsError(f"{path}: no row {row.name} at {place}")
        found.append(values[row.name, place])
    return found


def worst(row: Row, judged: list[Value], side: str = "") -> Value:
    """The value least inside the row, or nearest the lower or upper bound alone; the first of equals."""
    if not judged:
        raise ResultsError(f"row {row.name}: nothing to pick the worst of")
    if side == "low":
        return min(judged, key=lambda entry: entry.value - row.low)
    if side == "high":
        return min(judged, key=lambda entry: row.high - entry.value)
    return min(judged, key=lambda entry: row.margin(entry.value))


def margin_pct(row: Row, value: float, side: str) -> float:
    """Distance inside one bound, in percent of that bound."""
    bound = row.low if side == "low" else row.high
    distance = value - bound if side == "low" else bound - value
    if bound == 0:
        raise ResultsError(f"row {row.name}: a bound of 0 has no margin in percent")
    return 100 * distance / abs(bound)


@dataclass(frozen=True)
class Stretch:
    """A stretch row's values, or signoff's reason for having none."""

    row: Row
    judged: tuple
    reason: str = ""

    @property
    def missed(self) -> list[Value]:
        return [entry for entry in self.judged if not self.row.met(entry.value)]


@dataclass
class Results:
    corners: list
    rows: dict
    values: dict
    report: dict
    samples: mc.Run
    stretch: list
    path: Path

    @property
    def netlists(self) -> list[str]:
        return sorted({value.netlist for value in self.values.values()})


def spec_items(report: dict) -> dict[str, dict]:
    return {item.get("name"): item for item in report["checks"]["spec"].get("items", [])}


def check_item(row: Row, judged: list[Value], item: dict | None, path: Path) -> None:
    """Hold report.json's item of a row to the values: signoff's worst value and its place, and its status."""
    if item is None:
        raise ResultsError(f"{path}: no spec item {row.name}")
    match = ITEM.match(item.get("text", ""))
    if not match:
        raise ResultsError(f"{path}: spec item {row.name} reads {item.get('text')!r}, not 'VALUE ... at PLACE'")
    value = number(match[1], f"{path}: spec item {row.name}")
    least = worst(row, judged)
    places_judged = {entry.where: entry.value for entry in judged}
    if not math.isclose(value, least.value, rel_tol=1e-5):
        raise ResultsError(f"{path}: spec item {row.name} gives {value:g}, values.csv {least.value:g} at {least.where}")
    if match[2] not in places_judged or not math.isclose(places_judged[match[2]], least.value, rel_tol=1e-5):
        raise ResultsError(f"{path}: spec item {row.name} puts the worst at {match[2]}, values.csv at {least.where}")
    met = all(row.met(entry.value) for entry in judged)
    if met != (item.get("status") == "pass"):
        raise ResultsError(f"{path}: spec item {row.name} is {item.get('status')}, but values.csv "
                           f"{'meets' if met else 'misses'} the row")


def stretch_rows(rows: dict, values: dict, corners: list[str], report: dict, path: Path) -> list[Stretch]:
    """Each stretch row with its values, held to signoff's note on it; a row with no value needs signoff's
    reason."""
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            notes.setdefault(match[1], []).append(match)
    found = []
    for row in rows.values():
        if not row.stretch:
            continue
        said = notes.get(row.name, [])
        if len(said) > 1:
            raise ResultsError(f"{path}: {len(said)} notes on the stretch row {row.name}")
        note = said[0] if said else None
        if not any(name == row.name for name, _ in values):
            if note is None or note[2] != "not measured":
                raise ResultsError(f"{path}: no value of the stretch row {row.name}, and signoff gives no reason")
            found.append(Stretch(row, (), note[3].lstrip(": ").strip()))
            continue
        stretch = Stretch(row, tuple(entries(values, row, corners, path)))
        missed = len(stretch.missed)
        if note is not None and note[2] == "not measured":
            raise ResultsError(f"{path}: signoff notes the stretch row {row.name} as not measured, but it has values")
        if note is not None and note[2] == "missed":
            outside = OUTSIDE.search(note[3])
            if outside is None:
                raise ResultsError(f"{path}: signoff's note on the stretch row {row.name} gives no count outside")
            if int(outside[1]) != missed:
                raise ResultsError(f"{path}: signoff counts {outside[1]} points of the stretch row {row.name} "
                                   f"outside, values.csv {missed}")
        elif missed:
            raise ResultsError(f"{path}: the stretch row {row.name} is missed at {missed} points, and signoff "
                               f"notes no miss")
        found.append(stretch)
    return found


def read(folder: Path, paths=(LIMITS, CONFIG)) -> Results:
    """Everything the document needs from a run folder of `signoff run signoff/uwb_pg.toml`."""
    folder = Path(folder)
    corners, rows = load_rows(paths)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    report = read_report(report_path)
    values = read_values(values_path)

    # the table's rows at every corner
    for column, names in COLUMNS:
        for name in names:
            if name not in rows:
                raise ResultsError(f"no row {name} for the column {column}")
            entries(values, rows[name], corners, values_path)

    # every judged row at every place, against signoff's item
    items = spec_items(report)
    for row in rows.values():
        if not row.stretch:
            check_item(row, entries(values, row, corners, values_path), items.get(row.name), report_path)
    stretch = stretch_rows(rows, values, corners, report, report_path)

    # the samples' own figures, tied to signoff's rows by mc
    if "fpeak_spread" not in rows:
        raise ResultsError("no row fpeak_spread for the samples")
    try:
        samples = mc.read_run(folder, rows["fpeak_spread"].samples)
        agreement = mc.compare(samples)
    except mc.SpreadError as error:
        raise ResultsError(str(error)) from None
    if "agreed" not in agreement:
        raise ResultsError(agreement)
    return Results(corners, rows, values, report, samples, stretch, values_path)


def check_sources(report: dict, sources: Path) -> list[str]:
    """The run's committed inputs whose copy in sources differs. Files under build/ are left out, because
    they are remade from the others."""
    differ = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = Path(sources) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
    return differ


def listing(names, conjunction: str = "and") -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" {conjunction} " + names[-1]


def corner_table(results: Results) -> str:
    head = []
    for column, names in COLUMNS:
        unit = results.rows[names[0]].unit
        head.append(f"{column} ({unit})" if unit else column)
    lines = ["| corner | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for corner in results.corners:
        cells = []
        for _, names in COLUMNS:
            cells.append(" / ".join(results.rows[name].show(results.values[name, corner].value) for name in names))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def row_lines(results: Results) -> list[tuple[Row, str, Value]]:
    """Each judged row with its worst place and the bound it is nearest; a row with both bounds stands once
    for each."""
    found = []
    for row in results.rows.values():
        if row.stretch:
            continue
        judged = entries(results.values, row, results.corners, results.path)
        sides = [side for side, bound in (("low", row.low), ("high", row.high)) if bound is not None]
        for side in sides:
            found.append((row, side, worst(row, judged, side if len(sides) > 1 else "")))
    return found


def row_table(results: Results) -> str:
    lines = ["| row | figure | limit | worst corner or sample | value | margin | verdict |",
             "|---|---|---|---|---|---|---|"]
    for row, side, entry in row_lines(results):
        unit = f" {row.unit}" if row.unit else ""
        limit = f"at least {row.low:g}{unit}" if side == "low" else f"at most {row.high:g}{unit}"
        verdict = "met" if row.met(entry.value) else "missed"
        lines.append(f"| `{row.name}` | `{row.figure}` | {limit} | {entry.where} | {row.show(entry.value)} | "
                     f"{margin_pct(row, entry.value, side):.1f} % | {verdict} |")
    return "\n".join(lines) + "\n"


def stretch_part(results: Results) -> str:
    """Each measured stretch row at each corner with its verdict, then a line for every stretch row."""
    measured = [stretch for stretch in results.stretch if stretch.judged]
    first = results.corners[0]
    columns = [(stretch.row, place[len(first):].strip())
               for stretch in measured for place in places(stretch.row, [first])]
    lines = []
    if columns:
        head = [f"`{row.name}`" + (f" at {point}" if point else "") + (f" ({row.unit})" if row.unit else "")
                for row, point in columns]
        lines += ["| corner | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
        for corner in results.corners:
            cells = []
            for row, point in columns:
                entry = results.values.get((row.name, f"{corner} {point}" if point else corner))
                if entry is None:
                    cells.append("not judged")
                else:
                    cells.append(f"{row.show(entry.value)} {'met' if row.met(entry.value) else 'missed'}")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    for stretch in results.stretch:
        row = stretch.row
        if not stretch.judged:
            lines.append(f"- `{row.name}` ({row.limit}) is not measured: {stretch.reason}.")
            continue
        judged = stretch.judged
        unit = f" {row.unit}" if row.unit else ""
        span = (f"from {row.show(min(entry.value for entry in judged))} to "
                f"{row.show(max(entry.value for entry in judged))}{unit}")
        if stretch.missed:
            lines.append(f"- `{row.name}` ({row.limit}) is missed at {len(stretch.missed)} of {len(judged)} points, "
                         f"{span}.")
        else:
            lines.append(f"- `{row.name}` ({row.limit}) is met at all {len(judged)} points, {span}.")
    return "\n".join(lines) + "\n"


def verdict_text(report: dict) -> str:
    """signoff's verdict, the checks that passed or failed, those with nothing to judge and signoff's reason
    for each, and the planted faults caught."""
    checks = report["checks"]
    groups = {}
    for name, check in checks.items():
        groups.setdefault(check["status"], []).append(name)
    judged = [f"{listing(groups[status])} {word}" for status, word in (("pass", "passed"), ("fail", "failed"))
              if status in groups]
    judged += [f"{listing(names)} ended as {status}" for status, names in groups.items()
               if status not in ("pass", "fail", "n/a")]
    text = f"The verdict was SIGNOFF {report['verdict']}" + (f": {', and '.join(judged)}." if judged else ".")
    if "n/a" in groups:
        reasons = [f"{name} ({'; '.join(checks[name].get('notes', [])) or 'no reason given'})"
                   for name in groups["n/a"]]
        text += f" Nothing was judged by {listing(reasons, 'or')}."
    caught = [item["name"] for item in checks.get("faults", {}).get("items", []) if item.get("status") == "pass"]
    if caught:
        text += f" The planted faults {listing(f'`{name}`' for name in caught)} were caught."
    return text


def doc_part(results: Results, run: str) -> str:
    fpeak = results.samples.spreads["fpeak_ghz"]
    return "\n".join([
        f"The figures of {run}, read from its `spec/values.csv` and "
        f"`report.json`, all on signoff's `{listing(results.netlists)}` netlist. {verdict_text(results.report)}", "",
        corner_table(results),
        "Each row's worst corner or sample, with its margin in percent of the limit:", "",
        row_table(results),
        f"The {fpeak.count} mismatch samples at {mc.CORNER}, from each sample's printed figures. Their fpeak "
        f"sigma/mean, {fpeak.ratio:.5f}, is the value of the row `fpeak_spread` above.", "",
        mc.table(results.samples.spreads),
        "The stretch rows at each corner:", "",
        stretch_part(results)])


def marker_command(report: dict) -> str:
    """The command that a document's markers name: the bare command for uwb_pg's own run, and the command with
    the configuration for another, so that each configuration has its own part."""
    name = report.get("name")
    if not isinstance(name, str) or not name:
        raise ResultsError("report.json names no configuration")
    return COMMAND if name == "uwb_pg" else f"{COMMAND} --config signoff/{name}.toml"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg's corner table and figures from the run "
                                                               "folder of signoff run signoff/uwb_pg.toml")
    parser.add_argument("folder", type=Path, help="the run folder (build/signoff/uwb_pg)")
    parser.add_argument("--doc", type=Path, help="put the part between this command's markers in a document")
    parser.add_argument("--run", default="", help="the run for the document: the signoff command, its "
                                                  "sources, its date and signoff's version")
    parser.add_argument("--sources", type=Path, default=ROOT, help="the sources the run line names; the run's "
                                                                   "committed inputs must equal them")
    parser.add_argument("--limits", type=Path, help="the locked specification (default: the sources' own)")
    parser.add_argument("--config", type=Path, help="the sign-off configuration (default: the sources' own)")
    args = parser.parse_args(argv)

    # judge the run by the rows of the sources it ran on
    args.limits = args.limits or args.sources / LIMITS.relative_to(ROOT)
    args.config = args.config or args.sources / CONFIG.relative_to(ROOT)

    # read the run and tie it to the sources and the version named
    try:
        print(f"results: reading {args.folder}", file=sys.stderr)
        results = read(args.folder, (args.limits, args.config))
        differ = check_sources(results.report, args.sources)
        if differ:
            raise ResultsError(f"{len(differ)} inputs of the run differ from their copy in {args.sources}: "
                               f"{', '.join(differ[:5])}")
        version = f"signoff {results.report['version']}"
        if args.doc and not args.run:
            raise ResultsError("--doc needs --run to name the run")
        if args.run and version not in args.run:
            raise ResultsError(f"the run line does not name {version}, which made the run")
        text = doc_part(results, args.run or "no run named")
        marker = marker_command(results.report)
        if args.doc and f"generated by `{marker}`" not in (args.doc.read_text() if args.doc.is_file() else ""):
            raise ResultsError(f"{args.doc} has no markers of `{marker}` to write between")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(text)

    # write the document
    if args.doc:
        design_file.write_doc_part(marker, text, args.doc)
        print(f"results: wrote {args.doc}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
