"""Showcase cells of the library"""

from .primitives import cmim_array, delay_chain, inverter, mirror, mos, nand2, nor2, ntap_ring, pair_common_centroid, \
    pair_interdigitated, ptap_ring, trim_load

SHOWCASE = {
    # minimum inverter: narrow fingers with dog-bone S/D pads
    "inv_min": lambda: inverter.make(wn=0.15, wp=0.15, l=0.13, name="inv_min"),
    # the delay-stage length, 2 x minimum L
    "inv_2l": lambda: inverter.make(wn=0.3, wp=0.6, l=0.26, name="inv_2l"),
    "nand2_x1": lambda: nand2.make(wn=0.6, wp=0.6, l=0.13, name="nand2_x1"),
    "nor2_x1": lambda: nor2.make(wn=0.3, wp=1.2, l=0.13, name="nor2_x1"),

    # range cells: the template at the ends of the models' W and L, with four fingers, off the 10 nm steps
    "inv_w10_l10": lambda: inverter.make(wn=10.0, wp=10.0, l=10.0, name="inv_w10_l10"),
    "inv_nf4": lambda: inverter.make(wn=0.5, wp=1.0, l=0.13, nf=4, name="inv_nf4"),
    "inv_w155_l135": lambda: inverter.make(wn=0.155, wp=0.155, l=0.135, name="inv_w155_l135"),

    # guard rings, each around the device it guards
    "nmos_ptap_ring": lambda: ptap_ring.surround(mos.make("nmos", w=1.0, l=0.13, nf=2, bulk="VSS"), "VSS",
                                                 name="nmos_ptap_ring"),
    "pmos_ntap_ring": lambda: ntap_ring.surround(mos.make("pmos", w=1.0, l=0.13, nf=2, bulk="VDD"), "VDD",
                                                 name="pmos_ntap_ring"),
    "inv_2l_ptap_ring": lambda: ptap_ring.surround(inverter.make(wn=0.3, wp=0.6, l=0.26), "VSS",
                                                   name="inv_2l_ptap_ring"),

    # delay chains of inv_2l stages: the bench's six inverting stages, and three non-inverting ones
    "chain6_inv2l": lambda: delay_chain.make(6, wn=0.3, wp=0.6, l=0.26, name="chain6_inv2l"),
    "chain3_buf2l": lambda: delay_chain.make(3, wn=0.3, wp=0.6, l=0.26, inverting=False, name="chain3_buf2l"),

    # delay chains with fingered stages: inv_2l at two fingers, and a minimum-length buffer at three
    "chain4_inv_nf2": lambda: delay_chain.make(4, wn=0.3, wp=0.6, l=0.26, nf=2, name="chain4_inv_nf2"),
    "chain3_buf_nf3": lambda: delay_chain.make(3, wn=0.5, wp=1.0, l=0.13, nf=3, inverting=False,
                                               name="chain3_buf_nf3"),

    # trim loads: 3 bits in a small frame at twice minimum length, and uwb_pg's 5-bit load in its delay stage's frame
    "trim_load_b3": lambda: trim_load.make(bits=3, ws=0.3, wc=0.6, l=0.26, frame_wn=1.0, frame_wp=2.0,
                                           name="trim_load_b3"),
    "trim_load_b5": lambda: trim_load.make(bits=5, ws=0.2, wc=0.85, l=0.13, frame_wn=1.1, frame_wp=2.35,
                                           name="trim_load_b5"),

    # matched pairs: a small and a large nmos pair of each pattern, and a small pmos one
    "pair_id_w1_nf4": lambda: pair_interdigitated.make("nmos", w=1.0, l=0.26, nf=4, name="pair_id_w1_nf4"),
    "pair_id_w2_nf8": lambda: pair_interdigitated.make("nmos", w=2.0, l=0.5, nf=8, name="pair_id_w2_nf8"),
    "pair_cc_w1_nf4": lambda: pair_common_centroid.make("nmos", w=1.0, l=0.26, nf=4, name="pair_cc_w1_nf4"),
    "pair_cc_w2_nf8": lambda: pair_common_centroid.make("nmos", w=2.0, l=0.5, nf=8, name="pair_cc_w2_nf8"),
    "pair_id_pmos_w1_nf4": lambda: pair_interdigitated.make("pmos", w=1.0, l=0.26, nf=4, name="pair_id_pmos_w1_nf4"),
    "pair_cc_pmos_w1_nf4": lambda: pair_common_centroid.make("pmos", w=1.0, l=0.26, nf=4, name="pair_cc_pmos_w1_nf4"),

    # mirrors: a small nmos 1:1, and a large pmos with outputs of 1 and 2 times the reference
    "mirror_nmos_x1": lambda: mirror.make("nmos", w=1.0, l=0.5, nf=4, ratios=(1,), name="mirror_nmos_x1"),
    "mirror_pmos_x1x2": lambda: mirror.make("pmos", w=2.0, l=1.0, nf=4, ratios=(1, 2), name="mirror_pmos_x1x2"),

    # MIM arrays: a 1:1 pair of 5 um units, uwb_pg's C_o : C_d as 5 and 4 units of about 100 fF, and three
    # capacitors of 4, 2 and 2 units of 5 um
    "cmim_1to1_w5": lambda: cmim_array.make(w=5.0, l=5.0, units=(2, 2), name="cmim_1to1_w5"),
    "cmim_co_cd": lambda: cmim_array.make(w=8.1, l=8.1, units=(5, 4), name="cmim_co_cd"),
    "cmim_3cap_w5": lambda: cmim_array.make(w=5.0, l=5.0, units=(4, 2, 2), name="cmim_3cap_w5"),
}


def make(name: str):
    """The showcase cell of that name; an unknown name fails."""
    if name not in SHOWCASE:
        raise KeyError(f"no showcase cell {name!r}; known: {', '.join(SHOWCASE)}")
    return SHOWCASE[name]()
