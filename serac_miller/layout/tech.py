"""SKY130 layers and the rule values used by the generators.

Every rule carries its name in the SKY130 design rule manual (periphery
rules). Values are in microns.
"""

from dataclasses import dataclass

DBU = 0.001
GRID = 0.005


@dataclass(frozen=True)
class Rule:
    value: float
    drm: str


LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

RULES = {
    # diffusion and tap
    "diff_width": Rule(0.15, "difftap.1"),
    "gate_width_min": Rule(0.42, "difftap.2"),
    "diff_space": Rule(0.27, "difftap.3"),
    "nwell_enc_pdiff": Rule(0.18, "difftap.8"),
    "ndiff_to_nwell": Rule(0.34, "difftap.9"),
    "nwell_enc_ntap": Rule(0.18, "difftap.10"),
    "ptap_to_nwell": Rule(0.13, "difftap.11"),
    "nwell_width": Rule(0.84, "nwell.1"),
    "nwell_space": Rule(1.27, "nwell.2a"),
    # poly
    "poly_width": Rule(0.15, "poly.1a"),
    "poly_space": Rule(0.21, "poly.2"),
    "gate_to_tap": Rule(0.30, "poly.6"),
    "diff_ext_gate": Rule(0.25, "poly.7"),
    "poly_ext_diff": Rule(0.13, "poly.8"),
    # local interconnect contact
    "licon_size": Rule(0.17, "licon.1"),
    "licon_space": Rule(0.17, "licon.2"),
    "diff_enc_licon": Rule(0.04, "licon.5a"),
    "diff_enc_licon_end": Rule(0.06, "licon.5c"),
    "tap_enc_licon": Rule(0.12, "licon.7"),
    "poly_enc_licon": Rule(0.05, "licon.8"),
    "poly_enc_licon_end": Rule(0.08, "licon.8a"),
    "licon_to_gate": Rule(0.055, "licon.11"),
    "npc_to_diff_licon": Rule(0.09, "licon.13"),
    "poly_licon_to_ndiff": Rule(0.19, "licon.14"),
    "poly_licon_to_psdm": Rule(0.11, "licon.9"),
    "npc_enc_poly_licon": Rule(0.10, "licon.15"),
    "npc_width": Rule(0.27, "npc.1"),
    "npc_space": Rule(0.27, "npc.2"),
    "npc_to_gate": Rule(0.09, "npc.4"),
    # implants and threshold adjust
    "sdm_enc_diff": Rule(0.125, "n/psdm.5a"),
    "sdm_width": Rule(0.38, "n/psdm.1"),
    "lvtn_enc_gate": Rule(0.18, "lvtn.4b"),
    "lvtn_width": Rule(0.38, "lvtn.1"),
    # li1 and mcon
    "li_width": Rule(0.17, "li.1"),
    "li_space": Rule(0.17, "li.3"),
    "li_enc_licon_end": Rule(0.08, "li.5"),
    "li_area": Rule(0.0561, "li.6"),
    "mcon_size": Rule(0.17, "ct.1"),
    "mcon_space": Rule(0.19, "ct.2"),
    # met1 and via
    "m1_width": Rule(0.14, "m1.1"),
    "m1_space": Rule(0.14, "m1.2"),
    "m1_enc_mcon": Rule(0.03, "m1.4"),
    "m1_enc_mcon_end": Rule(0.06, "m1.5"),
    "m1_area": Rule(0.083, "m1.6"),
    "via_size": Rule(0.15, "via.1a"),
    "via_space": Rule(0.17, "via.2"),
    "m1_enc_via": Rule(0.055, "via.4a"),
    "m1_enc_via_end": Rule(0.085, "via.5a"),
    # met2
    "m2_width": Rule(0.14, "m2.1"),
    "m2_space": Rule(0.14, "m2.2"),
    "m2_enc_via": Rule(0.055, "m2.4"),
    "m2_enc_via_end": Rule(0.085, "m2.5"),
    "m2_area": Rule(0.0676, "m2.6"),
}


def rule(name):
    return RULES[name].value


def dbu(value_um):
    """Microns to database units, on the manufacturing grid."""
    grid = int(round(GRID / DBU))
    units = int(round(value_um / DBU))
    return int(round(units / grid)) * grid



# derived sizes shared by the generators, in database units
LICON = dbu(rule("licon_size"))
MCON = dbu(rule("mcon_size"))
VIA = dbu(rule("via_size"))
LI_PAD = dbu(rule("licon_size") + 2 * rule("li_enc_licon_end"))
M1_VIA_PAD = dbu(rule("via_size") + 2 * rule("m1_enc_via"))
M2_BUS = dbu(rule("via_size") + 2 * rule("m2_enc_via"))
TAP_WIDTH = dbu(rule("licon_size") + 2 * rule("tap_enc_licon"))
