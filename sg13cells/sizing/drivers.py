"""Shaping-gate study of uwb_pg: the pulse bench on the schematic netlist, with the trim at a given code, for
the design file with one round's changes to the gates and shaping devices, at a few corners"""

import argparse
import copy
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from . import delay

COMMAND = "python -m sg13cells.sizing.drivers"
RUNS = design_file.ROOT / "build" / "runs" / "drivers"

# the tables a change may name, and their keys
CHANGEABLE = {
    "tap_buffer": ("wn", "wp"),
    "nand2": ("wn", "wp"),
    "nor2": ("wn", "wp"),
    "mp1": ("nf",), "mp2": ("nf",), "mn1": ("nf",), "mn2": ("nf",),
}

# Round 2 (doc/sizing.md, Drivers): the gates' widths with the trim at the extracted netlist's code. Each change
# names the NAND2 whole, so that the table does not move with the design file's own NAND2; what a change leaves
# out is the design file's. A NAND2 or NOR2 finger is at most 10 um wide, and the NOR2's pmos is there already.
ROUND_2 = (
    ("round 1: NAND2 nmos 8, pmos 6", {"nand2": {"wn": 8.0, "wp": 6.0}}),
    ("NAND2 nmos 10", {"nand2": {"wn": 10.0, "wp": 7.5}}),
    ("NAND2 nmos 10, pmos 6", {"nand2": {"wn": 10.0, "wp": 6.0}}),
    ("NAND2 nmos 10, pmos 5", {"nand2": {"wn": 10.0, "wp": 5.0}}),
    ("NAND2 nmos 10, pmos 4; NOR2 nmos 2.5", {"nand2": {"wn": 10.0, "wp": 4.0}, "nor2": {"wn": 2.5}}),
    ("NAND2 nmos 10, pmos 6; NOR2 nmos 3", {"nand2": {"wn": 10.0, "wp": 6.0}, "nor2": {"wn": 3.0}}),
    ("NAND2 nmos 10, pmos 7.5; NOR2 nmos 5", {"nand2": {"wn": 10.0, "wp": 7.5}, "nor2": {"wn": 5.0}}),
    ("NAND2 nmos 10, pmos 6; MP2 15 fingers", {"nand2": {"wn": 10.0, "wp": 6.0}, "mp2": {"nf": 15}}),
    ("NAND2 nmos 10, pmos 7.5; MN1 16 fingers", {"nand2": {"wn": 10.0, "wp": 7.5}, "mn1": {"nf": 16}}),
    ("NAND2 nmos 10, pmos 7.5; tap buffer 5/10", {"nand2": {"wn": 10.0, "wp": 7.5},
                                                  "tap_buffer": {"wn": 5.0, "wp": 10.0}}),
)
CORNERS = ("tt", "ss_bcs_hot")


class StudyError(Exception):
    """A change names what the study does not change, or a run gave no figure."""


@dataclass
class Row:
    label: str
    corner: str
    fpeak_ghz: float
    vpp_mv: float
    energy_pj: float


def changed(design: dict, changes: dict) -> dict:
    """A copy of the design with the changes made; a table or key outside CHANGEABLE fails."""
    result = copy.deepcopy(design)
    for table, values in changes.items():
        if table not in CHANGEABLE:
            raise StudyError(f"the study does not change [{table}]")
        if table not in result:
            raise StudyError(f"the design file has no [{table}]")
        for key, value in values.items():
            if key not in CHANGEABLE[table]:
                raise StudyError(f"the study does not change [{table}] {key}")
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise StudyError(f"[{table}] {key} = {value!r} is not a number")
            result[table][key] = value
    return result


def study(design: dict, code: int, rounds=ROUND_2, corners=CORNERS, workers: int = 4) -> list[Row]:
    found = delay.corners(code=code)
    missing = [name for name in corners if name not in found]
    if missing:
        raise StudyError(f"no corner {', '.join(missing)} in the specification")
    jobs, labels = [], {}
    for k, (label, changes) in enumerate(rounds):
        variant = changed(design, changes)
        for corner in corners:
            name = f"v{k:02d}_{corner}"
            jobs.append((name, variant, found[corner]))
            labels[name] = label
    rows = []
    for result in delay.simulate(jobs, workers, runs=RUNS):
        figures = result.figures
        rows.append(Row(labels[result.name], result.corner, figures["fpeak_ghz"], figures["vpp_mv"],
                        figures["energy_pj"]))
    return rows


def table(rows: list[Row], corners=CORNERS) -> str:
    """One line a change: fpeak, vpp and energy at each corner."""
    labels = list(dict.fromkeys(row.label for row in rows))
    by = {(row.label, row.corner): row for row in rows}
    head = ["change"] + [f"{c} {what}" for c in corners for what in ("fpeak (GHz)", "vpp (mV)", "energy (pJ)")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for label in labels:
        cells = [label]
        for corner in corners:
            row = by.get((label, corner))
            if row is None:
                raise StudyError(f"no run of '{label}' at {corner}")
            cells += [f"{row.fpeak_ghz:.3f}", f"{row.vpp_mv:.1f}", f"{row.energy_pj:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="the trim code of every run")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--doc", type=Path, help="put the table between this command's markers in a document")
    parser.add_argument("--run", default="", help="the run line printed above the table")
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        rows = study(design, args.code, workers=args.workers)
        text = table(rows)
    except (StudyError, delay.SizingError, design_file.DesignError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.doc:
        run = f"Run: {args.run}.\n\n" if args.run else ""
        design_file.write_doc_part(COMMAND, f"{run}{text}", args.doc)
        print(f"wrote the table into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
