"""Guard-ring continuity check on synthetic GDS files"""

import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from sg13cells.checks.ring import check_gds
from sg13cells.tech.layers import gds_number

WIDTH = 300
INNER = 2000
GRID = 5

# Band sides around the 2 um x 2 um inner box, overlapping at the corners
SIDES = {
    "left": kdb.Box(-WIDTH, -WIDTH, 0, INNER + WIDTH),
    "right": kdb.Box(INNER, -WIDTH, INNER + WIDTH, INNER + WIDTH),
    "bottom": kdb.Box(-WIDTH, -WIDTH, INNER + WIDTH, 0),
    "top": kdb.Box(-WIDTH, INNER, INNER + WIDTH, INNER + WIDTH),
}
TRANSISTOR = {"Activ": kdb.Box(500, 700, 1500, 1300), "GatPoly": kdb.Box(900, 400, 1100, 1600)}


def _cut(side: kdb.Box, width: int) -> kdb.Box:
    """A box of the given width from the middle of a side, across the whole band."""
    center = side.center()
    if side.width() > side.height():
        return kdb.Box(center.x, side.bottom - 10, center.x + width, side.top + 10)
    return kdb.Box(side.left - 10, center.y, side.right + 10, center.y + width)


def write_gds(path, *, ring=True, nested=False, trans=kdb.Trans(), gap=None, gap_width=500, gap_layers=("Activ", "Metal1"),
              devices=((0, 0),), kind="ptap", implant="own"):
    """Top cell with one KIND_ring_t instance and transistors shifted by the given offsets, all under trans.
    implant: "own" draws pSD (ptap) or NWell (ntap) in the ring cell, "swapped" draws the other one."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_demo")
    layer = {name: layout.layer(*gds_number(name)) for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")}

    # Draw the ring subcell
    if ring:
        cell = layout.create_cell(f"{kind}_ring_t")
        for name in ("Activ", "Metal1"):
            band = kdb.Region()
            for side_name, side in SIDES.items():
                piece = kdb.Region(side)
                if side_name == gap and name in gap_layers:
                    piece -= kdb.Region(_cut(side, gap_width))
                band += piece
            cell.shapes(layer[name]).insert(band)
        for side in SIDES.values():
            center = side.center()
            cell.shapes(layer["Cont"]).insert(kdb.Box(center.x - 80, center.y - 80, center.x + 80, center.y + 80))
        mark = {"ptap": "pSD", "ntap": "NWell"}[kind]
        if implant == "swapped":
            mark = {"pSD": "NWell", "NWell": "pSD"}[mark]
        cell.shapes(layer[mark]).insert(kdb.Box(-WIDTH - 50, -WIDTH - 50, INNER + WIDTH + 50, INNER + WIDTH + 50))
        if nested:
            holder = layout.create_cell("guard_block")
            holder.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
            cell = holder
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))

    # Draw the transistors in the top cell
    for dx, dy in devices:
        for name, box in TRANSISTOR.items():
            top.shapes(layer[name]).insert(box.moved(dx, dy).transformed(trans))

    layout.write(str(path))
    return path


def run_cli(*paths):
    result = subprocess.run([sys.executable, "-m", "sg13cells.checks.ring", *map(str, paths)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr, end="")
    return result


def checked(path) -> list[str]:
    problems = check_gds(path)
    print(f"{path.name}: {problems or 'ok'}")
    return problems


@pytest.mark.parametrize("trans", [kdb.Trans(), kdb.Trans(4000, -7500), kdb.Trans(kdb.Trans.M0, -1200, 3400),
                                   kdb.Trans(kdb.Trans.M90, 600, 0)], ids=str)
def test_intact_ring_passes(tmp_path, trans):
    assert checked(write_gds(tmp_path / "intact.gds", trans=trans)) == []


def test_nested_ring_passes(tmp_path):
    assert checked(write_gds(tmp_path / "nested.gds", nested=True, trans=kdb.Trans(kdb.Trans.R90, 300, 900))) == []


@pytest.mark.parametrize("side", list(SIDES))
def test_side_with_gap_is_open(tmp_path, side):
    problems = checked(write_gds(tmp_path / f"gap_{side}.gds", gap=side))
    assert any("ring open" in p and "Activ" in p for p in problems)
    assert any("ring open" in p and "Metal1" in p for p in problems)


@pytest.mark.parametrize("layer", ["Metal1", "Activ"])
def test_grid_step_gap_is_open(tmp_path, layer):
    problems = checked(write_gds(tmp_path / f"grid_gap_{layer}.gds", gap="right", gap_width=GRID,
                                 gap_layers=(layer,)))
    assert len(problems) >= 1
    assert any("ring open" in p and layer in p for p in problems)
    assert not any("ring open" in p and layer not in p for p in problems)


def cut_layer(path, layer: str, box: kdb.Box):
    """Remove a box from one layer of every cell of a GDS, in place."""
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.layer(*gds_number(layer))
    for cell in layout.each_cell():
        kept = kdb.Region(cell.shapes(index)) - kdb.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    layout.write(str(path))
    return path


def test_ntap_ring_in_its_well_passes(tmp_path):
    assert checked(write_gds(tmp_path / "ntap.gds", kind="ntap")) == []


@pytest.mark.parametrize("kind, wanted, unwanted", [("ptap", "pSD", "NWell"), ("ntap", "NWell", "pSD")])
def test_ring_under_the_wrong_implant(tmp_path, kind, wanted, unwanted):
    problems = checked(write_gds(tmp_path / f"{kind}_swapped.gds", kind=kind, implant="swapped"))
    assert any("ring implant" in p and f"outside {wanted}" in p for p in problems)
    assert any("ring implant" in p and f"inside {unwanted}" in p for p in problems)


@pytest.mark.parametrize("kind, mark", [("ptap", "pSD"), ("ntap", "NWell")])
def test_grid_step_gap_in_the_implant(tmp_path, kind, mark):
    path = write_gds(tmp_path / f"{kind}_implant_gap.gds", kind=kind)
    side = SIDES["left"]
    cut = kdb.Box(side.left - 100, side.center().y, side.right + 100, side.center().y + GRID)
    problems = checked(cut_layer(path, mark, cut))
    assert problems and all("ring implant" in p and f"outside {mark}" in p for p in problems)


def test_device_outside_ring(tmp_path):
    problems = checked(write_gds(tmp_path / "outside.gds", devices=((0, 0), (4000, 0))))
    assert len(problems) == 1 and "device outside ring" in problems[0]


def test_ring_without_device(tmp_path):
    problems = checked(write_gds(tmp_path / "empty_ring.gds", devices=()))
    assert len(problems) == 1 and "ring guards no device" in problems[0]


def test_no_ring(tmp_path):
    problems = checked(write_gds(tmp_path / "bare.gds", ring=False))
    assert problems == ["no ring found in ring_demo"]


def test_missing_file(tmp_path):
    assert checked(tmp_path / "absent.gds") == [f"GDS not found: {tmp_path / 'absent.gds'}"]


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(0).randbytes(4096))
    problems = checked(path)
    assert len(problems) == 1 and problems[0].startswith(f"GDS unreadable: {path}: ")


def test_cli_exit_codes(tmp_path):
    intact = write_gds(tmp_path / "intact.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    failing = [write_gds(tmp_path / "bare.gds", ring=False), tmp_path / "absent.gds", garbled,
               write_gds(tmp_path / "gap_top.gds", gap="top")]

    # Run the intact ring, each failing file alone, then all together
    assert run_cli(intact).returncode == 0
    for path in failing:
        result = run_cli(path)
        assert result.returncode != 0 and "FAILED" in result.stdout
    assert run_cli(intact, *failing).returncode != 0


def test_cli_without_files_fails():
    assert run_cli().returncode != 0
