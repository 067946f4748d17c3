"""Delay chain: matched stages with equal neighbours and wiring, netlist from the intended chain"""

import klayout.db as kdb
import pytest

from sg13cells.export import gds
from sg13cells.primitives import delay_chain

DRAWN = 0  # datatype of drawn shapes; pins and labels differ from tap to tap


def _drawn(layout) -> dict:
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == DRAWN:
            regions[info.layer] = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return regions


@pytest.mark.parametrize("stages, inverting, l", [(6, True, 0.26), (3, False, 0.26), (4, True, 0.13)])
def test_every_matched_stage_sees_the_same_layout(stages, inverting, l):
    cell = delay_chain.make(stages, l=l, inverting=inverting)
    layout = gds.design_to_layout(cell.design, "chain")
    regions = _drawn(layout)
    unit = cell.params["unit_width_nm"]
    stage = unit * (1 if inverting else 2)
    height = cell.params["height_nm"]

    # compare a window of one stage and half a unit each side with the same window of stage 1
    def window(k):
        box = kdb.Box(k * stage - unit // 2, -height, (k + 1) * stage + unit // 2, 2 * height)
        return {layer: (region & kdb.Region(box)).moved(-k * stage, 0) for layer, region in regions.items()}

    first = window(1)
    for k in range(2, stages + 1):
        print(f"stage {k} against stage 1")
        other = window(k)
        for layer in first:
            assert (first[layer] ^ other[layer]).is_empty(), f"stage {k} differs from stage 1 on layer {layer}"


@pytest.mark.parametrize("stages, inverting", [(6, True), (3, False)])
def test_netlist_chains_each_tap_into_the_next_stage(stages, inverting):
    cell = delay_chain.make(stages, inverting=inverting)
    assert cell.ports == ["IN"] + [f"T{k}" for k in range(stages + 1)] + ["VDD", "VSS"]
    lines = [line.split() for line in cell.device_lines]
    assert len(lines) == 2 * (stages + 2) * (1 if inverting else 2)
    for k in range(stages + 1):
        drives = {fields[0][:-3] for fields in lines if fields[1] == f"T{k}"}
        loads = {fields[0][:-3] for fields in lines if fields[2] == f"T{k}"}
        assert len(drives) == 1 and len(loads) == 1, f"T{k} has drivers {drives} and loads {loads}"


@pytest.mark.parametrize("params, word", [(dict(stages=1), "stages"), (dict(stages=2.0), "stages"),
                                          (dict(l=0.12), "l ="), (dict(nf=0), "nf")])
def test_bad_chain_parameters_fail(params, word):
    with pytest.raises(ValueError, match=word):
        delay_chain.make(**params)
