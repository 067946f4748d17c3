"""Mirror bench against a hand calculation from the drawn sizes"""

import re
from pathlib import Path

import pytest

from sg13cells import showcase, sim
from sg13cells.measure import mirror

ROOT = Path(__file__).resolve().parents[1]
DUTS = {"small": [1.0], "large": [1.0, 2.0]}
DEVICE = re.compile(r"^XM(\w+) (\S+) (\S+) \S+ \S+ sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+) m=1$", re.M)

# With equal gate and drain voltages, equal lengths and equal finger widths, an output's current over the
# reference's is its width over the reference's; the schematic holds that to the solver's tolerance.
SCHEMATIC_MARGIN = 1e-4
CASE_MARGIN = 0.005


def drawn_ratios(netlist: str) -> list[float]:
    """(W/L of each output) / (W/L of the reference), read from the device lines."""
    sizes = {drain: float(w) / float(l) for _, drain, gate, w, l, _ in DEVICE.findall(netlist) if gate == "REF"}
    return [sizes[f"OUT{k}"] / sizes["REF"] for k in range(1, len(sizes))]


def run_bench(cells: dict[str, str], folder: Path) -> dict:
    """The mirror bench on the given netlist texts, measured for both mirrors."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in cells.items():
        paths.append(folder / f"{name}.spice")
        paths[-1].write_text(text)
    deck = sim.assemble((ROOT / "benches" / "mirror.sp").read_text(), sim.header(), paths)
    sim.run_ngspice(deck, folder / "run")
    return mirror.measure(folder / "run" / "mirror.raw", DUTS)


@pytest.fixture(scope="module")
def schematic():
    return {name: showcase.make(name).netlist() for name in ("mirror_nmos_x1", "mirror_pmos_x1x2")}


def test_drawn_ratios_are_the_showcase_ones(schematic):
    assert drawn_ratios(schematic["mirror_nmos_x1"]) == DUTS["small"]
    assert drawn_ratios(schematic["mirror_pmos_x1x2"]) == DUTS["large"]


def test_schematic_ratio_equals_hand_value(schematic, tmp_path):
    print("mirror bench, schematic, tt ...")
    figures = run_bench(schematic, tmp_path)
    for name, cell in (("small", "mirror_nmos_x1"), ("large", "mirror_pmos_x1x2")):
        for k, hand in enumerate(drawn_ratios(schematic[cell]), start=1):
            measured = figures[f"ratio_{name}_out{k}"]
            print(f"{name} out{k}: {measured:.5f}, hand {hand:g}")
            assert measured == pytest.approx(hand, rel=SCHEMATIC_MARGIN)


@pytest.mark.parametrize("fingers", [6, 2])
def test_resized_output_is_read_as_drawn(schematic, fingers, tmp_path):
    cells = dict(schematic)
    line = "XMO1 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1"
    assert line in cells["mirror_nmos_x1"]
    cells["mirror_nmos_x1"] = cells["mirror_nmos_x1"].replace(line, line.replace("w=4u", f"w={fingers}u")
                                                              .replace("ng=4", f"ng={fingers}"))
    hand = drawn_ratios(cells["mirror_nmos_x1"])[0]

    print(f"mirror bench, small output of {fingers} fingers, schematic, tt ...")
    figures = run_bench(cells, tmp_path)
    print(f"small out1: {figures['ratio_small_out1']:.5f}, hand {hand:g}; error {figures['ratio_err_small_pct']} %")
    assert figures["ratio_small_out1"] == pytest.approx(hand, rel=CASE_MARGIN)
    assert figures["ratio_err_pct"] == pytest.approx(abs(hand - 1) * 100, rel=CASE_MARGIN)
