"""SKY130 layers and the drawing rules that the tiler uses."""

KIT = "sky130"

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "boundary": (235, 4),
}

DBU = 0.001  # um per database unit
GRID = 0.005  # manufacturing grid, um

# Rules in um, named after the kit's rule numbers
RULES = {
    "diff.width": 0.15,
    "diff.space": 0.27,
    "tap.width": 0.15,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,
    "poly.diff_ext": 0.25,
    "poly.diff_space": 0.075,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enc": 0.04,
    "licon.diff_enc_end": 0.06,
    "licon.poly_enc": 0.05,
    "licon.poly_enc_end": 0.08,
    "licon.gate_space": 0.055,
    "licon.npc_enc": 0.1,
    "npc.space": 0.27,
    "li.width": 0.17,
    "li.space": 0.17,
    "li.licon_enc_end": 0.08,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enc": 0.03,
    "met1.mcon_enc_end": 0.06,
    "via1.size": 0.15,
    "via1.space": 0.17,
    "via1.met_enc": 0.055,
    "via1.met_enc_end": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "via2.met2_enc": 0.04,
    "via2.met2_enc_end": 0.085,
    "via2.met3_enc": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "met3.space_wide": 0.4,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "via3.met3_enc": 0.06,
    "via3.met3_enc_end": 0.09,
    "via3.met4_enc": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    "met4.space_wide": 0.4,
    "capm.width": 1.0,
    "capm.space": 0.84,
    "capm.met3_enc": 0.14,
    "capm.via3_enc": 0.14,
    "capm.via3_space": 0.14,
    "capm.plate_space": 1.2,
    "capm.met3_space": 1.34,
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.pdiff_enc": 0.18,
    "nwell.ntap_enc": 0.18,
    "nwell.ndiff_space": 0.34,
    "implant.width": 0.38,
    "implant.space": 0.38,
    "implant.diff_enc": 0.125,
    "lvtn.gate_enc": 0.18,
}


def um(value):
    """Micrometres to database units, on the manufacturing grid."""
    return int(round(value / GRID)) * int(round(GRID / DBU))


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit '{kit}' is not supported; ODELTA draws for {KIT} only")
