"""Size cases of uwb_pg and the generator's refusals"""

import copy
import re
import tomllib

import pytest

from sg13cells import design as design_file
from sg13cells.blocks import uwb_pg, uwb_pg_layout
from sg13cells.sizing import size_cases

CASES = size_cases.CASES
CONFIG = size_cases.CONFIG


@pytest.mark.parametrize("c_o, c_d, allowed", [(10, 8, True), (5, 4, True), (4, 5, True), (5, 5, False),
                                                (3, 5, False), (0, 4, False), (1, 2, True)])
def test_a_common_centroid_takes_even_counts_or_one_odd(c_o, c_d, allowed):
    assert size_cases.counts_allowed(c_o, c_d) is allowed


def test_the_nearest_counts_in_both_orders():
    assert size_cases.nearest_counts(5.0, 4.0) == (5, 4)
    assert size_cases.nearest_counts(4.0, 5.0) == (4, 5)
    # 5 and 5 is not allowed: the two nearest, (5, 4) and (4, 5) and (6, 5) and (5, 6), tie, and the larger wins
    assert size_cases.nearest_counts(5.0, 5.0) == (6, 5)


@pytest.mark.parametrize("value, scale, expected", [(4.2, 0.5, 2.1), (8.0, 2.0, 10.0), (0.2, 0.5, 0.15),
                                                    (1.19, 0.5, 0.595), (5.0, 2.0, 10.0), (5.01, 2.0, 10.0)])
def test_a_width_stays_on_the_grid_and_in_the_models_range(value, scale, expected):
    assert size_cases.width(value, scale) == expected


def test_the_range_ends_move_only_their_group():
    design = design_file.load()
    ends = size_cases.range_ends(design)
    lengths = ends["lengths_long"][1]
    assert {lengths[table]["l"] for table in size_cases.LENGTHS} == {0.3}
    assert lengths["nand2"]["wn"] == design["nand2"]["wn"]
    fingers = ends["fingers_double"][1]
    assert fingers["mp2"]["nf"] == 2 * design["mp2"]["nf"]
    assert fingers["mp2"]["w"] == design["mp2"]["w"]
    assert ends["trim_most"][1]["trim_load"]["bits"] == size_cases.TRIM_BITS[1]
    for _, (_, values) in ends.items():
        assert size_cases.counts_allowed(values["caps"]["c_o_units"], values["caps"]["c_d_units"])


def test_the_combined_sets_are_the_same_each_time_and_within_the_spread():
    design = design_file.load()
    first, second = size_cases.combined(design), size_cases.combined(design)
    assert first == second
    assert len(first) == size_cases.COMBINED
    for _, values in first.values():
        for table, keys in size_cases.WIDTHS.items():
            for key in keys:
                ratio = values[table][key] / design[table][key]
                assert 0.79 <= ratio <= 1.21 or values[table][key] in size_cases.FINGER_WIDTH


def test_the_committed_configuration_names_every_committed_case():
    with CONFIG.open("rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    files = sorted(path.stem for path in CASES.glob("*.toml"))
    print(f"{len(files)} case files, {len(cells)} cells in {CONFIG.name}")
    assert len(files) >= 16
    assert sorted(name.removeprefix("uwb_pg_") for name in cells) == files
    for stem in files:
        design = design_file.load(CASES / f"{stem}.toml")
        assert cells[f"uwb_pg_{stem}"]["ports"] == " ".join(uwb_pg.ports(design))


def test_the_build_leaves_no_files_for_a_refused_case(tmp_path):
    cases, out = tmp_path / "cases", tmp_path / "out"
    cases.mkdir()
    out.mkdir()
    text = (design_file.DESIGN).read_text()
    text = re.sub(r"(\[trim_load\][^\[]*?ws = )[0-9.]+", r"\g<1>0.6", text)
    (cases / "wide_switch.toml").write_text(text)
    (out / "uwb_pg_wide_switch.gds").write_text("stale")
    refused = size_cases.build(out, cases)
    print(refused)
    assert len(refused) == 1 and "[trim_load] ws = 0.6 with [delay] wn" in refused[0]
    assert not list(out.iterdir())


def test_the_build_of_no_cases_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no size cases"):
        size_cases.build(tmp_path, tmp_path)


@pytest.mark.parametrize("key, value, words", [("l", 0.15, r"\[tap_buffer\] l = 0.15 must equal \[delay\] l = 0.13"),
                                              ("nf", 2, r"\[tap_buffer\] nf = 2 must equal \[delay\] nf = 1")])
def test_a_tap_buffer_off_its_stage_names_both_tables(key, value, words):
    design = copy.deepcopy(design_file.load())
    design["tap_buffer"][key] = value
    with pytest.raises(design_file.DesignError, match=words) as raised:
        uwb_pg_layout.build(design)
    print(raised.value)


def test_a_layout_step_that_fails_is_one_line_without_a_traceback(monkeypatch, capsys, tmp_path):
    def broken(*args, **kwargs):
        raise ValueError("Via1: box 180 x 300 nm holds no cut")

    monkeypatch.setattr(uwb_pg_layout, "build", broken)
    assert uwb_pg.main(["--gds", str(tmp_path / "x.gds")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "Traceback" not in err
    assert "designs/uwb_pg.toml: the layout can't be drawn at these sizes: Via1" in err
