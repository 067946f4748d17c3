"""Layout geometry hash"""

import argparse
import hashlib
import re
import sys
from pathlib import Path

import klayout.db as kdb

HASH_LINE = re.compile(r"^([0-9a-f]{64})  (\S+)$")


class HashError(Exception):
    pass


def _top(layout: kdb.Layout) -> kdb.Cell:
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise HashError(f"the layout needs exactly one top cell, it has {len(tops)} ({names})")
    return layout.cell(tops[0])


def geometry(layout: kdb.Layout) -> list[str]:
    """Every shape of every layer of the flattened top cell, one line each, sorted within each layer."""
    top = _top(layout)
    lines = [f"cell {top.name}", f"dbu {layout.dbu:.6g}"]
    layers = sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                layout.get_info(index).datatype))
    for index in layers:
        info = layout.get_info(index)
        shapes = []
        found = top.begin_shapes_rec(index)
        while not found.at_end():
            shape, trans = found.shape(), found.trans()

            # Merge each polygon on its own, because GDS holds no holes: the writer cuts a polygon with holes
            # open into one outline, which reads back as another polygon of the same area.
            if shape.is_text():
                text = shape.text.transformed(trans)
                shapes.append(f"text {text.string!r} {text.x},{text.y}")
            elif shape.is_box() or shape.is_path() or shape.is_polygon() or shape.is_simple_polygon():
                merged = kdb.Region(shape.polygon.transformed(trans)).merged()
                shapes.append("polygon " + " ".join(sorted(str(polygon) for polygon in merged.each())))
            else:
                raise HashError(f"layer {info.layer}/{info.datatype}: no rule to hash a shape of this kind: {shape}")
            found.next()
        if shapes:
            lines.append(f"layer {info.layer}/{info.datatype}")
            lines += sorted(shapes)
    return lines


def layout_hash(layout: kdb.Layout) -> str:
    return hashlib.sha256("\n".join(geometry(layout)).encode()).hexdigest()


def gds_hash(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise HashError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HashError(f"{path}: not a readable layout ({error})") from error
    return layout_hash(layout)


def write_record(path: Path, digest: str, cell: str, header: list[str]) -> Path:
    """A hash file: comment lines, then the hash and the cell's name."""
    if not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise HashError(f"{digest!r} is not a sha256 hex digest")
    path = Path(path)
    path.write_text("".join(f"# {line}\n" for line in header) + f"{digest}  {cell}\n")
    return path


def read_record(path: Path) -> tuple[str, str]:
    """The hash and cell name in a hash file; exactly one such line besides comments."""
    path = Path(path)
    if not path.is_file():
        raise HashError(f"{path}: no recorded hash")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = HASH_LINE.match(line)
        if not match:
            raise HashError(f"{path}:{number}: not a line of 64 hex digits, two spaces and a cell name: {line!r}")
        entries.append(match.groups())
    if len(entries) != 1:
        raise HashError(f"{path}: {len(entries)} hash lines, one expected")
    return entries[0]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python scripts/layout_hash.py",
                                     description="sha256 of the flattened geometry of each GDS's top cell")
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args(argv)
    for path in args.gds:
        try:
            print(f"{gds_hash(path)}  {path}")
        except HashError as error:
            print(f"layout_hash: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
