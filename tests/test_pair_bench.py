"""Pair benches against a hand calculation and a second simulation"""

from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from sg13cells import showcase, sim
from sg13cells.measure import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = "XMA DA GA S VSS sg13_lv_nmos w=4u l=0.26u ng=4 m=1"

# The bench's tail is 40 uA, so each device of the small pair carries 20 uA at balance, and 10 ohm
# in one source needs 0.2 mV more on that gate. Tie each device's bulk to its own source, to keep the
# body effect out of the hand value; the lower Vds of the degenerated device adds a few percent.
TAIL = 40e-6
DEGENERATION = 10.0
HAND_OFFSET = TAIL / 2 * DEGENERATION
HAND_MARGIN = 0.1

# The solver is set to a few nV, and the schematic pairs are exactly symmetric.
SCHEMATIC_ZERO = 1e-6
DUTS = ["small", "large", "pmos"]


def netlists(folder: Path, names) -> list[Path]:
    return [showcase.make(name).write_netlist(folder / f"{name}.spice") for name in names]


def run_bench(bench: str, cells: list[Path], folder: Path) -> dict:
    deck = sim.assemble((ROOT / "benches" / f"{bench}.sp").read_text(), sim.header(), cells)
    sim.run_ngspice(deck, folder)
    return pair.read_pairs(folder / f"{bench}.raw", DUTS)


def degenerated(folder: Path, device: str) -> Path:
    """The small interdigitated pair with 10 ohm in series with one device's source, each bulk on its source."""
    cell = netlists(folder, ["pair_id_w1_nf4"])[0]
    text = cell.read_text()
    for side in "AB":
        line = SMALL.replace("XMA DA GA", f"XM{side} D{side} G{side}")
        assert line in text
        source = f"S{side}" if side == device else "S"
        text = text.replace(line, line.replace(" S VSS", f" {source} {source}"))
    cell.write_text(text.replace(".ends", f"R{device}S S{device} S {DEGENERATION:g}\n.ends"))
    return cell


@pytest.mark.parametrize("bench, cells", [
    ("pair_id", ["pair_id_w1_nf4", "pair_id_w2_nf8", "pair_id_pmos_w1_nf4"]),
    ("pair_cc", ["pair_cc_w1_nf4", "pair_cc_w2_nf8", "pair_cc_pmos_w1_nf4"]),
])
def test_schematic_pairs_have_no_offset(bench, cells, tmp_path):
    print(f"{bench} bench, schematic, tt ...")
    vectors = run_bench(bench, netlists(tmp_path, cells), tmp_path / "run")
    for name in DUTS:
        offset = pair.pair_offset(vectors, name)
        print(f"{bench} {name}: {offset * 1e3:+.6f} mV")
        assert abs(offset) < SCHEMATIC_ZERO


@pytest.mark.parametrize("device, sign", [("A", 1), ("B", -1)])
def test_offset_of_a_source_resistor(device, sign, tmp_path):
    print(f"pair_id bench, {DEGENERATION:g} ohm in {device}'s source, schematic, tt ...")
    cells = [degenerated(tmp_path, device), *netlists(tmp_path, ["pair_id_w2_nf8", "pair_id_pmos_w1_nf4"])]
    vectors = run_bench("pair_id", cells, tmp_path / "run")
    offset = pair.pair_offset(vectors, "small")
    print(f"small: {offset * 1e3:+.4f} mV, hand {sign * HAND_OFFSET * 1e3:+.4f} mV")

    # the degenerated side's gate must sit higher at balance
    assert sign * offset == pytest.approx(HAND_OFFSET, rel=HAND_MARGIN)


def test_sweep_agrees_with_servo(tmp_path):
    cell = degenerated(tmp_path, "A")
    others = netlists(tmp_path, ["pair_id_w2_nf8", "pair_id_pmos_w1_nf4"])
    swept = pair.pair_offset(run_bench("pair_id", [cell, *others], tmp_path / "sweep"), "small")

    print("servo through spicelib, 10 ohm in A's source, schematic, tt ...")
    deck = sim.assemble((CASES / "pair_servo.sp").read_text(), sim.header(), [cell])
    raw = RawRead(sim.run_spicelib(deck, tmp_path / "servo", "pair_servo"), verbose=False)
    gates = [np.asarray(raw.get_trace(f"v(g{side}_small)").get_wave(), dtype=float)[0] for side in "ab"]
    currents = [abs(np.asarray(raw.get_trace(f"i(vd{side}_small)").get_wave(), dtype=float)[0]) for side in "ab"]
    servo = gates[0] - gates[1]
    print(f"sweep {swept * 1e3:+.5f} mV, servo {servo * 1e3:+.5f} mV, currents {currents[0]:.6e} {currents[1]:.6e}")

    # the servo balanced its currents to 0.2 mV / 1e7 V/A, and both methods find one offset
    assert currents[0] == pytest.approx(currents[1], rel=1e-5)
    assert swept == pytest.approx(servo, rel=0.01)
