"""uwb_pg layout from the design file"""

import copy

import klayout.db as kdb
import pytest

from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg, uwb_pg_layout, uwb_pg_parts
from sg13cells.checks import ring
from sg13cells.tech.layers import gds_number

CONDUCTORS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = [("Activ", "Cont", "Metal1"), ("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2"),
        ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5"),
        ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2")]
BITS = design_file.load()["trim_load"]["bits"]
PORTS = {"CLK": "Metal2", "OUT": "TopMetal2", "LD": "Metal5", "VDD": "TopMetal1", "VSS": "TopMetal1",
         **{f"TRIM{bit}": "Metal4" for bit in range(BITS)}}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("uwb_pg") / "uwb_pg.gds"
    uwb_pg_layout.write_gds(design_file.load(), path)
    layout = kdb.Layout()
    layout.read(str(path))
    print(f"uwb_pg layout written to {path}")
    return path, layout


@pytest.fixture(scope="module")
def nets(written):
    """Connectivity of the drawn metals, cuts and labels, without devices."""
    _, layout = written
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS + ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]:
        layers[name] = l2n.make_layer(layout.layer(*gds_number(name)), name)

    # cut each transistor's Activ under its gate, so that source and drain stay apart
    layers["Activ"] = layers["Activ"] - layers["GatPoly"]
    l2n.register(layers["Activ"], "diffusion")
    for region in layers.values():
        l2n.connect(region)
    for lower, cut, upper in CUTS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for metal in ["Metal1", "Metal2", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]:
        text = l2n.make_text_layer(layout.layer(*gds_number(metal, "text")), f"{metal}_text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


def _net(nets, layer, point):
    l2n, layers = nets
    net = l2n.probe_net(layers[layer], kdb.DPoint(point.x / 1000, point.y / 1000))
    assert net is not None, f"nothing on {layer} at {point}"
    return net


def _texts(layout, metal):
    shapes = layout.top_cell().shapes(layout.layer(*gds_number(metal, "text")))
    return {shape.text.string: kdb.Point(shape.text.x, shape.text.y) for shape in shapes.each()}


def test_ports_are_labelled_on_their_metals(written):
    _, layout = written
    for port, metal in PORTS.items():
        labels = _texts(layout, metal)
        print(f"{port}: label on {metal} at {labels.get(port)}")
        assert port in labels, f"no {port} label on {metal}"
        pins = kdb.Region(layout.top_cell().shapes(layout.layer(*gds_number(metal, "pin"))))
        assert pins.interacting(kdb.Region(kdb.Box(labels[port], labels[port]).enlarged(1))).count() == 1


def test_x_label_sits_on_the_drains_net(written, nets):
    _, layout = written
    block = uwb_pg_layout.build()
    x_label = _texts(layout, "Metal5")["X"]
    x_net = _net(nets, "Metal5", x_label)
    for rail in ("mp", "mn"):
        drains = _drain_points(block, rail)
        assert drains
        for point in drains:
            assert _net(nets, "Metal1", point).cluster_id == x_net.cluster_id, f"{rail} drain at {point} is not X"
        print(f"{rail} ring: {len(drains)} Via1 cuts under the drain plates, all on the net labelled X")
    for part, wire in block.wires["gate"].items():
        assert _net(nets, "Metal4", _middle(wire, "Metal4")).cluster_id != x_net.cluster_id, f"{part} gate is on X"


def _drain_points(block, name):
    placed = block.parts[name]
    region = kdb.Region(placed.cell.begin_shapes_rec(placed.cell.layout().layer(*gds_number("Via1"))))
    via1 = region.transformed(placed.trans)
    plates = kdb.Region(block.top.shapes(block.layout.layer(*gds_number("Metal3"))))
    return [polygon.bbox().center() for polygon in (via1 & plates).each()]


def _middle(cell, metal):
    region = kdb.Region(cell.shapes(cell.layout().layer(*gds_number(metal)))).merged()
    longest = max(region.each(), key=lambda polygon: polygon.bbox().width() + polygon.bbox().height())
    return longest.bbox().center()


def _drawn(cell):
    """Merged area (nm2) of each metal of a wire, which is its length times one width, and its cuts."""
    layout = cell.layout()
    drawn = {}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        drawn[name] = kdb.Region(cell.shapes(layout.layer(*gds_number(name)))).merged().area()
    for name in ("Via1", "Via2", "Via3"):
        drawn[name] = cell.shapes(layout.layer(*gds_number(name))).size()
    return drawn


@pytest.mark.parametrize("prefix, count", [("uwb_pg_gate_wire_", 4), ("uwb_pg_tap_wire", 5)])
def test_matched_wires_have_equal_length_and_layers(written, prefix, count):
    _, layout = written
    cells = [cell for cell in layout.each_cell() if cell.name.startswith(prefix)]
    assert len(cells) == count
    measured = {cell.name: _drawn(cell) for cell in cells}
    for name, lengths in sorted(measured.items()):
        print(f"{name}: " + ", ".join(f"{layer} {value}" for layer, value in lengths.items()))
    first = next(iter(measured.values()))
    assert sum(first[m] for m in ("Metal2", "Metal3", "Metal4")) > 0
    for name, lengths in measured.items():
        assert lengths == first, f"{name} differs from the others: {lengths} against {first}"


def test_trim_pins_sit_at_the_left_edge_and_reach_every_load(written, nets):
    _, layout = written
    block = uwb_pg_layout.build()
    chain = uwb_pg_parts.parts(design_file.load())["delay"]
    labels = _texts(layout, "Metal4")
    left = layout.top_cell().bbox().left
    clusters = set()
    for bit in range(BITS):
        label = labels[f"TRIM{bit}"]
        net = _net(nets, "Metal4", label)
        pads = [block.parts["delay"].trans * kdb.Point(*pad) for pad in chain.params["trim_pads_nm"][bit]]
        print(f"TRIM{bit}: label {label.x - left} nm from the left edge, {len(pads)} load pads")
        assert label.x - left <= uwb_pg_layout.EDGE
        assert len(pads) == chain.params["stages"] + 2
        for pad in pads:
            assert _net(nets, "Metal2", pad).cluster_id == net.cluster_id, f"TRIM{bit} misses the pad at {pad}"
        clusters.add(net.cluster_id)
    assert len(clusters) == BITS


def test_every_tap_bus_is_the_same_wire():
    buses = uwb_pg_layout.build().wires["tap_bus"]
    for name, box in sorted(buses.items()):
        print(f"{name}: Metal4 from {box.left} to {box.right} nm, jog of {box.height()} nm")
    assert len(buses) == 5
    assert len({(box.left, box.right) for box in buses.values()}) == 1

    # the jogs differ by less than a twentieth of the run
    heights = [box.height() for box in buses.values()]
    assert max(heights) - min(heights) < (box.right - box.left) / 20


def test_each_gate_wire_joins_its_gate_to_its_device(nets):
    block = uwb_pg_layout.build()
    for part, _, gate, _ in uwb_pg.LOBES:
        wire = block.wires["gate"][part]
        output = block.parts[f"g{part}"].pins["Y"].center()
        via1 = kdb.Region(wire.shapes(wire.layout().layer(*gds_number("Via1")))).bbox().center()
        ids = {_net(nets, "Metal2", output).cluster_id, _net(nets, "Metal4", _middle(wire, "Metal4")).cluster_id,
               _net(nets, "Metal1", via1).cluster_id}
        print(f"{part}: {gate} output, Metal4 run and gate bar on {len(ids)} net")
        assert len(ids) == 1


def test_every_device_sits_in_a_ring(written):
    path, _ = written
    report = ring.inspect_gds(path)
    print(f"{report.rings} rings, {report.devices} devices, problems: {report.problems}")
    assert report.rings == 3 and report.devices > 0 and not report.problems


def test_a_missing_section_names_it():
    design = copy.deepcopy(design_file.load())
    del design["mn2"]
    with pytest.raises(design_file.DesignError, match="mn2"):
        uwb_pg_layout.build(design)


def test_a_size_off_the_grid_names_it():
    design = copy.deepcopy(design_file.load())
    design["nand2"]["wp"] = 6.002
    with pytest.raises(ValueError, match="wp = 6.002"):
        uwb_pg_layout.build(design)


def test_a_tap_buffer_wider_than_a_stage_fails():
    design = copy.deepcopy(design_file.load())
    design["tap_buffer"]["nf"] = 4
    with pytest.raises(design_file.DesignError, match="tap_buffer"):
        uwb_pg_layout.build(design)
