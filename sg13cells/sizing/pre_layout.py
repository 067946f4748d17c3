"""uwb_pg's pulse with the kit's pre_layout allowance on and off"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from .. import sim
from ..tech.kit import kit_root
from . import signoff_runs as runs
from .signoff_runs import RunError

ROOT = design_file.ROOT
CONFIG = runs.CONFIG
LIMITS = runs.LIMITS
OUT = ROOT / "build" / "pre_layout"
COMMAND = "python -m sg13cells.sizing.pre_layout"
BENCH = "pulse"
DECK = "run.sp"
CELLS = "cells.spice"
FIGURES = (("vpp_mv", "vpp (mV)", "{:.0f}"), ("fpeak_ghz", "fpeak (GHz)", "{:.3f}"),
           ("bw10_mhz", "bw10 (MHz)", "{:.0f}"), ("energy_pj", "energy (pJ)", "{:.2f}"))

# the kit's MOS models, subcircuits that take pre_layout
MOS_LIBRARIES = ("sg13g2_moslv_mod.lib", "sg13g2_moshv_mod.lib")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
PRE_LAYOUT = re.compile(r"^pre_layout=(.*)$", re.I)

# A rerun of signoff's own deck must give its figures back to the digits the post script prints.
RERUN_TOLERANCE = 1e-5


@dataclass(frozen=True)
class Case:
    """One netlist at one corner with every device's pre_layout set; own where that is the value signoff's
    netlist already gives, so that the rerun repeats signoff's run."""

    netlist: str
    corner: str
    pre_layout: int
    own: bool

    @property
    def name(self) -> str:
        return f"{self.netlist}_{self.corner}_pre_layout{self.pre_layout}"


# signoff writes the schematic's devices with the kit's default, 1, and the extracted ones with 0
CASES = (
    Case("schematic", "tt", 0, False),
    Case("schematic", "tt", 1, True),
    Case("extracted", "tt", 0, True),
    Case("extracted", "tt", 1, False),
    Case("extracted", "ss_wcs_hot", 0, True),
    Case("extracted", "ss_wcs_hot", 1, False),
)


def mos_models(root: Path | None = None) -> set[str]:
    """Names of the kit's MOS subcircuits, lower case."""
    folder = (root or kit_root()) / sim.MODELS
    names = set()
    for library in MOS_LIBRARIES:
        path = folder / library
        if not path.is_file():
            raise RunError(f"kit file missing: {path}")
        names |= {name.lower() for name in SUBCKT.findall(path.read_text()) if name.lower().startswith("sg13_")}
    if not names:
        raise RunError(f"no sg13_ MOS subcircuit in {', '.join(MOS_LIBRARIES)}")
    return names


def logical_lines(text: str) -> list[str]:
    """The netlist's lines with each '+' continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def set_pre_layout(text: str, value: int, models: set[str], source: str = "netlist") -> tuple[str, int]:
    """The netlist with pre_layout=value on every instance of a kit MOS model, and how many there are. A line
    that names such a model but is no instance of it with four nodes and its parameters fails, as does a
    pre_layout that is not 0 or 1."""
    if value not in (0, 1):
        raise RunError(f"pre_layout = {value!r}: 0 or 1")
    out, count = [], 0
    for number, line in enumerate(logical_lines(text), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue

        # take the model from the word before the first parameter: X, four nodes, model
        named = [name for name in sorted(models) if re.search(rf"(?<![\w.]){name}(?!\w)", line, re.I)]
        first = next((k for k, word in enumerate(words) if "=" in word), len(words))
        device = words[0][0] in "xX" and first == 6 and words[5].lower() in models
        if not device:
            if named:
                raise RunError(f"{source} line {number}: names {named[0]} but is no instance of it that "
                               f"takes pre_layout: {line.strip()}")
            out.append(line)
            continue
        if any("=" not in word for word in words[first:]) or len(named) > 1 or \
                sum(word.lower() in models for word in words) > 1:
            raise RunError(f"{source} line {number}: not one model and its parameters: {line.strip()}")

        # replace or add the one pre_layout parameter
        found = [k for k, word in enumerate(words) if PRE_LAYOUT.match(word)]
        if len(found) > 1:
            raise RunError(f"{source} line {number}: pre_layout is given {len(found)} times")
        if found:
            given = PRE_LAYOUT.match(words[found[0]])[1]
            if given not in ("0", "1"):
                raise RunError(f"{source} line {number}: pre_layout={given} is not 0 or 1")
            words[found[0]] = f"pre_layout={value}"
        else:
            words.append(f"pre_layout={value}")
        out.append(" ".join(words))
        count += 1
    if not count:
        raise RunError(f"{source}: no instance of {', '.join(sorted(models))}")
    return "\n".join(out) + "\n", count


def check_deck(text: str, source: str = DECK, root: Path | None = None) -> None:
    """The deck reads the cells from CELLS and its models from the kit alone, so that every device is in CELLS."""
    kit = str((root or kit_root()).resolve())
    includes = re.findall(r"^\s*\.(?:include|inc|lib)\s+(\S+)", text, re.I | re.M)
    if CELLS not in includes:
        raise RunError(f"{source} does not include {CELLS}")
    other = [path for path in includes if path != CELLS and not str(Path(path).resolve()).startswith(kit + "/")]
    if other:
        raise RunError(f"{source} includes {', '.join(other)}, outside the kit")


def check_cells(text: str, source: str = CELLS) -> None:
    if re.search(r"^\s*\.(include|inc|lib)\b", text, re.I | re.M):
        raise RunError(f"{source} includes another file, whose devices would keep their pre_layout")


def signoff_folder(out: Path, netlist: str) -> Path:
    return Path(out) / "signoff" / netlist


def run_signoff(out: Path, workers: int) -> None:
    """signoff sim of the pulse bench: the schematic at tt, the extracted layout at each corner of CASES."""
    for netlist in dict.fromkeys(case.netlist for case in CASES):
        corners = ",".join(dict.fromkeys(case.corner for case in CASES if case.netlist == netlist))
        folder = signoff_folder(out, netlist)
        command = ["signoff", "sim", CONFIG.relative_to(ROOT), BENCH, "--corner", corners, "-j", workers,
                   "--out", folder] + (["--schematic"] if netlist == "schematic" else [])
        print(f"pre_layout: {' '.join(map(str, command))}", flush=True)
        runs.run(command, ROOT, Path(out) / "logs" / f"signoff_{netlist}.log", ok=(0, 1))


def prepare(case: Case, out: Path, models: set[str]) -> Path:
    """A copy of signoff's deck and cells for the case, every device's pre_layout set."""
    written = signoff_folder(out, case.netlist) / "spec" / BENCH / case.corner
    folder = Path(out) / "runs" / case.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in (DECK, CELLS):
        if not (written / name).is_file():
            raise RunError(f"{written / name} does not exist")
    deck = (written / DECK).read_text()
    check_deck(deck, str(written / DECK))
    cells = (written / CELLS).read_text()
    check_cells(cells, str(written / CELLS))
    text, count = set_pre_layout(cells, case.pre_layout, models, str(written / CELLS))
    (folder / DECK).write_text(deck)
    (folder / CELLS).write_text(text)
    print(f"pre_layout: {case.name}: pre_layout={case.pre_layout} on {count} MOS lines", flush=True)
    return folder


def simulate(case: Case, folder: Path, out: Path, vdd: float) -> dict[str, float]:
    """ngspice on one thread in signoff's own .spiceinit, then the bench's post command."""
    env = dict(sim.ngspice_env(), SPICE_USERINIT_DIR=str(signoff_folder(out, case.netlist) / "spice"))
    if not (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise RunError(f"{env['SPICE_USERINIT_DIR']}/.spiceinit does not exist")
    log = runs.run(["ngspice", "-b", DECK], folder, folder / "run.log", env)
    if re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise RunError(f"ngspice reports an error in {folder / 'run.log'}")
    raw = folder / f"{BENCH}.raw"
    if not raw.is_file():
        raise RunError(f"ngspice wrote no {raw}")

    # measure as signoff's post command does, from the project's root
    post = dict(env, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd:g}")
    runs.run(["bash", "-eo", "pipefail", "-c", runs.bench_post(BENCH, CONFIG)], ROOT, folder / "post.log", post)
    return runs.post_figures(folder, [name for name, _, _ in FIGURES])


def corner_vdd(path: Path = LIMITS) -> dict[str, float]:
    with Path(path).open("rb") as handle:
        return {entry["name"]: float(entry["vdd"]) for entry in tomllib.load(handle).get("corner", [])}


def compare(case: Case, rerun: dict, own: dict) -> None:
    """A rerun of signoff's own netlist must give signoff's figures."""
    for name, _, _ in FIGURES:
        if not math.isclose(rerun[name], own[name], rel_tol=RERUN_TOLERANCE):
            raise RunError(f"{case.name}: the rerun gives {name} = {rerun[name]:g}, signoff's run {own[name]:g}")


def report(results: dict[Case, dict], run: str) -> str:
    lines = [f"The `{BENCH}` deck that `signoff sim` wrote, rerun with every device's pre_layout set ({run}). "
             f"A row marked signoff's keeps the pre_layout that signoff's own netlist gives every device, and "
             f"its rerun gave signoff's figures back.", "",
             "| netlist | pre_layout | corner | " + " | ".join(head for _, head, _ in FIGURES) + " |",
             "|---|---|---|" + "---|" * len(FIGURES)]
    for case, found in results.items():
        netlist = f"{case.netlist} (signoff's)" if case.own else case.netlist
        lines.append(f"| {netlist} | {case.pre_layout} | {case.corner} | " +
                     " | ".join(form.format(found[name]) for name, _, form in FIGURES) + " |")
    return "\n".join(lines) + "\n"


def collect(out: Path) -> dict[Case, dict]:
    """Each case's figures from its run folder; signoff's own runs must agree with the reruns."""
    results = {}
    for case in CASES:
        found = runs.post_figures(Path(out) / "runs" / case.name, [name for name, _, _ in FIGURES])
        if case.own:
            written = signoff_folder(out, case.netlist) / "spec" / BENCH / case.corner
            compare(case, found, runs.post_figures(written, [name for name, _, _ in FIGURES]))
        results[case] = found
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="uwb_pg's pulse testbench, as signoff sim writes "
                                     "it for the schematic and the extracted layout, rerun with every device's "
                                     "pre_layout at 0 and at 1")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the signoff runs and the reruns")
    parser.add_argument("--collect", action="store_true", help="read the run folders without running")
    parser.add_argument("--doc", type=Path, help="put the table between this command's markers in a document")
    parser.add_argument("--run", help="name of the run for the document (default: the command, git describe, "
                        "the date and the signoff version)")
    args = parser.parse_args(argv)

    try:
        named = args.out / "run.txt"
        if not args.collect:
            args.out.mkdir(parents=True, exist_ok=True)
            named.write_text((args.run or runs.run_line(COMMAND)) + "\n")
            run_signoff(args.out, args.workers)

            # set every device and rerun, workers at a time
            models = mos_models()
            vdd = corner_vdd()
            folders = {case: prepare(case, args.out, models) for case in CASES}
            with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
                done = {case: pool.submit(simulate, case, folder, args.out, vdd[case.corner])
                        for case, folder in folders.items()}
                for case, future in done.items():
                    found = future.result()
                    print(f"pre_layout: {case.name}: vpp {found['vpp_mv']:.1f} mV, fpeak {found['fpeak_ghz']:.3f} GHz",
                          flush=True)

        if not named.is_file():
            raise RunError(f"{named} does not exist: no run to collect")
        text = report(collect(args.out), named.read_text().strip())
    except (RunError, subprocess.SubprocessError, OSError) as error:
        print(f"pre_layout: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.doc:
        design_file.write_doc_part(COMMAND, text, args.doc)
        print(f"wrote the table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
