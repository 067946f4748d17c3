"""Parasitic capacitance of an extracted MIM array"""

import argparse
import math
import sys
from pathlib import Path

from .vectors import VectorError, report, significant
from .wires import MIM_MODEL, logical_lines, split_element, value_of

# Magic's name for the substrate under a cell with no tap
SUBSTRATE = {"untied_substrate", "0"}


class ParasiticError(VectorError):
    """The netlist does not hold an array that the measurement can read."""


def read(path: Path) -> tuple[list[str], dict[str, list[float]], dict[frozenset, float]]:
    """Ports of the array's subcircuit, the drawn area and perimeter (um2, um) of each active unit by its top
    port, and the capacitance in F between each pair of nodes, substrate named 'substrate'."""
    if not path.is_file():
        raise ParasiticError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise ParasiticError(f"{path}: not a readable text netlist ({type(error).__name__})") from error

    ports, units, coupling = None, {}, {}
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        lowered = line.lower()

        # take the ports of the one subcircuit
        if lowered.startswith(".subckt"):
            if ports is not None:
                raise ParasiticError(f"{where}: a second .subckt; the measurement needs one flat array")
            ports = lowered.split()[2:]
            if "n" not in ports:
                raise ParasiticError(f"{where}: no port N among {' '.join(ports)}")
            continue
        if lowered[0] not in "cx":
            continue
        if ports is None:
            raise ParasiticError(f"{where}: an element before the .subckt line")

        fields = split_element(line)
        if fields is None:
            raise ParasiticError(f"{where}: cannot read '{line}'")
        positional, parameters = fields

        # count the active units and their drawn size
        if lowered[0] == "x":
            if positional[-1] != MIM_MODEL:
                raise ParasiticError(f"{where}: {positional[-1]} is not a MIM unit")
            if len(positional) != 4:
                raise ParasiticError(f"{where}: cannot read '{line}' as Xname top bottom {MIM_MODEL}")
            top, bottom = positional[1:3]
            sides = [value_of(parameters.get(key, "")) for key in ("w", "l")]
            if None in sides or not all(math.isfinite(side) and side > 0 for side in sides):
                raise ParasiticError(f"{where}: no positive w and l on '{line}'")
            if bottom != "n" or top not in ports:
                raise ParasiticError(f"{where}: a unit from {top} to {bottom}, not from a port to N")
            if top != "n":
                w, l = (side * 1e6 for side in sides)
                units.setdefault(top, []).append((w * l, 2 * (w + l)))
            continue

        # add up the capacitance between two nodes
        farads = value_of(positional[3]) if len(positional) == 4 else None
        if farads is None or not (math.isfinite(farads) and farads >= 0):
            raise ParasiticError(f"{where}: cannot read '{line}' as Cname node node farads")
        nodes = ["substrate" if node in SUBSTRATE else node for node in positional[1:3]]
        strangers = [node for node in nodes if node != "substrate" and node not in ports]
        if strangers:
            raise ParasiticError(f"{where}: node {', '.join(strangers)} is neither a port nor the substrate")
        if nodes[0] == nodes[1]:
            raise ParasiticError(f"{where}: a capacitor from {nodes[0]} to itself")
        pair = frozenset(nodes)
        coupling[pair] = coupling.get(pair, 0.0) + farads

    if ports is None:
        raise ParasiticError(f"{path}: no .subckt line")
    if not units:
        raise ParasiticError(f"{path}: no active {MIM_MODEL} unit")
    unused = sorted(set(ports) - set(units) - {"n"})
    if unused:
        raise ParasiticError(f"{path}: port {', '.join(unused)} has no MIM unit")
    return ports, units, coupling


def measure(path: Path) -> dict[str, float]:
    from ..sizing.differentiator import kit_values

    ports, units, coupling = read(path)
    tops = [port for port in ports if port in units]
    area, perimeter = kit_values()

    def between(a: str, b: str) -> float:
        return coupling.get(frozenset((a, b)), 0.0) * 1e15

    # substrate and top-to-top capacitance
    figures = {"n_substrate_ff": significant(between("n", "substrate"))}
    for top in tops:
        figures[f"{top}_substrate_ff"] = significant(between(top, "substrate"))
    for k, first in enumerate(tops):
        for second in tops[k + 1:]:
            figures[f"{first}_{second}_ff"] = significant(between(first, second))

    # routing of each capacitor, which the extraction puts between its top and N
    per_unit = {top: between(top, "n") / len(units[top]) for top in tops}
    for top in tops:
        figures[f"{top}_units"] = len(units[top])
        figures[f"{top}_routing_ff"] = significant(between(top, "n"))
        figures[f"{top}_routing_unit_ff"] = significant(per_unit[top])
        others = [per_unit[other] for other in tops if other != top]
        figures[f"{top}_shortfall_ff"] = significant(len(units[top]) * sum(others) / len(others) - between(top, "n"))

    # N to substrate as a share of the drawn capacitance, at the typical corner
    drawn = sum(area * a + perimeter * p for top in tops for a, p in units[top]) * 1e15
    print(f"mim_parasitics: {path.name}: {', '.join(f'{top.upper()} {len(units[top])}' for top in tops)} units, "
          f"{drawn:.2f} fF drawn at typical", file=sys.stderr)
    figures["drawn_ff"] = significant(drawn)
    figures["n_substrate_pct"] = significant(100 * between("n", "substrate") / drawn)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sg13cells.measure.mim_parasitics",
                                     description="capacitance of an extracted MIM array's nets to the substrate, "
                                                 "between its tops, and of its routing to N")
    parser.add_argument("netlist", type=Path, help="SPICE netlist written by signoff extract")
    args = parser.parse_args(argv)

    return report("mim_parasitics", lambda: measure(args.netlist))


if __name__ == "__main__":
    sys.exit(main())
