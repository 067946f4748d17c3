"""Time-step trials of the pulse testbench"""

import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from . import signoff_runs as runs

ROOT = design_file.ROOT
CONFIG = ROOT / "signoff" / "uwb_pg.toml"
RUNS = ROOT / "build" / "steps"
COMMAND = "python -m sg13cells.sizing.steps"
BENCH = "pulse"
CORNER = "tt"
MODULE = "sg13cells.measure.pulse"
FIGURES = ("vpp_mv", "fpeak_ghz", "bw10_mhz", "energy_pj", "fourier_dev_db")
WIDTH = 105

# the corner's supply, which the measurement must be given as the post line is
VDD = "1.2"

TRAN = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)([ \t]*)$", re.M | re.I)
CONTROL = re.compile(r"^[ \t]*\.control[ \t]*$", re.M | re.I)
THREADS = re.compile(r"^[ \t]*set[ \t]+num_threads[ \t]*=[ \t]*(\S+)", re.M | re.I)
SUPPLY = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)", re.M | re.I)
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR)\b", re.M)
FIGURE = re.compile(r"([a-z0-9_]+) = (\S+)")


class StepError(Exception):
    """A trial could not be run or measured."""


@dataclass(frozen=True)
class Variant:
    """A change to the extracted deck: a maximum step in place of the deck's, and an .options line."""

    name: str
    label: str
    step: str | None = None
    options: str = ""

    @property
    def solver(self) -> str:
        return "KLU" if "klu" in self.options.lower().split() else "SPARSE 1.3"


VARIANTS = (
    Variant("written", "as written, maximum step {step}"),
    Variant("step20", "maximum step 20p", "20p"),
    Variant("step50", "maximum step 50p", "50p"),
    Variant("trtol", "trtol 1, reltol 1e-4, maximum step 50p", "50p", "trtol=1 reltol=1e-4"),
    Variant("klu", "`.options klu`, maximum step {step}", None, "klu"),
)


@dataclass(frozen=True)
class Sim:
    """What one signoff sim run wrote for the bench at the corner, and its wall time in s."""

    deck: Path
    cells: Path
    spiceinit: Path
    seconds: float


@dataclass(frozen=True)
class Trial:
    name: str
    seconds: float
    figures: dict


def edit(deck: str, step: str | None = None, options: str = "") -> str:
    """The deck with the maximum step of its one tran line replaced, and an .options line put before its one
    control block. Any other count of either line fails."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise StepError(f"the deck has {len(found)} tran lines, not one")
    if step is not None:
        deck = TRAN.sub(lambda match: match[1] + step + match[3], deck, count=1)
    if options:
        controls = CONTROL.findall(deck)
        if len(controls) != 1:
            raise StepError(f"the deck has {len(controls)} .control lines, not one")
        deck = CONTROL.sub(lambda match: f".options {options}\n{match[0]}", deck, count=1)
    return deck


def written_step(deck: str) -> str:
    """The maximum step of the deck's one tran line."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise StepError(f"the deck has {len(found)} tran lines, not one")
    return found[0][1]


def check_threads(deck: str, spiceinit: str) -> None:
    """The deck and the .spiceinit beside it must set num_threads=1, and nothing else."""
    counts = THREADS.findall(spiceinit) + THREADS.findall(deck)
    if not counts or set(counts) != {"1"}:
        raise StepError(f"num_threads is set to {', '.join(counts) or 'nothing'}, not 1")


def check_supply(deck: str) -> None:
    supplies = SUPPLY.findall(deck)
    if not supplies or set(supplies) != {VDD}:
        raise StepError(f"the deck sets vdd to {', '.join(supplies) or 'nothing'}, not {VDD}")


def parse_figures(text: str) -> dict[str, float]:
    """The 'name = value' lines of the measurement. Any other line, a value that is not a finite number, a
    name given twice or a missing figure fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise StepError(f"unparsed line of the measurement: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise StepError(f"{match[1]} = {match[2]}: not a number") from None
        if not math.isfinite(value):
            raise StepError(f"{match[1]} = {match[2]}: not finite")
        if match[1] in figures:
            raise StepError(f"{match[1]} is given twice")
        figures[match[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StepError(f"the measurement gave no {', '.join(missing)}")
    return figures


def post_arguments(config: Path = CONFIG) -> list[str]:
    """The options that the bench's post line gives the measurement after its raw file."""
    with Path(config).open("rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}
    if BENCH not in benches:
        raise StepError(f"{config}: no bench {BENCH}")
    words = shlex.split(benches[BENCH].get("post", ""))
    raws = [k for k, word in enumerate(words) if word.endswith(".raw")]
    if f"-m {MODULE}" not in " ".join(words) or len(raws) != 1:
        raise StepError(f"{config}: the post line of {BENCH} does not run {MODULE} on one raw file")
    return words[raws[0] + 1:]


def pinned(command: list[str], core: int | None) -> list[str]:
    return ["taskset", "-c", str(core), *command] if core is not None else command


def signoff_sim(out: Path, schematic: bool, core: int | None) -> Sim:
    """signoff sim of the bench at the corner on one core into out, timed; returns the deck it wrote."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", CORNER, "-j", "1",
               "--out", str(out)] + (["--schematic"] if schematic else [])
    print(f"steps: {shlex.join(pinned(command, core))}", flush=True)
    log = out.parent / f"{out.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        start = time.perf_counter()
        done = subprocess.run(pinned(command, core), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        seconds = time.perf_counter() - start
    if done.returncode:
        raise StepError(f"signoff sim exited {done.returncode}, see {log}")

    # find what it wrote
    folder = out / "spec" / BENCH / CORNER
    found = Sim(folder / "run.sp", folder / "cells.spice", out / "spice" / ".spiceinit", seconds)
    for path in (found.deck, found.cells, found.spiceinit):
        if not path.is_file():
            raise StepError(f"signoff sim wrote no {path}")
    extracted = "extracted" in found.cells.read_text().split("\n.subckt", 1)[0].lower()
    if extracted == schematic:
        raise StepError(f"{found.cells} is {'an extracted' if extracted else 'a schematic'} netlist")
    print(f"steps: signoff sim took {seconds:.1f} s", flush=True)
    return found


def run_ngspice(folder: Path, spiceinit: Path, solver: str, core: int | None) -> float:
    """ngspice -b on folder/run.sp with one thread on one core; returns its wall time in s. A non-zero exit,
    an error line, another solver than the one asked or no raw file fails."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.parent), OMP_NUM_THREADS="1")
    log = folder / "run.log"
    start = time.perf_counter()
    done = subprocess.run(pinned(["ngspice", "-b", "-o", log.name, "run.sp"], core), cwd=folder, env=env,
                          capture_output=True, text=True)
    seconds = time.perf_counter() - start
    text = log.read_text() if log.is_file() else ""
    if done.returncode or ERROR.search(text):
        raise StepError(f"ngspice failed on {folder / 'run.sp'} (exit {done.returncode}), see {log}\n"
                        f"{done.stderr[-1000:]}")
    solvers = set(SOLVER.findall(text))
    if solvers != {solver}:
        raise StepError(f"{log}: solver {', '.join(sorted(solvers)) or 'not printed'}, not {solver}")
    if not (folder / f"{BENCH}.raw").is_file():
        raise StepError(f"ngspice wrote no {folder / BENCH}.raw")
    return seconds


def measure(raw: Path, arguments: list[str]) -> dict[str, float]:
    """The post line's measurement of one raw file."""
    command = [sys.executable, "-m", MODULE, str(raw), *arguments]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_VDD=VDD), capture_output=True,
                          text=True)
    if done.returncode:
        raise StepError(f"{shlex.join(command)} exited {done.returncode}: {done.stderr.strip()[-1000:]}")
    return parse_figures(done.stdout)


def trial(name: str, deck: str, sim: Sim, solver: str, core: int | None, arguments: list[str],
          runs: Path) -> Trial:
    """One deck run beside a copy of the cells it includes, timed and measured."""
    folder = runs / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(sim.cells, folder / sim.cells.name)
    seconds = run_ngspice(folder, sim.spiceinit, solver, core)
    figures = measure(folder / f"{BENCH}.raw", arguments)
    print(f"steps: {name}: ngspice {seconds:.1f} s, vpp {figures['vpp_mv']:.6g} mV, "
          f"fourier_dev {figures['fourier_dev_db']:.4g} dB", flush=True)
    return Trial(name, seconds, figures)


def change(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.2f}"


def table(rows: list[tuple[str, Trial, bool]], reference: Trial) -> str:
    """One line for each trial, with vpp's change against the reference trial where a row asks for it."""
    lines = ["| variant | ngspice wall time (s) | vpp (mV) | fpeak (GHz) | bw10 (MHz) | energy (pJ) | "
             "fourier_dev (dB) | vpp change (%) |", "|---|---|---|---|---|---|---|---|"]
    for label, found, against in rows:
        figures = found.figures
        compared = change(figures["vpp_mv"], reference.figures["vpp_mv"]) if against else ""
        lines.append(f"| {label} | {found.seconds:.1f} | {figures['vpp_mv']:.6g} | {figures['fpeak_ghz']:.5g} | "
                     f"{figures['bw10_mhz']:.5g} | {figures['energy_pj']:.5g} | {figures['fourier_dev_db']:.4g} | "
                     f"{compared} |")
    return "\n".join(lines) + "\n"


def paragraph(text: str) -> str:
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def report(run: str, rows: list[tuple[str, Trial, bool]], extracted: Sim, schematic: Sim) -> str:
    reference = rows[0][1]
    schematic_trial = rows[-1][1]
    ratio = reference.seconds / schematic_trial.seconds
    sim_ratio = extracted.seconds / schematic.seconds
    head = (f"Time-step trials of the `{BENCH}` testbench at {CORNER}, from {run}. Each time is the wall time "
            f"of ngspice alone, from its start to its exit, because the budgets count wall time. Each vpp "
            f"change is against the extracted deck as written.")
    tail = (f"The extracted deck as written took {ratio:.2f} times as long as the schematic's "
            f"({reference.seconds:.1f} s against {schematic_trial.seconds:.1f} s). The whole `signoff sim` "
            f"commands took {extracted.seconds:.1f} s and {schematic.seconds:.1f} s, {sim_ratio:.2f} times.")
    return paragraph(head) + "\n\n" + table(rows, reference) + "\n" + paragraph(tail) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="the pulse testbench at tt on the extracted "
                                     "layout with other time steps and solver options, each ngspice run timed "
                                     "on one core and measured as signoff's post line does")
    parser.add_argument("--core", type=int, help="run everything on this core (taskset -c)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the runs, emptied run by run")
    parser.add_argument("--note", default="", help="what else ran on the machine, for the run line")
    parser.add_argument("--doc", type=Path, help="put the table between this command's markers in a document")
    args = parser.parse_args(argv)

    try:
        # name the run before anything is written
        cores = f"pinned to core {args.core} of {os.cpu_count()} (`taskset -c {args.core}`)" \
            if args.core is not None else f"on any of the {os.cpu_count()} cores"
        load = os.getloadavg()[0]
        sources = runs.answer("git", "describe", "--always", "--dirty", root=ROOT)
        version = runs.answer("signoff", "--version", root=ROOT)
        today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        arguments = post_arguments()

        # let signoff write both decks
        extracted = signoff_sim(args.runs / "extracted", False, args.core)
        schematic = signoff_sim(args.runs / "schematic", True, args.core)
        deck = extracted.deck.read_text()
        check_threads(deck, extracted.spiceinit.read_text())
        check_supply(deck)
        step = written_step(deck)

        # run each variant, then the schematic deck as written
        rows = []
        for variant in VARIANTS:
            label = "extracted, " + variant.label.format(step=step)
            found = trial(variant.name, edit(deck, variant.step, variant.options), extracted, variant.solver,
                          args.core, arguments, args.runs / "variants")
            rows.append((label, found, True))
        written = schematic.deck.read_text()
        check_threads(written, schematic.spiceinit.read_text())
        check_supply(written)
        rows.append((f"schematic, as written, maximum step {written_step(written)}",
                     trial("schematic", written, schematic, "SPARSE 1.3", args.core, arguments,
                           args.runs / "variants"), False))

        # write the run line
        note = f" {args.note[:1].upper()}{args.note[1:].rstrip('.')}." if args.note else ""
        run = (f"`{COMMAND} {shlex.join(argv)}` on the sources of {sources}, {today}, {version}. Every run was "
               f"{cores}, one after another, with ngspice on one thread.{note} The load average was "
               f"{load:.1f} at the start and {os.getloadavg()[0]:.1f} at the end")
    except (StepError, runs.RunError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    text = report(run, rows, extracted, schematic)
    print(text)
    if args.doc:
        design_file.write_doc_part(COMMAND, text, args.doc)
        print(f"steps: wrote the table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
