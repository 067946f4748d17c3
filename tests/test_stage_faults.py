"""Doubled delay stages of uwb_pg"""

import json
import subprocess

import pytest

from sg13cells.sizing import signoff_runs as runs
from sg13cells.sizing import stage_faults as faults
from sg13cells.sizing.signoff_runs import RunError

POST = """pulse: pulse.raw: 14400 points to 71.5 ns; pulse window 61.0250 to 66.0250 ns
vpp_mv = {vpp}
fpeak_ghz = {fpeak}
bw10_mhz = 2852.03
energy_pj = 2.37873
"""


def judged():
    return runs.rows(faults.BENCH)


def outcome(**by_corner) -> faults.Outcome:
    """An outcome whose corners give (vpp, fpeak) and otherwise well-met figures."""
    figures = {corner: {"vpp_mv": vpp, "fpeak_ghz": fpeak, "bw10_mhz": 2800.0, "energy_pj": 2.4}
               for corner, (vpp, fpeak) in by_corner.items()}
    return faults.Outcome(faults.Stage(None, "none", "none"), figures)


def write_post(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)


# the planted patch

def test_the_committed_patch_sets_the_fourth_unit():
    text = faults.fault_patch().read_text()
    assert faults.planted_index(text) == 3


@pytest.mark.parametrize("index", [0, 1, 5])
def test_a_moved_patch_changes_the_index_alone(index):
    text = faults.fault_patch().read_text()
    patched = faults.moved(text, index)
    print(patched.splitlines()[-5])
    assert faults.planted_index(patched) == index
    changed = [(a, b) for a, b in zip(text.splitlines(), patched.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][1] == changed[0][0].replace("cells[3]", f"cells[{index}]")


def test_a_moved_patch_applies_to_the_sources(tmp_path):
    target = tmp_path / "sg13cells" / "primitives"
    target.mkdir(parents=True)
    source = faults.ROOT / "sg13cells" / "primitives" / "delay_chain.py"
    (target / "delay_chain.py").write_text(source.read_text())
    (tmp_path / "moved.patch").write_text(faults.moved(faults.fault_patch().read_text(), 5))
    subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", "moved.patch"], cwd=tmp_path,
                   check=True, capture_output=True)
    assert "    cells[5] = inverter.make(wn=wn, wp=wp, l=2 * l" in (target / "delay_chain.py").read_text()


@pytest.mark.parametrize("text, count", [
    ("--- a/x.py\n+++ b/x.py\n@@ -1 +1,2 @@\n x = 1\n", 0),
    ("+    cells[1] = a\n+    cells[2] = b\n", 2),
])
def test_a_patch_without_exactly_one_unit_line_fails(text, count):
    with pytest.raises(RunError, match=f"adds {count} lines"):
        faults.planted_index(text)
    with pytest.raises(RunError):
        faults.moved(text, 1)


def test_the_stages_of_a_four_stage_line():
    found = faults.stages(4, 3)
    print([s.name for s in found])
    assert [s.index for s in found] == [None, 0, 1, 2, 3, 4, 5]
    assert [s.folder for s in found] == ["none", "before_t0", "t0_t1", "t1_t2", "t2_t3", "t3_t4", "load"]
    assert found[4].name == "t2 to t3 (the planted fault)"
    assert found[6].name == "the load stage after t4"


def test_the_design_gives_the_stage_count():
    assert faults.delay_stages() == 4


@pytest.mark.parametrize("planted", [-1, 6])
def test_a_planted_index_outside_the_line_fails(planted):
    with pytest.raises(RunError, match="outside the 6 units"):
        faults.stages(4, planted)


# reading the runs

def test_figures_are_read_from_post_logs(tmp_path):
    for corner, vpp in (("tt", 499.2), ("ss_bcs_hot", 259.1)):
        write_post(tmp_path / "spec" / "pulse" / corner, POST.format(vpp=vpp, fpeak=4.0))
    found = runs.corner_figures(tmp_path, "pulse", ["tt", "ss_bcs_hot"], ["vpp_mv", "energy_pj"])
    assert found["ss_bcs_hot"]["vpp_mv"] == 259.1 and found["tt"]["energy_pj"] == 2.37873


def test_a_missing_corner_fails(tmp_path):
    write_post(tmp_path / "spec" / "pulse" / "tt", POST.format(vpp=499.2, fpeak=4.0))
    with pytest.raises(RunError, match="ss_wcs_hot/post.log does not exist"):
        runs.corner_figures(tmp_path, "pulse", ["tt", "ss_wcs_hot"])


@pytest.mark.parametrize("text, message", [
    (POST.format(vpp="abc", fpeak=4.0), "vpp_mv = 'abc' is not a finite number"),
    (POST.format(vpp="nan", fpeak=4.0), "is not a finite number"),
    (POST.format(vpp="", fpeak=4.0), "is not a finite number"),
    (POST.format(vpp=499.2, fpeak=4.0) + "vpp_mv = 1\n", "printed twice"),
    ("Traceback (most recent call last):\nPulseError: v(out) is flat\n", "no 'name = number' line"),
    (POST.format(vpp=499.2, fpeak=4.0).replace("energy_pj", "energy"), "gives no energy_pj"),
])
def test_a_garbled_post_log_fails(tmp_path, text, message):
    write_post(tmp_path, text)
    with pytest.raises(RunError, match=message):
        runs.post_figures(tmp_path, ["vpp_mv", "energy_pj"])


def test_check_report_needs_every_check_passed(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}))
    runs.check_report(tmp_path, ["drc", "lvs"])
    report.write_text(json.dumps({"checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}}}))
    with pytest.raises(RunError, match="lvs is fail"):
        runs.check_report(tmp_path, ["drc", "lvs"])
    report.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(RunError, match="lvs is missing"):
        runs.check_report(tmp_path, ["drc", "lvs"])
    report.write_text("{")
    with pytest.raises(RunError, match="cannot be read"):
        runs.check_report(tmp_path, ["drc"])
    report.unlink()
    with pytest.raises(RunError, match="cannot be read"):
        runs.check_report(tmp_path, ["drc"])


# rows

def test_rows_are_the_locked_pulse_rows():
    found = {row.name: row for row in judged()}
    print({name: row.limit for name, row in found.items()})
    assert set(found) == {"vpp", "fpeak", "bw10", "energy"}
    assert (found["vpp"].low, found["fpeak"].low, found["fpeak"].high) == (250, 3.1, 5.1)
    assert (found["bw10"].low, found["energy"].high) == (500, 4.7)


def test_a_row_without_bounds_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vpp"\nfigure = "pulse.vpp_mv"\n')
    with pytest.raises(RunError, match="neither min nor max"):
        runs.rows("pulse", limits)


def test_no_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "i"\nfigure = "pulse.inband_pct"\nmin = 70\nstretch = true\n')
    with pytest.raises(RunError, match="no binding row"):
        runs.rows("pulse", limits)


# judging

@pytest.mark.parametrize("reverse", [False, True])
def test_least_vpp_and_the_fpeak_range_in_either_order(reverse):
    corners = [("ss_bcs_hot", (259.1, 3.354)), ("ss_wcs_hot", (292.0, 3.282)), ("ff_bcs_cold", (708.0, 4.764))]
    found = outcome(**dict(corners[::-1] if reverse else corners))
    assert found.least("vpp_mv") == ("ss_bcs_hot", 259.1)
    assert found.least("fpeak_ghz") == ("ss_wcs_hot", 3.282)
    assert found.greatest("fpeak_ghz") == ("ff_bcs_cold", 4.764)


def just(bound: float, outside: bool, side: str) -> float:
    step = 1e-3 * abs(bound)
    return bound - step if (side == "low") == outside else bound + step


@pytest.mark.parametrize("name, side", [("vpp", "low"), ("fpeak", "low"), ("fpeak", "high"), ("bw10", "low"),
                                        ("energy", "high")])
def test_a_value_just_past_each_bound_fails_its_row(name, side):
    row = runs.row_named(judged(), name)
    bound = row.low if side == "low" else row.high
    found = outcome(a=(300.0, 4.0), b=(300.0, 4.0))
    found.figures["a"][row.figure] = just(bound, True, side)
    found.figures["b"][row.figure] = just(bound, False, side)
    misses = found.misses(judged())
    print(faults.failed_text(found, judged()))
    assert [(r.name, [c for c, _ in where]) for r, where in misses] == [(name, ["a"])]


def test_failed_text_names_each_row_and_corner():
    found = outcome(ss_wcs_hot=(240.0, 3.025), ss_bcs_hot=(211.7, 3.08), tt=(499.0, 4.0))
    text = faults.failed_text(found, judged())
    print(text)
    assert text == ("vpp at ss_wcs_hot (240 mV) and ss_bcs_hot (211.7 mV), "
                    "fpeak at ss_wcs_hot (3.025 GHz) and ss_bcs_hot (3.08 GHz)")
    assert faults.failed_text(outcome(tt=(499.0, 4.0)), judged()) == "none"


def test_the_report_lists_each_stage():
    met = outcome(tt=(499.0, 4.014), ss_bcs_hot=(259.1, 3.354))
    figures = outcome(tt=(480.0, 3.9), ss_wcs_hot=(253.8, 2.57)).figures
    slow = faults.Outcome(faults.Stage(3, "t2 to t3", "t2_t3"), figures)
    text = faults.report([met, slow], judged(), "a run")
    print(text)
    assert "| none | 3.354 to 4.014 | 259.1 (ss_bcs_hot) | none |" in text
    assert "| t2 to t3 | 2.570 to 3.900 | 253.8 (ss_wcs_hot) | fpeak at ss_wcs_hot (2.57 GHz) |" in text
    assert "(a run)" in text


def test_collect_without_a_run_fails(tmp_path, capsys):
    assert faults.main(["--collect", "--out", str(tmp_path)]) == 1
    assert "no run to collect" in capsys.readouterr().err


def test_a_tool_answer_is_its_stripped_output(tmp_path):
    print("answer: a tool that prints")
    assert runs.answer("echo", "  signoff 1.6c  ", root=tmp_path) == "signoff 1.6c"


@pytest.mark.parametrize("words", [("false",), ("true",), ("no-such-tool-here",)])
def test_a_tool_that_fails_or_says_nothing_fails(words, tmp_path):
    print(f"answer: {words[0]}")
    with pytest.raises(RunError, match=words[0]):
        runs.answer(*words, root=tmp_path)
