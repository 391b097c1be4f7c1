"""SKY130 layers, rules and device names, in um."""

NAME = "sky130"
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "capm": (89, 44),
}

# Cuts: size and the enclosure that the metals above and below need
CUTS = {
    "licon": {"size": 0.17, "space": 0.17, "below": "tap", "above": "li1"},
    "mcon": {"size": 0.17, "space": 0.19, "below": "li1", "above": "met1"},
    "via1": {"size": 0.15, "space": 0.17, "below": "met1", "above": "met2"},
    "via2": {"size": 0.20, "space": 0.20, "below": "met2", "above": "met3"},
    "via3": {"size": 0.20, "space": 0.20, "below": "met3", "above": "met4"},
}

RULES = {
    # tap and implant
    "tap.width": 0.15,
    "tap.licon_enclosure": 0.12,
    "nwell.width": 0.84,
    # local interconnect and metals
    "li1.width": 0.17,
    "li1.licon_enclosure": 0.08,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enclosure": 0.06,
    "met1.via1_enclosure": 0.055,
    "met1.via1_end_enclosure": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.via1_enclosure": 0.055,
    "met2.via1_end_enclosure": 0.085,
    "met2.via2_enclosure": 0.04,
    "met2.via2_end_enclosure": 0.085,
    "met3.width": 0.30,
    "met3.space": 0.30,
    "met3.via2_enclosure": 0.065,
    "met3.via3_enclosure": 0.09,
    "met4.width": 0.30,
    "met4.space": 0.30,
    "met4.via3_enclosure": 0.065,
    # MIM capacitor between met3 and met4
    "capm.width": 1.0,
    "capm.space": 0.84,
    "capm.met3_enclosure": 0.14,
    "capm.via3_enclosure": 0.14,
    "capm.via3_space": 0.14,
    "capm.via2_space": 0.10,
    "capm.plate_space": 1.20,
    "capm.other_met3_space": 1.34,
}

DEVICES = {
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# tap rings drawn by olicap.draw.rings; cuts alternate along the centre line, each at its offset
TAP = {
    "active": "tap",
    "implant": {"ptap": "psdm", "ntap": "nsdm"},
    "implant_enclosure": 0.125,
    "well": "nwell",
    "well_enclosure": 0.18,
    "width": {"ptap": 0.41, "ntap": 0.41},
    "metals": ["li1", "met1"],
    "cuts": [("licon", 0.0), ("mcon", 0.22)],
    "pitch": 0.44,
}

# MOS rows drawn by olicap.draw.mos
MOS = {
    "nfet": {"device": DEVICES["nfet"], "implant": "nsdm", "well": None, "ring": "ptap"},
    "pfet": {"device": DEVICES["pfet"], "implant": "psdm", "well": "nwell", "ring": "ntap"},
    "length": (0.15, 100.0),
    "finger_width": (0.42, 100.0),
    "sd_width": 0.36,
    "poly_endcap": 0.13,
    "implant_enclosure": 0.125,
    "well_enclosure": 0.18,
    "head_gap": 0.22,
    "poly_licon_enclosure": 0.05,
    "poly_licon_end_enclosure": 0.08,
    "npc_enclosure": 0.10,
    "island_gap": 0.40,
    "buses": {"bus": "met2", "bus_via": "via1", "joiner": "met3", "joiner_via": "via2"},
    "size": "w={width:g} l={length:g} nf={count}",
}

# MIM arrays drawn by olicap.primitives.mim_array: plates, the wiring below the bottom plate and
# the way top plates are joined and dummies tied
MIM = {
    "device": DEVICES["mim"],
    "size": "w={width:g} l={length:g}",
    "capacitor": "capm",
    "bottom": "met3",
    "top": "met4",
    "top_cut": "via3",
    "tie_cut": "via3",
    "plate_cut": "via2",
    "stub": "met2",
    "track_cut": "via1",
    "track": "met1",
    "collector": "met2",
    "min_unit": RULES["capm.width"],
    "bottom_enclosure": RULES["capm.met3_enclosure"],
    "plate_extension": 0.60,
    "column_gap": 1.32,
    "row_gap": 1.26,
    "top_cut_margin": RULES["capm.via3_enclosure"] + 0.06,
    "top_cut_pitch": 0.40,
    "stub_offset": 0.20,
    "stub_width": 0.30,
    "stub_track_enclosure": RULES["met2.via1_end_enclosure"],
    "stub_plate_enclosure": RULES["met2.via2_end_enclosure"],
    "track_start": 0.20,
    "track_width": 0.26,
    "track_pitch": 0.40,
    "track_enclosure": RULES["met1.via1_end_enclosure"],
    "collector_pitch": 0.50,
    "collector_width": 0.30,
    "port_drop": 1.20,
    "tie": "corner",
    "tie_offset": 0.30,
    "tie_width": 0.40,
    "tie_enclosure": RULES["met4.via3_enclosure"],
    "join": "straps",
    "strap_width": 0.50,
    "spine_width": 0.60,
    "spine_overhang": 1.0,
    "pin_length": 0.60,
    # join "bus": one top contact for each unit, dummies tied outward
    "bus_cut_margin": RULES["met4.via3_enclosure"],
    "bus_width": 0.30,
    "dummy_pad": 0.50,
    "capacitor_cut_enclosure": RULES["capm.via3_enclosure"],
    "tie_distance": RULES["capm.via3_space"],
    "tie_plate_enclosure": RULES["met3.via3_enclosure"],
    "shield_width": 1.00,
}

# devices that a guard ring must surround, for olicap.checks.rings
GUARDED = ["diff", "poly", "capm"]
