"""Parasitic capacitance of an extracted MIM array"""

import subprocess
import sys

import pytest

from sg13cells.measure.mim_parasitics import ParasiticError, main, measure
from sg13cells.sizing.differentiator import kit_values
from .raw_cases import FIGURE, ROOT

# three capacitors of 4, 2 and 2 units of 5 um, one dummy, as Magic writes them
ARRAY = """* three, extracted by Magic
.subckt three TA TB TC N
X0 N N cap_cmim l=5u w=5u
X1 TA N cap_cmim l=5u w=5u
X2 TA N cap_cmim l=5u w=5u
X3 TA N cap_cmim l=5u w=5u
X4 TA N cap_cmim l=5u w=5u
X5 TB N cap_cmim l=5u w=5u
X6 TB N cap_cmim l=5u w=5u
X7 TC N cap_cmim l=5u w=5u
X8 TC N cap_cmim l=5u w=5u
Cw0 N TA 5.6f
Cw1 N TB 3e-15
Cw2 N TC 2.8e-15
Cw3 N untied_substrate 2.75e-14
Cw4 TA TB 5.7e-15
Cw5 TC TA 4.2e-15
Cw6 TB TC 6.4e-15
Cw7 TA untied_substrate 9e-15
Cw8 TA untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends three
"""


def write(tmp_path, old="", new=""):
    assert old in ARRAY
    path = tmp_path / "three.spice"
    path.write_text(ARRAY.replace(old, new))
    return path


def test_figures_of_a_hand_array(tmp_path):
    figures = measure(write(tmp_path))
    print(figures)
    area, perimeter = kit_values()
    drawn = 8 * (area * 25 + perimeter * 20) * 1e15

    assert figures["n_substrate_ff"] == pytest.approx(27.5)
    assert figures["ta_substrate_ff"] == pytest.approx(10.0)
    assert figures["tb_substrate_ff"] == 0.0
    assert (figures["ta_tb_ff"], figures["ta_tc_ff"], figures["tb_tc_ff"]) == pytest.approx((5.7, 4.2, 6.4))
    assert (figures["ta_units"], figures["tb_units"], figures["tc_units"]) == (4, 2, 2)
    assert figures["ta_routing_unit_ff"] == pytest.approx(1.4)
    assert figures["drawn_ff"] == pytest.approx(drawn, rel=1e-5)
    assert figures["n_substrate_pct"] == pytest.approx(100 * 27.5 / drawn, rel=1e-5)


def test_shortfall_against_the_other_capacitors_both_ways(tmp_path):
    # A's units are 1.4 fF against 1.5 and 1.4 fF, so A falls 4 x 1.45 - 5.6 short and B is over
    figures = measure(write(tmp_path))
    assert figures["ta_shortfall_ff"] == pytest.approx(4 * 1.45 - 5.6)
    assert figures["tb_shortfall_ff"] == pytest.approx(2 * 1.4 - 3.0)

    swapped = measure(write(tmp_path, "Cw1 N TB 3e-15\nCw2 N TC 2.8e-15", "Cw1 N TB 2.8e-15\nCw2 N TC 3e-15"))
    assert swapped["tc_shortfall_ff"] == pytest.approx(figures["tb_shortfall_ff"])
    assert swapped["tb_shortfall_ff"] == pytest.approx(figures["tc_shortfall_ff"])


def test_the_command_prints_its_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sg13cells.measure.mim_parasitics", str(write(tmp_path))],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert float(dict(FIGURE.findall(done.stdout))["n_substrate_ff"]) == pytest.approx(27.5)


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 TA TB 5.7e-15", "Cw4 TA TB five", "cannot read"),
    ("Cw4 TA TB 5.7e-15", "Cw4 TA TB -5.7e-15", "cannot read"),
    ("Cw4 TA TB 5.7e-15", "Cw4 TA a_n12 5.7e-15", "neither a port nor the substrate"),
    ("Cw4 TA TB 5.7e-15", "Cw4 TA TA 5.7e-15", "to itself"),
    ("X7 TC N cap_cmim l=5u w=5u\nX8 TC N cap_cmim l=5u w=5u\n", "", "port tc has no MIM unit"),
    ("X1 TA N cap_cmim l=5u w=5u", "X1 TA N cap_cmim l=5u", "no positive w and l"),
    ("X1 TA N cap_cmim l=5u w=5u", "X1 N TA cap_cmim l=5u w=5u", "not from a port to N"),
    ("X1 TA N cap_cmim l=5u w=5u", "X1 TA N VSS VSS sg13_lv_nmos w=1u l=0.13u", "not a MIM unit"),
    (".subckt three TA TB TC N", ".subckt three TA TB TC", "no port N"),
    (".subckt three TA TB TC N\n", "", "before the .subckt"),
    (".ends three", ".ends three\n.subckt other A N\n.ends other", "a second .subckt"),
], ids=["garbled value", "negative value", "internal node", "self", "top without units", "no width",
        "swapped plates", "a MOS", "no N", "no subckt", "two subckts"])
def test_a_garbled_array_fails(tmp_path, old, new, message):
    with pytest.raises(ParasiticError, match=message):
        measure(write(tmp_path, old, new))


def test_an_array_without_units_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty TA N\nCw0 N TA 1e-15\n.ends empty\n")
    with pytest.raises(ParasiticError, match="no active cap_cmim unit"):
        measure(path)


@pytest.mark.parametrize("content", [None, b"\xff\xfe\x00garbled"], ids=["missing", "binary"])
def test_an_unreadable_netlist_fails(tmp_path, capsys, content):
    path = tmp_path / "array.spice"
    if content is not None:
        path.write_bytes(content)
    assert main([str(path)]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "mim_parasitics:" in printed.err and not FIGURE.findall(printed.out)
