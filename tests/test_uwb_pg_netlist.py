"""uwb_pg schematic netlist from the design file"""

import copy
import re

import pytest

from sg13cells.blocks import uwb_pg
from sg13cells import design as design_file

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")


def subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[name] = (ports.split(), [line.split() for line in body.splitlines() if line.strip()])
    return found


def test_committed_netlist_is_the_generated_one():
    print(f"comparing {uwb_pg.NETLIST} with a fresh netlist of {design_file.DESIGN}")
    assert uwb_pg.NETLIST.read_text() == uwb_pg.netlist(), \
        "netlists/uwb_pg.spice is stale: run python -m sg13cells.blocks.uwb_pg --netlist"


def test_header_names_the_generator():
    first = uwb_pg.NETLIST.read_text().splitlines()[0]
    print(first)
    assert first.startswith("*") and uwb_pg.COMMAND in first


def test_ports_and_no_ideal_element():
    cells = subckts(uwb_pg.netlist())
    bits = design_file.load()["trim_load"]["bits"]
    assert cells["uwb_pg"][0] == ["CLK", "OUT", "LD", "VDD", "VSS"] + [f"TRIM{bit}" for bit in range(bits)]
    for name, (_, lines) in cells.items():
        for fields in lines:
            assert fields[0][0] in "Xx", f"{name}: {' '.join(fields)} is not a subcircuit or kit device"
            model = next((f for f in fields[1:] if "=" not in f and (f in KIT_DEVICES or f in cells)), None)
            assert model, f"{name}: {' '.join(fields)} names no kit device and no subcircuit of the file"
            if model in cells:
                assert not any(f.startswith("m=") for f in fields), f"{name}: m= on {fields[0]}"
                assert len(fields) - 2 == len(cells[model][0]), f"{name}: {fields[0]} pin count"
    print(f"{len(cells)} subcircuits, every line a kit device or a subcircuit of the file")


def test_sizes_come_from_the_design():
    design = design_file.load()
    changed = copy.deepcopy(design)
    changed["mp2"]["nf"] = design["mp2"]["nf"] + 2
    lines = subckts(uwb_pg.netlist(changed))["uwb_pg_mp2"][1]
    widths = [f for f in lines[0] if f.startswith(("w=", "ng="))]
    print(f"mp2 with nf {changed['mp2']['nf']}: {' '.join(widths)}")
    assert f"ng={changed['mp2']['nf']}" in widths


@pytest.mark.parametrize("part, key", [("mn1", None), ("nand2", "wn"), ("caps", "c_d_units"), ("delay", "stages"),
                                       ("trim_load", None), ("trim_load", "bits"), ("trim_load", "wc")])
def test_a_missing_size_fails(part, key):
    design = copy.deepcopy(design_file.load())
    if key is None:
        del design[part]
    else:
        del design[part][key]
    with pytest.raises(ValueError, match=part):
        uwb_pg.netlist(design)


def test_too_short_a_delay_line_fails():
    design = copy.deepcopy(design_file.load())
    design["delay"]["stages"] = 3
    with pytest.raises(ValueError, match="stages"):
        uwb_pg.netlist(design)


@pytest.mark.parametrize("bits", [1, 3])
def test_the_delay_line_takes_every_trim_bit(bits):
    design = copy.deepcopy(design_file.load())
    design["trim_load"]["bits"] = bits
    cells = subckts(uwb_pg.netlist(design))
    delay = next(fields for fields in cells["uwb_pg"][1] if fields[-1] == "uwb_pg_delay")
    print(" ".join(delay))
    trim = [f"TRIM{bit}" for bit in range(bits)]
    assert cells["uwb_pg"][0] == ["CLK", "OUT", "LD", "VDD", "VSS"] + trim
    assert delay[-bits - 1:-1] == trim and delay[-bits - 3:-bits - 1] == ["VDD", "VSS"]
    assert cells["uwb_pg_delay"][0][-bits:] == trim


@pytest.mark.parametrize("key, value, word", [("bits", 0, "bits"), ("bits", 2.0, "bits"), ("bits", "5", "bits"),
                                              ("ws", 0, "ws"), ("wc", -0.85, "wc"), ("l", True, "l")])
def test_a_bad_trim_load_value_fails_naming_it(key, value, word):
    design = copy.deepcopy(design_file.load())
    design["trim_load"][key] = value
    with pytest.raises(design_file.DesignError, match=rf"\[trim_load\] {word} = ") as raised:
        uwb_pg.netlist(design)
    print(raised.value)


@pytest.mark.parametrize("key, value", [("wn", 1.1001), ("wp", 0.145)])
def test_a_bad_stage_size_is_named_in_the_delay_table_not_the_load(key, value):
    design = copy.deepcopy(design_file.load())
    design["delay"][key] = value
    with pytest.raises(design_file.DesignError, match=rf"\[delay\] {key} = {value}: {key} = {value} um") as raised:
        uwb_pg.netlist(design)
    print(raised.value)


def test_a_trim_load_that_does_not_fit_the_stage_names_it():
    design = copy.deepcopy(design_file.load())
    design["trim_load"]["ws"] = 0.6
    with pytest.raises(design_file.DesignError, match=r"\[trim_load\] ws = 0.6 with \[delay\] wn = 1.1: .*narrow \[trim_load\] ws or widen \[delay\] wn") as raised:
        uwb_pg.netlist(design)
    print(raised.value)


def test_a_missing_design_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        design_file.load(tmp_path / "absent.toml")


def test_co_sits_between_x_and_n():
    # C_o from X to node N (pin LD) and C_d from N to OUT; C_o in series with the bondwire was finding 1
    cells = subckts(uwb_pg.netlist())
    caps = [f for f in cells["uwb_pg"][1] if f[-1] == "uwb_pg_caps"]
    assert len(caps) == 1
    pins = dict(zip(cells["uwb_pg_caps"][0], caps[0][1:-1]))
    print(f"C_o (TA) {pins['TA']} to {pins['N']}, C_d (TB) {pins['TB']} to {pins['N']}")
    assert pins == {"TA": "X", "TB": "OUT", "N": "LD"}
    drains = {f[1] for f in cells["uwb_pg"][1] if f[-1] in ("uwb_pg_mp1", "uwb_pg_mp2", "uwb_pg_mn1", "uwb_pg_mn2")}
    assert drains == {"X"}


def test_another_name_renames_the_block_only(tmp_path):
    netlist, layout = tmp_path / "case.spice", tmp_path / "case.gds"
    assert uwb_pg.main(["--netlist", str(netlist), "--gds", str(layout), "--name", "uwb_pg_case"]) == 0
    renamed, default = subckts(netlist.read_text()), subckts(uwb_pg.netlist())
    assert renamed["uwb_pg_case"] == default["uwb_pg"]
    assert "uwb_pg" not in renamed
    assert set(renamed) - {"uwb_pg_case"} == set(default) - {"uwb_pg"}

    import klayout.db as kdb
    read = kdb.Layout()
    read.read(str(layout))
    assert [cell.name for cell in read.top_cells()] == ["uwb_pg_case"]


@pytest.mark.parametrize("name", ["1case", "uwb-pg", "", "uwb pg"])
def test_a_name_that_no_netlist_takes_fails(name, capsys):
    assert uwb_pg.main(["--netlist", "--name", name]) == 1
    assert "a cell name is a letter" in capsys.readouterr().err
