# ------------------------------------------------------------------------------
# tech.py    SKY130 layers and the rule values the drawing uses
# ------------------------------------------------------------------------------

# ==============================================================================
# Layers (GDS layer, datatype)
# ==============================================================================

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
}

# label and pin layers of every layer that carries a port, the substrate
# (pwell) among them
LABELS = {
    "pwell":  (64, 59),
    "poly":   (66, 5),
    "li":     (67, 5),
    "met1":   (68, 5),
    "met2":   (69, 5),
    "met3":   (70, 5),
}
PINS = {
    "pwell":  (122, 16),
    "poly":   (66, 16),
    "li":     (67, 16),
    "met1":   (68, 16),
    "met2":   (69, 16),
    "met3":   (70, 16),
}

DBU = 0.001
GRID = 0.005

# ==============================================================================
# Rule values (um)
# ==============================================================================

RULES = {
    # diffusion and tap
    "diff_width":            0.15,
    "difftap_space":         0.27,
    "tap_licon_enclosure":   0.12,

    # poly
    "poly_width":            0.15,
    "poly_space":            0.21,
    "poly_endcap":           0.13,
    "poly_diff_space":       0.075,
    "diff_past_poly":        0.25,

    # licon
    "licon_size":            0.17,
    "licon_space":           0.17,
    "licon_diff_enclosure":  0.04,
    "licon_diff_enclosure2": 0.06,
    "licon_gate_space":      0.055,
    "licon_poly_enclosure":  0.05,
    "licon_poly_enclosure2": 0.08,
    "poly_licon_diff_space": 0.19,
    "npc_licon_enclosure":   0.10,
    "npc_width":             0.27,

    # li
    "li_width":              0.17,
    "li_space":              0.17,
    "li_licon_enclosure2":   0.08,
    "li_area":               0.0561,

    # mcon and met1
    "mcon_size":             0.17,
    "mcon_space":            0.19,
    "met1_mcon_enclosure":   0.03,
    "met1_mcon_enclosure2":  0.06,
    "met1_width":            0.14,
    "met1_space":            0.14,
    "met1_area":             0.083,

    # via and met2
    "via_size":              0.15,
    "via_space":             0.17,
    "met1_via_enclosure":    0.055,
    "met1_via_enclosure2":   0.085,
    "met2_via_enclosure":    0.055,
    "met2_via_enclosure2":   0.085,
    "met2_width":            0.14,
    "met2_space":            0.14,
    "met2_area":             0.0676,

    # via2 and met3
    "via2_size":             0.20,
    "via2_space":            0.20,
    "met2_via2_enclosure":   0.04,
    "met2_via2_enclosure2":  0.085,
    "met3_via2_enclosure":   0.065,
    "met3_width":            0.30,
    "met3_space":            0.30,
    "met3_area":             0.24,

    # implants and well
    "implant_enclosure":     0.125,
    "implant_width":         0.38,
    "nwell_width":           0.84,
    "nwell_space":           1.27,
    "nwell_pdiff_enclosure": 0.18,
    "nwell_ndiff_space":     0.34,
    "nwell_ntap_enclosure":  0.18,
}

# ==============================================================================
# Devices
# ==============================================================================

DEVICES = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8",
}
MIN_W = 0.42
MIN_L = 0.15


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
