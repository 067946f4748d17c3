"""Crossings of uwb_pg's corners"""

import math
from pathlib import Path

import pytest

from sg13cells.sizing import crossings, delay

SECTIONS = {
    "ss_cold": ("mos_ss", "cap_typ", "res_typ", "-40", "1.2"),
    "ff_hot_low": ("mos_ff", "cap_typ", "res_typ", "125", "1.08"),
    "ss_passives_bcs": ("mos_ss", "cap_bcs", "res_bcs", "125", "1.2"),
    "ff_passives_wcs": ("mos_ff", "cap_wcs", "res_wcs", "-40", "1.2"),
}


def row(name: str) -> crossings.Row:
    return next(r for r in crossings.rows() if r.name == name)


def figures(**values) -> dict:
    """One crossing's figures: every judged figure well inside its row, then the given ones."""
    found = {crossings.PULSE: {}, crossings.HOLD: {}}
    for r in crossings.rows():
        inside = (r.low + r.high) / 2 if r.low is not None and r.high is not None else \
            r.low * 2 if r.low is not None else r.high / 2
        found[r.bench][r.figure] = inside
    for name, value in values.items():
        found[row(name).bench][row(name).figure] = value
    return found


# corners and rows

def test_headers_name_the_crossing_sections():
    assert [c.name for c in crossings.CROSSINGS] == list(SECTIONS)
    for corner in crossings.CROSSINGS:
        mos, cap, res, temp, vdd = SECTIONS[corner.name]
        head = corner.header()
        print(f"{corner.name}:\n{head}")
        assert f"cornerMOSlv.lib {mos}\n" in head
        assert f"cornerCAP.lib {cap}\n" in head
        assert f"cornerRES.lib {res}\n" in head
        assert f".temp {temp}\n" in head and f".param vdd={vdd}\n" in head


def test_rows_come_from_the_locked_limits_and_the_configuration():
    found = {r.name: r for r in crossings.rows()}
    print({name: r.limit for name, r in found.items()})
    assert {"vpp", "fpeak", "bw10", "energy", "idd_hold_high", "idd_hold_low", "fall_ratio", "x_drift"} <= set(found)
    assert not {"fpeak_spread", "fall_ratio_samples", "x_drift_samples", "inband_energy", "fpeak_supply",
                "energy_crosscheck"} & set(found)
    assert (found["fpeak"].low, found["fpeak"].high, found["fpeak"].bench) == (3.1, 5.1, crossings.PULSE)
    assert (found["idd_hold_low"].high, found["idd_hold_low"].bench) == (2, crossings.HOLD)


def test_a_row_without_bounds_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vpp"\ncell = "uwb_pg"\nfigure = "pulse.vpp_mv"\n')
    with pytest.raises(crossings.CrossingError, match="neither min nor max"):
        crossings.rows([limits])


def test_no_row_to_judge_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "e"\ncell = "uwb_pg"\nfigure = "energy16.record_pct"\nmax = 1\n')
    with pytest.raises(crossings.CrossingError, match="no row"):
        crossings.rows([limits])


def test_setup_follows_the_configuration():
    found = crossings.setup()
    print(found)
    assert found.netlist.name == "uwb_pg.spice" and found.pulses == 1 and found.period == pytest.approx(10e-9)
    assert found.decks[crossings.PULSE].name == "pulse_short.sp" and found.decks[crossings.HOLD].name == "hold.sp"


def test_a_given_netlist_takes_the_schematics_place(tmp_path):
    extracted = tmp_path / "uwb_pg.spice"
    extracted.write_text("* extracted\n")
    assert crossings.setup(netlist=extracted).netlist == extracted


def test_a_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(crossings.CrossingError, match="nothere.spice does not exist"):
        crossings.setup(netlist=tmp_path / "nothere.spice")


# judging

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("name, values, worst", [
    ("vpp", (300.0, 280.0), 280.0),
    ("energy", (2.4, 3.1), 3.1),
    ("idd_hold_high", (1.4, 0.05), 1.4),
    ("fpeak", (3.25, 4.9), 3.25),
    ("fpeak", (3.5, 4.95), 4.95),
])
def test_judging_picks_the_worst(name, values, worst, reverse):
    order = list(enumerate(values))[::-1 if reverse else 1]
    found = {f"c{k}": figures(**{name: value}) for k, value in order}
    verdict = next(v for v in crossings.judge(crossings.rows(), found) if v.row.name == name)
    print(f"{name} {[value for _, value in order]}: worst {verdict.worst} = {verdict.value}")
    assert verdict.value == worst and not verdict.misses


def bounds():
    for r in crossings.rows():
        for side, bound in (("low", r.low), ("high", r.high)):
            if bound is not None:
                yield pytest.param(r.name, side, bound, id=f"{r.name}-{side}")


@pytest.mark.parametrize("name, side, bound", list(bounds()))
def test_a_value_just_past_each_bound_misses(name, side, bound):
    step = 1e-3 * abs(bound) or 1e-3
    outside = bound - step if side == "low" else bound + step
    inside = bound + step if side == "low" else bound - step
    verdicts = crossings.judge(crossings.rows(), {"out": figures(**{name: outside}), "in": figures(**{name: inside})})
    verdict = next(v for v in verdicts if v.row.name == name)
    print(f"{name} {verdict.row.limit}: {outside:g} and {inside:g}, misses {verdict.misses}")
    assert verdict.misses == [("out", outside)] and verdict.worst == "out"
    assert all(not v.misses for v in verdicts if v.row.name != name)


def test_a_value_on_its_bound_is_met():
    verdicts = crossings.judge(crossings.rows(), {"edge": figures(vpp=250.0, energy=4.7)})
    assert all(not v.misses for v in verdicts)


@pytest.mark.parametrize("value", [None, math.nan, "277"])
def test_a_missing_figure_fails(value):
    found = figures()
    if value is None:
        del found[crossings.PULSE]["vpp_mv"]
    else:
        found[crossings.PULSE]["vpp_mv"] = value
    with pytest.raises(crossings.CrossingError, match="vpp_mv"):
        crossings.judge(crossings.rows(), {"ss_cold": found})


def test_nothing_to_judge_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.judge(crossings.rows(), {})


def test_report_marks_each_miss():
    found = {"ss_cold": figures(vpp=241.0), "ff_hot_low": figures()}
    corners = crossings.CROSSINGS[:2]
    text = crossings.report(corners, crossings.judge(crossings.rows(), found), found, "a test run")
    print(text)
    assert "missed: vpp at ss_cold (241 mV)" in text
    assert "| 241 (miss) |" in text and "| vpp | pulse_short.vpp_mv | >= 250 mV | ss_cold | 241 | missed at ss_cold |" in text


# failures

def test_a_failed_run_fails(tmp_path, monkeypatch):
    broken = tmp_path / "uwb_pg.spice"
    broken.write_text("* no uwb_pg here\n")
    monkeypatch.setattr(crossings, "setup", lambda config=None, netlist=None: crossings.Setup(
        broken, {crossings.PULSE: crossings.ROOT / "benches" / "pulse_short.sp",
                 crossings.HOLD: crossings.ROOT / "benches" / "hold.sp"}, 10e-9, 1))
    with pytest.raises(delay.SizingError, match="failed"):
        crossings.simulate(crossings.CROSSINGS[:1], workers=1, runs=tmp_path / "runs")


def test_a_garbled_raw_fails(tmp_path):
    raws = {}
    for bench in (crossings.PULSE, crossings.HOLD):
        raws[f"ss_cold_{bench}"] = tmp_path / f"{bench}.raw"
        raws[f"ss_cold_{bench}"].write_bytes(b"Title: garbled\nNo. Variables: x\n")
    with pytest.raises(delay.SizingError, match="failed"):
        crossings.collect(raws, crossings.CROSSINGS[:1])


def test_main_fails_only_on_a_failed_run(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "source_name", lambda: "a test run")
    monkeypatch.setattr(crossings, "simulate", lambda *arguments: {})
    monkeypatch.setattr(crossings, "collect", lambda raws: {c.name: figures(vpp=241.0) for c in crossings.CROSSINGS})
    assert crossings.main([]) == 0
    assert "vpp at ss_cold (241 mV)" in capsys.readouterr().out

    def broken(*arguments):
        raise delay.SizingError("run ss_cold_pulse_short failed")

    monkeypatch.setattr(crossings, "simulate", broken)
    assert crossings.main([]) == 1
    assert "failed" in capsys.readouterr().err


def test_main_writes_the_doc_between_markers(tmp_path, monkeypatch):
    doc = tmp_path / "uwb_pg.md"
    doc.write_text(f"# uwb_pg\n\n## Crossings\n\n<!-- generated by `{crossings.COMMAND}`; do not edit between these "
                   f"lines -->\n<!-- end of the part generated by `{crossings.COMMAND}` -->\n\n## Verilog-A view\n")
    monkeypatch.setattr(crossings, "source_name", lambda: "a test run")
    monkeypatch.setattr(crossings, "simulate", lambda *arguments: {})
    monkeypatch.setattr(crossings, "collect", lambda raws: {c.name: figures() for c in crossings.CROSSINGS})
    assert crossings.main(["--doc", str(doc)]) == 0
    text = doc.read_text()
    print(text)
    assert text.index("## Crossings") < text.index("every row is met") < text.index("## Verilog-A view")
