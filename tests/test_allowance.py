"""Pre-layout allowance probes"""

import numpy as np
import pytest

from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg as block
from sg13cells.sizing import allowance, delay
from sg13cells.sizing.allowance import AllowanceError

NAMES = [allowance.op_variable("nmos", 1, "cgg"), allowance.op_variable("nmos", 1, "cgd")]

# a flat extraction in Magic's naming: pieces of a net follow two underscores
SMALL = """* small, extracted by Magic
.subckt small D G S VSS
X0 d__a1 g__a2 s VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 s g d VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 d__a1 g 5e-17
Cw1 g__a2 D 2e-17
Cw2 G S 4e-17
Cw3 g VSS 3e-16
Rw0 d d__a1 0.5
.ends small
"""


def small(tmp_path, text=SMALL):
    path = tmp_path / "small.spice"
    path.write_text(text)
    return allowance.read_extracted(path)


# ngspice's print lines

def test_printed_values_are_read():
    text = f"No. of Data Rows : 1\n{NAMES[0]} = 3.630940e-16\n{NAMES[1]} = -1.06809e-17\n"
    assert allowance.printed_values(text, NAMES) == {NAMES[0]: 3.63094e-16, NAMES[1]: -1.06809e-17}


def test_a_variable_that_ngspice_did_not_print_fails():
    with pytest.raises(AllowanceError, match=r"printed no .*\[cgd\]"):
        allowance.printed_values(f"{NAMES[0]} = 3.6e-16\n", NAMES)


@pytest.mark.parametrize("value", ["abc", "nan", "3.6e-16fF"])
def test_a_garbled_value_fails(value):
    with pytest.raises(AllowanceError):
        allowance.printed_values(f"{NAMES[0]} = {value}\n{NAMES[1]} = 1e-18\n", NAMES)


def test_a_variable_printed_twice_fails():
    with pytest.raises(AllowanceError, match="twice"):
        allowance.printed_values(f"{NAMES[0]} = 1e-16\n{NAMES[0]} = 2e-16\n{NAMES[1]} = 1e-18\n", NAMES)


def test_the_allowance_is_the_difference_of_the_two_settings():
    values = {}
    for pre_layout, (cgg, cgd, cgsol, cgdol) in ((0, (0.2, 0.01, 0.5, 0.45)), (1, (0.3, 0.02, 0.6, 0.55))):
        for variable, value in zip(allowance.OP_VARIABLES, (cgg, cgd, cgsol, cgdol)):
            values[allowance.op_variable("nmos", pre_layout, variable)] = value * 1e-15
    found = allowance.allowance(values, "nmos")
    assert found["allowance_ff_per_um"] == pytest.approx(0.3)
    assert found["share"] == pytest.approx(0.3 / 1.45)
    assert found["to_drain_ff_per_um"] == pytest.approx(0.11)


def test_the_kit_gives_an_allowance_on_one_device(tmp_path):
    print("running the op deck")
    found = allowance.run_op(delay.corners()["tt"], tmp_path)
    for kind in ("nmos", "pmos"):
        assert 0.1 < found[kind]["allowance_ff_per_um"] < found[kind]["whole_ff_per_um"]


# extracted netlists

def test_capacitors_between_nets_add_over_their_pieces(tmp_path):
    extracted = small(tmp_path)
    assert extracted.coupling_ff("g", "d") == pytest.approx(0.07)
    assert extracted.coupling_ff("s", "g") == pytest.approx(0.04)
    assert extracted.total_ff("g") == pytest.approx(0.41)
    found = allowance.device_gate(extracted)
    assert found["width_um"] == pytest.approx(2.0)
    assert found["ff_per_um"] == pytest.approx(0.055)


def test_a_missing_net_fails(tmp_path):
    with pytest.raises(AllowanceError, match="no net x"):
        small(tmp_path).coupling_ff("g", "x")


def test_nets_without_a_capacitor_between_them_fail(tmp_path):
    with pytest.raises(AllowanceError, match="no capacitor between d and s"):
        small(tmp_path).coupling_ff("d", "s")


def test_a_device_not_found_fails(tmp_path):
    with pytest.raises(AllowanceError, match="no sg13_lv_pmos"):
        small(tmp_path).gated("sg13_lv_pmos", "g")
    with pytest.raises(AllowanceError, match="channel end on vss"):
        small(tmp_path).gated("sg13_lv_nmos", "g", "vss")


@pytest.mark.parametrize("line", ["Cw9 g d", "Cw9 g d 1e-17 2e-17", "Cw9 g d one", "Rw9 g d",
                                  "X9 d g s sg13_lv_nmos w=1u", "X9 sg13_lv_nmos", "Q1 c b e npn",
                                  "Cw9 g d 1e-17 x=1 y"])
def test_a_garbled_line_fails(tmp_path, line):
    with pytest.raises(AllowanceError, match="small.spice:10"):
        small(tmp_path, SMALL.replace(".ends small", f"{line}\n.ends small"))


def test_an_extraction_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in SMALL.splitlines() if not line.startswith("Cw"))
    with pytest.raises(AllowanceError, match="no capacitors"):
        small(tmp_path, text)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AllowanceError, match="no such netlist"):
        allowance.read_extracted(tmp_path / "none.spice")


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_and_largest_tap_in_either_order(order):
    rows = [{"tap": "t0", "ff": 0.134}, {"tap": "t1", "ff": 0.704}, {"tap": "t2", "ff": 0.5}][::order]
    least, largest = allowance.extremes(rows, "ff")
    assert (least["tap"], largest["tap"]) == ("t0", "t1")


def test_no_taps_to_compare_fails():
    with pytest.raises(AllowanceError):
        allowance.extremes([], "ff")


# drawn junction areas of the gates

def flat_gates(design, flip: str = "", areas=None) -> str:
    """The block's NAND2 and NOR2 devices flattened as an extraction names them, each with areas from its
    own drain and source nets; flip names an instance whose devices have drain and source swapped."""
    areas = areas or (lambda instance, net: f"{len(net) * 0.1 + 0.01:.2f}p")
    cells = block.parts(design)
    lines, k = [], 0
    for top in (line.split() for line in block.top_lines(design)):
        cell = next((c for c in cells.values() if c.name == top[-1] and c.name.endswith(("nand2", "nor2"))), None)
        if cell is None:
            continue
        ports = dict(zip(cell.ports, top[1:-1]))
        for device in cell.device_lines:
            fields = device.split()
            local = [fields[1], fields[3]]
            drain, gate, source, bulk = (ports.get(net, f"{top[0].lower()}_{net}") for net in fields[1:5])
            ends = [f"a{end}={areas(top[0], net)} p{end}={len(net) + 0.5}u" for end, net in zip("ds", local)]
            if top[0] == flip:
                drain, source = source, drain
                ends = [ends[1].replace("as=", "ad=").replace("ps=", "pd="),
                        ends[0].replace("ad=", "as=").replace("pd=", "ps=")]
            lines.append(f"X{k} {drain}__p{k} {gate}__q{k} {source} {bulk} {fields[5]} {' '.join(ends)} "
                         f"{fields[6]} l=0.13u pre_layout=0")
            k += 1
    return "* gates\n.subckt gates\n" + "\n".join(lines) + "\nCw0 vdd vss 1e-15\n.ends gates\n"


def nand2_areas(lines):
    return [dict(field.split("=") for field in line.split() if field.startswith(("as=", "ad=", "ps=", "pd=")))
            for line in lines]


def test_drawn_areas_follow_the_schematic_drain(tmp_path):
    design = design_file.load()
    plain = nand2_areas(allowance.drawn_areas(small(tmp_path, flat_gates(design)), design, "nand2"))
    flipped = nand2_areas(allowance.drawn_areas(small(tmp_path, flat_gates(design, "Xgmp1")), design, "nand2"))
    assert plain == flipped

    # the first NAND2 device runs from nmid to VSS
    assert plain[0] == {"ad": "0.41p", "as": "0.31p", "pd": "4.5u", "ps": "3.5u"}


def test_instances_with_different_areas_fail(tmp_path):
    design = design_file.load()
    text = flat_gates(design, areas=lambda instance, net: "0.5p" if instance == "Xload4" else "0.4p")
    with pytest.raises(AllowanceError, match="different junctions"):
        allowance.drawn_areas(small(tmp_path, text), design, "nand2")


def test_a_gate_device_not_found_fails(tmp_path):
    design = design_file.load()
    lines = flat_gates(design).splitlines()
    dropped = "\n".join(line for line in lines if not ("xgmp2_nmid__p" in line and " b2__q" in line))
    assert dropped != "\n".join(lines)
    with pytest.raises(AllowanceError, match="0 devices for Xgmp2"):
        allowance.drawn_areas(small(tmp_path, dropped), design, "nand2")


# the stage probe's delays

def ramp(time, start, rising=True):
    level = np.clip((time - start) / 20e-12, 0, 1)
    return 1.2 * (level if rising else 1 - level)


def test_edge_delays_of_a_stage():
    time = np.linspace(0, 2e-9, 20001)
    stage_in = ramp(time, 0.5e-9) - ramp(time, 1.5e-9)
    stage_out = 1.2 - ramp(time, 0.55e-9) + ramp(time, 1.58e-9)
    found = allowance.edge_delays(time, stage_in, stage_out, 1.2, 0.0)
    assert found["fall_ps"] == pytest.approx(50.0, abs=0.01)
    assert found["rise_ps"] == pytest.approx(80.0, abs=0.01)


def test_an_output_that_does_not_answer_fails():
    time = np.linspace(0, 2e-9, 20001)
    stage_in = ramp(time, 0.5e-9) - ramp(time, 1.5e-9)
    with pytest.raises(AllowanceError, match="does not answer"):
        allowance.edge_delays(time, stage_in, 1.2 - ramp(time, 0.55e-9), 1.2, 0.0)
