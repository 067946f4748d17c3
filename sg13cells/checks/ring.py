"""Guard-ring continuity check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..primitives.rings import KINDS, cell_prefix
from ..tech.layers import gds_number

RING_PREFIXES = tuple(cell_prefix(kind) for kind in KINDS)


@dataclass
class RingReport:
    path: Path
    rings: int | None = None
    devices: int | None = None
    problems: list[str] = field(default_factory=list)


@dataclass
class _Ring:
    label: str
    hole: kdb.Region
    guarded: int = 0


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}{'' if number == 1 else 's'}"


def is_ring_cell(name: str) -> bool:
    return name.startswith(RING_PREFIXES)


def _read(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"layout has {len(tops)} top cells, expected one")
    return layout, tops[0]


def _band(layout: kdb.Layout, cell: kdb.Cell, layer: str, trans: kdb.ICplxTrans) -> kdb.Region:
    # Keep corner-only contacts apart: two pieces that touch at a point are not a continuous band.
    index = layout.layer(*gds_number(layer))
    return kdb.Region(cell.begin_shapes_rec(index)).transformed(trans).merged(True, 0)


def _placement(trans: kdb.ICplxTrans) -> str:
    shift = trans.disp
    text = f"at ({shift.x},{shift.y})"
    turn = str(trans).split()[0]
    if turn != "r0":
        text += f" {turn}"
    if trans.mag != 1:
        text += f" *{trans.mag:g}"
    return text


def _hole(band: kdb.Region, layer: str, label: str, problems: list[str]) -> kdb.Region | None:
    polygons = list(band.each())
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) != 1 or holes != 1:
        problems.append(f"ring open: {label}: {layer} forms {_count(len(polygons), 'polygon')} "
                        f"with {_count(holes, 'hole')}")
        return None
    return kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))


def _flat(layout: kdb.Layout, top: kdb.Cell, layer: str) -> kdb.Region:
    return kdb.Region(top.begin_shapes_rec(layout.layer(*gds_number(layer)))).merged()


def _implant(activ: kdb.Region, name: str, label: str, psd: kdb.Region, nwell: kdb.Region,
             problems: list[str]) -> None:
    # a substrate tap needs pSD and no well; an n-well tap needs the well and no pSD
    wanted, unwanted = (("pSD", psd), ("NWell", nwell)) if name.startswith("ptap") else (("NWell", nwell),
                                                                                        ("pSD", psd))
    missing = activ - wanted[1]
    if not missing.is_empty():
        problems.append(f"ring implant: {label}: Activ at {missing.bbox()} lies outside {wanted[0]}")
    crossed = activ & unwanted[1]
    if not crossed.is_empty():
        problems.append(f"ring implant: {label}: Activ at {crossed.bbox()} lies inside {unwanted[0]}")


def _rings(layout: kdb.Layout, top: kdb.Cell, problems: list[str]) -> list[_Ring]:
    rings = []
    psd, nwell = _flat(layout, top, "pSD"), _flat(layout, top, "NWell")
    walker = top.begin_instances_rec()
    while not walker.at_end():
        cell = walker.inst_cell()
        parents = [layout.cell(element.cell_inst().cell_index).name for element in walker.path()]

        # Take outermost ring cells only; ring cells nested in a ring are pieces of it
        if is_ring_cell(cell.name) and not any(is_ring_cell(name) for name in parents):
            trans = walker.trans() * walker.inst_trans()
            label = "/".join([top.name, *parents, cell.name]) + " " + _placement(trans)
            activ_band = _band(layout, cell, "Activ", trans)
            activ = _hole(activ_band, "Activ", label, problems)
            metal = _hole(_band(layout, cell, "Metal1", trans), "Metal1", label, problems)
            _implant(activ_band, cell.name, label, psd, nwell, problems)
            closed = activ is not None and metal is not None
            rings.append(_Ring(label, activ & metal if closed else kdb.Region()))
        walker.next()
    return rings


def _devices(layout: kdb.Layout, top: kdb.Cell) -> list[kdb.Polygon]:
    ring_cells = [cell.cell_index() for cell in layout.each_cell() if is_ring_cell(cell.name)]
    regions = []
    for layer in ("GatPoly", "Activ"):
        shapes = top.begin_shapes_rec(layout.layer(*gds_number(layer)))
        shapes.unselect_cells(ring_cells)
        regions.append(kdb.Region(shapes))
    return list((regions[0] & regions[1]).merged().each())


def inspect_gds(path) -> RingReport:
    path = Path(path)
    report = RingReport(path)
    if not path.is_file():
        report.problems.append(f"GDS not found: {path}")
        return report
    try:
        layout, top = _read(path)
    except Exception as error:
        report.problems.append(f"GDS unreadable: {path}: {error}")
        return report

    # Collect rings and devices
    rings = _rings(layout, top, report.problems)
    devices = _devices(layout, top)
    report.rings, report.devices = len(rings), len(devices)
    if not rings:
        report.problems.append(f"no ring found in {top.name}")
        return report

    # Match each device to the rings around it
    for device in devices:
        around = [ring for ring in rings if not kdb.Region(device).inside(ring.hole).is_empty()]
        for ring in around:
            ring.guarded += 1
        if not around:
            report.problems.append(f"device outside ring: {device.bbox()} in {top.name}")

    # Flag closed rings that hold no device
    for ring in rings:
        if not ring.hole.is_empty() and not ring.guarded:
            report.problems.append(f"ring guards no device: {ring.label}")
    return report


def check_gds(path) -> list[str]:
    return inspect_gds(path).problems


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.checks.ring",
                                     description="Check that every guard ring is closed and guards its devices.")
    parser.add_argument("gds", nargs="+", type=Path, metavar="GDS")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        report = inspect_gds(path)
        counts = "" if report.rings is None else f" {_count(report.rings, 'ring')}, {_count(report.devices, 'device')}"
        verdict = "ok" if not report.problems else f"FAILED ({_count(len(report.problems), 'problem')})"
        print(f"ring check {path}:{counts} ... {verdict}")
        for problem in report.problems:
            print(problem)
        failed += bool(report.problems)

    print(f"ring check: {_count(len(args.gds), 'file')}, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
