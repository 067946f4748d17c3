"""Reading signoff's run folders"""

import datetime
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from .. import design as design_file
from .crossings import Row

ROOT = design_file.ROOT
CONFIG = ROOT / "signoff" / "uwb_pg.toml"
LIMITS = ROOT / "signoff" / "uwb_pg.limits.toml"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")


class RunError(Exception):
    """A signoff run gave nothing to read, or what it gave cannot be read."""


def figures(text: str, source: str = "output") -> dict[str, float]:
    """The 'name = number' lines that a bench's post script prints. Any other line is left alone, but a
    figure that is not a finite number, or is printed twice, fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{source}: {name} = {word!r} is not a finite number")
        if name in found:
            raise RunError(f"{source}: {name} is printed twice")
        found[name] = value
    if not found:
        raise RunError(f"{source}: no 'name = number' line")
    return found


def post_figures(folder: Path, wanted=()) -> dict[str, float]:
    """The figures in a run's post.log, which must hold every wanted one."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise RunError(f"{log} does not exist")
    found = figures(log.read_text(), str(log))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{log} gives no {', '.join(missing)}")
    return found


def corner_figures(out: Path, bench: str, corners, wanted=()) -> dict[str, dict[str, float]]:
    """Each corner's figures from a `signoff sim` folder, in the order of corners."""
    return {corner: post_figures(Path(out) / "spec" / bench / corner, wanted) for corner in corners}


def rows(bench: str, path: Path = LIMITS) -> list[Row]:
    """The binding rows of the locked limits that bound a figure of bench at every corner. Stretch rows and
    rows over samples, named corners or supplies are left out."""
    with Path(path).open("rb") as handle:
        entries = tomllib.load(handle).get("spec", [])
    found = []
    for entry in entries:
        if entry.get("stretch") or any(key in entry for key in ("statistic", "samples", "corners", "at")):
            continue
        source, _, figure = entry.get("figure", "").partition(".")
        if source != bench:
            continue
        if "min" not in entry and "max" not in entry:
            raise RunError(f"{path}: row {entry['name']} has neither min nor max")
        found.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", "")))
    if not found:
        raise RunError(f"{path}: no binding row bounds a figure of {bench} at every corner")
    return found


def row_named(judged: list[Row], name: str) -> Row:
    for row in judged:
        if row.name == name:
            return row
    raise RunError(f"no row {name} among {', '.join(row.name for row in judged)}")


def corner_names(path: Path = LIMITS) -> list[str]:
    with Path(path).open("rb") as handle:
        names = [entry["name"] for entry in tomllib.load(handle).get("corner", [])]
    if not names:
        raise RunError(f"{path}: no [[corner]] entries")
    return names


def bench_post(bench: str, config: Path = CONFIG) -> str:
    """The post command of a bench of the configuration."""
    with Path(config).open("rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle).get("bench", [])}
    if not benches.get(bench, {}).get("post"):
        raise RunError(f"{config}: no bench {bench} with a post command")
    return benches[bench]["post"]


def check_report(out: Path, checks) -> None:
    """Every named check of a `signoff run` passed, by its report.json."""
    report = Path(out) / "report.json"
    try:
        results = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise RunError(f"{report} cannot be read: {error}") from error
    for name in checks:
        status = results.get(name, {}).get("status")
        if status != "pass":
            raise RunError(f"{report}: {name} is {status or 'missing'}, not pass")


def run(command: list, cwd: Path, log: Path, env: dict | None = None, ok=(0,)) -> str:
    """A command whose output goes to a log; an exit status outside ok fails, naming the log."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(word) for word in command], cwd=cwd, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode not in ok:
        raise RunError(f"{' '.join(map(str, command))} exits {done.returncode} in {cwd}; see {log}:\n"
                       f"{done.stdout[-1500:]}")
    return done.stdout


def answer(*words, root: Path = ROOT) -> str:
    """What a tool prints to stdout, stripped; a tool that cannot run, fails or prints nothing fails."""
    try:
        done = subprocess.run(words, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{words[0]} cannot run: {error}") from error
    if done.returncode or not done.stdout.strip():
        raise RunError(f"{' '.join(words)} failed (exit {done.returncode}): {done.stderr.strip()}")
    return done.stdout.strip()


def run_line(command: str, root: Path = ROOT) -> str:
    """The command, the sources it ran on (git describe), today's date and the signoff version."""
    return (f"{command} on the sources of {answer('git', 'describe', '--always', '--dirty', root=root)}, "
            f"{datetime.datetime.now(datetime.timezone.utc).date().isoformat()}, "
            f"{answer('signoff', '--version', root=root)}")


def environment(root: Path) -> dict:
    """This process's environment with root's sources ahead of any installed copy."""
    inherited = os.environ.get("PYTHONPATH", "")
    return dict(os.environ, PYTHONPATH=f"{root}:{inherited}".rstrip(":"))
