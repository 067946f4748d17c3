"""SG13G2 device templates"""

from dataclasses import dataclass
from math import ceil

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r
from .rules import nm

# Draw every shape in integer nm from rules.py; no kit PCell is used.
LIBNAME = "sg13cells"

# contacted gate pitch at minimum length, 510 nm
BASE_PITCH = nm(r.Gat_a) + 2 * nm(r.Cnt_f) + nm(r.Cnt_a)

# size S/D Activ around one contact
COLUMN_HALF = nm(r.Cnt_a) // 2 + nm(r.Cnt_c)
CONTACT_ACTIV = nm(r.Cnt_a) + 2 * nm(r.Cnt_c)

# size S/D Metal1 for a Via1
COLUMN_M1_WIDTH = nm(r.V1_a) + 2 * nm(r.V1_c)

# Contact the gates at the top, the gap side, so that a cell places an nmos as it is and a pmos mirrored (MX).
# Run S/D Metal1 150 nm past the Activ on the rail side, so that short columns meet the M1.d area rule.
COLUMN_M1_RAIL_SIDE = 150
COLUMN_M1_GAP_SIDE = nm(r.Cnt_c) - nm(r.M1_c1)
TIE_HEIGHT = CONTACT_ACTIV


def check_sizes(**sizes_um) -> None:
    """Fail on a size that is not a number of um, such as a string or a boolean, naming it."""
    for name, value in sizes_um.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} = {value!r}: a size is a number of um")


def _grid_check(name: str, value_um: float) -> int:
    try:
        return nm(value_um)
    except ValueError:
        raise ValueError(f"{name} = {value_um} um is not on the {r.GRID} um manufacturing grid") from None


@dataclass(frozen=True)
class MosGeometry:
    """Where every part of a multi-finger transistor lies, in template nm coordinates."""

    kind: str
    nf: int
    w: int              # finger width, nm
    l: int              # gate length, nm
    pitch: int          # gate pitch, a whole multiple of BASE_PITCH

    @property
    def dog_bone(self) -> bool:
        """A finger narrower than one contact, with wider S/D pads."""
        return self.w < CONTACT_ACTIV

    @property
    def height(self) -> int:
        """Activ height at the S/D columns."""
        return max(self.w, CONTACT_ACTIV)

    @property
    def channel_y(self) -> tuple[int, int]:
        """Bottom and top of the channel; a narrow finger is centred on its S/D pads."""
        bottom = 5 * ((self.height - self.w) // 10)
        return bottom, bottom + self.w

    def column_x(self, i: int) -> int:
        """Centre of S/D column i (0..nf)."""
        return BASE_PITCH // 2 + i * self.pitch

    def gate_x(self, j: int) -> tuple[int, int]:
        """Left and right edge of gate j (0..nf-1)."""
        centre = self.column_x(j) + self.pitch // 2

        # Round half the length down to 5 nm, so that an odd-step length keeps both edges on the grid.
        left = centre - 5 * (self.l // 10)
        return left, left + self.l

    @property
    def width(self) -> int:
        return self.column_x(self.nf) + BASE_PITCH // 2

    @property
    def contact_rows(self) -> list[int]:
        """Bottom y of each contact of an S/D column, centred in the Activ height."""
        step = nm(r.Cnt_a) + nm(r.Cnt_b)
        count = (self.height - CONTACT_ACTIV) // step + 1
        span = (count - 1) * step + nm(r.Cnt_a)
        first = 5 * ((self.height - span) // 10)
        return [first + k * step for k in range(count)]

    @property
    def via_centre_y(self) -> int:
        """Centre of the Via1 on a drain column: as near the gap side as the enclosures allow."""
        return self.column_m1_y[1] - nm(r.V1_c1) - nm(r.V1_a) // 2

    @property
    def column_m1_y(self) -> tuple[int, int]:
        return -COLUMN_M1_RAIL_SIDE, self.height - COLUMN_M1_GAP_SIDE


def min_pitch(w_nm: int, l_nm: int) -> int:
    """Smallest gate pitch that is a whole multiple of BASE_PITCH."""
    if w_nm >= CONTACT_ACTIV:
        raw = l_nm + 2 * nm(r.Cnt_f) + nm(r.Cnt_a)
    else:
        # keep dog-bone pads Gat.d from the gate
        raw = l_nm + 2 * (nm(r.Gat_d) + COLUMN_HALF)
    return ceil(raw / BASE_PITCH) * BASE_PITCH


def mos_geometry(kind: str, nf: int, w: float, l: float, pitch: int | None = None,
                 width_name: str = "w") -> MosGeometry:
    """Checked geometry of a transistor; w and l in um. Bad parameters raise ValueError naming them, the
    width by the caller's own name for it (width_name)."""
    # check kind, fingers and range
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be 'nmos' or 'pmos', not {kind!r}")
    if not isinstance(nf, (int, np.integer)) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r}: the number of fingers must be a whole number of at least 1")
    check_sizes(**{width_name: w, "l": l})
    if not r.MOS_W_MIN <= w <= r.MOS_W_MAX:
        raise ValueError(f"{width_name} = {w} um is outside the models' finger width range "
                         f"{r.MOS_W_MIN}..{r.MOS_W_MAX} um")
    if not r.MOS_L_MIN <= l <= r.MOS_L_MAX:
        raise ValueError(f"l = {l} um is outside the models' length range {r.MOS_L_MIN}..{r.MOS_L_MAX} um")

    # check the 5 nm grid
    w_nm = _grid_check(width_name, w)
    l_nm = _grid_check("l", l)

    # fit the gate pitch
    least = min_pitch(w_nm, l_nm)
    if pitch is None:
        pitch = least
    elif pitch < least or pitch % BASE_PITCH:
        raise ValueError(f"pitch = {pitch} nm: must be a multiple of {BASE_PITCH} nm and at least {least} nm")
    return MosGeometry(kind, int(nf), w_nm, l_nm, int(pitch))


def _rect(xy, layer, purpose="drawing"):
    return Rect(xy=np.array(xy), layer=[layer, purpose])


def mos_shapes(g: MosGeometry) -> dict:
    """Every drawn shape of the transistor, by name."""
    shapes = {}
    h = g.height
    y0, y1 = g.channel_y
    left_activ = g.column_x(0) - COLUMN_HALF
    right_activ = g.column_x(g.nf) + COLUMN_HALF

    # draw Activ, with pads for a dog bone
    if g.dog_bone:
        shapes["activ_channel"] = _rect([[g.column_x(0), y0], [g.column_x(g.nf), y1]], "Activ")
        for i in range(g.nf + 1):
            x = g.column_x(i)
            shapes[f"activ_pad{i}"] = _rect([[x - COLUMN_HALF, 0], [x + COLUMN_HALF, h]], "Activ")
    else:
        shapes["activ"] = _rect([[left_activ, 0], [right_activ, h]], "Activ")

    # draw the gates
    for j in range(g.nf):
        gl, gr = g.gate_x(j)
        shapes[f"gate{j}"] = _rect([[gl, y0 - nm(r.Gat_c)], [gr, h + nm(r.Gat_c)]], "GatPoly")

    # contact each S/D column on Metal1
    half_cont = nm(r.Cnt_a) // 2
    m1_bottom, m1_top = g.column_m1_y
    for i in range(g.nf + 1):
        x = g.column_x(i)
        for k, yc in enumerate(g.contact_rows):
            shapes[f"cont{i}_{k}"] = _rect([[x - half_cont, yc], [x + half_cont, yc + nm(r.Cnt_a)]], "Cont")
        shapes[f"m1_{i}"] = _rect([[x - COLUMN_M1_WIDTH // 2, m1_bottom], [x + COLUMN_M1_WIDTH // 2, m1_top]],
                                  "Metal1")

    # enclose a pmos in pSD and NWell
    if g.kind == "pmos":
        psd_bottom = min(-nm(r.pSD_c), y0 - nm(r.pSD_i))
        psd_top = max(h + nm(r.pSD_c), y1 + nm(r.pSD_i))
        shapes["psd"] = _rect([[left_activ - nm(r.pSD_c), psd_bottom], [right_activ + nm(r.pSD_c), psd_top]], "pSD")
        shapes["nwell"] = _rect([[left_activ - nm(r.NW_c), -nm(r.NW_c)], [right_activ + nm(r.NW_c), h + nm(r.NW_c)]],
                                "NWell")
    return shapes


def mos_pins(g: MosGeometry) -> dict:
    """S/D columns S0..S{nf} on Metal1 and gates G0..G{nf-1} on GatPoly."""
    # pin the S/D columns
    pins = {}
    m1_bottom, m1_top = g.column_m1_y
    for i in range(g.nf + 1):
        x = g.column_x(i)
        pins[f"S{i}"] = Pin(xy=np.array([[x - COLUMN_M1_WIDTH // 2, m1_bottom], [x + COLUMN_M1_WIDTH // 2, m1_top]]),
                            layer=["Metal1", "pin"], netname=f"S{i}")

    # pin the gates
    y0, _ = g.channel_y
    for j in range(g.nf):
        gl, gr = g.gate_x(j)
        pins[f"G{j}"] = Pin(xy=np.array([[gl, y0 - nm(r.Gat_c)], [gr, g.height + nm(r.Gat_c)]]),
                            layer=["GatPoly", "pin"], netname=f"G{j}")
    return pins


def _mos_params(kind, params) -> MosGeometry:
    return mos_geometry(kind, params["nf"], params["w"], params["l"], params.get("pitch"))


def mos_template(kind: str) -> UserDefinedTemplate:
    """Template of sg13_lv_nmos or sg13_lv_pmos. Parameters: nf, w (um, per finger), l (um), pitch (nm, optional)."""

    def bbox(params):
        g = _mos_params(kind, params)
        return np.array([[0, 0], [g.width, g.height]])

    def pins(params):
        return mos_pins(_mos_params(kind, params))

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        g = _mos_params(kind, params)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=mos_cell_name(g), xy=np.array([0, 0]),
            native_elements=mos_shapes(g), shape=shape, pitch=pitch,
            unit_size=[g.width, g.height], pins=mos_pins(g), transform=transform, params=dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=f"sg13_lv_{kind}")


def mos_cell_name(g: MosGeometry) -> str:
    return f"{g.kind}_nf{g.nf}_w{g.w}_l{g.l}_p{g.pitch}"


def mos_netlist_line(name: str, g: MosGeometry, drain: str, gate: str, source: str, bulk: str) -> str:
    """The device line for the kit's models; w is the total width of all fingers."""
    model = f"sg13_lv_{g.kind}"
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"w={_um(g.w * g.nf)}u l={_um(g.l)}u ng={g.nf} m=1")


def _um(value_nm: int) -> str:
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def tie_shapes(kind: str, width: int) -> dict:
    """A tie strip over [0, width] x [0, TIE_HEIGHT], contacts on the S/D column positions."""
    # check kind and width
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    if width < BASE_PITCH or width % BASE_PITCH:
        raise ValueError(f"width = {width} nm: must be a positive multiple of {BASE_PITCH} nm")

    # draw Activ and the rail
    shapes = {"activ": _rect([[0, 0], [width, TIE_HEIGHT]], "Activ"),
              "rail": _rect([[0, 0], [width, TIE_HEIGHT]], "Metal1")}

    # contact each column
    half_cont = nm(r.Cnt_a) // 2
    for k in range(width // BASE_PITCH):
        x = BASE_PITCH // 2 + k * BASE_PITCH
        shapes[f"cont{k}"] = _rect([[x - half_cont, nm(r.Cnt_c)], [x + half_cont, nm(r.Cnt_c) + nm(r.Cnt_a)]], "Cont")

    # enclose in pSD or NWell
    if kind == "ptap":
        e = nm(r.pSD_c1)
        shapes["psd"] = _rect([[-e, -e], [width + e, TIE_HEIGHT + e]], "pSD")
    else:
        e = nm(r.NW_e)
        shapes["nwell"] = _rect([[-e, -e], [width + e, TIE_HEIGHT + e]], "NWell")
    return shapes


def tie_template(kind: str) -> UserDefinedTemplate:
    """ptap (substrate tie, pSD) or ntap (n-well tie) strip with its Metal1 rail. Parameter: width (nm)."""

    def bbox(params):
        return np.array([[0, 0], [params["width"], TIE_HEIGHT]])

    def pins(params):
        return {"RAIL": Pin(xy=np.array([[0, 0], [params["width"], TIE_HEIGHT]]), layer=["Metal1", "pin"],
                            netname="RAIL")}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=f"{kind}_w{params['width']}", xy=np.array([0, 0]),
            native_elements=tie_shapes(kind, params["width"]), shape=shape, pitch=pitch,
            unit_size=[params["width"], TIE_HEIGHT], pins=pins(params), transform=transform, params=dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=kind)


def via_shapes(level: int) -> dict:
    """Via1 or Via2 centred on the origin; the lower pad is long in y, the upper one long in x."""
    # pick the cut, metals and enclosures
    if level == 1:
        cut, lower, upper = nm(r.V1_a), "Metal1", "Metal2"
        lower_side, lower_end = nm(r.V1_c), nm(r.V1_c1)
        upper_side, upper_end = nm(r.Mn_c), nm(r.Mn_c1)
    elif level == 2:
        cut, lower, upper = nm(r.Vn_a), "Metal2", "Metal3"
        lower_side, lower_end = nm(r.Vn_c), nm(r.Vn_c1)
        upper_side, upper_end = nm(r.Mn_c), nm(r.Mn_c1)
    else:
        raise ValueError(f"level = {level}: only Via1 and Via2 are drawn")

    # draw the cut and both pads
    half = cut // 2
    upper_w = max(cut + 2 * upper_side, nm(r.Mn_a))
    return {
        "cut": _rect([[-half, -half], [half, half]], f"Via{level}"),
        "lower": _rect([[-half - lower_side, -half - lower_end], [half + lower_side, half + lower_end]], lower),
        "upper": _rect([[-half - upper_end, -upper_w // 2], [half + upper_end, upper_w // 2]], upper),
    }


def via_template(level: int) -> UserDefinedTemplate:
    def bbox(params):
        return np.array([[-100, -100], [100, 100]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=f"via{level}", xy=np.array([0, 0]),
            native_elements=via_shapes(level), shape=shape, pitch=pitch, unit_size=[200, 200],
            pins={}, transform=transform, params=params or {})

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=f"via{level}")


# Keep the top plate 60 nm inside the MIM, and every Vmim inside the top plate by TV1.d.
CMIM_TOP_INSET = 60
CMIM_VIA_MARGIN = max(nm(r.Mim_d), CMIM_TOP_INSET + nm(r.TV1_d))
CMIM_MIN_SIDE = max(nm(r.Mim_a), nm(r.TM1_a) + 2 * CMIM_TOP_INSET, nm(r.TV1_a) + 2 * CMIM_VIA_MARGIN)


def cmim_size(w: float, l: float) -> tuple[int, int]:
    """Checked MIM size of one unit in nm; w and l in um. Bad sizes raise ValueError naming them."""
    sizes = []
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} = {value!r}: a MIM side is a number of um")
        side = _grid_check(name, value)
        if side < CMIM_MIN_SIDE:
            raise ValueError(f"{name} = {value} um: a unit needs at least {CMIM_MIN_SIDE / 1000} um for its top plate "
                             f"and Vmim")
        sizes.append(side)
    area = sizes[0] * sizes[1] / 1e6
    if not r.Mim_f <= area <= r.Mim_g:
        raise ValueError(f"w x l = {area:g} um2 is outside MIM.f .. MIM.g ({r.Mim_f} .. {r.Mim_g} um2)")
    return sizes[0], sizes[1]


def cmim_vias(side: int) -> list[int]:
    """Lower edges of the Vmim cuts along one side, centred on the 5 nm grid."""
    cut, pitch = nm(r.TV1_a), nm(r.TV1_a) + nm(r.VMIM_SPACE)
    count = (side - 2 * CMIM_VIA_MARGIN - cut) // pitch + 1
    span = (count - 1) * pitch + cut
    first = 5 * ((side - span) // 10)
    return [first + k * pitch for k in range(count)]


def cmim_shapes(w: int, l: int) -> dict:
    """One MIM unit over [0, w] x [0, l] (nm): Metal5 bottom plate, MIM, Vmim array, TopMetal1 top plate."""
    e, inset, cut = nm(r.Mim_c), CMIM_TOP_INSET, nm(r.TV1_a)
    shapes = {
        "mim": _rect([[0, 0], [w, l]], "MIM"),
        "bottom": _rect([[-e, -e], [w + e, l + e]], "Metal5"),
        "top": _rect([[inset, inset], [w - inset, l - inset]], "TopMetal1"),
    }
    for i, x in enumerate(cmim_vias(w)):
        for j, y in enumerate(cmim_vias(l)):
            shapes[f"vmim{i}_{j}"] = _rect([[x, y], [x + cut, y + cut]], "Vmim")
    return shapes


def cmim_template() -> UserDefinedTemplate:
    """Template of one cap_cmim unit. Parameters: w, l (um, the MIM's sides). Pins PLUS (top), MINUS (bottom)."""

    def pins(params):
        w, l = cmim_size(params["w"], params["l"])
        e, inset = nm(r.Mim_c), CMIM_TOP_INSET
        return {"PLUS": Pin(xy=np.array([[inset, inset], [w - inset, l - inset]]), layer=["TopMetal1", "pin"],
                            netname="PLUS"),
                "MINUS": Pin(xy=np.array([[-e, -e], [w + e, l + e]]), layer=["Metal5", "pin"], netname="MINUS")}

    def bbox(params):
        w, l = cmim_size(params["w"], params["l"])
        e = nm(r.Mim_c)
        return np.array([[-e, -e], [w + e, l + e]])

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        w, l = cmim_size(params["w"], params["l"])
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=f"cmim_w{w}_l{l}", xy=np.array([0, 0]),
            native_elements=cmim_shapes(w, l), shape=shape, pitch=pitch, unit_size=[w, l],
            pins=pins(params), transform=transform, params=dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="cap_cmim")


def cmim_netlist_line(name: str, w: int, l: int, top: str, bottom: str) -> str:
    """The device line of one unit, top plate first, for the kit's cap_cmim."""
    return f"X{name} {top} {bottom} cap_cmim w={_um(w)}u l={_um(l)}u m=1"
