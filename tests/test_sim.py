"""ngspice run helpers: corner header, deck assembly, failing runs"""

import pytest

from sg13cells import sim

BROKEN = "broken deck, an instance of a cell that no netlist holds\nx1 a b nosuchcell\n.tran 1p 10p\n.end\n"


def test_header_names_the_corner_sections():
    text = sim.header("ss", temp=125, vdd=1.08, cap="wcs", res="wcs")
    assert "cornerMOSlv.lib mos_ss" in text and "cap_wcs" in text and "res_wcs" in text
    assert ".temp 125" in text and ".param vdd=1.08" in text


@pytest.mark.parametrize("options, word", [(dict(process="xx"), "process"), (dict(cap="max"), "cap"),
                                           (dict(res="low"), "res")])
def test_unknown_corner_fails(options, word):
    with pytest.raises(ValueError, match=word):
        sim.header(**options)


def test_assemble_puts_the_header_after_the_title(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    deck = sim.assemble("my bench\nv1 a 0 1\n.end\n", "* header\n", [netlist])
    assert deck.splitlines()[:3] == ["my bench", "* header", f".include {netlist}"]


@pytest.mark.parametrize("deck", ["* no title\n.end\n", ".tran 1p 1n\n.end\n", "\n.end\n"])
def test_deck_without_a_title_fails(deck):
    with pytest.raises(ValueError, match="title"):
        sim.assemble(deck, "")


@pytest.mark.parametrize("runner", [sim.run_ngspice, sim.run_spicelib])
def test_a_failing_simulation_fails(runner, tmp_path):
    print(f"{runner.__name__} on a broken deck")
    with pytest.raises(RuntimeError, match="failed"):
        runner(BROKEN, tmp_path / "run")


def test_a_run_folder_holds_ngspice_to_one_thread(tmp_path):
    print("run folder: ngspice's thread count")
    deck = "thread count\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho threads $num_threads\n.endc\n.end\n"
    log = sim.run_ngspice(deck, tmp_path / "run")
    assert "threads 1" in log.read_text()
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert init.rstrip().endswith("set num_threads=1")
    assert "osdi" in init
