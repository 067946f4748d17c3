"""uwb_pg parts from the design file"""

import re
from pathlib import Path

from .. import design as design_file
from ..primitives import cmim_array, delay_chain, inverter, mos, nand2, nor2, ntap_ring, ptap_ring, trim_load

# lobes in firing order: (device table, polarity, gate, tap buffers feeding the gate)
LOBES = [("mp1", "pmos", "nand2", 0), ("mn1", "nmos", "nor2", 1), ("mp2", "pmos", "nand2", 2),
         ("mn2", "nmos", "nor2", 3)]

# the design keys behind a generator argument of another name
KEYS = {"caps": {"w": ("unit_um",), "l": ("unit_um",), "units": ("c_o_units", "c_d_units")}}
ARGUMENT = re.compile(r"(\w+) = ")


def made(table: str, size: dict, path: Path, generate):
    """The cell that generate draws from one table's sizes. A size the generator refuses fails naming the
    design file, the table and the key, ahead of the generator's own reason."""
    try:
        return generate()
    except design_file.DesignError:
        raise
    except ValueError as error:
        match = ARGUMENT.match(str(error))
        name = match[1] if match else None
        keys = KEYS.get(table, {}).get(name) or ((name,) if name in size else tuple(size))
        values = ", ".join(f"{key} = {size[key]!r}" for key in keys)
        raise design_file.DesignError(f"{design_file.shown(path)}: [{table}] {values}: {error}") from error


def framed_load(trim: dict, stage: dict, path: Path):
    """The trim load in the delay stage's rows. A load that does not fit them fails naming both tables, since the
    stage's widths set the frame."""
    try:
        return trim_load.make(**trim, frame_wn=stage["wn"], frame_wp=stage["wp"], name="uwb_pg_trim_load")
    except ValueError as error:
        text = str(error)
        for frame, key, device in (("frame_wn", "ws", "wn"), ("frame_wp", "wc", "wp")):
            if f"{frame} =" in text:
                reason = text.split(": ", 1)[1] if ": " in text else text
                raise design_file.DesignError(
                    f"{design_file.shown(path)}: [trim_load] {key} = {trim[key]!r} with [delay] {device} = "
                    f"{stage[device]!r}: {reason}; each trim load sits in its delay stage's rows, so narrow "
                    f"[trim_load] {key} or widen [delay] {device}") from error
        raise


def parts(design: dict, path: Path = design_file.DESIGN) -> dict:
    """The primitive cells of the block, named uwb_pg_PART, from the design's sizes; path names the design
    file in messages."""
    cells = {}

    # buffers, and the delay line with a trim load on every tap and on the tail
    for part in ("buffer", "tap_buffer"):
        size = design_file.sizes(design, part, ("wn", "wp", "l", "nf"), path)
        cells[part] = made(part, size, path, lambda: inverter.make(**size, name=f"uwb_pg_{part}"))
    size = design_file.sizes(design, "delay", ("stages", "wn", "wp", "l", "nf"), path)
    stage = {key: size[key] for key in ("wn", "wp", "l", "nf")}

    # Check the stage's sizes ahead of the load, which takes them as its frame, so that a bad stage size is
    # named in [delay].
    made("delay", size, path, lambda: inverter.make(**stage))
    trim = design_file.sizes(design, "trim_load", ("bits", "ws", "wc", "l"), path)
    load = made("trim_load", trim, path, lambda: framed_load(trim, size, path))
    cells["delay"] = made("delay", size, path, lambda: delay_chain.make(**size, name="uwb_pg_delay", load=load))

    # shaping gates
    for part, maker in (("nand2", nand2), ("nor2", nor2)):
        size = design_file.sizes(design, part, ("wn", "wp", "l"), path)
        cells[part] = made(part, size, path, lambda: maker.make(**size, name=f"uwb_pg_{part}"))

    # shaping devices, each in the ring of its bulk
    for part, kind, _, _ in LOBES:
        size = design_file.sizes(design, part, ("w", "l", "nf"), path)
        rail = "VDD" if kind == "pmos" else "VSS"
        ring = ntap_ring if kind == "pmos" else ptap_ring
        cells[part] = made(part, size, path, lambda: ring.surround(mos.make(kind, **size, bulk=rail), rail,
                                                                   name=f"uwb_pg_{part}"))

    # C_o (A, X to N) and C_d (B, OUT to N) in one array
    caps = design_file.sizes(design, "caps", ("unit_um", "c_o_units", "c_d_units"), path)
    cells["caps"] = made("caps", caps, path, lambda: cmim_array.make(w=caps["unit_um"], l=caps["unit_um"],
                                                                     units=(caps["c_o_units"], caps["c_d_units"]),
                                                                     name="uwb_pg_caps"))
    return cells
