"""pre_layout of every device of uwb_pg's netlists"""

import pytest

from sg13cells.sizing import pre_layout
from sg13cells.sizing.signoff_runs import RunError

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

EXTRACTED = """* uwb_pg, extracted by Magic
.subckt uwb_pg CLK OUT LD VDD VSS
X0 VSS gmn1 x VSS sg13_lv_nmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.13u pre_layout=0
X1 VDD b4 load4 VDD sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
C0 x VSS 1.5f
.ends uwb_pg
"""

SCHEMATIC = """.subckt uwb_pg_buffer Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMP0 Y A VDD VDD sg13_lv_pmos
+ w=4u l=0.13u ng=2 m=1
.ends
.subckt uwb_pg CLK OUT LD VDD VSS
Xbuf clk_b CLK VDD VSS uwb_pg_buffer
.ends
"""


def test_the_kit_names_its_mos_models():
    found = pre_layout.mos_models()
    print(sorted(found))
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"} <= found


def test_a_kit_without_the_libraries_fails(tmp_path):
    with pytest.raises(RunError, match="kit file missing"):
        pre_layout.mos_models(tmp_path)


@pytest.mark.parametrize("value", [0, 1])
def test_extracted_devices_are_set(value):
    text, count = pre_layout.set_pre_layout(EXTRACTED, value, MODELS)
    print(text)
    assert count == 2
    assert text.count(f"pre_layout={value}") == 2 and text.count(f"pre_layout={1 - value}") == 0
    assert "C0 x VSS 1.5f" in text and "Xbuf" not in text


@pytest.mark.parametrize("value", [0, 1])
def test_schematic_devices_take_it_added_across_continuations(value):
    text, count = pre_layout.set_pre_layout(SCHEMATIC, value, MODELS)
    print(text)
    assert count == 2
    assert f"XMP0 Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 pre_layout={value}" in text
    assert "Xbuf clk_b CLK VDD VSS uwb_pg_buffer\n" in text


@pytest.mark.parametrize("line, message", [
    ("X2 d g s b sg13_lv_nmos w=1u pre_layout={p}", "is not 0 or 1"),
    ("X2 d g s b sg13_lv_nmos w=1u pre_layout=0 pre_layout=1", "given 2 times"),
    ("X2 d g s b sg13_lv_nmos w=1u pre_layout = 0", "not one model and its parameters"),
    ("M2 d g s b sg13_lv_nmos w=1u", "no instance of it"),
    ("X2 d g s sg13_lv_nmos w=1u", "no instance of it"),
    (".subckt sg13_lv_nmos d g s b", "no instance of it"),
    ("X2 d g s b mymodel w=1u model=sg13_lv_nmos", "names"),
])
def test_a_device_that_cannot_be_set_fails(line, message):
    with pytest.raises(RunError, match=message):
        pre_layout.set_pre_layout(EXTRACTED + line + "\n", 1, MODELS, "cells.spice")


def test_a_netlist_without_devices_fails():
    with pytest.raises(RunError, match="no instance"):
        pre_layout.set_pre_layout("* empty\n.subckt a b\nR1 a b 1k\n.ends\n", 0, MODELS)


def test_only_0_and_1_are_set():
    with pytest.raises(RunError, match="0 or 1"):
        pre_layout.set_pre_layout(EXTRACTED, 2, MODELS)


def test_the_deck_reads_its_devices_from_the_cells_file_alone(kit_root):
    models = kit_root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = f"title\n.lib {models} mos_tt\n.include cells.spice\nXDUT a b uwb_pg\n.end\n"
    pre_layout.check_deck(deck)
    with pytest.raises(RunError, match="does not include cells.spice"):
        pre_layout.check_deck(deck.replace(".include cells.spice", ""))
    with pytest.raises(RunError, match="other.spice, outside the kit"):
        pre_layout.check_deck(deck + ".include other.spice\n")
    with pytest.raises(RunError, match="includes another file"):
        pre_layout.check_cells(EXTRACTED + ".include more.spice\n")


def test_the_cases_cover_both_values_of_each_netlist_and_corner():
    pairs = {}
    for case in pre_layout.CASES:
        pairs.setdefault((case.netlist, case.corner), set()).add(case.pre_layout)
    assert pairs == {("schematic", "tt"): {0, 1}, ("extracted", "tt"): {0, 1}, ("extracted", "ss_wcs_hot"): {0, 1}}
    assert {(c.netlist, c.pre_layout) for c in pre_layout.CASES if c.own} == {("schematic", 1), ("extracted", 0)}


FIGURES = {"vpp_mv": 499.189, "fpeak_ghz": 4.01402, "bw10_mhz": 2852.03, "energy_pj": 2.37873}


def test_a_rerun_of_signoffs_own_run_must_agree():
    case = pre_layout.CASES[2]
    pre_layout.compare(case, dict(FIGURES), dict(FIGURES))
    with pytest.raises(RunError, match="fpeak_ghz = 4.0141, signoff's run 4.01402"):
        pre_layout.compare(case, dict(FIGURES, fpeak_ghz=4.0141), dict(FIGURES))


def test_the_report_marks_signoffs_runs():
    results = {case: dict(FIGURES) for case in pre_layout.CASES}
    text = pre_layout.report(results, "a run")
    print(text)
    assert "| extracted (signoff's) | 0 | tt | 499 | 4.014 | 2852 | 2.38 |" in text
    assert "| extracted | 1 | ss_wcs_hot | 499 | 4.014 | 2852 | 2.38 |" in text
    assert "| schematic (signoff's) | 1 | tt |" in text and "(a run)" in text


def test_collect_of_a_missing_run_fails(tmp_path, capsys):
    (tmp_path / "run.txt").write_text("a run\n")
    assert pre_layout.main(["--collect", "--out", str(tmp_path)]) == 1
    assert "post.log does not exist" in capsys.readouterr().err
