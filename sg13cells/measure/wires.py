"""Wire resistance of uwb_pg nets"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .vectors import VectorError, report, significant

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos"}
MIM_MODEL = "cap_cmim"
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WireError(VectorError):
    """The netlist cannot decide the resistance of a wire."""


@dataclass
class Netlist:
    """Node names in lower case, as ngspice reads them. Each resistor is (node, node, ohms) and each device
    instance (model, nodes)."""

    resistors: list[tuple[str, str, float]]
    devices: list[tuple[str, list[str]]]
    nodes: set[str]


def is_piece(node: str, net: str) -> bool:
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def value_of(token: str) -> float | None:
    match = NUMBER.fullmatch(token.lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text: str, path: Path) -> list[tuple[int, str]]:
    """Numbered lines with continuations joined, without comments and blank lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WireError(f"{path}:{number}: continuation line with no line to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {stripped[1:]}")
            continue
        lines.append((number, stripped))
    return lines


def split_element(line: str) -> tuple[list[str], dict[str, str]] | None:
    """Positional fields and key=value parameters of an element line, or None when a positional field follows
    a parameter or a parameter is malformed."""
    positional, parameters = [], {}
    for token in re.sub(r"\s*=\s*", "=", line).split():
        if "=" not in token:
            if parameters:
                return None
            positional.append(token.lower())
            continue
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            return None
        parameters[key.lower()] = value
    return positional, parameters


def read(path: Path) -> Netlist:
    """Resistors and device instances of a flat netlist. An R, C or X line that cannot be read fails."""
    if not path.is_file():
        raise WireError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise WireError(f"{path}: not a readable text netlist ({type(error).__name__})") from error
    if "\0" in text:
        raise WireError(f"{path}: not a text netlist (it holds NUL bytes)")

    resistors, devices, nodes = [], [], set()
    subcircuits = 0
    for number, line in logical_lines(text, path):
        kind = line[0].lower()
        where = f"{path}:{number}"

        # count subcircuits
        # A second definition would put its own local nodes among the top cell's, so it fails.
        if line.lower().startswith(".subckt"):
            subcircuits += 1
            if subcircuits > 1:
                raise WireError(f"{where}: a second .subckt; the measurement needs a flat netlist")
            continue
        if kind not in "rcx":
            continue

        # read the element
        fields = split_element(line)
        if fields is None:
            raise WireError(f"{where}: cannot read '{line}'")
        positional, _ = fields
        if kind == "r":
            ohms = value_of(positional[3]) if len(positional) == 4 else None
            if ohms is None or not (math.isfinite(ohms) and ohms > 0):
                raise WireError(f"{where}: cannot read '{line}' as Rname node node ohms with a positive value")
            resistors.append((positional[1], positional[2], ohms))
            nodes.update(positional[1:3])
        elif kind == "c":
            farads = value_of(positional[3]) if len(positional) == 4 else None
            if farads is None or not math.isfinite(farads):
                raise WireError(f"{where}: cannot read '{line}' as Cname node node farads")
            nodes.update(positional[1:3])
        else:
            if len(positional) < 3:
                raise WireError(f"{where}: cannot read '{line}' as Xname nodes model")
            model, terminals = positional[-1], positional[1:-1]
            wanted = 4 if model in MOS_MODELS else 2 if model == MIM_MODEL else len(terminals)
            if len(terminals) != wanted:
                raise WireError(f"{where}: {model} with {len(terminals)} terminals, not {wanted}")
            devices.append((model, terminals))
            nodes.update(terminals)

    if not resistors:
        raise WireError(f"{path}: no resistors; extract the layout with wire resistance")
    return Netlist(resistors, devices, nodes)


def effective_resistance(resistors, net: str, first, second,
                         kinds: tuple[str, str] = ("A", "B")) -> tuple[float, int]:
    """Resistance in ohms of net between the node sets first and second, and the count of resistors solved.

    Every node of first is tied together, and so is every node of second. The net's own resistors (both ends
    pieces of net) are solved as a network with first at 1 V and second at 0 V, and the result is 1 V over the
    current that leaves first. Sets that share a node give 0. The net must have resistors, both sets must
    be pieces of the net and not empty, and each terminal must reach the other set through the net's resistors.
    kinds names the two sets in errors.
    """
    net = net.lower()
    first, second = {node.lower() for node in first}, {node.lower() for node in second}
    wires = [(a.lower(), b.lower(), ohms) for a, b, ohms in resistors if is_piece(a, net) and is_piece(b, net)]

    # check the net and the sets
    if not wires:
        raise WireError(f"net {net}: no resistor with both ends on pieces of the net")
    bad = sorted(f"{a}-{b} {ohms:g}" for a, b, ohms in wires if not (math.isfinite(ohms) and ohms > 0))
    if bad:
        raise WireError(f"net {net}: resistors {', '.join(bad)} are not of positive finite ohms")
    for terminals, kind in zip((first, second), kinds):
        if not terminals:
            raise WireError(f"net {net}: no {kind} terminals")
        strangers = sorted(node for node in terminals if not is_piece(node, net))
        if strangers:
            raise WireError(f"net {net}: {kind} terminals {', '.join(strangers)} are not pieces of the net")
    if first & second:
        return 0.0, 0

    # group the pieces that the wires join
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in wires:
        parent[root(a)] = root(b)

    # fail on a terminal that reaches none of the other set
    for terminals, others, kind, other_kind in ((first, second, *kinds), (second, first, *reversed(kinds))):
        reached = {root(node) for node in others}
        stray = sorted(node for node in terminals if root(node) not in reached)
        if stray:
            shown = ", ".join(stray[:6]) + (f" and {len(stray) - 6} more" if len(stray) > 6 else "")
            raise WireError(f"net {net}: {kind} terminals {shown} reach no {other_kind} terminal "
                            f"through the net's resistors")

    # number the nodes, each set tied into one
    # Pieces in groups without a terminal float, carry no current and would make the matrix singular, so
    # they are dropped. Every kept group holds terminals of both sets, so the solve below is regular.
    kept = {root(node) for node in first | second}
    index = {node: 0 for node in first} | {node: 1 for node in second}
    size = 2
    for a, b, _ in wires:
        for node in (a, b):
            if root(node) in kept and node not in index:
                index[node] = size
                size += 1

    # build the conductance matrix
    conductance = np.zeros((size, size))
    solved = 0
    for a, b, ohms in wires:
        if root(a) not in kept:
            continue
        solved += 1
        if index[a] == index[b]:
            continue
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # solve with first at 1 V and second at 0 V
    try:
        inner = np.linalg.solve(conductance[2:, 2:], -conductance[2:, 0])
    except np.linalg.LinAlgError as error:
        raise WireError(f"net {net}: singular resistor network ({error})") from error
    current = conductance[0, 0] + conductance[0, 2:] @ inner
    if not (math.isfinite(current) and current > 0):
        raise WireError(f"net {net}: no current flows from the {kinds[0]} to the {kinds[1]} terminals")
    return 1 / current, solved


def measure(path: Path) -> dict[str, float]:
    netlist = read(path)

    # pick the terminals
    mos = [terminals for model, terminals in netlist.devices if model in MOS_MODELS]
    plates = [terminals for model, terminals in netlist.devices if model == MIM_MODEL]
    drains = {node for terminals in mos for node in (terminals[0], terminals[2]) if is_piece(node, "x")}
    holding_tops = {node for node, _ in plates if is_piece(node, "x")}
    output_tops = {node for node, _ in plates if is_piece(node, "out")}
    bottoms = {node for _, node in plates if is_piece(node, "ld")}
    for net in ("x", "out", "ld"):
        if not any(is_piece(node, net) for node in netlist.nodes):
            raise WireError(f"{path}: net {net.upper()} has no pieces")
    for port in ("out", "ld"):
        if port not in netlist.nodes:
            raise WireError(f"{path}: no node {port.upper()}")

    # solve each net
    figures = {}
    for net, first, second, kinds in (("x", drains, holding_tops, ("drain", "C_o top")),
                                      ("out", output_tops, {"out"}, ("C_d top", "port")),
                                      ("ld", bottoms, {"ld"}, ("bottom plate", "port"))):
        ohms, solved = effective_resistance(netlist.resistors, net, first, second, kinds)
        print(f"wires: {net.upper()}: {solved} resistors, {len(first)} {kinds[0]} and {len(second)} {kinds[1]} nodes",
              file=sys.stderr)
        figures[f"{net}_wire_ohm"] = significant(ohms)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.wires",
                                     description="effective wire resistance of the nets X, OUT and LD of uwb_pg, "
                                                 "from a flat netlist extracted with wire resistance")
    parser.add_argument("netlist", type=Path, help="SPICE netlist written by Magic")
    args = parser.parse_args(argv)

    return report("wires", lambda: measure(args.netlist))


if __name__ == "__main__":
    sys.exit(main())
