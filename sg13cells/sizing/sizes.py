"""Single size changes of uwb_pg"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from .. import design as design_file
from . import signoff_runs as runs
from .signoff_runs import RunError

ROOT = design_file.ROOT
OUT = ROOT / "build" / "sizes"
SIGNOFF_OUT = ROOT / "build" / "signoff"
COMMAND = "python -m sg13cells.sizing.sizes"
CHECKS = ("drc", "lvs")
CELL = "uwb_pg"

GRID = Decimal("0.005")
WIDTH_SCALES = (("x08", Decimal("0.8")), ("x12", Decimal("1.2")))
LENGTHS = (0.15, 0.2)
COUNT_STEPS = (("minus1", -1), ("plus1", 1))
UNIT_STEPS = (("minus2", -2), ("plus2", 2))
WIDTHS = {"w", "wn", "wp", "ws", "wc"}
COUNTS = {"nf", "bits"}

BUILD_SECONDS = 300
CHECK_SECONDS = 1200

CLEAN, DIRTY, REFUSED, UNJUDGED = "clean", "dirty", "refused", "not judged"
VERDICTS = (CLEAN, REFUSED, DIRTY)

RULE_ITEM = re.compile(r"^(KLayout|Magic): (\d+) of ")
UNMATCHED = re.compile(r"^unmatched nets of the (layout|schematic): (.*)$")
SUBCKT = re.compile(rf"^\.subckt\s+{CELL}\s+(.*)$", re.M | re.I)


@dataclass(frozen=True)
class Case:
    """One value of the design file changed: [table] key from old to new."""

    name: str
    table: str
    key: str
    old: int | float
    new: int | float

    @property
    def label(self) -> str:
        return f"[{self.table}] {self.key}"

    @property
    def config_name(self) -> str:
        return f"sizes_{self.name}"


@dataclass(frozen=True)
class Verdict:
    case: Case
    verdict: str
    text: str = ""
    traceback: bool = False
    where: str = ""


def number(value) -> str:
    return repr(value)


def change_kind(table: str, key: str) -> str | None:
    """How a value of the design file is changed, or None for a value that is no size."""
    if table not in design_file.TABLES or key not in design_file.TABLES[table]:
        return None
    if table == "caps":
        return "units" if key.endswith("_units") else None
    if table == "supply" or key == "stages":
        return None
    if key in WIDTHS:
        return "width"
    if key == "l":
        return "length"
    if key in COUNTS:
        return "count"
    return None


def on_grid(value: float, scale: Decimal) -> float:
    steps = (Decimal(repr(value)) * scale / GRID).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return float(steps * GRID)


def changes(table: str, key: str, old) -> list[tuple[str, int | float]]:
    """The (tag, new value) pairs of one value; a change to the old value or below the least is left out."""
    kind = change_kind(table, key)
    if kind == "width":
        found = [(tag, on_grid(old, scale)) for tag, scale in WIDTH_SCALES]
    elif kind == "length":
        found = [(f"{round(length * 1000)}nm", length) for length in LENGTHS]
    elif kind in ("count", "units"):
        found = [(tag, old + step) for tag, step in (COUNT_STEPS if kind == "count" else UNIT_STEPS)]
        found = [(tag, new) for tag, new in found if new >= 1]
    else:
        return []
    return [(tag, new) for tag, new in found if new > 0 and new != old]


def cases(text: str) -> list[Case]:
    """Every single change of the design text, in the order of its tables and keys."""
    data = tomllib.loads(text)
    found = []
    for table, values in data.items():
        if not isinstance(values, dict):
            continue
        for key, old in values.items():
            for tag, new in changes(table, key, old):
                found.append(Case(f"{table}_{key}_{tag}", table, key, old, new))
    return found


def changed_text(text: str, case: Case) -> str:
    """The design text with the case's one value replaced and every other line as it stands."""
    lines = text.splitlines(keepends=True)
    table, done = None, False
    for k, line in enumerate(lines):
        header = re.match(r"^\s*\[([^\[\]]+)\]\s*(#.*)?$", line)
        if header:
            table = header[1].strip()
            continue
        match = re.match(rf"^(\s*{re.escape(case.key)}\s*=\s*)([^#\n]*?)(\s*(#.*)?\n?)$", line)
        if table == case.table and match and not done:
            lines[k] = match[1] + number(case.new) + match[3]
            done = True

    # check that the parsed result differs from the original in this value alone
    result = "".join(lines)
    before, after = tomllib.loads(text), tomllib.loads(result)
    if not done or after[case.table].pop(case.key) != case.new or before[case.table].pop(case.key) != case.old \
            or before != after:
        raise RunError(f"{case.name}: [{case.table}] {case.key} cannot be set alone in the design text")
    return result


def subckt_ports(netlist: Path) -> list[str]:
    """The ports of uwb_pg's subcircuit in a built netlist."""
    try:
        found = SUBCKT.findall(Path(netlist).read_text())
    except OSError as error:
        raise RunError(f"{netlist} cannot be read: {error}") from error
    if len(found) != 1:
        raise RunError(f"{netlist} holds {len(found)} .subckt {CELL} lines, not one")
    return found[0].split()


def config_text(case: Case, layout: Path, schematic: Path, ports: list[str]) -> str:
    return (f'# drc and lvs of {case.label} = {number(case.new)}\n'
            f'name = "{case.config_name}"\nkind = "analog"\nkit = "ihp-sg13g2"\n\n'
            f'[[cell]]\nname = "{CELL}"\nlayout = "{design_file.shown(layout)}"\n'
            f'schematic = "{design_file.shown(schematic)}"\nports = "{" ".join(ports)}"\n')


def run_folder(case: Case, signoff_out: Path = SIGNOFF_OUT) -> Path:
    return Path(signoff_out) / case.config_name


def run_case(case: Case, text: str, out: Path = OUT, signoff_out: Path = SIGNOFF_OUT) -> None:
    """Build one case and run drc and lvs on it, leaving every exit status and log in its folder."""
    folder = Path(out) / case.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    design, gds, netlist = folder / "uwb_pg.toml", folder / "uwb_pg.gds", folder / "uwb_pg.spice"
    design.write_text(changed_text(text, case))

    # build the layout and netlist
    command = [sys.executable, "-m", "sg13cells.blocks.uwb_pg", "--design", design, "--gds", gds, "--netlist", netlist]
    if not record(command, folder, "build", BUILD_SECONDS) or (folder / "build.rc").read_text().strip() != "0":
        return

    # check them under a configuration of the case's own
    try:
        ports = subckt_ports(netlist)
    except RunError as error:
        (folder / "signoff.rc").write_text(f"not run: {error}\n")
        return
    config = folder / "signoff.toml"
    config.write_text(config_text(case, gds, netlist, ports))
    shutil.rmtree(run_folder(case, signoff_out), ignore_errors=True)
    record(["signoff", "run", design_file.shown(config), "--only", ",".join(CHECKS), "-j", "1",
            "--out", run_folder(case, signoff_out)], folder, "signoff", CHECK_SECONDS)


def record(command: list, folder: Path, step: str, seconds: int) -> bool:
    """Run a step, writing STEP.out, STEP.err and STEP.rc (the exit status, or why there is none)."""
    try:
        process = subprocess.Popen([str(word) for word in command], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, start_new_session=True)
    except OSError as error:
        (folder / f"{step}.rc").write_text(f"cannot run {command[0]}: {error}\n")
        return False

    # A time-out kills the step's whole process group, so that no KLayout or netgen of it runs on.
    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        (folder / f"{step}.out").write_text(stdout)
        (folder / f"{step}.err").write_text(stderr)
        (folder / f"{step}.rc").write_text(f"timed out after {seconds} s\n")
        return False
    (folder / f"{step}.out").write_text(stdout)
    (folder / f"{step}.err").write_text(stderr)
    (folder / f"{step}.rc").write_text(f"{process.returncode}\n")
    return True


def exit_status(path: Path) -> int:
    """The exit status a step left; a missing record, a time-out or a step that never ran fails."""
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    word = path.read_text().strip()
    if not re.fullmatch(r"-?\d+", word):
        raise RunError(f"{path}: {word}")
    return int(word)


def lvs_text(text: str, most: int = 3) -> str:
    """An lvs item's text in a few words: the unmatched nets by name, the first few other findings as they
    stand."""
    parts = []
    for line in text.split("; "):
        match = UNMATCHED.match(line)
        if not match:
            line = line.replace(" (parallel ones as one)", "")
            parts.append(line if len(line) <= 160 else line[:157] + "...")
            continue
        names = [name.strip() for name in re.sub(r"\s*\([^()]*\)", "", match[2]).split(",") if name.strip()]
        named = [name.rstrip("@") for name in names if not name.startswith("net@")]
        unnamed = len(names) - len(named)
        listed = named + ([f"{unnamed} unnamed"] if unnamed else [])
        parts.append(f"unmatched {match[1]} nets {', '.join(listed)}")
    return "; ".join(parts[:most]) + (f"; and {len(parts) - most} more" if len(parts) > most else "")


def judge_report(report: Path, name: str | None = None, layout: Path | None = None) -> tuple[str, str]:
    """(clean or dirty, the failing rules and the lvs finding) from a report.json of drc and lvs. A report that
    is missing, unreadable, of another run, or with a check that did not judge fails."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
        checks = data["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunError(f"{report} cannot be read: {error}") from error
    if not isinstance(checks, dict):
        raise RunError(f"{report} cannot be read: its checks are no table")
    if name is not None and data.get("name") != name:
        raise RunError(f"{report} is the report of {data.get('name')!r}, not {name}")
    if layout is not None and design_file.shown(layout) not in data.get("inputs", {}):
        raise RunError(f"{report} was not run on {design_file.shown(layout)}")

    failed = {}
    for check in CHECKS:
        result = checks.get(check)
        status = result.get("status") if isinstance(result, dict) else None
        if status not in ("pass", "fail"):
            raise RunError(f"{report}: {check} is {status or 'missing'}")
        items = result.get("items") or []
        broken = [item for item in items if item.get("status") == "error"]
        if broken:
            raise RunError(f"{report}: {check} could not run: {broken[0].get('text', '')}")
        failed[check] = [item for item in items if item.get("status") == "fail"]
        if status == "fail" and not failed[check]:
            raise RunError(f"{report}: {check} fails with no failing item")

    # name the rules that drc found, with their counts, then lvs's findings
    rules = []
    for item in failed["drc"]:
        match = RULE_ITEM.match(item.get("text", ""))
        if not match or "/" not in item.get("name", ""):
            raise RunError(f"{report}: drc item {item.get('name')} is no rule's violation: {item.get('text')}")
        rules.append(f"{item['name'].split('/', 1)[1]} ({match[2]})")
    findings = []
    for item in failed["lvs"]:
        where = item.get("name", "").partition("/")[2]
        findings.append((f"{where.replace('_', ' ')}: " if where else "") + lvs_text(item.get("text", "")))
    parts = ([f"DRC {', '.join(rules)}"] if rules else []) + ([f"LVS {'; '.join(findings)}"] if findings else [])
    return (DIRTY, ". ".join(parts)) if parts else (CLEAN, "")


def last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def raised_in(error: str, root: Path = ROOT) -> str:
    """The last frame of a traceback that lies in the project, as FILE:FUNCTION, or "" for none."""
    found = ""
    for path, function in re.findall(r'^\s*File "([^"]+)", line \d+, in (\S+)', error, re.M):
        try:
            found = f"{Path(path).resolve().relative_to(Path(root).resolve())}:{function}"
        except ValueError:
            continue
    return found


def judge(case: Case, out: Path = OUT, signoff_out: Path = SIGNOFF_OUT) -> Verdict:
    """The case's verdict from the files its run left."""
    folder = Path(out) / case.name
    try:
        status = exit_status(folder / "build.rc")
        if status:
            error = (folder / "build.err").read_text() if (folder / "build.err").is_file() else ""
            message = last_line(error)
            if not message:
                raise RunError(f"the generator exits {status} with nothing on stderr")
            if "Traceback (most recent call last)" in error:
                return Verdict(case, REFUSED, message, True, raised_in(error))
            return Verdict(case, REFUSED, message)
        for built in ("uwb_pg.gds", "uwb_pg.spice"):
            if not (folder / built).is_file():
                raise RunError(f"the generator exits 0 without {folder / built}")
        status = exit_status(folder / "signoff.rc")
        if status not in (0, 1):
            output = (folder / "signoff.out").read_text() if (folder / "signoff.out").is_file() else ""
            raise RunError(f"signoff run exits {status}: {last_line(output)}")
        verdict, text = judge_report(run_folder(case, signoff_out) / "report.json", case.config_name,
                                     folder / "uwb_pg.gds")
        return Verdict(case, verdict, text)
    except (RunError, OSError) as error:
        return Verdict(case, UNJUDGED, str(error))


def shown_text(found: Verdict) -> str:
    """The verdict's text for the table: a refusal without the case's own path, and where a traceback arose."""
    text = re.sub(r"^uwb_pg: \S*uwb_pg\.toml: ", "", found.text) if found.verdict == REFUSED else found.text
    if found.traceback:
        text += f" (traceback, raised in {found.where})" if found.where else " (traceback)"
    return text


def cell_text(text: str) -> str:
    return text.replace("|", "\\|").replace("\n", " ")


def table_line(found: Verdict) -> str:
    case = found.case
    text = shown_text(found)
    return (f"| {case.name} | `{case.label}` | {number(case.old)} | {number(case.new)} | "
            f"{found.verdict} | {cell_text(text)} |")


def counts(verdicts: list[Verdict]) -> dict[str, int]:
    return {name: sum(found.verdict == name for found in verdicts) for name in (*VERDICTS, UNJUDGED)}


def count_text(verdicts: list[Verdict]) -> str:
    found = counts(verdicts)
    text = ", ".join(f"{found[name]} {name}" for name in VERDICTS)
    return text + (f", {found[UNJUDGED]} not judged" if found[UNJUDGED] else "")


def report(verdicts: list[Verdict], run: str, design: Path = design_file.DESIGN) -> str:
    lines = [f"Each case changes one value of `{design_file.shown(design)}`, builds the layout and netlist, and runs "
             f"`signoff run --only drc,lvs` on them ({run}). Of {len(verdicts)} cases: {count_text(verdicts)}.",
             "", "| case | key | old | new | verdict | message or failing rules |", "|---|---|---|---|---|---|"]
    lines += [table_line(found) for found in verdicts]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg built with one value of its design file "
                                     "changed at a time, each build judged by drc and lvs")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN)
    parser.add_argument("--workers", type=int, default=3, help="cases run at a time, each on one core")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the cases")
    parser.add_argument("--case", action="append", help="run only this case (repeatable); the others are read")
    parser.add_argument("--collect", action="store_true", help="read the cases' folders without running")
    parser.add_argument("--doc", type=Path, help="put the table between this command's markers in a document")
    parser.add_argument("--run", help="name of the run for the document (default: the command, git describe, "
                        "the date and the signoff version)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        text = args.design.read_text()
        planned = cases(text)
        if not planned:
            raise RunError(f"{args.design}: no size to change")
        chosen = planned
        if args.case:
            unknown = set(args.case) - {case.name for case in planned}
            if unknown:
                raise RunError(f"no case {', '.join(sorted(unknown))}")
            chosen = [case for case in planned if case.name in args.case]
        named = args.out / "run.txt"

        # run the cases, each worker a case at a time in the case's own folders
        if not args.collect:
            args.out.mkdir(parents=True, exist_ok=True)
            if not args.case:
                named.write_text((args.run or runs.run_line(COMMAND)) + "\n")

            def one(numbered):
                k, case = numbered
                run_case(case, text, args.out)
                found = judge(case, args.out)
                print(f"sizes: {k} of {len(chosen)}, {case.label} {number(case.old)} -> "
                      f"{number(case.new)}: {found.verdict}"
                      + (f", {shown_text(found)}" if found.text else ""), flush=True)
                return found

            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                list(pool.map(one, enumerate(chosen, start=1)))

        # read every case again, as --collect does
        if not named.is_file():
            raise RunError(f"{named} does not exist: no run to collect")
        verdicts = [judge(case, args.out) for case in planned]
        table = report(verdicts, named.read_text().strip(), args.design)
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1

    print(table)
    print(f"sizes: {count_text(verdicts)}")
    unjudged = [found for found in verdicts if found.verdict == UNJUDGED]
    if unjudged:
        for found in unjudged:
            print(f"sizes: {found.case.name} not judged: {found.text}", file=sys.stderr)
        print(f"sizes: {len(unjudged)} of {len(verdicts)} cases not judged, so the table is not written",
              file=sys.stderr)
        return 1
    if args.doc:
        design_file.write_doc_part(COMMAND, table, args.doc)
        print(f"wrote the table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
