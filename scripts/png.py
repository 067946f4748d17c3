"""Layout pictures"""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
from matplotlib import image, patches, pyplot  # noqa: E402

COMMAND = "python scripts/png.py"
SIZE = 1600
DPI = 100
FONT = 13
SCALES = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)


@dataclass
class Label:
    """A part to outline and name: one callout above or below the layout with a leader to the boxes' union, or
    the text inside each box."""

    text: str
    boxes: list
    colour: str
    side: str = "below"
    fontsize: float | None = None


def layer_view() -> Path:
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's layer view is missing")
    return path


def scale_length(width_um: float) -> float:
    """The longest round length within a fifth of the width."""
    fits = [length for length in SCALES if length <= width_um / 5]
    if not fits:
        raise ValueError(f"a layout {width_um} um wide is narrower than the shortest scale bar")
    return fits[-1]


def render(gds: Path, png: Path, size: int) -> tuple[kdb.DBox, kdb.DBox]:
    """The layout drawn with the kit's layer view at its own aspect ratio, size pixels along its longer side;
    returns the cell's box and the drawn box in um."""
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_view()))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds}: the top cell draws nothing")
    margin = 0.02 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    scale = size / max(target.width(), target.height())
    width, height = max(1, round(scale * target.width())), max(1, round(scale * target.height()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, target, False)
    return box, target


def _union(boxes: list) -> kdb.DBox:
    total = kdb.DBox()
    for box in boxes:
        total += box
    return total


def _names(axes, renderer, labels: list, fontsize: float, per_um: float) -> list:
    """Each callout's text, half width and height (um), from left to right by its part."""
    pad = 3
    names = []
    for label in sorted(labels, key=lambda item: _union(item.boxes).center().x):
        text = axes.text(0, 0, label.text, fontsize=label.fontsize or fontsize, ha="center", va="center",
                         color="#000000",
                         bbox={"facecolor": "#ffffff", "edgecolor": label.colour, "linewidth": 1.5, "pad": pad})
        extent = text.get_window_extent(renderer)
        border = 2 * (pad + 1.5) * DPI / 72
        names.append((label, text, (extent.width + border) / 2 / per_um, (extent.height + border) / per_um))
    return names


def _one_row(names: list, limits: tuple, gap: float) -> list | None:
    """x of each name in one row, as near its part as the neighbours allow; None if they do not fit."""
    xs = [min(max(_union(label.boxes).center().x, limits[0] + half), limits[1] - half)
          for label, _, half, _ in names]
    halves = [half for _, _, half, _ in names]
    for k in range(1, len(xs)):
        xs[k] = max(xs[k], xs[k - 1] + halves[k - 1] + halves[k] + gap)
    xs[-1] = min(xs[-1], limits[1] - halves[-1])
    for k in range(len(xs) - 2, -1, -1):
        xs[k] = min(xs[k], xs[k + 1] - halves[k + 1] - halves[k] - gap)
    if xs[0] - halves[0] < limits[0] - 1e-6:
        return None
    return [(x, 0) for x in xs]


def _rows(names: list, limits: tuple, gap: float) -> list:
    """x and row of each name, each over its part, in the first row with room."""
    rows, places = [], []
    for label, _, half, _ in names:
        x = min(max(_union(label.boxes).center().x, limits[0] + half), limits[1] - half)
        for row in rows:
            if all(abs(x - other) >= half + other_half + gap for other, other_half in row):
                break
        else:
            row = []
            rows.append(row)
        row.append((x, half))
        places.append((x, rows.index(row)))
    return places


def _callouts(axes, names: list, side: str, edge: float, gap: float, limits: tuple) -> float:
    """Place the names in rows beyond the edge and lead each to its part; returns the far edge of the names."""
    places = _one_row(names, limits, gap) or _rows(names, limits, gap)
    sign = 1 if side == "above" else -1
    height = max(each for _, _, _, each in names)
    far = edge
    for (label, text, _, _), (x, row) in zip(names, places):
        y = edge + sign * (gap + height / 2 + row * (height + gap))
        text.set_position((x, y))
        far = max(far, y + height / 2) if side == "above" else min(far, y - height / 2)
        box = _union(label.boxes)
        anchor = (min(max(x, box.left), box.right), box.top if side == "above" else box.bottom)
        axes.plot([x, anchor[0]], [y - sign * height / 2, anchor[1]], color=label.colour, linewidth=1.5)
    return far


def _depth(names: list, limits: tuple, gap: float) -> float:
    places = _one_row(names, limits, gap) or _rows(names, limits, gap)
    height = max(each for _, _, _, each in names)
    return (max(row for _, row in places) + 1) * (height + gap) + gap


def picture(gds: Path, png: Path, size: int = SIZE, labels: tuple = (), note: str = "",
            free_below: kdb.DBox | None = None, fontsize: float = FONT) -> Path:
    """A PNG of the layout with a scale bar under it, the labelled parts outlined, and an optional note.
    Callouts below go into free_below (um) where they fit, else under the layout."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / "layout.png"
        cell_box, target = render(gds, drawn, size)
        pixels = image.imread(str(drawn))
    width = pixels.shape[1]
    per_um = width / target.width()

    # draw the layout one pixel to a pixel
    figure = pyplot.figure(figsize=(width / DPI, pixels.shape[0] / DPI), dpi=DPI)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_axis_off()
    axes.imshow(pixels, extent=(target.left, target.right, target.bottom, target.top), interpolation="none")
    axes.set_xlim(target.left, target.right)
    axes.set_ylim(target.bottom, target.top)
    renderer = figure.canvas.get_renderer()
    gap = 12 / per_um
    line_height = 2.2 * fontsize * DPI / 72 / per_um

    # outline the parts and place their names
    top, bottom = target.top, target.bottom
    for label in labels:
        for box in label.boxes:
            axes.add_patch(patches.Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                             edgecolor=label.colour, linewidth=2.0))
    inside = [label for label in labels if label.side == "inside"]
    for label in inside:
        for box in label.boxes:
            axes.text(box.center().x, box.center().y, label.text, fontsize=label.fontsize or fontsize, ha="center",
                      va="center", color=label.colour, fontweight="bold",
                      bbox={"facecolor": "#ffffff", "edgecolor": "none", "alpha": 0.85, "pad": 1.5})
    limits = (target.left, target.right)
    above = [label for label in labels if label.side == "above"]
    below = [label for label in labels if label.side == "below"]
    if above:
        names = _names(axes, renderer, above, fontsize, per_um)
        top = max(top, _callouts(axes, names, "above", target.top - 0.02 * target.height(), gap, limits) + gap)
    if below:
        names = _names(axes, renderer, below, fontsize, per_um)

        # use the free corner if the names fit in it, else a band under the layout
        if free_below is not None and _depth(names, (free_below.left, free_below.right), gap) <= free_below.height():
            _callouts(axes, names, "below", free_below.top, gap, (free_below.left, free_below.right))
        else:
            bottom = _callouts(axes, names, "below", target.bottom, gap, limits)

    # draw the scale bar and the note in a band under everything
    length = scale_length(cell_box.width())
    band = 2 * line_height
    bar_y = bottom - band / 2
    x0 = target.left + 2 * gap
    axes.plot([x0, x0 + length], [bar_y, bar_y], color="#000000", linewidth=4, solid_capstyle="butt")
    for x in (x0, x0 + length):
        axes.plot([x, x], [bar_y - line_height / 4, bar_y + line_height / 4], color="#000000", linewidth=1.5)
    axes.text(x0 + length + gap, bar_y, f"{length:g} um", fontsize=fontsize, ha="left", va="center")
    if note:
        axes.text(target.right - gap, bar_y, note, fontsize=0.75 * fontsize, ha="right", va="center", color="#555555")
    bottom -= band

    # grow the figure to the callouts and the band, keeping one pixel to a pixel
    axes.set_ylim(bottom, top)
    figure.set_size_inches(width / DPI, (top - bottom) * per_um / DPI)
    metadata = {"Software": COMMAND} | ({"Description": note} if note else {})
    figure.savefig(png, dpi=DPI, metadata=metadata)
    pyplot.close(figure)
    return png


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="PNG of each GDS with the kit's layer view")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.png")
    parser.add_argument("--size", type=int, default=SIZE, help="pixels along the longer side")
    args = parser.parse_args(argv)
    for gds in args.gds:
        png = picture(gds, args.out / f"{gds.stem}.png", args.size)
        print(f"png: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
