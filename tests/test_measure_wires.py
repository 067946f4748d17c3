"""Wire resistance measurement"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sg13cells.measure.wires import WireError, effective_resistance, main, read
from .raw_cases import FIGURE, ROOT

SMALL = ROOT / "tests" / "cases" / "wires" / "small.spice"

# hand networks on net x, with the expected ohms
SERIES = [("x__a", "x__m", 1.0), ("x__m", "x__b", 2.0)]
PARALLEL = [("x__a", "x__b", 2.0), ("x__a", "x__b", 3.0), ("x__a", "x__m", 1.0), ("x__m", "x__b", 1.5)]
# Wheatstone bridge, unbalanced, with 5 ohm across c and d
BRIDGE = [("x__a", "x__c", 1.0), ("x__a", "x__d", 2.0), ("x__c", "x__b", 3.0), ("x__d", "x__b", 4.0),
          ("x__c", "x__d", 5.0)]
BRIDGE_OHM = (1 * 2 * (3 + 4) + 3 * 4 * (1 + 2) + 5 * (1 + 3) * (2 + 4)) / ((1 + 2) * (3 + 4) + 5 * (1 + 2 + 3 + 4))
# three terminals at 2, 3 and 6 ohm from a hub, with 7 ohm between two of them
TIED = [("x__a1", "x__h", 2.0), ("x__a2", "x__h", 3.0), ("x__a3", "x__h", 6.0), ("x__a1", "x__a2", 7.0),
        ("x__h", "x__b", 0.5)]

CASES = {
    "series": (SERIES, {"x__a"}, {"x__b"}, 3.0),
    "parallel": (PARALLEL, {"x__a"}, {"x__b"}, 1 / (1 / 2 + 1 / 3 + 1 / 2.5)),
    "bridge": (BRIDGE, {"x__a"}, {"x__b"}, BRIDGE_OHM),
    "tied": (TIED, {"x__a1", "x__a2", "x__a3"}, {"x__b"}, 1 / (1 / 2 + 1 / 3 + 1 / 6) + 0.5),
}


def run(path: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "sg13cells.measure.wires", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("name", CASES)
@pytest.mark.parametrize("swapped", [False, True], ids=["forward", "reverse"])
def test_hand_networks(name, swapped):
    resistors, first, second, expected = CASES[name]
    if swapped:
        first, second = second, first
    ohms, solved = effective_resistance(resistors, "x", first, second)
    print(f"wires: {name}: {ohms:.6f} ohm from {solved} resistors, {expected:.6f} by hand")

    assert ohms == pytest.approx(expected, rel=1e-12)
    assert solved == len(resistors)


def test_bridge_is_not_series_parallel():
    without_cross = effective_resistance(BRIDGE[:4], "x", {"x__a"}, {"x__b"})[0]
    print(f"wires: bridge {BRIDGE_OHM:.6f} ohm, {without_cross:.6f} ohm without the 5 ohm")

    assert without_cross == pytest.approx((1 + 3) * (2 + 4) / (1 + 2 + 3 + 4))
    assert not np.isclose(without_cross, BRIDGE_OHM)


def test_shared_node_is_zero():
    ohms, solved = effective_resistance(SERIES, "x", {"x__a", "x__m"}, {"x__m"})
    print(f"wires: shared node gives {ohms} ohm")

    assert (ohms, solved) == (0.0, 0)


def test_other_nets_and_floating_pieces_are_left_out():
    others = [("y__a", "x__b", 0.01), ("y", "y__b", 0.01), ("xy__a", "x__a", 0.01), ("x__f1", "x__f2", 0.01)]
    ohms, solved = effective_resistance(SERIES + others, "x", {"x__a"}, {"x__b"})
    print(f"wires: series with foreign and floating resistors, {ohms} ohm from {solved} resistors")

    assert ohms == pytest.approx(3.0)
    assert solved == len(SERIES)


def test_net_name_case_does_not_matter():
    upper = [(a.upper(), b.upper(), ohms) for a, b, ohms in BRIDGE]
    ohms, _ = effective_resistance(upper, "x", {"x__a"}, {"X__B"})
    print(f"wires: bridge in upper case, {ohms:.6f} ohm")

    assert ohms == pytest.approx(BRIDGE_OHM)


@pytest.mark.parametrize("resistors, net, first, second, reason", [
    (SERIES, "z", {"z__a"}, {"z__b"}, "net z: no resistor with both ends on pieces"),
    (SERIES + [("x__a", "x__b", 0.0)], "x", {"x__a"}, {"x__b"}, "x__a-x__b 0 are not of positive finite ohms"),
    (SERIES, "x", set(), {"x__b"}, "no A terminals"),
    (SERIES, "x", {"x__a"}, set(), "no B terminals"),
    (SERIES, "x", {"x__a"}, {"y__b"}, "y__b are not pieces of the net"),
    (SERIES + [("x__c", "x__d", 1.0)], "x", {"x__a"}, {"x__d"}, "reach no B terminal"),
    (SERIES + [("x__c", "x__d", 1.0)], "x", {"x__a", "x__c"}, {"x__b"}, "A terminals x__c reach no B terminal"),
    (SERIES + [("x__c", "x__d", 1.0)], "x", {"x__a"}, {"x__b", "x__d"}, "B terminals x__d reach no A terminal"),
], ids=["missing_net", "zero_ohm", "empty_first", "empty_second", "foreign_terminal", "disconnected", "stray_first",
        "stray_second"])
def test_undecided_resistance_fails(resistors, net, first, second, reason):
    with pytest.raises(WireError) as error:
        effective_resistance(resistors, net, first, second)
    print(f"wires: {error.value}")

    assert reason in str(error.value)


def test_small_netlist(capsys):
    status = main([str(SMALL)])
    printed = capsys.readouterr()
    print(f"wires: small.spice: {printed.out.strip()} / {printed.err.strip()}")

    assert status == 0, printed.err
    figures = {name: float(value) for name, value in FIGURE.findall(printed.out)}
    assert figures == pytest.approx({"x_wire_ohm": 1.5, "out_wire_ohm": 0.4, "ld_wire_ohm": 0.5})
    assert "X: 4 resistors, 2 drain and 2 C_o top nodes" in printed.err
    assert "LD: 6 resistors, 5 bottom plate and 1 port nodes" in printed.err


def test_continuations_joined():
    netlist = read(SMALL)
    print(f"wires: small.spice holds {len(netlist.resistors)} resistors and {len(netlist.devices)} devices")

    assert ("x", "x__label1xt3", 2.0) in netlist.resistors
    assert ("sg13_lv_nmos", ["vss", "gn", "x__label1xt1", "vss"]) in netlist.devices


def test_cli_prints_only_figures():
    result = run(SMALL)
    print(f"wires: {result.stderr.strip()}")

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in FIGURE.findall(result.stdout)] == ["x_wire_ohm", "out_wire_ohm", "ld_wire_ohm"]
    assert len(result.stdout.splitlines()) == 3


# make netlists the measurement cannot read or decide
def missing(tmp_path):
    return tmp_path / "absent.spice"


def random_bytes(tmp_path):
    path = tmp_path / "random.spice"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    return path


def garbled_text(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("".join(line[::-1] + "\n" for line in SMALL.read_text().splitlines()))
    return path


def resistor_without_value(tmp_path):
    return edited(tmp_path, "Rw9 OUT__label3xn0 OUT 0.2", "Rw9 OUT__label3xn0 OUT")


def resistor_with_word(tmp_path):
    return edited(tmp_path, "Rw9 OUT__label3xn0 OUT 0.2", "Rw9 OUT__label3xn0 OUT ohms")


def resistor_negative(tmp_path):
    return edited(tmp_path, "Rw9 OUT__label3xn0 OUT 0.2", "Rw9 OUT__label3xn0 OUT -0.2")


def capacitor_short(tmp_path):
    return edited(tmp_path, "Cw1 LD VSS 3f", "Cw1 LD VSS")


def mos_short(tmp_path):
    return edited(tmp_path, "X1 x__label1xt0 gp VDD VDD", "X1 x__label1xt0 gp VDD")


def parameter_first(tmp_path):
    return edited(tmp_path, "l=8.1u w=8.1u\nX4", "l=8.1u w=8.1u LD\nX4")


def loose_continuation(tmp_path):
    path = tmp_path / "loose.spice"
    path.write_text("+ w=2u\n" + SMALL.read_text())
    return path


def second_subcircuit(tmp_path):
    return edited(tmp_path, ".ends uwb_pg", ".ends uwb_pg\n.subckt cap_cmim a b\nR1 a b 1\n.ends")


def without_resistors(tmp_path):
    path = tmp_path / "unextracted.spice"
    path.write_text("".join(line + "\n" for line in SMALL.read_text().splitlines() if not line.startswith(("R", "+ x"))))
    return path


def without_out(tmp_path):
    return edited(tmp_path, "Rw9 OUT__label3xn0 OUT 0.2", "Rw9 OUT__label3xn0 OUT__label3xn1 0.2")


def without_x(tmp_path):
    text = re.sub(r"(?<!\w)x(?=__|\s)", "q", SMALL.read_text(), flags=re.I)
    path = tmp_path / "without_x.spice"
    path.write_text(text)
    return path


def open_drain(tmp_path):
    return edited(tmp_path, "Rw1 x__label1xt1 x 1.0", "Rw1 x__label1xt1 x__label1xn9 1.0")


def open_ld(tmp_path):
    return edited(tmp_path, "Rw15 LD__label2xn0 LD 250m", "Rw15 LD__label2xn0 VSS 250m")


@pytest.mark.parametrize("make, reason", [
    (missing, "no such netlist"),
    (random_bytes, "not a"),
    (garbled_text, "cannot read"),
    (resistor_without_value, "cannot read 'Rw9 OUT__label3xn0 OUT'"),
    (resistor_with_word, "with a positive value"),
    (resistor_negative, "with a positive value"),
    (capacitor_short, "as Cname node node farads"),
    (mos_short, "sg13_lv_pmos with 3 terminals, not 4"),
    (parameter_first, "cannot read"),
    (loose_continuation, "continuation line with no line to continue"),
    (second_subcircuit, "a second .subckt"),
    (without_resistors, "no resistors"),
    (without_out, "no node OUT"),
    (without_x, "net X has no pieces"),
    (open_drain, "drain terminals x__label1xt1 reach no C_o top terminal"),
    (open_ld, "ld__label2xt5 reach no port terminal"),
], ids=lambda item: getattr(item, "__name__", None))
def test_undecided_netlist_fails(make, reason, tmp_path):
    result = run(make(tmp_path))
    print(f"wires: {make.__name__}: {result.stderr.strip()}")

    assert result.returncode == 1
    assert reason in result.stderr
    assert not FIGURE.findall(result.stdout)
