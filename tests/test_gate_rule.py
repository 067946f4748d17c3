"""Shaping-gate wiring against an event model of the taps"""

import itertools

import pytest

PERIOD = 200
HIGH = PERIOD // 2
TAU = 7
PAIRS = [(0, 1), (1, 3), (2, 5)]


def tap(k: int, t: int) -> int:
    """Tap k of a non-inverting delay line: the clock delayed by k x TAU; the clock rises at t = 0."""
    return int((t - k * TAU) % PERIOD < HIGH)


def active_windows(gate: str, first, second) -> list[tuple[int, int]]:
    """Start and end of each stretch in one period where the gate drives its shaping device on."""
    def on(t):
        a, b = first(t), second(t)
        return (a and b) if gate == "nand" else (not a and not b)

    # step from a point where the gate is off, so that no window wraps
    start = next(t for t in range(PERIOD) if not on(t))
    windows, opened = [], None
    for t in range(start, start + PERIOD + 1):
        if on(t) and opened is None:
            opened = t
        elif not on(t) and opened is not None:
            windows.append((opened % PERIOD, (opened % PERIOD) + t - opened))
            opened = None
    return sorted(windows)


def wiring(i: int, j: int, invert_i: bool, invert_j: bool):
    def first(t):
        return 1 - tap(i, t) if invert_i else tap(i, t)

    def second(t):
        return 1 - tap(j, t) if invert_j else tap(j, t)
    return first, second


# The rule: NAND2 (t_i, not t_j) and NOR2 (not t_i, t_j), j > i
RIGHT = {"nand": (False, True), "nor": (True, False)}


@pytest.mark.parametrize("gate", ["nand", "nor"])
@pytest.mark.parametrize("i, j", PAIRS)
def test_every_wiring_of_both_gates(gate, i, j):
    for invert_i, invert_j in itertools.product((False, True), repeat=2):
        windows = active_windows(gate, *wiring(i, j, invert_i, invert_j))
        name = f"{gate}({'not ' * invert_i}t{i}, {'not ' * invert_j}t{j})"
        print(f"{name}: on over {windows}")
        assert len(windows) == 1, f"{name} switches on {len(windows)} times a period"
        begin, end = windows[0]

        # the rule fires once, from i TAU to j TAU after the rising edge
        if (invert_i, invert_j) == RIGHT[gate]:
            assert (begin, end) == (i * TAU, j * TAU), name

        # its mirror fires the same pulse after the falling edge instead
        elif (invert_i, invert_j) == tuple(not x for x in RIGHT[gate]):
            assert (begin, end) == (HIGH + i * TAU, HIGH + j * TAU), name

        # the other two hold the device on for most of a clock phase
        else:
            assert end - begin >= HIGH - (j - i) * TAU, name
