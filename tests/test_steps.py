"""Time-step trials of the pulse testbench"""

import pytest

from sg13cells.sizing import steps
from sg13cells.sizing.steps import StepError

DECK = """title
VVDD vdd 0 1.2
.control
set num_threads=1
tran 1p $&tstop 0 5p
write pulse.raw v(out)
.endc
.end
"""

OUTPUT = """vpp_mv = 499.245
fpeak_ghz = 4.01411
bw10_mhz = 2852.04
inband_pct = 84.4513
fcc_margin_db = -8.30453
fall_ratio = 0.00226237
fourier_dev_db = 0.0215927
x_drift_mv = 0.158645
energy_pj = 2.37874
"""


# tran line

def test_the_committed_deck_has_one_tran_line_of_5p():
    deck = (steps.ROOT / "benches" / "pulse.sp").read_text()
    assert steps.written_step(deck) == "5p"
    assert "tran 1p $&tstop 0 50p\n" in steps.edit(deck, "50p")


def test_the_step_is_replaced_and_nothing_else():
    edited = steps.edit(DECK, "20p")
    print(edited)
    assert edited == DECK.replace("0 5p\n", "0 20p\n")
    assert steps.edit(DECK) == DECK


@pytest.mark.parametrize("deck", [DECK.replace("tran 1p $&tstop 0 5p\n", ""),
                                  DECK.replace("tran 1p $&tstop 0 5p\n", "tran 1p $&tstop 0 5p\n" * 2),
                                  DECK.replace("tran 1p $&tstop 0 5p", "tran 1p $&tstop")])
def test_a_deck_without_exactly_one_tran_line_fails(deck):
    with pytest.raises(StepError, match="tran lines, not one"):
        steps.edit(deck, "20p")
    with pytest.raises(StepError, match="tran lines, not one"):
        steps.written_step(deck)


def test_options_go_before_the_control_block():
    edited = steps.edit(DECK, None, "klu")
    assert ".options klu\n.control\n" in edited
    assert edited.replace(".options klu\n", "") == DECK


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", ""), DECK.replace(".control\n", ".control\n" * 2)])
def test_options_need_exactly_one_control_line(deck):
    with pytest.raises(StepError, match="control lines, not one"):
        steps.edit(deck, "50p", "trtol=1 reltol=1e-4")


def test_klu_variant_asks_for_klu_and_the_others_for_sparse():
    solvers = {variant.name: variant.solver for variant in steps.VARIANTS}
    assert solvers == {"written": "SPARSE 1.3", "step20": "SPARSE 1.3", "step50": "SPARSE 1.3",
                       "trtol": "SPARSE 1.3", "klu": "KLU"}


# threads and supply

def test_one_thread_passes_and_another_count_fails():
    steps.check_threads(DECK, "set num_threads=1\n")
    with pytest.raises(StepError, match="not 1"):
        steps.check_threads(DECK, "set num_threads=2\n")
    with pytest.raises(StepError, match="nothing"):
        steps.check_threads("title\n.end\n", "")


def test_another_supply_fails():
    steps.check_supply(".param vdd=1.2\n")
    with pytest.raises(StepError, match="not 1.2"):
        steps.check_supply(".param vdd=1.2\n.param vdd=1.08\n")
    with pytest.raises(StepError, match="nothing"):
        steps.check_supply(DECK)


# measurement output

def test_measurement_output_parses():
    figures = steps.parse_figures(OUTPUT)
    assert figures["vpp_mv"] == 499.245 and figures["fourier_dev_db"] == 0.0215927
    assert len(figures) == 9


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("vpp_mv = 499.245", "vpp_mv: 499.245"), "unparsed line"),
    (OUTPUT + "pulse: done\n", "unparsed line"),
    (OUTPUT.replace("499.245", "49x.245"), "not a number"),
    (OUTPUT.replace("499.245", "nan"), "not finite"),
    (OUTPUT + "vpp_mv = 1\n", "given twice"),
    (OUTPUT.replace("energy_pj = 2.37874\n", ""), "no energy_pj"),
    ("", "no vpp_mv"),
])
def test_garbled_measurement_output_fails(text, message):
    with pytest.raises(StepError, match=message):
        steps.parse_figures(text)


def test_post_arguments_follow_the_configuration(tmp_path):
    assert steps.post_arguments() == ["--period", "10n", "--pulses", "2"]
    config = tmp_path / "other.toml"
    config.write_text('[[bench]]\nname = "pulse"\npost = "python -m sg13cells.measure.hold x.raw"\n')
    with pytest.raises(StepError, match="does not run"):
        steps.post_arguments(config)
    config.write_text('[[bench]]\nname = "hold"\npost = "python -m sg13cells.measure.pulse x.raw"\n')
    with pytest.raises(StepError, match="no bench pulse"):
        steps.post_arguments(config)


# ngspice runs

TINY = """tiny rc
V1 a 0 1
R1 a b 1k
C1 b 0 1p
{options}.control
tran 1p 1n
write pulse.raw v(b)
.endc
.end
"""


def tiny_run(tmp_path, options: str, solver: str) -> float:
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(TINY.format(options=options))
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    return steps.run_ngspice(folder, spiceinit, solver, None)


def test_a_run_reports_its_wall_time(tmp_path):
    seconds = tiny_run(tmp_path, "", "SPARSE 1.3")
    print(f"{seconds:.3f} s")
    assert seconds > 0 and (tmp_path / "run" / "pulse.raw").is_file()


def test_a_run_on_another_solver_than_asked_fails(tmp_path):
    with pytest.raises(StepError, match="solver KLU, not SPARSE"):
        tiny_run(tmp_path, ".options klu\n", "SPARSE 1.3")


def test_a_failing_run_fails(tmp_path):
    with pytest.raises(StepError, match="ngspice failed"):
        tiny_run(tmp_path, ".include missing.spice\n", "SPARSE 1.3")


# table

def fake(name: str, seconds: float, vpp: float) -> steps.Trial:
    return steps.Trial(name, seconds, dict(steps.parse_figures(OUTPUT), vpp_mv=vpp))


def test_vpp_change_is_signed_against_the_deck_as_written():
    written, low, high, schematic = fake("a", 30, 500), fake("b", 8, 450), fake("c", 9, 505), fake("d", 7.5, 465)
    rows = [("extracted, as written", written, True), ("extracted, low", low, True),
            ("extracted, high", high, True), ("schematic", schematic, False)]
    sim = steps.Sim(steps.ROOT, steps.ROOT, steps.ROOT, 20.0)
    text = steps.report("a run", rows, sim, steps.Sim(steps.ROOT, steps.ROOT, steps.ROOT, 8.0))
    print(text)
    lines = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert lines["extracted, low"].endswith("| -10.00 |") and lines["extracted, high"].endswith("| +1.00 |")
    assert lines["extracted, as written"].endswith("| +0.00 |") and lines["schematic"].endswith("|  |")
    assert "4.00 times as long as the schematic's (30.0 s against 7.5 s)" in " ".join(text.split())
    assert "20.0 s and 8.0 s, 2.50 times" in text
