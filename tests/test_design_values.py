"""Values of the design file"""

import copy
import re
import subprocess
import sys

import pytest

from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg
from sg13cells.sizing import delay, differentiator

ROOT = design_file.ROOT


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


def run_block(*options: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "sg13cells.blocks.uwb_pg", *options], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("make, message", [
    (lambda tmp_path: written(tmp_path, changed("caps", "c_o_units", -10)), r"\[caps\] c_o_units = -10: not a whole"),
    (lambda tmp_path: written(tmp_path, changed("supply", "vdd", None)), r"table \[supply\] has no key 'vdd'"),
    (lambda tmp_path: written(tmp_path, changed("buffer", "wn", 20.0)), r"\[buffer\] wn = 20.0: wn = 20.0 um"),
    (lambda tmp_path: tmp_path / "absent.toml", r"absent.toml: no design file"),
], ids=["negative_count", "missing_vdd", "refused_width", "missing_file"])
@pytest.mark.parametrize("outputs", [("--netlist",), ("--gds", "--netlist")], ids=lambda o: "+".join(o))
def test_the_block_command_fails_on_one_line(make, message, outputs, tmp_path):
    design = make(tmp_path)
    options = [item for option in outputs for item in (option, str(tmp_path / f"out{option.replace('-', '_')}"))]
    run = run_block("--design", str(design), *options)
    print(f"uwb_pg {' '.join(outputs)}: status {run.returncode}, stderr {run.stderr.strip()}")

    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1 and "Traceback" not in run.stderr
    assert re.match(rf"uwb_pg: .*{message}", run.stderr)
    assert not list(tmp_path.glob("out*"))


def test_the_block_command_writes_both_files(tmp_path):
    gds, netlist = tmp_path / "uwb_pg.gds", tmp_path / "uwb_pg.spice"
    run = run_block("--gds", str(gds), "--netlist", str(netlist))
    print(run.stdout.strip())

    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    assert netlist.read_text() == uwb_pg.NETLIST.read_text()


def test_the_delay_sizing_fails_on_one_line(tmp_path, monkeypatch, capsys):
    bad = written(tmp_path, changed("buffer", "wn", "1.0"))
    load = design_file.load
    monkeypatch.setattr(design_file, "load", lambda path=bad: load(bad))
    status = delay.main([])
    printed = capsys.readouterr()
    print(f"delay: status {status}, stderr {printed.err.strip()}")

    assert status == 1
    assert printed.err.splitlines() == [f"delay: {bad}: [buffer] wn = '1.0': not a positive number of um"]


def test_the_delay_sizing_fails_on_a_refused_size(tmp_path, monkeypatch, capsys):
    data = changed("mn1", "l", 20.0)
    monkeypatch.setattr(design_file, "load", lambda path=None: data)
    status = delay.main([])
    printed = capsys.readouterr()
    print(f"delay: status {status}, stderr {printed.err.strip()}")

    assert status == 1
    assert re.fullmatch(r"delay: designs/uwb_pg\.toml: \[mn1\] l = 20.0: l = 20.0 um is outside [^\n]*\n", printed.err)


def test_the_differentiator_sizing_fails_on_one_line(tmp_path, capsys):
    bad = written(tmp_path, changed("supply", "vdd", None))
    status = differentiator.main(["--design", str(bad), "--runs", str(tmp_path / "runs")])
    printed = capsys.readouterr()
    print(f"differentiator: status {status}, stderr {printed.err.strip()}")

    assert status == 1
    assert printed.err.splitlines() == [f"{differentiator.COMMAND}: {bad}: table [supply] has no key 'vdd'"]
    assert not (tmp_path / "runs").exists()
