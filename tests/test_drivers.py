"""Shaping-gate study of uwb_pg: its changes and its table"""

import pytest

from sg13cells import design as design_file
from sg13cells.sizing import drivers
from sg13cells.sizing.drivers import Row, StudyError


def test_a_change_replaces_only_its_keys():
    design = design_file.load()
    result = drivers.changed(design, {"nand2": {"wn": 10.0}, "mp2": {"nf": 15}})
    assert result["nand2"]["wn"] == 10.0
    assert result["nand2"]["wp"] == design["nand2"]["wp"]
    assert result["mp2"]["nf"] == 15
    # the design itself is left as it was
    assert design_file.load()["nand2"] == design["nand2"]


@pytest.mark.parametrize("changes", [
    {"caps": {"c_o_units": 12}},
    {"nand2": {"l": 0.2}},
    {"nand2": {"wn": "ten"}},
    {"mp1": {"nf": True}},
])
def test_a_change_outside_the_study_fails(changes):
    with pytest.raises(StudyError):
        drivers.changed(design_file.load(), changes)


def test_a_design_without_the_table_fails():
    design = design_file.load()
    del design["nor2"]
    with pytest.raises(StudyError, match="no \\[nor2\\]"):
        drivers.changed(design, {"nor2": {"wn": 3.0}})


def test_every_round_change_is_one_the_study_takes():
    design = design_file.load()
    for _, changes in drivers.ROUND_2:
        drivers.changed(design, changes)


def test_the_table_keeps_the_order_of_the_changes():
    rows = [Row("b", "tt", 4.0, 500.0, 3.0), Row("a", "tt", 3.9, 520.0, 3.1),
            Row("b", "ss_bcs_hot", 3.3, 240.0, 2.9), Row("a", "ss_bcs_hot", 3.2, 260.0, 3.0)]
    lines = drivers.table(rows).splitlines()
    assert lines[2].startswith("| b | 4.000 | 500.0 | 3.00 | 3.300 | 240.0 | 2.90 |")
    assert lines[3].startswith("| a | 3.900 | 520.0 | 3.10 | 3.200 | 260.0 | 3.00 |")


def test_a_change_without_a_run_at_a_corner_fails():
    with pytest.raises(StudyError, match="no run of 'a' at ss_bcs_hot"):
        drivers.table([Row("a", "tt", 4.0, 500.0, 3.0)])


def test_an_unknown_corner_fails():
    with pytest.raises(StudyError, match="no corner zz_hot"):
        drivers.study(design_file.load(), 24, rounds=ROUNDS_ONE, corners=("tt", "zz_hot"))


ROUNDS_ONE = (("round 1", {"nand2": {"wn": 8.0, "wp": 6.0}}),)
