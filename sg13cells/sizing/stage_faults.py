"""Each delay stage of uwb_pg doubled in turn"""

import argparse
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from .crossings import Row
from . import signoff_runs as runs
from .signoff_runs import RunError

ROOT = design_file.ROOT
CONFIG = runs.CONFIG
LIMITS = runs.LIMITS
OUT = ROOT / "build" / "stage_faults"
COMMAND = "python -m sg13cells.sizing.stage_faults"
FAULT = "delay_stage_double_l"
BENCH = "pulse"
CHECKS = ("drc", "lvs")
VPP, FPEAK = "vpp", "fpeak"

# the patch's one added line that sets a unit of the delay line
PLANTED_LINE = re.compile(r"^\+(?!\+\+)(.*\bcells\[)(\d+)(\].*)$", re.M)

# left out of each copy: run folders, the venv (linked instead), history and caches
SKIPPED_AT_ROOT = {"build", ".venv", ".git"}
SKIPPED = {"__pycache__"}


@dataclass(frozen=True)
class Stage:
    """A unit of the delay line, cells[index] in the planted patch; index None is the design as it stands."""

    index: int | None
    name: str
    folder: str


@dataclass
class Outcome:
    stage: Stage
    figures: dict

    def least(self, figure: str) -> tuple[str, float]:
        """The corner with the least value of figure, the first of equals."""
        return min(((corner, found[figure]) for corner, found in self.figures.items()), key=lambda item: item[1])

    def greatest(self, figure: str) -> tuple[str, float]:
        return max(((corner, found[figure]) for corner, found in self.figures.items()), key=lambda item: item[1])

    def misses(self, judged: list[Row]) -> list[tuple[Row, list[tuple[str, float]]]]:
        """Each row that some corner misses, with every such corner and its value."""
        found = []
        for row in judged:
            missed = [(corner, values[row.figure]) for corner, values in self.figures.items()
                      if row.margin(values[row.figure]) < 0]
            if missed:
                found.append((row, missed))
        return found


def fault_patch(config: Path = CONFIG, name: str = FAULT) -> Path:
    """The patch of the planted fault, as the configuration names it."""
    with Path(config).open("rb") as handle:
        faults = {entry["name"]: entry for entry in tomllib.load(handle).get("fault", [])}
    if name not in faults:
        raise RunError(f"{config}: no [[fault]] named {name}")
    path = ROOT / faults[name]["patch"]
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    return path


def planted_index(text: str) -> int:
    """The index of the unit that the patch replaces; the patch must add exactly one such line."""
    found = PLANTED_LINE.findall(text)
    if len(found) != 1:
        raise RunError(f"the patch adds {len(found)} lines that set cells[N], not one")
    return int(found[0][1])


def moved(text: str, index: int) -> str:
    """The patch with its added line setting cells[index] in place of the planted unit."""
    planted_index(text)
    return PLANTED_LINE.sub(lambda match: f"+{match[1]}{index}{match[3]}", text)


def stages(count: int, planted: int) -> list[Stage]:
    """The design as it stands, then every unit of an inverting chain of count stages: the front dummy, the
    matched stages and the load dummy, as delay_chain lists them."""
    if count < 1:
        raise RunError(f"a delay line of {count} stages")
    if not 0 <= planted <= count + 1:
        raise RunError(f"the patch sets cells[{planted}], outside the {count + 2} units of the delay line")
    found = [Stage(None, "none", "none"), Stage(0, "before t0", "before_t0")]
    found += [Stage(k, f"t{k - 1} to t{k}", f"t{k - 1}_t{k}") for k in range(1, count + 1)]
    found.append(Stage(count + 1, f"the load stage after t{count}", "load"))
    return [Stage(s.index, s.name + " (the planted fault)", s.folder) if s.index == planted else s for s in found]


def delay_stages(path: Path = design_file.DESIGN) -> int:
    return int(design_file.sizes(design_file.load(path), "delay", ("stages",))["stages"])


def copy_project(source: Path, target: Path) -> Path:
    """The working sources under target, with source's venv linked in, so that the post scripts' .venv/bin/python
    runs there too."""
    venv = (Path(source) / ".venv").resolve()
    if not (venv / "bin" / "python").exists():
        raise RunError(f"{venv}/bin/python does not exist: make venv first")
    if target.exists():
        shutil.rmtree(target)

    def skipped(folder, names):
        at_root = Path(folder).resolve() == Path(source).resolve()
        return [name for name in names if name in SKIPPED or at_root and name in SKIPPED_AT_ROOT]

    shutil.copytree(source, target, symlinks=True, ignore=skipped)
    (target / ".venv").symlink_to(venv)
    return target


def build(stage: Stage, patch_text: str, out: Path, workers: int) -> Path:
    """A copy with the stage doubled, its layout built and passed by drc and lvs. Returns the copy's root."""
    copy = copy_project(ROOT, out / stage.folder)
    env = runs.environment(copy)
    logs = out / "logs" / stage.folder

    # plant the stage's fault
    if stage.index is not None:
        patch = logs / f"{stage.folder}.patch"
        patch.parent.mkdir(parents=True, exist_ok=True)
        patch.write_text(moved(patch_text, stage.index))
        runs.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", patch], copy, logs / "patch.log")

    # build and check the layout
    # -o keeps make from rebuilding the linked venv, which a fresh copy's newer pyproject.toml would ask for
    runs.run(["make", "-o", ".venv/bin/python", "gds"], copy, logs / "gds.log", env)
    checked = copy / "build" / "signoff" / "uwb_pg.checks"
    runs.run(["signoff", "run", CONFIG.relative_to(ROOT), "--only", ",".join(CHECKS), "-j", workers,
              "--out", checked], copy, logs / "checks.log", env, ok=(0, 1))
    runs.check_report(checked, CHECKS)
    return copy


def simulate(copy: Path, out: Path, folder: str, workers: int) -> Path:
    """pulse at every corner on the copy's extracted layout; signoff sim exits 1 on a missed row."""
    sims = copy / "build" / "signoff" / f"uwb_pg.sim.{BENCH}"
    runs.run(["signoff", "sim", CONFIG.relative_to(ROOT), BENCH, "-j", workers, "--out", sims], copy,
             out / "logs" / folder / "sim.log", runs.environment(copy), ok=(0, 1))
    return sims


def collect(stage: Stage, out: Path, corners, judged: list[Row]) -> Outcome:
    sims = out / stage.folder / "build" / "signoff" / f"uwb_pg.sim.{BENCH}"
    return Outcome(stage, runs.corner_figures(sims, BENCH, corners, [row.figure for row in judged]))


def failed_text(outcome: Outcome, judged: list[Row]) -> str:
    parts = []
    for row, missed in outcome.misses(judged):
        unit = f" {row.unit}" if row.unit else ""
        where = [f"{corner} ({value:.4g}{unit})" for corner, value in missed]
        parts.append(f"{row.name} at " + (", ".join(where[:-1]) + " and " + where[-1] if len(where) > 1 else where[0]))
    return ", ".join(parts) or "none"


def report(outcomes: list[Outcome], judged: list[Row], run: str) -> str:
    vpp, fpeak = runs.row_named(judged, VPP), runs.row_named(judged, FPEAK)
    corners = list(outcomes[0].figures)
    limits = ", ".join(f"{row.name} {row.limit}" for row in judged)
    lines = [f"The `{BENCH}` testbench at the {len(corners)} corners on each copy's extracted layout ({run}). "
             f"Every copy's layout passed {' and '.join(CHECKS)} first. Rows judged: {limits}.", "",
             f"| stage doubled | fpeak ({fpeak.unit}) | least vpp ({vpp.unit}) | rows that fail |",
             "|---|---|---|---|"]
    for outcome in outcomes:
        (low_corner, low), (high_corner, high) = outcome.least(fpeak.figure), outcome.greatest(fpeak.figure)
        corner, least = outcome.least(vpp.figure)
        lines.append(f"| {outcome.stage.name} | {low:.3f} to {high:.3f} | {least:.1f} ({corner}) | "
                     f"{failed_text(outcome, judged)} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg with each unit of its delay line at twice "
                                     "its length in turn, by the planted fault's patch with its index moved: "
                                     "drc and lvs of each copy, then the pulse testbench at every corner on its "
                                     "extracted layout, judged against the locked rows")
    parser.add_argument("--workers", type=int, default=2, help="cores for each signoff command")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the copies and their logs")
    parser.add_argument("--collect", action="store_true", help="read the copies' run folders without running")
    parser.add_argument("--doc", type=Path, help="put the table between this command's markers in a document")
    parser.add_argument("--run", help="name of the run for the document (default: the command, git describe, "
                        "the date and the signoff version)")
    args = parser.parse_args(argv)

    try:
        judged = runs.rows(BENCH, LIMITS)
        vpp, fpeak = runs.row_named(judged, VPP), runs.row_named(judged, FPEAK)
        corners = runs.corner_names(LIMITS)
        patch_text = fault_patch().read_text()
        planned = stages(delay_stages(), planted_index(patch_text))
        named = args.out / "run.txt"

        # build, check and simulate each copy in turn
        if not args.collect:
            args.out.mkdir(parents=True, exist_ok=True)
            named.write_text((args.run or runs.run_line(COMMAND)) + "\n")
            for k, stage in enumerate(planned, start=1):
                print(f"stage_faults: {k} of {len(planned)}, {stage.name}: make gds, {', '.join(CHECKS)}", flush=True)
                copy = build(stage, patch_text, args.out, args.workers)
                print(f"stage_faults: {stage.name}: {BENCH} at {len(corners)} corners", flush=True)
                simulate(copy, args.out, stage.folder, args.workers)
                found = collect(stage, args.out, corners, judged)
                print(f"stage_faults: {stage.name}: fpeak {found.least(fpeak.figure)[1]:.3f} to "
                      f"{found.greatest(fpeak.figure)[1]:.3f} {fpeak.unit}, least vpp "
                      f"{found.least(vpp.figure)[1]:.1f} {vpp.unit}, fails {failed_text(found, judged)}", flush=True)

        # read every copy again, as --collect does
        if not named.is_file():
            raise RunError(f"{named} does not exist: no run to collect")
        outcomes = [collect(stage, args.out, corners, judged) for stage in planned]
        text = report(outcomes, judged, named.read_text().strip())
    except (RunError, design_file.DesignError) as error:
        print(f"stage_faults: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.doc:
        design_file.write_doc_part(COMMAND, text, args.doc)
        print(f"wrote the table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
