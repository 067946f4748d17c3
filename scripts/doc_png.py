"""uwb_pg picture for its doc"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

import layout_hash
import png
from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg, uwb_pg_layout
from sg13cells.blocks.uwb_pg_parts import LOBES, parts

COMMAND = "make doc-png"
SIZE = 2000
FONT = 20
CLEARANCE = 2.0

# Parts of the generator's top cell: name, instances, colour, side of the callout. The names under the logic
# row take two lines, so that they fit in one row left of the MIM array.
PARTS = [
    ("input\nbuffers", ("buffer0", "buffer1"), "#7f3f00", "below"),
    ("delay\nline", ("delay",), "#d62728", "below"),
    ("tap buffers", tuple(f"tap{k}" for k in range(5)), "#1f3fbf", "above"),
    ("loads", ("load0", "load4"), "#555555", "above"),
    ("shaping\ngates", tuple(f"g{part}" for part, _, _, _ in LOBES), "#8f00bf", "below"),
    ("MN", ("mn",), "#006f3f", "below"),
    ("MP", ("mp",), "#bf005f", "above"),
]
CAPACITORS = {"X": (r"$C_\mathrm{o}$", "#bf005f"), "OUT": (r"$C_\mathrm{d}$", "#1f3fbf")}


def _box(block: uwb_pg_layout.Block, name: str) -> kdb.DBox:
    placed = block.parts[name]
    return placed.cell.dbbox().transformed(placed.trans.to_dtype(block.layout.dbu))


def part_labels(block: uwb_pg_layout.Block) -> list:
    labels = []
    for text, names, colour, side in PARTS:
        missing = [name for name in names if name not in block.parts]
        if missing:
            raise KeyError(f"the generator places no {', '.join(missing)} for the {' '.join(text.split())}")
        boxes = [_box(block, name) for name in names]
        total = kdb.DBox()
        for box in boxes:
            total += box
        labels.append(png.Label(text, [total], colour, side))
    return labels


def capacitor_labels(block: uwb_pg_layout.Block, design: dict) -> list:
    """C_o and C_d written on each of their units of the MIM array, from the array's placement."""
    cell = parts(design)["caps"]
    lines = [line.split() for line in uwb_pg.top_lines(design) if line.split()[-1] == cell.name]
    if len(lines) != 1:
        raise ValueError(f"the top cell places {len(lines)} {cell.name}, one expected")

    # name each capacitor by the net on its top plate, port T followed by the array's label
    nets = dict(zip(cell.ports, lines[0][1:-1]))
    names = {port[1:]: CAPACITORS[net] for port, net in nets.items() if net in CAPACITORS}
    if len(names) != len(CAPACITORS):
        raise ValueError(f"{cell.name} has its top plates on {', '.join(nets.values())}, not on each of "
                         f"{', '.join(CAPACITORS)}")
    rows, columns = cell.params["rows"], cell.params["columns"]

    # number the units by their place in the array, the dummies' ring at -1 and at rows or columns
    placed = block.parts["caps"]
    dbu = block.layout.dbu
    units = [instance.dbbox().transformed(placed.trans.to_dtype(dbu)) for instance in placed.cell.each_inst()]
    lefts = sorted({round(box.left, 3) for box in units})
    bottoms = sorted({round(box.bottom, 3) for box in units})
    if len(lefts) != columns + 2 or len(bottoms) != rows + 2:
        raise ValueError(f"the MIM array has {len(bottoms)} x {len(lefts)} unit places, "
                         f"{rows + 2} x {columns + 2} expected")
    boxes = {label: [] for label in names}
    for box in units:
        row, column = bottoms.index(round(box.bottom, 3)) - 1, lefts.index(round(box.left, 3)) - 1
        label = cell.params["placement"].get((row, column))
        if label is not None:
            boxes[label].append(box)
    for label in names:
        count = list(cell.params["placement"].values()).count(label)
        if len(boxes[label]) != count:
            raise ValueError(f"{len(boxes[label])} units of {label} found in the MIM array, {count} placed")
    return [png.Label(names[label][0], boxes[label], names[label][1], "inside") for label in names]


def free_corner(block: uwb_pg_layout.Block) -> kdb.DBox:
    """The empty corner under the logic row and the devices, left of the MIM array."""
    dbu = block.layout.dbu
    caps = _box(block, "caps")
    edge = block.top.dbbox().left
    return kdb.DBox(edge, caps.bottom, caps.left - CLEARANCE, block.straps["VSS"].bottom * dbu)


def check_gds(gds: Path, block: uwb_pg_layout.Block) -> str:
    """The geometry hash of the GDS, which must be the block's."""
    digest = layout_hash.layout_hash(block.layout)
    written = layout_hash.gds_hash(gds)
    if written != digest:
        raise layout_hash.HashError(f"{gds} is not the layout that the sources draw (geometry {written[:12]}, "
                                    f"sources {digest[:12]}); run make gds")
    return digest


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python scripts/doc_png.py")
    parser.add_argument("gds", type=Path, help="uwb_pg's layout, as make gds writes it")
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--hash", type=Path, required=True, help="file for the hash of the layout drawn")
    parser.add_argument("--run", default="", help="the run, for the picture's note and the hash file")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN)
    args = parser.parse_args(argv)

    # draw the layout the sources give, and refuse a GDS from other sources
    design = design_file.load(args.design)
    block = uwb_pg_layout.build(design)
    try:
        digest = check_gds(args.gds, block)
    except layout_hash.HashError as error:
        print(f"doc_png: {error}", file=sys.stderr)
        return 1
    print(f"doc_png: {args.gds} geometry {digest}")

    # label the parts and write the picture
    labels = part_labels(block) + capacitor_labels(block, design)
    note = args.run or f"generated by {COMMAND}"
    png.picture(args.gds, args.png, SIZE, labels, note, free_below=free_corner(block), fontsize=FONT)
    print(f"doc_png: {args.png}")

    # record the layout it shows
    header = [f"generated by `{COMMAND}` (scripts/doc_png.py); do not edit",
              f"sha256 of every shape of every layer of {block.top.name}'s flattened top cell, sorted "
              f"(scripts/layout_hash.py), the layout that {args.png.name} shows"]
    if args.run:
        header.append(args.run)
    layout_hash.write_record(args.hash, digest, block.top.name, header)
    print(f"doc_png: {args.hash}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
