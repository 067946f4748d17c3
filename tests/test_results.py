"""Results of a sign-off run"""

import csv
import hashlib
import json
import shutil
import subprocess
import sys

import pytest

from sg13cells.measure import results
from .raw_cases import ROOT

CASE = ROOT / "tests" / "cases" / "results"
PATHS = (CASE / "uwb_pg.limits.toml", CASE / "uwb_pg.toml")
RUN_LINE = "a test case of signoff run, signoff 1.6c"


@pytest.fixture
def run(tmp_path):
    """The case laid out as signoff run leaves it, with a post.log for each sample (logs are not committed)."""
    folder = tmp_path / "uwb_pg"
    shutil.copytree(CASE / "run", folder)
    with (CASE / "figures.csv").open(newline="") as handle:
        for row in csv.DictReader(handle):
            sample = folder / "spec" / "pulse_short" / f"tt_sample_{row.pop('sample')}"
            sample.mkdir(parents=True)
            (sample / "post.log").write_text("pulse: pulse_short.raw: 1 periods of 10 ns\n"
                                             + "".join(f"{name} = {value}\n" for name, value in row.items()))
    return folder


def values_file(folder):
    return folder / "spec" / "values.csv"


def edit_values(folder, old: str, new: str):
    path = values_file(folder)
    text = path.read_bytes().decode()
    assert old in text, old
    path.write_bytes(text.replace(old, new, 1).encode())


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=1))


def spec_item(report, name):
    return next(item for item in report["checks"]["spec"]["items"] if item["name"] == name)


def run_script(*args):
    return subprocess.run([sys.executable, "-m", "sg13cells.measure.results", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# the case as a whole
def test_case_gives_every_part(run):
    found = results.read(run, PATHS)
    text = results.doc_part(found, RUN_LINE)
    print(text)
    assert found.corners == ["tt", "ss_wcs_hot", "ff_bcs_cold"]
    assert "| ss_wcs_hot | 291.7 | 3.282 | 2407 | 2.43 | 60.4 | -9.2 | 0.0024 | 1.305 | 0.051 / 0.048 |" in text
    assert "| `vpp` | `pulse.vpp_mv` | at least 250 mV | ss_wcs_hot | 291.7 | 16.7 % | met |" in text
    assert "| `fpeak` | `pulse.fpeak_ghz` | at least 3.1 GHz | ss_wcs_hot | 3.282 | 5.9 % | met |" in text
    assert "| `fpeak` | `pulse.fpeak_ghz` | at most 5.1 GHz | ff_bcs_cold | 4.764 | 6.6 % | met |" in text
    assert "| `energy_record` | `energy16.record_pct` | at most 1 % | tt | 0.0017 | 99.8 % | met |" in text
    assert "| `x_drift_samples` | `pulse_short.x_drift_mv` | at most 5 mV | tt sample 2 | 0.689 | 86.2 % | met |" in text
    assert "| ff_bcs_cold | 62.9 missed | -3.1 missed | 4.057 met | 5.394 missed |" in text
    assert "`fpeak_supply` (3.1 to 5.1 GHz) is missed at 2 of 6 points, from 2.688 to 5.394 GHz." in text
    assert "`energy_at_1mhz` (at most 20 %) is not measured: there is no [[bench]] named prr yet." in text
    assert "The verdict was SIGNOFF PASS: drc, lvs, pex, spec, rebuilt and faults passed." in text
    assert "Nothing was judged by lock (there is no ../shared/lock, so nothing was compared)" in text
    assert "`open_cd` and `delay_stage_double_l` were caught" in text
    assert text.startswith(f"The figures of {RUN_LINE}, read from")


def test_held_current_column_is_high_then_low(run):
    found = results.read(run, PATHS)
    heading = results.corner_table(found).splitlines()[0]
    assert heading.endswith("| held high / low (uA) |")
    high, low = found.values["idd_hold_high", "tt"].value, found.values["idd_hold_low", "tt"].value
    assert f"| {high:.3f} / {low:.3f} |" in results.corner_table(found).splitlines()[2]


def test_real_limits_hold_every_column():
    corners, rows = results.load_rows()
    assert corners[0] == "tt" and len(corners) == 7
    for column, names in results.COLUMNS:
        for name in names:
            assert name in rows and not rows[name].samples, column
    assert rows["fpeak_spread"].samples == 40
    assert rows["fpeak"].low == 3.1 and rows["fpeak"].high == 5.1


# missing files
@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/pulse_short/tt_sample_2/post.log"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(results.ResultsError, match=f"{name}.*no such file|{name}: no such file"):
        results.read(run, PATHS)


def test_missing_limits_file_fails(run, tmp_path):
    with pytest.raises(results.ResultsError, match="absent.toml: no such file"):
        results.read(run, (tmp_path / "absent.toml", PATHS[1]))


# a missing corner or figure
def test_missing_corner_fails(run):
    edit_values(run, "vpp,ss_wcs_hot,291.747,mV,layout\r\n", "")
    with pytest.raises(results.ResultsError, match="no row vpp at ss_wcs_hot"):
        results.read(run, PATHS)


def test_missing_figure_fails(run):
    path = values_file(run)
    lines = path.read_bytes().decode().splitlines(keepends=True)
    path.write_bytes("".join(line for line in lines if not line.startswith("bw10,")).encode())
    with pytest.raises(results.ResultsError, match="no row bw10 at tt"):
        results.read(run, PATHS)


@pytest.mark.parametrize("line, message", [
    ("x_drift_samples,tt sample 3,0.57408,mV,layout\r\n", "no row x_drift_samples at tt sample 3"),
    ("fpeak_supply,ff_bcs_cold vdd=1.32,5.39385,GHz,layout\r\n", "no row fpeak_supply at ff_bcs_cold vdd=1.32"),
    ("energy_record,tt,0.00174191,%,layout\r\n", "no row energy_record at tt"),
])
def test_missing_place_of_a_row_fails(run, line, message):
    edit_values(run, line, "")
    with pytest.raises(results.ResultsError, match=message):
        results.read(run, PATHS)


def test_missing_spec_item_fails(run):
    edit_report(run, lambda report: report["checks"]["spec"]["items"].remove(spec_item(report, "bw10")))
    with pytest.raises(results.ResultsError, match="no spec item bw10"):
        results.read(run, PATHS)


def test_stretch_row_without_values_or_reason_fails(run):
    edit_report(run, lambda report: report["checks"]["spec"]["notes"].pop(1))
    with pytest.raises(results.ResultsError, match="energy_at_1mhz, and signoff gives no reason"):
        results.read(run, PATHS)


# garbled lines
@pytest.mark.parametrize("old, new, message", [
    ("vpp,tt,499.237,mV,layout", "vpp,tt,499.237,mV", "line 2: 4 fields, not 5"),
    ("vpp,tt,499.237,mV,layout", "vpp,tt,499.237,mV,layout,x", "line 2: 6 fields, not 5"),
    ("fpeak,tt,4.01393,GHz", "fpeak,tt,4.01.393,GHz", "line 5, row fpeak at tt: '4.01.393' is not a number"),
    ("bw10,tt,2851.92", "bw10,tt,nan", "row bw10 at tt: 'nan' is not a finite number"),
    ("energy,tt,2.37902", "energy,tt,", "row energy at tt: '' is not a number"),
    ("row,where,value", "row,place,value", "header"),
    ("vpp,ss_wcs_hot,291.747", "vpp,tt,291.747", "line 3: row vpp at tt stands twice"),
    (",,layout\r\nfall_ratio_samples,tt sample 1", ",,layout\r\n,tt,1,,layout\r\nfall_ratio_samples,tt sample 1",
     "no row or no place"),
])
def test_garbled_values_line_fails(run, old, new, message):
    edit_values(run, old, new)
    with pytest.raises(results.ResultsError, match=message.replace("[", r"\[").replace(".", r"\.")):
        results.read(run, PATHS)


def test_garbled_report_fails(run):
    path = run / "report.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(results.ResultsError, match="report.json: not JSON"):
        results.read(run, PATHS)


@pytest.mark.parametrize("change, message", [
    (lambda report: report.pop("verdict"), "no verdict"),
    (lambda report: report["checks"].pop("spec"), "no spec check"),
    (lambda report: report.update(name="primitives"), "a run of 'primitives'"),
    (lambda report: report["checks"]["drc"].pop("status"), "check drc has no status"),
    (lambda report: spec_item(report, "vpp").update(text="passed"), "spec item vpp reads 'passed'"),
])
def test_report_without_a_part_fails(run, change, message):
    edit_report(run, change)
    with pytest.raises(results.ResultsError, match=message):
        results.read(run, PATHS)


# values.csv against report.json
def test_report_value_must_match(run):
    edit_report(run, lambda report: spec_item(report, "vpp").update(
        text="291.9 mV (at least 250) at ss_wcs_hot; 3 values from 291.9 to 707.71"))
    with pytest.raises(results.ResultsError, match="spec item vpp gives 291.9"):
        results.read(run, PATHS)


def test_report_worst_place_must_match(run):
    edit_report(run, lambda report: spec_item(report, "fourier_dev").update(
        text="0.0308122 dB (at most 0.1) at tt; 3 values from 0.014706 to 0.030812"))
    with pytest.raises(results.ResultsError, match="puts the worst at tt, values.csv at ff_bcs_cold"):
        results.read(run, PATHS)


def test_report_status_must_match(run):
    edit_report(run, lambda report: spec_item(report, "energy").update(status="fail"))
    with pytest.raises(results.ResultsError, match="spec item energy is fail, but values.csv meets the row"):
        results.read(run, PATHS)


@pytest.mark.parametrize("old, new, message", [
    ("2 outside", "3 outside", "counts 3 points of the stretch row inband_energy outside, values.csv 2"),
    (", 2 outside", "", "note on the stretch row inband_energy gives no count"),
    ("stretch row inband_energy, missed", "inband_energy", "inband_energy is missed at 2 points, and signoff notes no"),
])
def test_stretch_note_must_match(run, old, new, message):
    def change(report):
        notes = report["checks"]["spec"]["notes"]
        notes[0] = notes[0].replace(old, new)
    edit_report(run, change)
    with pytest.raises(results.ResultsError, match=message):
        results.read(run, PATHS)


# the worst, with unequal values in either order
@pytest.mark.parametrize("name, side, values, expected", [
    ("vpp", "", (260.0, 300.0), 260.0),
    ("energy", "", (2.3, 2.5), 2.5),
    ("x_drift", "", (0.2, 1.3), 1.3),
    ("fpeak", "", (3.3, 4.8), 3.3),
    ("fpeak", "", (3.5, 4.95), 4.95),
    ("fpeak", "low", (3.5, 4.95), 3.5),
    ("fpeak", "high", (3.3, 4.8), 4.8),
])
def test_worst_in_either_order(name, side, values, expected):
    _, rows = results.load_rows()
    row = rows[name]
    for order in (values, values[::-1]):
        judged = [results.Value(name, f"corner{k}", value, row.unit, "layout", k) for k, value in enumerate(order)]
        assert results.worst(row, judged, side).value == expected, (name, side, order)


@pytest.mark.parametrize("row, low_line, high_line, low_corner, high_corner", [
    ("vpp", "vpp,tt,499.237", "vpp,ss_wcs_hot,291.747", "ss_wcs_hot", "tt"),
    ("x_drift", "x_drift,tt,0.158397", "x_drift,ss_wcs_hot,1.30508", "ss_wcs_hot", "tt"),
])
def test_worst_corner_of_the_case_follows_its_values(run, row, low_line, high_line, low_corner, high_corner):
    found = results.read(run, PATHS)
    worst = {line_row.name: entry.where for line_row, _, entry in results.row_lines(found)}
    assert worst[row] == low_corner

    # swap the two corners' values, and signoff's item with them
    low_value, high_value = low_line.rsplit(",", 1)[1], high_line.rsplit(",", 1)[1]
    edit_values(run, low_line, f"{low_line.rsplit(',', 1)[0]},{high_value}")
    edit_values(run, high_line, f"{high_line.rsplit(',', 1)[0]},{low_value}")
    edit_report(run, lambda report: spec_item(report, row).update(
        text=spec_item(report, row)["text"].replace(f"at {low_corner};", f"at {high_corner};")))
    found = results.read(run, PATHS)
    worst = {line_row.name: entry.where for line_row, _, entry in results.row_lines(found)}
    print(f"{row}: worst corner {worst[row]} after the swap")
    assert worst[row] == high_corner


# margins just past each limit, on each side
@pytest.mark.parametrize("name, side, bound", [
    ("vpp", "low", 250.0),
    ("fpeak", "low", 3.1),
    ("fpeak", "high", 5.1),
    ("energy", "high", 4.7),
    ("idd_hold_low", "high", 2.0),
    ("fpeak_spread", "high", 0.05),
])
def test_margin_either_side_of_the_limit(name, side, bound):
    _, rows = results.load_rows()
    row = rows[name]
    inside, outside = (1 + 1e-6, 1 - 1e-6) if side == "low" else (1 - 1e-6, 1 + 1e-6)
    assert row.met(bound * inside) and results.margin_pct(row, bound * inside, side) > 0
    assert not row.met(bound * outside) and results.margin_pct(row, bound * outside, side) < 0
    assert row.met(bound) and results.margin_pct(row, bound, side) == 0


@pytest.mark.parametrize("value, verdict", [("-0.000001", "missed"), ("0.000001", "met")])
def test_stretch_verdict_either_side_of_its_limit(run, value, verdict):
    edit_values(run, "fcc_outdoor,tt,-8.30578", f"fcc_outdoor,tt,{value}")
    if verdict == "met":
        def change(report):
            notes = report["checks"]["spec"]["notes"]
            index = next(k for k, note in enumerate(notes) if note.startswith("stretch row fcc_outdoor"))
            notes[index] = notes[index].replace("3 outside", "2 outside")
        edit_report(run, change)
    found = results.read(run, PATHS)
    line = next(line for line in results.stretch_part(found).splitlines() if line.startswith("| tt |"))
    assert f"| {float(value):.1f} {verdict} |" in line


def test_row_missed_in_the_table(run):
    edit_values(run, "vpp,ss_wcs_hot,291.747", "vpp,ss_wcs_hot,249.9")
    edit_report(run, lambda report: spec_item(report, "vpp").update(
        status="fail", text="249.9 mV (at least 250) at ss_wcs_hot; 3 values from 249.9 to 707.71, 1 outside"))
    found = results.read(run, PATHS)
    assert "| `vpp` | `pulse.vpp_mv` | at least 250 mV | ss_wcs_hot | 249.9 | -0.0 % | missed |" in \
        results.row_table(found)


# the sources the run line names
def test_sources_must_equal_the_run_inputs(tmp_path):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "pulse.sp"
    deck.write_text("* pulse\n")
    report = {"inputs": {"benches/pulse.sp": hashlib.sha256(b"* pulse\n").hexdigest(), "build/gds/uwb_pg.gds": "0"}}
    assert results.check_sources(report, tmp_path) == []
    deck.write_text("* pulse, changed\n")
    assert results.check_sources(report, tmp_path) == ["benches/pulse.sp"]
    deck.unlink()
    assert results.check_sources(report, tmp_path) == ["benches/pulse.sp"]


# the command
def doc_with_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"# doc\n\nbefore\n\n<!-- generated by `{results.COMMAND}`; do not edit between these lines -->\n"
                   f"<!-- end of the part generated by `{results.COMMAND}` -->\n\nafter\n")
    return doc


def test_command_on_the_case(run, tmp_path):
    doc = doc_with_markers(tmp_path)
    done = run_script(run, "--doc", doc, "--run", RUN_LINE, "--sources", tmp_path, "--limits", PATHS[0],
                      "--config", PATHS[1])
    print(done.stderr)
    assert done.returncode == 0, done.stderr
    text = doc.read_text()
    assert text.startswith("# doc\n\nbefore\n\n") and text.endswith("\n\nafter\n")
    assert RUN_LINE in text and "| tt | 499.2 | 4.014 |" in text


@pytest.mark.parametrize("options, message", [
    (["--run", "a test case, signoff 1.5"], "does not name signoff 1.6c"),
    ([], "--doc needs --run"),
])
def test_command_refuses_a_wrong_run_line(run, tmp_path, options, message):
    done = run_script(run, "--doc", doc_with_markers(tmp_path), "--sources", tmp_path, "--limits", PATHS[0],
                      "--config", PATHS[1], *options)
    assert done.returncode == 1 and message in done.stderr, done.stderr


def test_command_needs_the_markers(run, tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# doc\n")
    done = run_script(run, "--doc", doc, "--run", RUN_LINE, "--sources", tmp_path, "--limits", PATHS[0],
                      "--config", PATHS[1])
    assert done.returncode == 1 and "has no markers" in done.stderr, done.stderr
    assert doc.read_text() == "# doc\n"


def test_command_fails_on_a_missing_folder(tmp_path):
    done = run_script(tmp_path / "absent", "--run", RUN_LINE)
    assert done.returncode == 1 and "report.json: no such file" in done.stderr, done.stderr


def test_sample_figures_must_match_signoff_rows(run):
    log = run / "spec" / "pulse_short" / "tt_sample_3" / "post.log"
    log.write_text(log.read_text().replace("x_drift_mv = 0.57408", "x_drift_mv = 0.58"))
    with pytest.raises(results.ResultsError, match="row x_drift_samples gives sample 3"):
        results.read(run, PATHS)


def test_verdict_names_failed_checks():
    report = {"verdict": "FAIL", "checks": {
        "drc": {"status": "pass"}, "lvs": {"status": "fail"}, "lock": {"status": "n/a", "notes": ["no lock"]},
        "faults": {"status": "fail", "items": [{"name": "open_cd", "status": "fail"}]}}}
    text = results.verdict_text(report)
    print(text)
    assert text == ("The verdict was SIGNOFF FAIL: drc passed, and lvs and faults failed. "
                    "Nothing was judged by lock (no lock).")


def test_command_takes_the_rows_of_the_sources_named(run, tmp_path):
    done = run_script(run, "--run", RUN_LINE, "--sources", tmp_path)
    assert done.returncode == 1 and f"{tmp_path}/signoff/uwb_pg.limits.toml: no such file" in done.stderr, \
        done.stderr


# each configuration's own part of the document
@pytest.mark.parametrize("name, marker", [
    ("uwb_pg", results.COMMAND),
    ("uwb_pg_allowance", f"{results.COMMAND} --config signoff/uwb_pg_allowance.toml"),
])
def test_marker_names_the_configuration(name, marker):
    assert results.marker_command({"name": name}) == marker


@pytest.mark.parametrize("report", [{}, {"name": ""}, {"name": 3}])
def test_marker_needs_the_configuration_name(report):
    with pytest.raises(results.ResultsError, match="names no configuration"):
        results.marker_command(report)
