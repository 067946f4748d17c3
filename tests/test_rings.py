"""Guard rings: on the grids, clear of what they guard, closed around the showcase devices"""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from sg13cells import showcase
from sg13cells.checks.ring import check_gds
from sg13cells.export import gds
from sg13cells.primitives import inverter, mos, ntap_ring, ptap_ring, rings
from sg13cells.tech.layers import gds_number
from sg13cells.tech.templates import BASE_PITCH

INNER_BOXES = [((0, 0), (1000, 1000)), ((-1235, 40), (2505, 3335)), ((5, 5), (10, 10))]


def _region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds_number(layer))))


@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("inner", INNER_BOXES)
def test_ring_lands_on_the_grids_and_keeps_its_clearance(kind, inner):
    print(f"{kind} ring around {inner}")
    x0, y0, x1, y1 = rings.frame(kind, inner)
    assert x0 % BASE_PITCH == 0 and x1 % BASE_PITCH == 0
    assert y0 % 5 == 0 and y1 % 5 == 0
    (ix0, iy0), (ix1, iy1) = inner
    reach = rings.CLEARANCE[kind] + rings.BAND
    assert ix0 - x0 >= reach and x1 - ix1 >= reach and iy0 - y0 >= reach and y1 - iy1 >= reach
    assert x1 - x0 >= 3 * BASE_PITCH and y1 - y0 >= 3 * BASE_PITCH
    if iy1 - iy0 + 2 * reach >= 3 * BASE_PITCH:
        assert iy0 - y0 < reach + 5 and y1 - iy1 < reach + 5

    layout = gds.design_to_layout((ptap_ring if kind == "ptap" else ntap_ring).make(inner).design, "ring")
    for index in layout.layer_indexes():
        for item in layout.top_cell().begin_shapes_rec(index).each():
            if not item.shape().is_text():
                polygon = item.shape().polygon.transformed(item.trans())
                assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in polygon.each_point_hull())


def test_ntap_ring_fills_its_inside_with_nwell():
    layout = gds.design_to_layout(ntap_ring.make(((0, 0), (2000, 2000))).design, "ring")
    outline = _region(layout, "Activ").hulls()
    assert (outline - _region(layout, "NWell")).is_empty()


def test_ptap_ring_has_psd_over_its_activ_only():
    layout = gds.design_to_layout(ptap_ring.make(((0, 0), (2000, 2000))).design, "ring")
    assert (_region(layout, "Activ") - _region(layout, "pSD")).is_empty()
    assert _region(layout, "NWell").is_empty()


@pytest.mark.parametrize("name", ["nmos_ptap_ring", "pmos_ntap_ring", "inv_2l_ptap_ring"])
def test_showcase_rings_are_closed_around_their_device(name, tmp_path):
    path = showcase.make(name).write_gds(tmp_path / f"{name}.gds")
    assert check_gds(path) == []


def test_a_ring_alone_guards_nothing(tmp_path):
    path = ptap_ring.make(((0, 0), (1000, 1000))).write_gds(tmp_path / "alone.gds")
    assert any("ring guards no device" in problem for problem in check_gds(path))


def test_ring_net_becomes_the_bulk_port():
    cell = ptap_ring.surround(mos.make("nmos", w=0.5, l=0.13, bulk="VSUB"), net="VSUB", name="guarded")
    assert cell.ports == ["D", "G", "S", "VSUB"]
    assert cell.device_lines[0].split()[4] == "VSUB"


def test_ring_on_a_rail_net_keeps_the_ports():
    cell = ptap_ring.surround(inverter.make(), "VSS")
    assert cell.ports == ["A", "Y", "VDD", "VSS"]


def test_ntap_ring_refuses_an_nmos():
    with pytest.raises(ValueError, match="outside NWell"):
        ntap_ring.surround(mos.make("nmos"), "VDD")
    with pytest.raises(ValueError, match="outside NWell"):
        ntap_ring.surround(inverter.make(), "VDD")


def test_make_ring_check_covers_every_ringed_showcase_cell():
    makefile = (Path(__file__).resolve().parents[1] / "Makefile").read_text()
    listed = re.search(r"^RING_CELLS := (.*)$", makefile, re.M).group(1).split()
    ringed = [name for name in showcase.SHOWCASE if "ring" in showcase.make(name).params]

    # the block uwb_pg holds three rings of its own
    assert sorted(listed) == sorted(ringed + ["uwb_pg"])


@pytest.mark.parametrize("call, word", [
    (lambda: rings.ring_shapes("xtap", 3 * BASE_PITCH, 3 * BASE_PITCH), "kind"),
    (lambda: rings.ring_shapes("ptap", 3 * BASE_PITCH + 5, 3 * BASE_PITCH), "width"),
    (lambda: rings.ring_shapes("ptap", 3 * BASE_PITCH, 3 * BASE_PITCH + 2), "height"),
    (lambda: rings.frame("ptap", ((100, 0), (100, 500))), "empty"),
    (lambda: rings.frame("xtap", ((0, 0), (100, 500))), "kind"),
])
def test_bad_ring_parameters_fail(call, word):
    with pytest.raises(ValueError, match=word):
        call()
