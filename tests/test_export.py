"""GDS round trip and committed netlists"""

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.physical import Pin, Rect, VirtualInstance

from sg13cells import showcase
from sg13cells.export import gds, spice
from sg13cells.tech.layers import LAYERS, gds_number

from .conftest import NETLISTS

MIRROR_X = np.array([[1, 0], [0, -1]])
TEXT_LAYERS = {number for (_, purpose), number in LAYERS.items() if purpose == "text"}


def _expected_regions(design) -> dict:
    """Every drawn shape of a laygo2 Design, flattened with numpy in this test, independent of klayout, by (layer, datatype)."""
    regions: dict = {}

    def add(layer_pair, corners):
        (x0, y0), (x1, y1) = np.min(corners, axis=0), np.max(corners, axis=0)
        regions.setdefault(layer_pair, kdb.Region()).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            turn = MIRROR_X if element.transform == "MX" else np.eye(2, dtype=int)
            assert element.transform in ("R0", "MX")
            for shape in element.native_elements.values():
                corners = np.asarray(shape.xy) @ turn.T + np.asarray(element.xy)
                add(gds_number(*shape.layer), corners)
        elif isinstance(element, Pin):
            add(gds_number(element.layer[0], "pin"), np.asarray(element.xy))
        elif isinstance(element, Rect):
            add(gds_number(*element.layer), np.asarray(element.xy))
    return regions


@pytest.mark.parametrize("name", list(showcase.SHOWCASE))
def test_gds_round_trip(name, tmp_path):
    cell = showcase.make(name)
    path = cell.write_gds(tmp_path / f"{name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == name
    subcells = {layout.cell(i).name for i in top.each_child_cell()}
    instances = [e for e in cell.design.elements.values() if isinstance(e, VirtualInstance)]
    assert subcells == {inst.cellname for inst in instances}
    expected = _expected_regions(cell.design)
    read_back_layers = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.SBoxes | kdb.Shapes.SPolygons | kdb.Shapes.SPaths
        region = kdb.Region(shapes)
        if region.is_empty():
            continue
        read_back_layers.add((info.layer, info.datatype))
        want = expected.get((info.layer, info.datatype), kdb.Region())
        assert (region ^ want).is_empty(), f"layer {info.layer}/{info.datatype} differs after the round trip"
    assert read_back_layers == set(expected)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert set(labels) == set(cell.ports)
    for port, (layer, datatype) in labels.items():
        assert (layer, datatype) in TEXT_LAYERS, f"port {port} is labelled on {layer}/{datatype}"


def test_unsupported_transform_fails(tmp_path):
    cell = showcase.make("inv_min")
    inst = next(e for e in cell.design.elements.values() if isinstance(e, VirtualInstance))
    inst.transform = "R90"
    with pytest.raises(ValueError, match="R90"):
        cell.write_gds(tmp_path / "bad.gds")


@pytest.mark.parametrize("name", list(showcase.SHOWCASE))
def test_netlist_matches_its_fixture(name):
    assert showcase.make(name).netlist() == (NETLISTS / f"{name}.spice").read_text()


def test_netlist_of_nand2_names_the_series_stack():
    text = showcase.make("nand2_x1").netlist()
    assert "XMN0 nmid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1" in text
    assert "XMN1 nmid A Y VSS sg13_lv_nmos" in text
    assert text.count("sg13_lv_pmos") == 2


def test_fingers_of_one_device_merge_into_ng():
    from sg13cells.primitives import inverter
    text = inverter.make(nf=4, wn=0.5, wp=1.0).netlist()
    assert "w=2u l=0.13u ng=4" in text and "w=4u l=0.13u ng=4" in text


@pytest.mark.parametrize("ports, lines, word", [([], ["X1 a b c d m"], "ports"), (["A"], [], "devices")])
def test_empty_netlist_parts_fail(ports, lines, word):
    with pytest.raises(ValueError, match=word):
        spice.subckt("c", ports, lines)


def test_unknown_showcase_cell_fails():
    with pytest.raises(KeyError, match="nosuch"):
        showcase.make("nosuch")


CELL_SIZES = [dict(wn=w, wp=w, l=l, nf=nf) for w in (0.15, 0.155, 0.3, 0.305) for l in (0.13, 0.135, 0.265)
              for nf in (1, 2)]


@pytest.mark.parametrize("size", CELL_SIZES, ids=lambda s: "w{wn}_l{l}_nf{nf}".format(**s))
def test_every_cell_point_is_on_the_manufacturing_grid(size, tmp_path):
    from sg13cells.primitives import inverter
    layout = gds.design_to_layout(inverter.make(**size).design, "inv")
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for item in top.begin_shapes_rec(index).each():
            if item.shape().is_text():
                continue
            polygon = item.shape().polygon.transformed(item.trans())
            assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in polygon.each_point_hull()), \
                f"layer {layout.get_info(index)} has a point off the 5 nm grid"
