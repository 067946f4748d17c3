"""ngspice runs on the kit's models"""

import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .tech.kit import kit_file, kit_root

MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def header(process: str = "tt", temp: float = 27, vdd: float = 1.2, cap: str = "typ", res: str = "typ",
           mismatch: bool = False) -> str:
    """Model, temperature and supply lines of one corner, as the benches expect them after their title. With
    mismatch, the MOS section draws each device's own deviation, from the seed of .options seed."""
    if process not in PROCESSES:
        raise ValueError(f"process = {process!r}: one of {', '.join(PROCESSES)}")
    for name, value in (("cap", cap), ("res", res)):
        if value not in ("typ", "bcs", "wcs"):
            raise ValueError(f"{name} = {value!r}: one of typ, bcs, wcs")
    models = kit_root() / MODELS
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return (f".lib {models / 'cornerMOSlv.lib'} {section}\n"
            f".lib {models / 'cornerCAP.lib'} cap_{cap}\n"
            f".lib {models / 'cornerRES.lib'} res_{res}\n"
            f".temp {temp:g}\n.param vdd={vdd:g}\n")


def assemble(deck: str, head: str, includes=()) -> str:
    """A bench deck with the corner's header and the cells' netlists after its title line."""
    title, _, body = deck.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise ValueError("a deck begins with its title line")
    lines = "".join(f".include {Path(path).resolve()}\n" for path in includes)
    return f"{title}\n{head}{lines}{body}"


def run_folder(folder: Path) -> Path:
    """An empty run folder holding the kit's .spiceinit, which loads the compiled device models."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # hold ngspice to one thread here, because OMP_NUM_THREADS alone still leaves it two
    init = kit_file(SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    return folder


def ngspice_env() -> dict:
    # the kit's .spiceinit finds its models through $PDK
    return dict(os.environ, PDK=kit_root().name, OMP_NUM_THREADS="1")


@contextmanager
def ngspice_environment():
    """This process's environment set for ngspice while the block runs, for tools that start ngspice
    themselves (spicelib) and take no environment of their own."""
    saved = dict(os.environ)
    os.environ.update(ngspice_env())
    try:
        yield
    finally:
        os.environ.clear()
        os.environ.update(saved)


def run_ngspice(deck: str, folder: Path, name: str = "run") -> Path:
    """ngspice -b on a deck in its own folder; a non-zero exit or an error line fails. Returns the log."""
    folder = run_folder(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder, env=ngspice_env(),
                          capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    if done.returncode or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {done.returncode}):\n{text[-2000:]}"
                           f"{done.stderr[-1000:]}")
    return log


def kit_ngspice():
    """spicelib's ngspice interface, reading the kit's model libraries as ngspice itself does."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # drop spicelib's default compatibility mode, under which ngspice reads '.lib FILE SECTION' as an include
    class KitNgspice(NGspiceSimulator):
        _compatibility_mode = None

    return KitNgspice


def run_spicelib(deck: str, folder: Path, name: str = "run") -> Path:
    """The same run through spicelib's ngspice interface, for a second simulation path. Returns the raw file.
    ngspice takes no .meas in this batch mode, so read the raw file."""
    KitNgspice = kit_ngspice()
    folder = run_folder(folder)
    netlist = folder / f"{name}.net"
    netlist.write_text(deck)
    with ngspice_environment():
        code = KitNgspice.run(netlist, cwd=folder, exe_log=True)
    log = netlist.with_suffix(".log")
    text = log.read_text() if log.exists() else ""
    if code or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
        raise RuntimeError(f"ngspice through spicelib failed on {netlist} (exit {code}):\n{text[-2000:]}")
    raw = netlist.with_suffix(".raw")
    if not raw.is_file():
        raise RuntimeError(f"ngspice through spicelib wrote no raw file for {netlist}")
    return raw
