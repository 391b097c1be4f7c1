"""SG13G2 layers, rules and device names, in um."""

NAME = "sg13g2"
DBU = 0.001

# KLayout technology and PCell library of the kit's SG13_dev devices
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# Cuts: size and space
CUTS = {
    "Cont": {"size": 0.16, "space": 0.18, "below": "Activ", "above": "Metal1"},
    "Via1": {"size": 0.19, "space": 0.22, "below": "Metal1", "above": "Metal2"},
    "Via2": {"size": 0.19, "space": 0.22, "below": "Metal2", "above": "Metal3"},
    "Via3": {"size": 0.19, "space": 0.22, "below": "Metal3", "above": "Metal4"},
    "Via4": {"size": 0.19, "space": 0.22, "below": "Metal4", "above": "Metal5"},
    "Vmim": {"size": 0.42, "space": 0.52, "below": "MIM", "above": "TopMetal1"},
    "TopVia1": {"size": 0.42, "space": 0.42, "below": "Metal5", "above": "TopMetal1"},
    "TopVia2": {"size": 0.90, "space": 1.06, "below": "TopMetal1", "above": "TopMetal2"},
}

RULES = {
    # active, contact and implant
    "Activ.width": 0.15,
    "Activ.Cont_enclosure": 0.07,
    "Cont.GatPoly_space": 0.11,
    "GatPoly.Cont_enclosure": 0.07,
    "Cont.on_GatPoly_Activ_space": 0.14,
    "pSD.Activ_enclosure": 0.18,
    "NWell.width": 0.62,
    # metals
    "Metal1.width": 0.16,
    "Metal1.space": 0.18,
    "Metal1.Cont_enclosure": 0.0,
    "Metal1.Cont_end_enclosure": 0.05,
    "Metal1.Via1_enclosure": 0.01,
    "Metal1.Via1_end_enclosure": 0.05,
    "Metaln.width": 0.20,
    "Metaln.space": 0.21,
    "Metaln.Vian_enclosure": 0.005,
    "Metaln.Vian_end_enclosure": 0.05,
    "TopMetal1.width": 1.64,
    "TopMetal1.space": 1.64,
    "TopMetal1.TopVia1_enclosure": 0.42,
    "Metal5.TopVia1_enclosure": 0.1,
    # MIM capacitor between Metal5 and TopMetal1
    "MIM.width": 1.14,
    "MIM.space": 0.60,
    "MIM.Metal5_enclosure": 0.60,
    "MIM.Vmim_enclosure": 0.36,
    "MIM.TopMetal1_space": 0.60,
}

DEVICES = {
    "mim": "cap_cmim",
    "nfet": "sg13_lv_nmos",
    "pfet": "sg13_lv_pmos",
}

# tap rings drawn by olicap.draw.rings; n+ is active with no pSD over it
TAP = {
    "active": "Activ",
    "implant": {"ptap": "pSD", "ntap": None},
    "implant_enclosure": 0.18,
    "well": "NWell",
    "well_enclosure": 0.24,
    "width": {"ptap": 0.40, "ntap": 1.00},
    "metals": ["Metal1"],
    "cuts": [("Cont", 0.0)],
    "pitch": 0.36,
}

# MOS rows of the kit's PCells, drawn by olicap.draw.pcell_mos. Of a PCell we keep only the
# drawing layers below; its pins, text, HeatTrans and the Substrate box that the pmos PCell
# leaves in one contact region are dropped. sd_width is the PCell's gate pitch less its length,
# and head_rise the height of the gate contact's centre over the Activ edge, which keeps the
# head's Metal1 0.19 from the source and drain Metal1.
MOS = {
    "nfet": {"device": DEVICES["nfet"], "pcell": "nmos", "well": None, "ring": "ptap"},
    "pfet": {"device": DEVICES["pfet"], "pcell": "pmos", "well": "NWell", "ring": "ntap"},
    "length": (0.13, 10.0),
    "finger_width": (0.3, 10.0),
    "pcell_layers": ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"],
    "sd_width": 0.38,
    "island_gap": 0.30,
    "head_rise": 0.32,
    "buses": {"bus": "Metal2", "bus_via": "Via1", "joiner": "Metal3", "joiner_via": "Via2"},
    "size": "w={width:g}u l={length:g}u ng={count}",
}

# MIM arrays drawn by olicap.primitives.mim_array: cap_cmim between Metal5 and TopMetal1, the
# top plates joined on TopMetal2
MIM = {
    "device": DEVICES["mim"],
    "size": "w={width:g}u l={length:g}u",
    "capacitor": "MIM",
    "bottom": "Metal5",
    "top": "TopMetal1",
    "top_cut": "Vmim",
    "tie_cut": "TopVia1",
    "plate_cut": "Via4",
    "stub": "Metal4",
    "track_cut": "Via3",
    "track": "Metal3",
    "collector": "Metal4",
    "upper": "TopMetal2",
    "upper_cut": "TopVia2",
    # TopVia2 of 0.90 um needs 0.50 um of TopMetal1 around it (TV2.a, TV2.c)
    "min_unit": max(RULES["MIM.width"], RULES["TopMetal1.width"], 1.90),
    "bottom_enclosure": RULES["MIM.Metal5_enclosure"],
    # Magic's MIM.i keeps Via4 0.81 um from the MIM
    "plate_extension": 1.15,
    # top plates 1.66 um apart (TM1.b)
    "column_gap": 0.46,
    "row_gap": 0.30,
    # Vmim at the spacing that the kit's cmim PCell draws
    "top_cut_margin": RULES["MIM.Vmim_enclosure"],
    "top_cut_pitch": 1.26,
    "stub_offset": 0.20,
    "stub_width": 0.30,
    "stub_track_enclosure": RULES["Metaln.Vian_end_enclosure"],
    "stub_plate_enclosure": RULES["Metaln.Vian_end_enclosure"],
    "track_start": 0.35,
    "track_width": 0.24,
    "track_pitch": 0.46,
    "track_enclosure": RULES["Metaln.Vian_end_enclosure"],
    "collector_pitch": 0.50,
    "collector_width": 0.26,
    "port_drop": 1.20,
    "tie": "outward",
    # Magic's rules ask 1.17 um from a MIM contact to a TopVia1
    "tie_distance": 1.22,
    "tie_width": RULES["TopMetal1.width"],
    "tie_enclosure": RULES["TopMetal1.TopVia1_enclosure"],
    "tie_plate_enclosure": RULES["Metal5.TopVia1_enclosure"],
    "join": "upper",
    # TopMetal2 around TopVia2 (TV2.d, TM2.a, TM2.b)
    "upper_width": 2.00,
    "upper_space": 2.00,
    "spine_offset": 0.70,
    "pad_clearance": 1.00,
    "pad_size": 2.00,
    "pin_length": 0.60,
}

# devices that a guard ring must surround, for olicap.checks.rings; the ring's own Activ is left out
GUARDED = ["Activ", "GatPoly", "MIM"]
