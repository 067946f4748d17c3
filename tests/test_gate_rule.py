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


# gate inputs in the block's netlist

def _block_lines():
    from sg13cells.blocks import uwb_pg

    text = uwb_pg.NETLIST.read_text()
    body = text.split(".subckt uwb_pg CLK", 1)[1].split(".ends uwb_pg", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def _taps(lines) -> dict[str, tuple[int, bool]]:
    """Each net reached from CLK through inverters and the delay line: (tap index, inverted against CLK)."""
    known = {"CLK": (-1, False)}
    changed = True
    while changed:
        changed = False
        for fields in lines:
            cell, nets = fields[-1], fields[1:-1]
            if cell in ("uwb_pg_buffer", "uwb_pg_tap_buffer") and nets[0] in known and nets[1] not in known:
                index, inverted = known[nets[0]]
                known[nets[1]] = (index, not inverted)
                changed = True
            elif cell == "uwb_pg_delay" and nets[0] in known and nets[1] not in known:
                # T_k sits k + 1 inverting stages after IN, the first of them the front dummy
                index, inverted = known[nets[0]]
                for k, net in enumerate(nets[1:-2]):
                    known[net] = (k, inverted != (k % 2 == 0))
                changed = True
    return known


def test_block_gates_follow_the_rule():
    lines = _block_lines()
    taps = _taps(lines)
    gates = [f for f in lines if f[-1] in ("uwb_pg_nand2", "uwb_pg_nor2") and f[0].startswith("Xg")]
    drives = {f[2]: f[-1] for f in lines if f[-1].startswith(("uwb_pg_mp", "uwb_pg_mn"))}
    assert len(gates) == 4, f"{len(gates)} shaping gates in the netlist"
    for fields in gates:
        name, (first, second, out), gate = fields[0], fields[1:4], fields[-1]
        (i, invert_i), (j, invert_j) = taps[first], taps[second]
        kind = "nand" if gate.endswith("nand2") else "nor"
        print(f"{name}: {kind}({'not ' * invert_i}t{i}, {'not ' * invert_j}t{j}) drives {drives[out]}")
        assert j > i, name
        assert (invert_i, invert_j) == RIGHT[kind], name
        assert drives[out].startswith("uwb_pg_mp" if kind == "nand" else "uwb_pg_mn"), name


def test_tap_tracing_sees_a_mirrored_gate():
    lines = _block_lines()
    swapped = [f[:1] + [f[2], f[1]] + f[3:] if f[0] == "Xgmn1" else f for f in lines]
    taps = _taps(swapped)
    fields = next(f for f in swapped if f[0] == "Xgmn1")
    (i, invert_i), (j, invert_j) = taps[fields[1]], taps[fields[2]]
    print(f"swapped Xgmn1: nor({'not ' * invert_i}t{i}, {'not ' * invert_j}t{j})")
    assert not (j > i and (invert_i, invert_j) == RIGHT["nor"])
