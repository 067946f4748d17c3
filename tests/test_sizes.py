"""Size survey of uwb_pg"""

import json
from pathlib import Path

import pytest

from sg13cells.sizing import sizes
from sg13cells.sizing.signoff_runs import RunError

CASES = Path(__file__).parent / "cases" / "sizes_survey"
DESIGN = (CASES / "design.toml").read_text()


def by_key(found):
    table = {}
    for case in found:
        table.setdefault((case.table, case.key), []).append(case.new)
    return {key: sorted(values) for key, values in table.items()}


def case_folder(tmp_path, case, build_rc="0", build_err="", signoff_rc="1"):
    """A case's folder as run_case leaves it, with the given exit records."""
    folder = tmp_path / case.name
    folder.mkdir(parents=True)
    (folder / "build.rc").write_text(f"{build_rc}\n")
    (folder / "build.err").write_text(build_err)
    if build_rc == "0":
        (folder / "uwb_pg.gds").write_bytes(b"")
        (folder / "uwb_pg.spice").write_text(".subckt uwb_pg CLK OUT LD VDD VSS TRIM0\n.ends\n")
        if signoff_rc is not None:
            (folder / "signoff.rc").write_text(f"{signoff_rc}\n")
    return folder


def mp1_case():
    return sizes.Case("mp1_w_x08", "mp1", "w", 4.2, 3.36)


# the cases of a design text

def test_the_cases_of_a_small_design():
    found = sizes.cases(DESIGN)
    print("\n".join(f"{case.name}: {case.old} -> {case.new}" for case in found))
    assert by_key(found) == {
        ("buffer", "wn"): [0.265, 0.395], ("buffer", "wp"): [1.6, 2.4], ("buffer", "l"): [0.15, 0.2],
        ("buffer", "nf"): [2],
        ("mp1", "w"): [3.36, 5.04], ("mp1", "l"): [0.2], ("mp1", "nf"): [4, 6],
        ("delay", "wn"): [0.88, 1.32], ("delay", "wp"): [3.52, 5.28], ("delay", "l"): [0.15, 0.2],
        ("delay", "nf"): [1, 3],
        ("trim_load", "bits"): [2], ("trim_load", "ws"): [0.16, 0.24], ("trim_load", "wc"): [0.96, 1.44],
        ("trim_load", "l"): [0.15, 0.2],
        ("caps", "c_o_units"): [4], ("caps", "c_d_units"): [6, 10],
    }
    assert len({case.name for case in found}) == len(found)


def test_widths_land_on_the_grid():
    for case in sizes.cases(DESIGN):
        if sizes.change_kind(case.table, case.key) == "width":
            assert round(case.new * 1000) % 5 == 0 and abs(case.new * 1000 - round(case.new * 1000)) < 1e-6


@pytest.mark.parametrize("table, key", [("supply", "vdd"), ("delay", "stages"), ("caps", "unit_um"),
                                        ("caps", "c_x_ff"), ("caps", "sigma_ps"), ("caps", "r_bw_ohm"),
                                        ("trim", "extracted"), ("trim", "allowance")])
def test_values_that_are_no_sizes_are_left_alone(table, key):
    assert sizes.change_kind(table, key) is None
    assert not [case for case in sizes.cases(DESIGN) if (case.table, case.key) == (table, key)]


def test_a_case_changes_one_line_of_the_design_text():
    case = next(case for case in sizes.cases(DESIGN) if case.name == "delay_wn_x08")
    changed = [(a, b) for a, b in zip(DESIGN.splitlines(), sizes.changed_text(DESIGN, case).splitlines()) if a != b]
    print(changed)
    assert changed == [("wn = 1.1", "wn = 0.88")]


def test_ports_come_from_the_built_netlist(tmp_path):
    netlist = tmp_path / "uwb_pg.spice"
    netlist.write_text("* x\n.subckt uwb_pg_caps A B N\n.ends\n.subckt uwb_pg CLK OUT LD VDD VSS TRIM0 TRIM1\n.ends\n")
    assert sizes.subckt_ports(netlist) == ["CLK", "OUT", "LD", "VDD", "VSS", "TRIM0", "TRIM1"]
    netlist.write_text(".subckt uwb_pg_caps A B N\n.ends\n")
    with pytest.raises(RunError, match="0 .subckt uwb_pg lines"):
        sizes.subckt_ports(netlist)


# report.json of drc and lvs

def test_a_clean_report():
    assert sizes.judge_report(CASES / "clean.json", "sizes_mp1_w_x08") == (sizes.CLEAN, "")


def test_a_dirty_report_names_its_rules():
    verdict, text = sizes.judge_report(CASES / "dirty.json", "sizes_mp1_w_x08")
    print(text)
    assert verdict == sizes.DIRTY
    assert text.startswith("DRC M3.d (1), M4.a (2). LVS ")
    assert "unmatched layout nets x, 1 unnamed" in text and "unmatched schematic nets x, gmp1, gmp2" in text


@pytest.mark.parametrize("name", ["missing.json", "garbled.json"])
def test_a_missing_or_garbled_report_fails(name):
    with pytest.raises(RunError, match="cannot be read"):
        sizes.judge_report(CASES / name)


def test_a_report_of_another_run_fails():
    with pytest.raises(RunError, match="not sizes_other"):
        sizes.judge_report(CASES / "clean.json", "sizes_other")


@pytest.mark.parametrize("change, words", [
    (lambda data: data["checks"].pop("lvs"), "lvs is missing"),
    (lambda data: data["checks"]["drc"].update(status="error"), "drc is error"),
    (lambda data: data["checks"]["drc"]["items"].append({"name": "run", "status": "error", "text": "no deck"}),
     "drc could not run: no deck"),
    (lambda data: data["checks"]["lvs"].update(status="fail"), "lvs fails with no failing item"),
])
def test_a_check_that_did_not_judge_fails(tmp_path, change, words):
    data = json.loads((CASES / "clean.json").read_text())
    change(data)
    report = tmp_path / "report.json"
    report.write_text(json.dumps(data))
    with pytest.raises(RunError, match=words):
        sizes.judge_report(report)


# a case's verdict from its folder

def test_a_refusal_keeps_its_message_and_traceback(tmp_path):
    case = mp1_case()
    error = ('Traceback (most recent call last):\n  File "/usr/lib/python3/runpy.py", line 198, in _run_module\n'
             f'  File "{sizes.ROOT}/sg13cells/blocks/uwb_pg_layout.py", line 590, in _logic_supply\n'
             "ValueError: the VDD strip or sheet reaches the tap buses\n")
    case_folder(tmp_path, case, build_rc="1", build_err=error)
    found = sizes.judge(case, tmp_path, tmp_path / "signoff")
    print(found)
    assert (found.verdict, found.text, found.traceback) == (
        sizes.REFUSED, "ValueError: the VDD strip or sheet reaches the tap buses", True)
    assert found.where == "sg13cells/blocks/uwb_pg_layout.py:_logic_supply"


@pytest.mark.parametrize("signoff_rc, words", [(None, "signoff.rc does not exist"),
                                               ("timed out after 1200 s", "timed out"),
                                               ("cannot run signoff: no such file", "cannot run signoff"),
                                               ("2", "signoff run exits 2"),
                                               ("1", "report.json cannot be read")])
def test_a_check_that_cannot_run_is_not_judged(tmp_path, signoff_rc, words):
    case = mp1_case()
    case_folder(tmp_path, case, signoff_rc=signoff_rc)
    found = sizes.judge(case, tmp_path, tmp_path / "signoff")
    print(found.text)
    assert found.verdict == sizes.UNJUDGED and words in found.text


def test_a_dirty_case_from_its_folder(tmp_path):
    case = mp1_case()
    folder = case_folder(tmp_path, case)
    data = json.loads((CASES / "dirty.json").read_text())
    data["inputs"] = {str(folder / "uwb_pg.gds"): "7d40"}
    run = tmp_path / "signoff" / case.config_name
    run.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(data))
    found = sizes.judge(case, tmp_path, tmp_path / "signoff")
    assert found.verdict == sizes.DIRTY and found.text.startswith("DRC M3.d (1)")


# the table

@pytest.mark.parametrize("found, line", [
    (sizes.Verdict(mp1_case(), sizes.CLEAN), "| mp1_w_x08 | `[mp1] w` | 4.2 | 3.36 | clean |  |"),
    (sizes.Verdict(mp1_case(), sizes.DIRTY, "DRC M3.d (1). LVS unmatched layout nets x"),
     "| mp1_w_x08 | `[mp1] w` | 4.2 | 3.36 | dirty | DRC M3.d (1). LVS unmatched layout nets x |"),
    (sizes.Verdict(mp1_case(), sizes.REFUSED, "uwb_pg: build/sizes/mp1_w_x08/uwb_pg.toml: the gate bars are close"),
     "| mp1_w_x08 | `[mp1] w` | 4.2 | 3.36 | refused | the gate bars are close |"),
    (sizes.Verdict(mp1_case(), sizes.REFUSED, "ValueError: no cut", True, "sg13cells/blocks/wiring.py:via_array"),
     "| mp1_w_x08 | `[mp1] w` | 4.2 | 3.36 | refused | ValueError: no cut (traceback, raised in "
     "sg13cells/blocks/wiring.py:via_array) |"),
])
def test_the_table_line_of_each_verdict(found, line):
    print(sizes.table_line(found))
    assert sizes.table_line(found) == line


def test_the_counts():
    found = [sizes.Verdict(mp1_case(), verdict) for verdict in (sizes.CLEAN, sizes.CLEAN, sizes.DIRTY)]
    assert sizes.count_text(found) == "2 clean, 0 refused, 1 dirty"
    found.append(sizes.Verdict(mp1_case(), sizes.UNJUDGED, "no report"))
    assert sizes.count_text(found) == "2 clean, 0 refused, 1 dirty, 1 not judged"


def test_unjudged_cases_fail_the_command_and_leave_the_doc(tmp_path, capsys):
    design = tmp_path / "uwb_pg.toml"
    design.write_text(DESIGN)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "run.txt").write_text("a test run\n")
    doc = tmp_path / "doc.md"
    doc.write_text("# doc\n")
    assert sizes.main(["--design", str(design), "--out", str(tmp_path / "out"), "--collect", "--doc", str(doc)]) == 1
    assert "not judged" in capsys.readouterr().err
    assert doc.read_text() == "# doc\n"
