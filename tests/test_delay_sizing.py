"""Delay-stage sizing of uwb_pg"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sg13cells import sim
from sg13cells.blocks import uwb_pg as block
from sg13cells.sizing import delay
from sg13cells import design as design_file

ROOT = Path(__file__).resolve().parents[1]


def result(name, fpeak, delays=(130.0, 130.0, 130.0, 130.0), corner="tt"):
    taps = [0.0]
    for step in delays:
        taps.append(taps[-1] + step)
    return delay.Result(name, corner, {"wn": 0.5}, {"fpeak_ghz": fpeak}, taps)


# choice and centring

@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_nearest_fpeak(reverse):
    found = [result("low", 3.90), result("near", 3.99), result("high", 4.20)]
    chosen = delay.choose(found[::-1] if reverse else found, 3.976)
    print(f"nearest to 3.976 GHz: {chosen.name}")
    assert chosen.name == "near"


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_breaks_a_tie_by_the_smaller_skew(reverse):
    skewed = result("skewed", 4.000, (120.0, 140.0, 120.0, 140.0))
    even = result("even", 3.952, (129.0, 131.0, 129.0, 131.0))
    chosen = delay.choose([even, skewed][::-1] if reverse else [even, skewed], 3.976)
    print(f"equally near, less skewed: {chosen.name}")
    assert chosen.name == "even"


@pytest.mark.parametrize("peaks", [(3.80, 3.88), (4.07, 4.20)])
def test_an_aim_outside_the_sweep_fails(peaks):
    found = [result(f"r{k}", peak) for k, peak in enumerate(peaks)]
    print(f"sweep {peaks} GHz, aim 3.976 GHz")
    with pytest.raises(delay.SizingError, match="widen the sweep"):
        delay.choose(found, 3.976)


def test_an_aim_just_inside_the_tolerance_is_met():
    chosen = delay.choose([result("edge", 3.976 * 1.019)], 3.976)
    assert chosen.name == "edge"


def test_choose_with_nothing_fails():
    with pytest.raises(delay.SizingError):
        delay.choose([])


@pytest.mark.parametrize("low, high, inside", [(3.11, 5.0, True), (3.09, 5.0, False), (3.2, 5.09, True),
                                               (3.2, 5.11, False)])
def test_margin_sign_at_the_band_edges(low, high, inside):
    value = delay.margin(low, high)
    print(f"fpeak {low} to {high} GHz: margin {value:.2%}")
    assert (value > 0) == inside


def test_retarget_centres_the_geometric_mean():
    # hand value: 3.976 x 3.976 / sqrt(3.249 x 4.660) = 4.063 GHz
    aim = delay.retarget(delay.TARGET_GHZ, 3.249, 4.660)
    print(f"new aim {aim:.4f} GHz")
    assert aim == pytest.approx(4.063, abs=0.002)
    assert delay.retarget(delay.TARGET_GHZ, 3.1, 5.1) == pytest.approx(delay.TARGET_GHZ)


def test_schematic_centre_follows_the_layout_ratio():
    # hand value: 3.976 / 1.116 = 3.563 GHz; a layout 11.6 % faster than its schematic
    aim = delay.schematic_centre(1.116)
    print(f"schematic centre {aim:.4f} GHz")
    assert aim == pytest.approx(3.563, abs=0.001)
    assert delay.retarget(aim, 3.1 / 1.116, 5.1 / 1.116, aim) == pytest.approx(aim)
    assert delay.schematic_centre(1.0) == pytest.approx(delay.TARGET_GHZ)


@pytest.mark.parametrize("ratio", [0.49, 2.01, float("nan"), 0.0])
def test_a_layout_ratio_out_of_reason_fails(ratio):
    with pytest.raises(delay.SizingError, match="layout ratio"):
        delay.schematic_centre(ratio)


@pytest.mark.parametrize("reverse", [False, True])
def test_attempt_picks_its_extremes(reverse):
    corners = [result("a", 3.3, corner="ss_wcs_hot"), result("b", 4.0), result("c", 4.8, corner="ff_bcs_cold")]
    attempt = delay.Attempt(3.976, corners[1], corners[::-1] if reverse else corners)
    print(f"lowest {attempt.low.corner}, highest {attempt.high.corner}")
    assert (attempt.low.corner, attempt.high.corner) == ("ss_wcs_hot", "ff_bcs_cold")
    assert attempt.margin == pytest.approx(delay.margin(3.3, 4.8))


# corners and decks

def test_corners_come_from_the_locked_limits():
    found = delay.corners()
    print(", ".join(found))
    assert list(found) == ["tt", "ss_wcs_hot", "ss_bcs_hot", "ff_bcs_cold", "ff_bcs_hot", "sf", "fs"]
    assert (found["ss_wcs_hot"].process, found["ss_wcs_hot"].cap, found["ss_wcs_hot"].temp) == ("ss", "wcs", 125)


def test_a_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(delay.SizingError):
        delay.corners(path)


def test_sweep_deck_saves_the_taps_without_a_control_block(tmp_path):
    deck = delay.pulse_deck(delay.corners()["tt"], tmp_path / "uwb_pg.spice")
    print(re.findall(r"^\.(?:tran|save) .*$", deck, re.M))
    assert ".control" not in deck
    assert re.search(r"^\.tran 1p \{\(settle \+ recorded\) \* 10n \+ 1\.5n\} 0 5p$", deck, re.M)
    assert re.search(r"^\.save v\(clk\) v\(out\) v\(x\) i\(vvdd\) v\(xdut\.t0\).*v\(xdut\.t4\)$", deck, re.M)


def test_a_stop_time_with_no_csparam_fails(tmp_path, monkeypatch):
    bench = tmp_path / "pulse.sp"
    bench.write_text(re.sub(r"^\.csparam tstop.*\n", "", delay.BENCH.read_text(), flags=re.M))
    monkeypatch.setattr(delay, "BENCH", bench)
    with pytest.raises(delay.SizingError, match="no .csparam line"):
        delay.pulse_deck(delay.corners()["tt"], tmp_path / "uwb_pg.spice")


def test_a_bench_without_its_write_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "pulse.sp"
    bench.write_text(delay.BENCH.read_text().replace("write pulse.raw", "write other.raw"))
    monkeypatch.setattr(delay, "BENCH", bench)
    with pytest.raises(delay.SizingError, match="write pulse.raw"):
        delay.pulse_deck(delay.corners()["tt"], tmp_path / "uwb_pg.spice")


def test_hold_deck_keeps_its_dc_card(tmp_path):
    deck = delay.bench_deck(delay.corners()["tt"], tmp_path / "uwb_pg.spice", delay.HOLD_BENCH)
    print(re.findall(r"^\.(?:dc|tran|save) .*$", deck, re.M))
    assert ".control" not in deck and ".tran" not in deck
    assert re.search(r"^\.dc vclk 0 \{vdd\} \{vdd\}$", deck, re.M)
    assert re.search(r"^\.save v\(clk\) i\(vvdd\) ", deck, re.M)


def test_a_control_line_without_a_card_fails(tmp_path):
    bench = tmp_path / "pulse.sp"
    bench.write_text(delay.BENCH.read_text().replace("write pulse.raw", "meas tran vmax max v(out)\nwrite pulse.raw"))
    with pytest.raises(delay.SizingError, match="meas tran vmax"):
        delay.bench_deck(delay.corners()["tt"], tmp_path / "uwb_pg.spice", bench)


def test_a_failing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(block, "netlist", lambda design: "* no uwb_pg here\n")
    with pytest.raises(delay.SizingError, match="failed"):
        delay.run_all([("broken", design_file.load(), delay.corners()["tt"])], workers=1, runs=tmp_path)


# tap times on a synthetic raw

def tap_raw(folder: Path, delays_ps, stuck: int | None = None) -> Path:
    """Clock and taps t0..t4 as pulse sources: t0 falls 200 ps after each rising clock edge, and each next tap
    switches the other way delays_ps later."""
    lines = ["taps of a synthetic delay line", "VCLK clk 0 pulse(0 1.2 1n 20p 20p 4.98n 10n)"]
    at = 0.2e-9
    for k in range(5):
        inverted = k % 2 == 0
        low, high = (1.2, 0) if inverted else (0, 1.2)
        if k == stuck:
            high = low
        lines.append(f"VT{k} xdut.t{k} 0 pulse({low} {high} {1e-9 + at:.6g} 20p 20p 4.98n 10n)")
        if k < 4:
            at += delays_ps[k] * 1e-12
    lines += [".control", "set num_threads=1", "tran 1p 21.5n 0 5p",
              "write taps.raw v(clk) " + " ".join(f"v(xdut.t{k})" for k in range(5)), ".endc", ".end"]
    sim.run_ngspice("\n".join(lines) + "\n", folder, "taps")
    return folder / "taps.raw"


def test_tap_times_of_known_delays(tmp_path):
    delays = [120.0, 140.0, 125.0, 135.0]
    found = delay.tap_times(tap_raw(tmp_path / "run", delays), 1.2)
    steps = [b - a for a, b in zip(found, found[1:])]
    print(f"taps {[round(t, 2) for t in found]} ps, steps {[round(s, 2) for s in steps]} ps")
    assert steps == pytest.approx(delays, abs=0.05)


def test_a_tap_that_never_switches_fails(tmp_path):
    with pytest.raises(delay.SizingError, match="t3"):
        delay.tap_times(tap_raw(tmp_path / "run", [130.0] * 4, stuck=3), 1.2)


# stage delay against a second simulation

def test_stage_delay_against_ngspice_meas(tmp_path):
    tt = delay.corners()["tt"]
    design = design_file.load()
    sized = delay.simulate([("tt", design, tt)], workers=1, runs=tmp_path / "sizing")[0]

    # run the bench itself, and let ngspice's own .meas time the same edges of the sixth clock period
    meas = [f"meas tran d{k} trig v(xdut.t{k}) val=0.6 {'fall' if k % 2 == 0 else 'rise'}=6 "
            f"targ v(xdut.t{k + 1}) val=0.6 {'rise' if k % 2 == 0 else 'fall'}=6" for k in range(4)]
    bench = delay.BENCH.read_text().replace("write pulse.raw", "\n".join(meas) + "\nwrite pulse.raw")
    netlist = tmp_path / "uwb_pg.spice"
    netlist.write_text(block.netlist(design))
    log = sim.run_ngspice(sim.assemble(bench, tt.header(), [netlist]), tmp_path / "meas", "pulse").read_text()
    second = [float(re.search(rf"^d{k}\s*=\s*(\S+)", log, re.M).group(1)) * 1e12 for k in range(4)]
    print(f"sizing: {[round(d, 2) for d in sized.stage_delays_ps]} ps, .meas: {[round(d, 2) for d in second]} ps")
    assert sized.stage_delays_ps == pytest.approx(second, rel=0.01)


# report

@pytest.mark.parametrize("high, low", [(1.357, 1.376), (0.051, 0.048)])
def test_corner_table_gives_the_held_current_high_then_low(high, low):
    figures = {"fpeak_ghz": 3.6, "vpp_mv": 465, "bw10_mhz": 2586, "energy_pj": 2.94, "fall_ratio": 0.0021,
               "x_rest_v": 0.364, "x_drift_mv": 0.01}
    tt = delay.Result("tt", "tt", {"wn": 0.55}, figures, [0.0, 140.0, 295.0])
    table = delay.corner_table([tt], {"tt": {"idd_high_ua": high, "idd_low_ua": low}})
    print(table)

    head, _, row = table.splitlines()
    assert head.endswith("| held high / low (uA) |")
    assert row.endswith(f"| {high:.3f} / {low:.3f} |")


# held-clock current

def test_leakage_by_part_against_the_hold_bench(tmp_path):
    design = design_file.load()
    table = delay.leakage(design, runs=tmp_path)

    # run the hold bench on the whole block at the same corner
    corner = delay.corners()["ff_bcs_hot"]
    netlist = tmp_path / "uwb_pg.spice"
    netlist.write_text(block.netlist(design))
    sim.run_ngspice(sim.assemble(delay.HOLD_BENCH.read_text(), corner.header(), [netlist]), tmp_path / "hold",
                    "hold")
    done = subprocess.run([sys.executable, "-m", "sg13cells.measure.hold", str(tmp_path / "hold" / "hold.raw")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    bench = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    for level in ("low", "high"):
        parts = sum(leak.from_vdd_ua for leak in table[level])
        sunk = sum(leak.to_vss_ua for leak in table[level])
        print(f"clock {level}: parts {parts:.4f} uA from VDD, {sunk:.4f} uA into VSS, bench {bench[f'idd_{level}_ua']:.4f} uA")
        assert parts == pytest.approx(bench[f"idd_{level}_ua"], rel=0.01)
        assert sunk == pytest.approx(parts, rel=0.01)


def test_inverter_leakage_against_off_width(tmp_path):
    table = delay.leakage(design_file.load(), runs=tmp_path)
    for level, rows in table.items():
        inverters = [leak for leak in rows if re.match(r"Xbuffer|Xtap|Xdelay", leak.part)]
        simulated = sum(leak.from_vdd_ua for leak in inverters)
        hand = sum(leak.hand_ua() for leak in inverters)
        print(f"clock {level}: inverters leak {simulated:.3f} uA, off-width x off-current {hand:.3f} uA")
        assert simulated == pytest.approx(hand, rel=0.25)


def test_off_width_follows_the_clock(tmp_path):
    table = delay.leakage(design_file.load(), runs=tmp_path)
    size = design_file.load()["tap_buffer"]
    taps = {level: {leak.part: leak.kind_width for leak in rows} for level, rows in table.items()}

    # t0 is high with the clock low, so tap buffer 0 holds its pmos off; t1 is low, so buffer 1 its nmos
    print(f"Xtap0 {taps['low']['Xtap0']}, Xtap1 {taps['low']['Xtap1']} with the clock low")
    assert taps["low"]["Xtap0"] == {"nmos": 0.0, "pmos": size["wp"] * size["nf"]}
    assert taps["low"]["Xtap1"] == {"nmos": size["wn"] * size["nf"], "pmos": 0.0}
    assert taps["high"]["Xtap0"] == {"nmos": size["wn"] * size["nf"], "pmos": 0.0}


def test_x_level_at_the_last_complete_edge(tmp_path):
    # X ramps 0.1 V a ns; the last clock edge whose period fits a 21.5 ns run crosses 0.6 V at 11.01 ns
    deck = ("X at rest\nVCLK clk 0 pulse(0 1.2 1n 20p 20p 4.98n 10n)\nVX x 0 pwl(0 0 30n 3)\n"
            ".control\nset num_threads=1\ntran 1p 21.5n 0 5p\nwrite rest.raw v(clk) v(x)\n.endc\n.end\n")
    sim.run_ngspice(deck, tmp_path / "run", "rest")
    level = delay.x_level(tmp_path / "run" / "rest.raw", 1.2)
    print(f"X at the last complete edge: {level:.4f} V")
    assert level == pytest.approx(1.101, abs=0.001)
