"""Delay chain: matched stages with equal neighbours and wiring, netlist from the intended chain"""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from sg13cells.export import gds
from sg13cells.primitives import delay_chain, trim_load
from sg13cells.tech import rules as r
from sg13cells.tech.layers import gds_number
from sg13cells.tech.rules import nm

from . import layouts

DRAWN = 0  # datatype of drawn shapes; pins and labels differ from tap to tap
DRAWS = tomllib.loads((Path(__file__).parent / "cases" / "chain_draws.toml").read_text())["chain"]


def _drawn(layout) -> dict:
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == DRAWN:
            regions[info.layer] = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return regions


@pytest.mark.parametrize("stages, inverting, l", [(6, True, 0.26), (3, False, 0.26), (4, True, 0.13)])
def test_every_matched_stage_sees_the_same_layout(stages, inverting, l):
    cell = delay_chain.make(stages, l=l, inverting=inverting)
    layout = gds.design_to_layout(cell.design, "chain")
    regions = _drawn(layout)
    unit = cell.params["unit_width_nm"]
    stage = unit * (1 if inverting else 2)
    height = cell.params["height_nm"]

    # compare a window of one stage and half a unit each side with the same window of stage 1
    def window(k):
        box = kdb.Box(k * stage - unit // 2, -height, (k + 1) * stage + unit // 2, 2 * height)
        return {layer: (region & kdb.Region(box)).moved(-k * stage, 0) for layer, region in regions.items()}

    first = window(1)
    for k in range(2, stages + 1):
        print(f"stage {k} against stage 1")
        other = window(k)
        for layer in first:
            assert (first[layer] ^ other[layer]).is_empty(), f"stage {k} differs from stage 1 on layer {layer}"


@pytest.mark.parametrize("stages, inverting", [(6, True), (3, False)])
def test_netlist_chains_each_tap_into_the_next_stage(stages, inverting):
    cell = delay_chain.make(stages, inverting=inverting)
    assert cell.ports == ["IN"] + [f"T{k}" for k in range(stages + 1)] + ["VDD", "VSS"]
    lines = [line.split() for line in cell.device_lines]
    assert len(lines) == 2 * (stages + 2) * (1 if inverting else 2)
    for k in range(stages + 1):
        drives = {fields[0][:-3] for fields in lines if fields[1] == f"T{k}"}
        loads = {fields[0][:-3] for fields in lines if fields[2] == f"T{k}"}
        assert len(drives) == 1 and len(loads) == 1, f"T{k} has drivers {drives} and loads {loads}"


@pytest.mark.parametrize("params, word", [(dict(stages=1), "stages"), (dict(stages=2.0), "stages"),
                                          (dict(l=0.12), "l ="), (dict(nf=0), "nf"),
                                          (dict(wn=0.145), "^wn ="), (dict(wn=10.005), "^wn ="),
                                          (dict(wp=0.145), "^wp ="), (dict(wp=10.005), "^wp ="),
                                          (dict(wn=0.2501), "^wn ="), (dict(wp=0.2501), "^wp =")])
def test_bad_chain_parameters_fail(params, word):
    with pytest.raises(ValueError, match=word):
        delay_chain.make(**params)


@pytest.mark.parametrize("params", [dict(wn=0.15), dict(wn=10.0), dict(wp=0.15), dict(wp=10.0)])
def test_chain_builds_at_the_ends_of_the_width_range(params):
    cell = delay_chain.make(2, **params)
    assert cell.params["stages"] == 2


def _expected_metal2_pieces(cell) -> int:
    """IN's wire, then one piece for every unit's output: its drain drops and bar, merged with the wire that
    runs on to the next unit's gate (the tail dummy's output ends at its own bar)."""
    units = (cell.params["stages"] + 2) * (1 if cell.params["inverting"] else 2)
    return 1 + units


def _metal2_pieces_of_labels(layout, pieces) -> dict:
    """The index of the Metal2 piece under each Metal2 label."""
    polygons = list(pieces.each())
    found = {}
    for net, point in layouts.texts(layout, "Metal2"):
        hits = [k for k, polygon in enumerate(polygons) if polygon.inside(point)]
        assert len(hits) == 1, f"label {net} lies on {len(hits)} Metal2 pieces"
        found[net] = hits[0]
    return found


def _check_metal2(cell, layout) -> None:
    pieces = layouts.region(layout, "Metal2")
    expected = _expected_metal2_pieces(cell)
    print(f"{cell.name}: {pieces.count()} Metal2 pieces, {expected} expected")
    assert pieces.count() == expected, f"{cell.name}: {pieces.count()} Metal2 pieces, not {expected}"

    # every input and tap on a piece of its own
    on = _metal2_pieces_of_labels(layout, pieces)
    assert sorted(on) == sorted(["IN"] + [f"T{k}" for k in range(cell.params["stages"] + 1)])
    assert len(set(on.values())) == len(on), f"{cell.name}: labels share Metal2 pieces {on}"

    # keep the wires M2.b from the drains and the gate stubs M1.b from the S/D columns
    assert pieces.space_check(nm(r.Mn_b)).is_empty(), f"{cell.name}: Metal2 closer than M2.b"
    assert layouts.region(layout, "Metal1").space_check(nm(r.M1_b)).is_empty(), f"{cell.name}: Metal1 closer than M1.b"


@pytest.mark.parametrize("draw", DRAWS, ids=lambda d: f"{d['stages']}{'inv' if d['inverting'] else 'buf'}"
                                                      f"_nf{d['nf']}")
def test_drawn_chains_keep_every_net_on_its_own_metal2(draw, tmp_path):
    cell = delay_chain.make(**draw)
    _check_metal2(cell, layouts.written(cell, tmp_path))


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("wn, wp, l", [(0.3, 0.6, 0.26), (0.3, 0.6, 0.13), (0.15, 0.15, 0.13), (0.5, 1.0, 0.175)])
def test_every_finger_count_keeps_the_nets_apart(nf, inverting, wn, wp, l, tmp_path):
    cell = delay_chain.make(3, wn=wn, wp=wp, l=l, nf=nf, inverting=inverting)
    _check_metal2(cell, layouts.written(cell, tmp_path))


def test_a_short_from_in_to_t0_is_seen(tmp_path):
    cell = delay_chain.make(**DRAWS[3])
    layout = layouts.written(cell, tmp_path)
    labels = dict(layouts.texts(layout, "Metal2"))
    expected = _expected_metal2_pieces(cell)

    # bridge IN's wire to the first unit's output bar (T0) on their shared track
    half = nm(r.Mn_a) // 2
    start, end = labels["IN"], labels["T0"]
    assert start.y == end.y
    bridge = kdb.Box(start.x, start.y - half, end.x, end.y + half)
    layout.top_cell().shapes(layout.layer(*gds_number("Metal2", "drawing"))).insert(bridge)
    pieces = layouts.region(layout, "Metal2")
    print(f"bridged: {pieces.count()} Metal2 pieces against {expected}")
    assert pieces.count() == expected - 1
    with pytest.raises(AssertionError, match="Metal2 pieces"):
        _check_metal2(cell, layout)
    on = _metal2_pieces_of_labels(layout, pieces)
    assert on["IN"] == on["T0"]


# --- chains with a trim load on every output

FRAME = dict(wn=1.1, wp=2.35, l=0.13)


def _load(bits=3, **sizes):
    return trim_load.make(bits=bits, **{"ws": 0.2, "wc": 0.85, "l": 0.13, "frame_wn": FRAME["wn"],
                                        "frame_wp": FRAME["wp"], **sizes})


@pytest.mark.parametrize("stages, inverting", [(4, True), (3, False)])
def test_loaded_chain_ports_end_with_the_bits(stages, inverting):
    cell = delay_chain.make(stages, inverting=inverting, load=_load(), **FRAME)
    print(" ".join(cell.ports))
    assert cell.ports == ["IN"] + [f"T{k}" for k in range(stages + 1)] + ["VDD", "VSS", "TRIM0", "TRIM1", "TRIM2"]


@pytest.mark.parametrize("stages, inverting", [(4, True), (3, False)])
def test_every_tap_and_the_tail_get_one_load_of_every_bit(stages, inverting):
    cell = delay_chain.make(stages, inverting=inverting, load=_load(), **FRAME)
    lines = [line.split() for line in cell.device_lines]
    outputs = [f"T{k}" for k in range(stages + 1)] + ["tail"]
    for bit in range(3):
        switches = [fields for fields in lines if fields[0].endswith(f"_MS{bit}")]
        capacitors = [fields for fields in lines if fields[0].endswith(f"_MC{bit}")]
        print(f"bit {bit}: {len(switches)} switches on {sorted(f[1] for f in switches)}")
        assert sorted(fields[1] for fields in switches) == sorted(outputs)
        assert {fields[2] for fields in switches} == {f"TRIM{bit}"}
        assert all(f"ng={2 ** bit}" in fields for fields in switches + capacitors)

        # each load's node is its own, from its switch to its capacitor
        nodes = [fields[3] for fields in switches]
        assert len(set(nodes)) == len(outputs)
        assert sorted(fields[2] for fields in capacitors) == sorted(nodes)
    assert len(lines) == 2 * (stages + 2) * (1 if inverting else 2) + 2 * 3 * len(outputs)


def test_every_loaded_stage_sees_the_same_layout():
    stages = 4
    cell = delay_chain.make(stages, load=_load(), **FRAME)
    regions = _drawn(gds.design_to_layout(cell.design, "chain"))
    unit = cell.params["unit_width_nm"]
    stage = unit + cell.params["load_width_nm"]
    height = cell.params["height_nm"]

    def window(k):
        box = kdb.Box(k * stage - unit // 2, -height, (k + 1) * stage + unit // 2, 2 * height)
        return {layer: (region & kdb.Region(box)).moved(-k * stage, 0) for layer, region in regions.items()}

    first = window(1)
    for k in range(2, stages + 1):
        print(f"loaded stage {k} against stage 1")
        other = window(k)
        for layer in first:
            assert (first[layer] ^ other[layer]).is_empty(), f"stage {k} differs from stage 1 on layer {layer}"


def test_each_bit_track_reaches_every_load(tmp_path):
    cell = delay_chain.make(2, load=_load(), **FRAME)
    layout = layouts.written(cell, tmp_path)
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    names = ["Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    layers = {name: l2n.make_layer(layout.layer(*gds_number(name)), name) for name in names}
    for lower, cut, upper in zip(names[::2], names[1::2], names[2::2]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["Metal4"])
    l2n.extract_netlist()
    clusters = set()
    for bit, pads in cell.params["trim_pads_nm"].items():
        ids = {l2n.probe_net(layers["Metal2"], kdb.DPoint(x / 1000, y / 1000)).cluster_id for x, y in pads}
        print(f"TRIM{bit}: {len(pads)} pads on {len(ids)} net")
        assert len(pads) == 4 and len(ids) == 1
        clusters |= ids
    assert len(clusters) == 3


def test_a_load_of_another_frame_fails():
    with pytest.raises(ValueError, match="^load = ") as raised:
        delay_chain.make(3, load=_load(frame_wn=1.0), **FRAME)
    print(raised.value)


@pytest.mark.parametrize("bits, fits", [(7, True), (8, False)])
def test_the_bit_tracks_must_fit_under_the_vdd_tie(bits, fits):
    load = _load(bits)
    print(f"{bits} bits in the frame of {FRAME}")
    if fits:
        assert delay_chain.make(2, load=load, **FRAME).ports[-1] == f"TRIM{bits - 1}"
    else:
        with pytest.raises(ValueError, match="^load = .*bit tracks") as raised:
            delay_chain.make(2, load=load, **FRAME)
        print(raised.value)


def test_without_a_load_the_chain_is_unchanged():
    plain, default = delay_chain.make(4, load=None, **FRAME), delay_chain.make(4, **FRAME)
    print(f"{plain.name}: {' '.join(plain.ports)}")
    assert plain.netlist() == default.netlist()
    assert "TRIM0" not in plain.ports and "load" not in plain.params
