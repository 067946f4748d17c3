"""Values of the design file"""

import copy
import re

import pytest

from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg


def written(tmp_path, data: dict):
    path = tmp_path / "uwb_pg.toml"
    path.write_text(design_file.section_text(data))
    return path


def changed(table: str, key: str, value) -> dict:
    data = copy.deepcopy(design_file.load())
    if value is None:
        del data[table][key]
    else:
        data[table][key] = value
    return data


def test_the_committed_design_loads():
    data = design_file.load()
    print(f"{design_file.shown(design_file.DESIGN)}: {len(data)} tables, vdd {data['supply']['vdd']} V")
    assert design_file.shown(design_file.DESIGN) == "designs/uwb_pg.toml"


BAD_VALUES = [
    ("caps", "c_o_units", -10, "a whole number of at least 1"),
    ("caps", "c_d_units", 0, "a whole number of at least 1"),
    ("caps", "unit_um", "8.1", "a positive number of um"),
    ("buffer", "wn", "0.3", "a positive number of um"),
    ("tap_buffer", "nf", 1.0, "a whole number of at least 1"),
    ("nand2", "l", True, "a positive number of um"),
    ("nor2", "wp", -1.2, "a positive number of um"),
    ("mp1", "nf", 2.5, "a whole number of at least 1"),
    ("mn2", "w", 0, "a positive number of um"),
    ("delay", "stages", 3, "a whole number of at least 4"),
    ("supply", "vdd", 0, "a positive number of V"),
    ("supply", "vdd", "1.2", "a positive number of V"),
    ("supply", "vdd", float("nan"), "a positive number of V"),
    ("mp2", "w", float("inf"), "a positive number of um"),
]


@pytest.mark.parametrize("table, key, value, kind", BAD_VALUES,
                         ids=[f"{table}.{key}={value!r}" for table, key, value, _ in BAD_VALUES])
def test_a_bad_value_fails_on_load_naming_file_table_and_key(table, key, value, kind, tmp_path):
    path = written(tmp_path, changed(table, key, value))
    with pytest.raises(design_file.DesignError) as raised:
        design_file.load(path)
    print(raised.value)
    assert str(raised.value).startswith(f"{path}: [{table}] {key} = {value!r}: not {kind}")


@pytest.mark.parametrize("value", [1, 1.2, 0.9])
def test_a_positive_vdd_loads(value, tmp_path):
    assert design_file.load(written(tmp_path, changed("supply", "vdd", value)))["supply"]["vdd"] == value


def test_four_stages_load(tmp_path):
    assert design_file.load(written(tmp_path, changed("delay", "stages", 4)))["delay"]["stages"] == 4


def test_a_missing_vdd_fails_on_load(tmp_path):
    path = written(tmp_path, changed("supply", "vdd", None))
    with pytest.raises(design_file.DesignError, match=r"table \[supply\] has no key 'vdd'") as raised:
        design_file.load(path)
    print(raised.value)

    data = copy.deepcopy(design_file.load())
    del data["supply"]
    with pytest.raises(design_file.DesignError, match=r"no table \[supply\]"):
        design_file.load(written(tmp_path, data))


def test_a_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "uwb_pg.toml"
    path.write_text("[caps]\nc_o_units = \n")
    with pytest.raises(design_file.DesignError, match=rf"^{re.escape(str(path))}: not TOML") as raised:
        design_file.load(path)
    print(raised.value)


@pytest.mark.parametrize("table, values, named", [
    ("buffer", {"wn": 20.0}, r"\[buffer\] wn = 20.0: wn = 20.0 um is outside"),
    ("mp2", {"l": 0.1325}, r"\[mp2\] l = 0.1325: l = 0.1325 um is not on the"),
    ("caps", {"c_o_units": 9, "c_d_units": 7}, r"\[caps\] c_o_units = 9, c_d_units = 7: units = \(9, 7\)"),
    ("caps", {"unit_um": 1.0}, r"\[caps\] unit_um = 1.0: w = 1.0 um"),
])
def test_a_size_the_generator_refuses_names_file_table_and_key(table, values, named):
    data = copy.deepcopy(design_file.load())
    data[table].update(values)
    with pytest.raises(design_file.DesignError) as raised:
        uwb_pg.netlist(data)
    print(raised.value)
    assert re.match(rf"designs/uwb_pg\.toml: {named}", str(raised.value))
