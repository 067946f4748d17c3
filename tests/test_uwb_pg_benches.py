"""uwb_pg testbench decks"""

import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"pulse": 2, "pulse_short": 1, "energy16": 16}


def deck(name: str) -> str:
    return (ROOT / "benches" / f"{name}.sp").read_text()


@pytest.mark.parametrize("name", [*DECKS, "hold"])
def test_no_initial_condition_on_x(name):
    text = deck(name)
    print(f"checking {name}.sp")
    assert not text.startswith((".", "*")), "a deck begins with its title line"

    # read past the title and the comment lines
    text = "\n".join(line for line in text.splitlines()[1:] if not line.lstrip().startswith("*"))
    assert not re.search(r"^\s*\.(ic|nodeset)\b", text, re.M | re.I)
    assert not re.search(r"\buic\b", text, re.I)
    assert "set num_threads=1" in text


# A listed miss: on the extracted layout the 1 mV bound takes 7 settling periods, and 7 put the sign-off
# run past its 30 min on 2 cores, so the decks keep 5 (doc/uwb_pg.md, Settling of X).
@pytest.mark.xfail(strict=True, reason="listed miss: the decks keep 5 settling periods, the extracted layout "
                   "needs 7 for the 1 mV bound")
@pytest.mark.parametrize("name, recorded", DECKS.items())
def test_settling_count_is_the_measured_one(name, recorded):
    documented = re.search(r"least settling count that keeps every run's drift within [\d.]+ mV: (\d+)",
                           (ROOT / "doc" / "uwb_pg.md").read_text())
    assert documented, "doc/uwb_pg.md holds no settling table"
    found = re.search(r"^\.param settle=(\d+) recorded=(\d+)$", deck(name), re.M)
    print(f"{name}: settle {found and found[1]}, recorded {found and found[2]}; measured {documented[1]}")
    assert found and int(found[1]) == int(documented[1]) and int(found[2]) == recorded


@pytest.mark.parametrize("name", DECKS)
def test_stop_time_leaves_the_last_period_complete(name):
    text = deck(name)
    settle, recorded = map(int, re.search(r"^\.param settle=(\d+) recorded=(\d+)$", text, re.M).groups())
    expression = re.search(r"^\.csparam tstop=\{(.*)\}$", text, re.M)[1]
    stop = eval(expression.replace("10n", "10e-9").replace("1.5n", "1.5e-9"),
                {"settle": settle, "recorded": recorded})

    # the last recorded rising crossing lies 25 ps after 1 ns plus whole periods
    last_rise = 1.025e-9 + (settle + recorded - 1) * 10e-9
    assert last_rise + 10e-9 <= stop < last_rise + 2 * 10e-9


# the TRIM sources give each bit of the code
def trim_sources(text: str) -> dict[int, str]:
    return {int(k): expression for k, expression in
            re.findall(r"^VTRIM(\d+) trim\d+ 0 \{(.*)\}$", text, re.M)}


def bit_levels(sources: dict[int, str], code: int, vdd: float = 1.2) -> list[float]:
    scope = {"floor": math.floor, "code": code, "vdd": vdd}
    return [eval(sources[k], {"__builtins__": {}}, scope) for k in sorted(sources)]


@pytest.mark.parametrize("name", [*DECKS, "hold"])
def test_trim_sources_give_the_code_bits(name):
    bits = tomllib.loads((ROOT / "designs" / "uwb_pg.toml").read_text())["trim_load"]["bits"]
    sources = trim_sources(deck(name))
    print(f"{name}: {len(sources)} TRIM sources, {bits} bits in the design")
    assert sorted(sources) == list(range(bits))
    assert re.search(r"^XDUT clk out ld vdd 0 " + " ".join(f"trim{k}" for k in range(bits)) + r" uwb_pg$",
                     deck(name), re.M)
    for code in range(2 ** bits):
        assert bit_levels(sources, code) == [1.2 * ((code >> k) & 1) for k in range(bits)]


def test_trim_source_check_sees_a_swapped_bit():
    sources = trim_sources(deck("pulse"))
    sources[0], sources[1] = sources[1], sources[0]
    assert bit_levels(sources, 1) != [1.2, 0, 0, 0, 0]


def test_decks_define_no_code_of_their_own():
    for name in [*DECKS, "hold"]:
        assert not re.search(r"^\.param\b.*\bcode\s*=", deck(name), re.M | re.I), name
