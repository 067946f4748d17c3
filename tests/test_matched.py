"""Matched rows: pairs and mirrors"""

import klayout.db as kdb
import pytest

from sg13cells import showcase
from sg13cells.checks.ring import check_gds, is_ring_cell
from sg13cells.primitives import matched, mirror, pair_common_centroid, pair_interdigitated
from sg13cells.tech.layers import gds_number
from .layouts import region, texts, written

PAIRS = ["pair_id_w1_nf4", "pair_id_w2_nf8", "pair_cc_w1_nf4", "pair_cc_w2_nf8", "pair_id_pmos_w1_nf4",
         "pair_cc_pmos_w1_nf4"]
MIRRORS = {"mirror_nmos_x1": (1,), "mirror_pmos_x1x2": (1, 2)}
RAILS = {"nmos": "VSS", "pmos": "VDD"}


@pytest.mark.parametrize("make, params, word", [
    (pair_interdigitated.make, dict(nf=3), "nf"),
    (pair_interdigitated.make, dict(nf=0), "nf"),
    (pair_interdigitated.make, dict(nf=4.0), "nf"),
    (pair_interdigitated.make, dict(kind="nokit"), "kind"),
    (pair_interdigitated.make, dict(l=0.12), "l"),
    (pair_interdigitated.make, dict(w=10.5), "w"),
    (pair_common_centroid.make, dict(nf=6), "nf"),
    (pair_common_centroid.make, dict(nf=2), "nf"),
    (pair_common_centroid.make, dict(nf=5), "nf"),
    (pair_common_centroid.make, dict(kind="nokit"), "kind"),
    (pair_common_centroid.make, dict(w=10.5), "w"),
    (mirror.make, dict(nf=2), "nf"),
    (mirror.make, dict(nf=6), "nf"),
    (mirror.make, dict(ratios=()), "ratios"),
    (mirror.make, dict(ratios=(0,)), "ratios"),
    (mirror.make, dict(ratios=(1, -1)), "ratios"),
    (mirror.make, dict(nf=4, ratios=(0.5,)), "ratios"),
    (mirror.make, dict(ratios=(True,)), "ratios"),
    (mirror.make, dict(ratios=("1",)), "ratios"),
    (mirror.make, dict(ratios=(None,)), "ratios"),
    (mirror.make, dict(kind="nokit"), "kind"),
    (mirror.make, dict(l=0.12), "l"),
    (mirror.make, dict(w=10.5), "w"),
])
def test_bad_parameters_fail_naming_the_parameter(make, params, word):
    with pytest.raises(ValueError, match=rf"^{word}\b"):
        make(**params)


def test_pairs_follow_their_patterns():
    assert pair_interdigitated.make(nf=6).params["units"] == "A B A B A B"
    assert pair_common_centroid.make(nf=8).params["units"] == "A B B A A B B A"


def _centroids_meet(order: list[str]) -> bool:
    centre = (len(order) - 1) / 2
    return all(abs(sum(i for i, x in enumerate(order) if x == label) / order.count(label) - centre) < 1e-9
               for label in set(order))


@pytest.mark.parametrize("counts", [{"R": 2, "O1": 2}, {"R": 2, "O1": 2, "O2": 4}, {"O2": 4, "O1": 2, "R": 2},
                                    {"R": 2, "O1": 6}, {"O1": 6, "R": 2}, {"A": 4, "B": 2, "C": 6}])
def test_centred_rows_share_one_centroid(counts):
    order = matched.centred(counts)
    print(f"{counts}: {' '.join(order)}")
    assert order == order[::-1] and _centroids_meet(order)
    assert {label: order.count(label) for label in counts} == counts


def test_showcase_mirrors_and_odd_counts():
    for name in MIRRORS:
        assert _centroids_meet(showcase.make(name).params["units"].split()), name
    with pytest.raises(ValueError, match="O1"):
        matched.centred({"R": 2, "O1": 3})


# include three-label rows, where a pick by share alone once put two units of the largest label side by side
@pytest.mark.parametrize("counts", [
    {"A": 3, "B": 5}, {"A": 4, "B": 4}, {"A": 1, "B": 7}, {"A": 2, "B": 3, "C": 3},
    {"A": 4, "B": 4, "C": 6}, {"R": 2, "O1": 2, "O2": 4},
])
def test_spread_places_each_count_and_interleaves(counts):
    order = matched.spread(counts)
    print(f"{counts}: {' '.join(order)}")
    assert {label: order.count(label) for label in counts} == counts
    for label, count in counts.items():
        if 2 * count <= len(order):
            assert all(order[i:i + 2] != [label, label] for i in range(len(order) - 1)), label


# read the netlist lines
def _lines(cell) -> dict:
    lines = {}
    for line in cell.device_lines:
        name, drain, gate, source, bulk, model, *values = line.split()
        fields = dict(value.split("=") for value in values)
        lines[name[2:]] = dict(nets=(drain, gate, source, bulk), model=model, w=float(fields["w"].rstrip("u")),
                               l=float(fields["l"].rstrip("u")), ng=int(fields["ng"]))
    return lines


@pytest.mark.parametrize("name", PAIRS + list(MIRRORS))
def test_netlist_lines_give_each_device_its_fingers_and_terminals(name):
    cell = showcase.make(name)
    kind, w, l = cell.params["kind"], cell.params["w"], cell.params["l"]
    units = cell.params["units"].split()
    rail = RAILS[kind]
    if name in MIRRORS:
        source = rail
        wanted = {"R": ("REF", "REF", rail, rail)}
        wanted.update({f"O{k}": (f"OUT{k}", "REF", rail, rail) for k in range(1, len(MIRRORS[name]) + 1)})
    else:
        source = "S"
        wanted = {"A": ("DA", "GA", "S", rail), "B": ("DB", "GB", "S", rail)}
    wanted["DUMMY"] = (source, source, source, rail)
    lines = _lines(cell)
    assert set(lines) == set(wanted)

    # check each device
    for label, nets in wanted.items():
        fingers = 2 if label == "DUMMY" else 2 * units.count(label)
        line = lines[label]
        assert line["nets"] == nets, label
        assert line["model"] == f"sg13_lv_{kind}"
        assert line["ng"] == fingers and line["w"] == pytest.approx(fingers * w) and line["l"] == pytest.approx(l)
    for k, ratio in enumerate(MIRRORS.get(name, ()), start=1):
        assert lines[f"O{k}"]["w"] == pytest.approx(ratio * lines["R"]["w"])
    print(f"{name} netlist ... ok")


def _ring(layout):
    rings = [instance for instance in layout.top_cell().each_inst() if is_ring_cell(instance.cell.name)]
    assert len(rings) == 1, "the row needs exactly one ring"
    activ = kdb.Region(rings[0].cell.begin_shapes_rec(layout.layer(*gds_number("Activ")))).transformed(rings[0].trans)
    return rings[0].cell.name, activ.merged().hulls() - activ.merged()


def _drain_vias(layout, row_top):
    """Via1 centres below the row's top with their Metal2 track, by the net labelled on the track or else on
    the Metal1 below it."""
    polygons = {metal: list(region(layout, metal).each()) for metal in ("Metal1", "Metal2")}
    vias = {}
    for via in region(layout, "Via1").each():
        centre = via.bbox().center()
        if centre.y >= row_top:
            continue
        pads = {metal: next(p for p in found if p.inside(centre)) for metal, found in polygons.items()}
        nets = [{net for net, point in texts(layout, metal) if pads[metal].inside(point)} for metal in pads]
        net = nets[1] or nets[0]
        assert len(net) == 1, f"via at {centre} sits on {net}"
        vias.setdefault(net.pop(), []).append((centre.x, pads["Metal2"].bbox()))
    return vias


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched")
    made = {}
    for name in PAIRS + list(MIRRORS):
        cell = showcase.make(name)
        made[name] = (cell, written(cell, folder), folder / f"{name}.gds")
        print(f"building {name} ... ok")
    return made


@pytest.mark.parametrize("name", PAIRS + list(MIRRORS))
def test_layout_matches_the_row(name, layouts):
    cell, layout, path = layouts[name]
    units = cell.params["units"].split()

    # find the ring and the row inside it
    ring_name, hole = _ring(layout)
    assert ring_name.startswith("ptap_ring" if cell.params["kind"] == "nmos" else "ntap_ring")
    row = region(layout, "Activ") & hole
    assert not row.is_empty() and check_gds(path) == []

    # count the fingers
    fingers = region(layout, "GatPoly") & row
    assert fingers.count() == 2 * len(units) + 2

    # label every port on a pin
    for port in cell.ports:
        assert any(net == port and any(pin.inside(point) for pin in region(layout, metal, "pin").each())
                   for metal in ("Metal1", "Metal2", "Metal3") for net, point in texts(layout, metal)), port

    # put a mirror's REF on its drain track, as its outputs are
    if name in MIRRORS:
        assert "REF" in {net for net, _ in texts(layout, "Metal2")}

    # run every drain track the same length
    vias = _drain_vias(layout, row.bbox().top)
    drains = ["REF"] + [f"OUT{k}" for k in range(1, len(MIRRORS[name]) + 1)] if name in MIRRORS else ["DA", "DB"]
    assert sorted(vias) == sorted(drains)
    extents = {(box.left, box.right) for xs in vias.values() for _, box in xs}
    assert len(extents) == 1, f"drain tracks run over {extents}"

    # centre the drains
    centre = row.bbox().center().x
    columns = {net: sorted(x for x, _ in xs) for net, xs in vias.items()}
    print(f"{name} drains about {centre}: {columns}")
    if name.startswith("pair_id"):
        assert sorted(2 * centre - x for x in columns["DA"]) == columns["DB"]
    else:
        for net, xs in columns.items():
            assert abs(sum(xs) / len(xs) - centre) <= 5, net


@pytest.mark.parametrize("make, params, ring", [
    (pair_interdigitated.make, dict(kind="pmos", nf=4), "ntap_ring"),
    (pair_common_centroid.make, dict(kind="pmos", nf=4), "ntap_ring"),
    (pair_common_centroid.make, dict(kind="nmos", w=0.15, l=0.13, nf=4, name="pair_cc_dog_bone"), "ptap_ring"),
])
def test_pmos_and_dog_bone_pairs_build(make, params, ring, tmp_path):
    cell = make(**params)
    layout = written(cell, tmp_path)
    bulk = "VDD" if params["kind"] == "pmos" else "VSS"
    assert _ring(layout)[0].startswith(ring)
    assert bulk in cell.ports and all(line.split()[4] == bulk for line in cell.device_lines)
    assert check_gds(tmp_path / f"{cell.name}.gds") == []
    print(f"building {cell.name} ... ok")
