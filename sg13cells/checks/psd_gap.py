"""pSD gap probe of a substrate ring"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

from .. import showcase
from ..tech.kit import kit_file
from ..tech.layers import gds_number

RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
CELL = "nmos_ptap_ring"


class ProbeError(Exception):
    """The probe could not run, or its DRC report cannot be read."""


def violated_rules(report: Path) -> dict[str, int]:
    """Count of items by rule in a KLayout report database."""
    if not report.is_file():
        raise ProbeError(f"{report}: no DRC report")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise ProbeError(f"{report}: not a readable report database ({error})") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise ProbeError(f"{report}: not a KLayout report database with an items section")

    counts = {}
    for item in root.find("items").iter("item"):
        category = item.findtext("category")
        if not category:
            raise ProbeError(f"{report}: an item without a category")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def ring_cell(layout: kdb.Layout) -> kdb.Cell:
    rings = [cell for cell in layout.each_cell() if cell.name.startswith("ptap_ring_")]
    if len(rings) != 1:
        raise ProbeError(f"{len(rings)} substrate ring cells, expected one")
    return rings[0]


def contacts_on_right(layout: kdb.Layout, ring: kdb.Cell) -> list[kdb.Box]:
    """The ring's contacts on its right band, from the bottom up."""
    boxes = [shape.bbox() for shape in ring.shapes(layout.layer(*gds_number("Cont"))).each()]
    right = max(box.left for box in boxes)
    return sorted((box for box in boxes if box.left == right), key=lambda box: box.bottom)


def cut_psd(source: Path, target: Path, bottom: int, top: int) -> Path:
    """A copy of the layout with the ring's pSD cut from y = bottom to top (nm) across its right band."""
    layout = kdb.Layout()
    layout.read(str(source))
    ring = ring_cell(layout)
    layer = layout.layer(*gds_number("pSD"))
    implant = kdb.Region(ring.shapes(layer))
    right = kdb.Region(ring.shapes(layout.layer(*gds_number("Activ")))).bbox().right
    gap = kdb.Box(right - 1000, bottom, implant.bbox().right + 100, top)
    ring.shapes(layer).clear()
    ring.shapes(layer).insert(implant - kdb.Region(gap))
    layout.write(str(target))
    return target


def run_drc(gds: Path, folder: Path, cell: str) -> dict[str, int]:
    """The kit's DRC on one layout without the density rules, and the rules it finds violated."""
    # run_drc.py exits 1 on any violation, so its report, not its status, is read
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    command = [python, str(kit_file(RUN_DRC)), f"--path={gds}", f"--run_dir={folder}", f"--topcell={cell}",
               "--no_density", "--mp=1"]
    print(f"psd_gap: kit DRC on {gds.name} ...", flush=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "run_drc.out").write_text(done.stdout + done.stderr)
    return violated_rules(folder / f"{gds.stem}_{cell}_full.lyrdb")


def probe(folder: Path) -> list[tuple[str, dict[str, int]]]:
    folder.mkdir(parents=True, exist_ok=True)
    intact = showcase.make(CELL).write_gds(folder / f"{CELL}.gds")
    layout = kdb.Layout()
    layout.read(str(intact))
    ring = ring_cell(layout)
    contacts = contacts_on_right(layout, ring)
    middle = ring.bbox().center().y

    # gaps: 1 um about the side's middle, and the widest gap that keeps Cnt.g2's 0.09 um from two contacts
    lower = max((box for box in contacts if box.top < middle), key=lambda box: box.top)
    upper = min((box for box in contacts if box.bottom > lower.top), key=lambda box: box.bottom)
    gaps = {"1 um across the right side": (middle - 500, middle + 500),
            f"{(upper.bottom - lower.top - 180) / 1000:g} um between two contacts": (lower.top + 90, upper.bottom - 90)}

    found = [("intact", run_drc(intact, folder / "intact", CELL))]
    for k, (name, (bottom, top)) in enumerate(gaps.items()):
        gapped = cut_psd(intact, folder / f"{CELL}_gap{k}.gds", bottom, top)
        found.append((f"pSD gap of {name} (y {bottom} to {top} nm)", run_drc(gapped, folder / f"gap{k}", CELL)))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.checks.psd_gap",
                                     description=f"the kit's DRC on {CELL} with gaps cut in its ring's pSD")
    parser.add_argument("--out", type=Path, help="run folder (default a new temporary one)")
    args = parser.parse_args(argv)

    folder = args.out or Path(tempfile.mkdtemp(prefix="psd_gap_"))
    try:
        found = probe(folder)
    except ProbeError as error:
        print(f"psd_gap: {error}", file=sys.stderr)
        return 1

    # report what each gap adds to the intact ring's violations
    base = found[0][1]
    print(f"intact: {', '.join(f'{rule} x{n}' for rule, n in sorted(base.items())) or 'no violation'}")
    for name, rules in found[1:]:
        added = {rule: n for rule, n in rules.items() if n != base.get(rule, 0)}
        print(f"{name}: {', '.join(f'{rule} x{n}' for rule, n in sorted(added.items())) or 'no further violation'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
