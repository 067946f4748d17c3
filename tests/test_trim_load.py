"""Trim load: fingers of each bit, the delay stage's frame, sizes refused"""

import klayout.db as kdb
import pytest

from sg13cells.export import gds
from sg13cells.primitives import inverter, trim_load
from sg13cells.tech.layers import gds_number

UWB_PG = dict(ws=0.2, wc=0.85, l=0.13, frame_wn=1.1, frame_wp=2.35)


def _region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds_number(layer)))).merged()


@pytest.mark.parametrize("bits", [1, 2, 3, 5])
def test_ports_name_every_bit_in_order(bits):
    cell = trim_load.make(bits=bits, **UWB_PG)
    print(f"{bits} bits: {' '.join(cell.ports)}")
    assert cell.ports == ["N"] + [f"TRIM{bit}" for bit in range(bits)] + ["VDD", "VSS"]


@pytest.mark.parametrize("bits", [1, 3, 5])
def test_each_bit_has_its_switch_and_capacitor_lines(bits):
    lines = [line.split() for line in trim_load.make(bits=bits, **UWB_PG).device_lines]
    assert len(lines) == 2 * bits
    for bit in range(bits):
        fingers = 2 ** bit
        switch = next(fields for fields in lines if fields[0] == f"XMS{bit}")
        capacitor = next(fields for fields in lines if fields[0] == f"XMC{bit}")
        print(" ".join(switch))
        print(" ".join(capacitor))
        assert switch[1:6] == ["N", f"TRIM{bit}", f"c{bit}", "VSS", "sg13_lv_nmos"]
        assert capacitor[1:6] == ["VDD", f"c{bit}", "VDD", "VDD", "sg13_lv_pmos"]
        assert f"ng={fingers}" in switch and f"ng={fingers}" in capacitor
        assert f"w={0.2 * fingers:.3f}".rstrip("0").rstrip(".") + "u" in switch
        assert f"w={0.85 * fingers:.3f}".rstrip("0").rstrip(".") + "u" in capacitor


@pytest.mark.parametrize("bits, sizes", [(3, dict(ws=0.3, wc=0.6, l=0.26, frame_wn=1.0, frame_wp=2.0)),
                                         (5, UWB_PG)])
def test_each_bit_bar_drives_its_own_fingers(bits, sizes, tmp_path):
    cell = trim_load.make(bits=bits, **sizes)
    layout = kdb.Layout()
    layout.read(str(cell.write_gds(tmp_path / "load.gds")))
    poly, activ = _region(layout, "GatPoly"), _region(layout, "Activ")
    channels = poly & activ
    assert channels.count() == 2 * (2 ** bits - 1)
    for bit in range(bits):
        x = cell.params["trim_x"][bit]
        for bar, width in (("switch_bar_y", sizes["ws"]), ("capacitor_bar_y", sizes["wc"])):
            probe = kdb.Region(kdb.Box(x - 5, cell.params[bar] - 5, x + 5, cell.params[bar] + 5))
            gates = channels.interacting(poly.interacting(probe))
            print(f"bit {bit}, {bar}: {gates.count()} fingers")
            assert gates.count() == 2 ** bit
            assert {polygon.bbox().height() for polygon in gates.each()} == {round(width * 1000)}


@pytest.mark.parametrize("sizes", [UWB_PG, dict(ws=0.3, wc=0.6, l=0.26, frame_wn=1.0, frame_wp=2.0)])
def test_the_load_abuts_a_stage_of_its_frame(sizes):
    load = trim_load.make(bits=3, **sizes)
    stage = inverter.make(wn=sizes["frame_wn"], wp=sizes["frame_wp"], l=sizes["l"])

    def rails(cell):
        layout = gds.design_to_layout(cell.design, cell.name)
        well = _region(layout, "NWell").bbox()
        pins = {p.netname: p.xy for p in cell.design.elements.values() if hasattr(p, "netname") and
                p.netname in ("VDD", "VSS") and p.layer[1] == "pin"}
        return [tuple(pins["VSS"][:, 1]), tuple(pins["VDD"][:, 1]), well.bottom, well.top]

    print(f"load {rails(load)}, stage {rails(stage)}")
    assert load.params["height_nm"] == stage.params["height_nm"]
    assert rails(load) == rails(stage)


@pytest.mark.parametrize("params, word", [
    (dict(bits=0), "^bits = 0:"), (dict(bits=2.0), "^bits = 2.0:"), (dict(bits=True), "^bits = True:"),
    (dict(ws=0.145), "^ws = 0.145 um"), (dict(wc=10.005), "^wc = 10.005 um"), (dict(l=0.12), "^l = 0.12 um"),
    (dict(ws=0.2001), "^ws = 0.2001 um"), (dict(frame_wn=0.145), "^frame_wn = 0.145 um"),
    (dict(frame_wp="2.35"), "^frame_wp = '2.35':"),
    (dict(ws=0.44), "^ws = 0.44 um"), (dict(wc=0.855), "^wc = 0.855 um"),
])
def test_a_bad_size_is_refused_naming_it(params, word):
    with pytest.raises(ValueError, match=word) as raised:
        trim_load.make(**{**UWB_PG, "bits": 3, **params})
    print(raised.value)


@pytest.mark.parametrize("params", [dict(bits=1), dict(ws=0.435), dict(wc=0.85), dict(ws=0.15, wc=0.15)])
def test_sizes_at_the_limits_build(params):
    cell = trim_load.make(**{**UWB_PG, "bits": 3, **params})
    print(f"{params}: {cell.params['width_nm']} x {cell.params['height_nm']} nm")
    assert cell.params["height_nm"] == inverter.make(wn=1.1, wp=2.35).params["height_nm"]
