"""SKY130 rule values (nm, under the kit's rule names) and Magic type names."""

# Every rule value a generator uses lives here and nowhere else.  The names are those of the
# SkyWater SKY130 periphery rules, as the kit's Magic technology file quotes them in its drc
# section.

GRID = 5  # nm, manufacturing grid (x.1b)

# ---- diffusion and tap
DIFF_W = 150            # diff/tap.1   min diffusion width (thin oxide)
MVDIFF_W = 290          # diff/tap.14  min diffusion width (thick oxide)
FET_W = 420             # diff/tap.2   min transistor width
DIFF_TAP_SP = 270       # diff/tap.3   diffusion to tap spacing (not butted)
MVDIFF_MVTAP_SP = 270   # diff/tap.3   MV diffusion to MV tap spacing

# ---- poly
POLY_W = 150            # poly.1a      min poly width
POLY_SP = 210           # poly.2       poly spacing
POLY_DIFF_SP = 75       # poly.4       field poly to diffusion spacing
DIFF_EXT_GATE = 250     # poly.7       diffusion extension beyond gate
POLY_EXT_GATE = 130     # poly.8       poly extension beyond gate (endcap)
MVGATE_L = 500          # poly.13      min gate length of thick-oxide devices
PFET_LVT_L = 350        # least lmin of the kit's pfet_01v8_lvt model bins (sky130_fd_pr__pfet_01v8_lvt__tt.pm3.spice)

# ---- licon (contact of diffusion, tap and poly to li)
LICON = 170             # licon.1      contact size
LICON_SP = 170          # licon.2      contact spacing
DIFF_ENC_LICON = 40     # licon.5a     diffusion enclosure of contact
DIFF_ENC_LICON_1D = 60  # licon.5c     diffusion enclosure of contact, one direction
TAP_ENC_LICON_1D = 120  # licon.7      tap enclosure of contact, one direction
POLY_ENC_LICON = 50     # licon.8      poly enclosure of poly contact
POLY_ENC_LICON_1D = 80  # licon.8a     poly enclosure of poly contact, one direction
LICON_GATE_SP = 55      # licon.11     diffusion contact to gate spacing
PCON_DIFF_SP = 190      # licon.14     poly contact to diffusion spacing
PCON_PDIFF_SP = 235     # licon.9 + psdm.5a  poly contact to p-diffusion spacing

# ---- li
LI_W = 170              # li.1         li width
LI_SP = 170             # li.3         li spacing
LI_ENC_LICON_1D = 80    # li.5         li enclosure of contact, one direction

# ---- mcon (li to metal1)
MCON = 170              # ct.1         mcon size
MCON_SP = 190           # ct.2         mcon spacing

# ---- metal1
M1_W = 140              # m1.1         metal1 width
M1_SP = 140             # m1.2         metal1 spacing
M1_ENC_MCON = 30        # m1.4         metal1 enclosure of mcon
M1_ENC_MCON_1D = 60     # m1.5         metal1 enclosure of mcon, one direction
M1_WIDE = 3000          # m1.3b        above this width, the wide spacing applies
M1_WIDE_SP = 280        # m1.3b        spacing of metal1 wider than 3 um

# ---- via1 and metal2
VIA1 = 150              # via.1a       via1 size
VIA1_SP = 170           # via.2        via1 spacing
M1_ENC_VIA1 = 55        # via.4a       metal1 enclosure of via1
M1_ENC_VIA1_1D = 85     # via.5a       metal1 enclosure of via1, one direction
M2_W = 140              # m2.1
M2_SP = 140             # m2.2
M2_WIDE_SP = 280        # m2.3b
M2_ENC_VIA1 = 55        # m2.4
M2_ENC_VIA1_1D = 85     # m2.5

# ---- via2 and metal3
VIA2 = 200              # via2.1a
VIA2_SP = 200           # via2.2
M2_ENC_VIA2 = 40        # via2.4
M2_ENC_VIA2_1D = 85     # via2.4a
M3_W = 300              # m3.1
M3_SP = 300             # m3.2
M3_WIDE_SP = 400        # m3.3d
M3_ENC_VIA2 = 65        # m3.4

# ---- via3 and metal4
VIA3 = 200              # via3.1
VIA3_SP = 200           # via3.2
M3_ENC_VIA3 = 60        # via3.4
M3_ENC_VIA3_1D = 90     # via3.5
M4_W = 300              # m4.1
M4_SP = 300             # m4.2
M4_WIDE_SP = 400        # m4.5b
M4_ENC_VIA3 = 65        # m4.3

# ---- via4 and metal5
VIA4 = 800              # via4.1
VIA4_SP = 800           # via4.2
M4_ENC_VIA4 = 190       # via4.4
M5_W = 1600             # m5.1
M5_SP = 1600            # m5.2
M5_ENC_VIA4 = 310       # m5.3

# ---- wells: the pfet n-well, the deep n-well ring and the p-tap ring inside it
DNW_W = 3000            # dnwell.2     deep n-well width
NW_W = 840              # nwell.1      n-well width
NW_SP = 1270            # nwell.2a     n-well spacing
NW_ENC_PDIFF = 180      # diff/tap.8   n-well enclosure of p-diffusion
NDIFF_NW_SP = 340       # diff/tap.9   n-diffusion to n-well spacing
NW_DNW_OUT = 400        # nwell.5a     n-well overlap of the deep n-well's edge, outside
NW_DNW_IN = 1030        # nwell.7      n-well overlap of the deep n-well's edge, inside
NW_ENC_NTAP = 180       # diff/tap.10  n-well enclosure of n-tap
PTAP_NW_SP = 130        # diff/tap.11  p-tap to n-well spacing
MVDIFF_LVNW_SP = 825    # hvi.5 + nsd/psd.5  MV diffusion to LV n-well spacing
DIFF_TAP_RING_SP = 500  # a stack's outermost shapes to its p-tap ring: over diff/tap.3 and m1.3b

# ---- thin and thick oxide devices side by side
LV_MV_DIFF_SP = 360     # diff/tap.22 + diff/tap.23  LV diffusion to MV diffusion

# ---- shared source or drain strip of a finger array, as the kit's xschem MOS symbols take it
DIFF_STRIP_NM = 290

# ---- cap_mim_m3_1
MIM_MIN_NM = 1000       # capm.1       min width of capm
# The kit's ngspice model of cap_mim_m3_1 (sw_cap_mim_ca, sw_cap_mim_dw, nominal corner):
# C = 2 fF/um2 (w + 0.15 um)(l + 0.15 um), area only, linear
MIM_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15

# ---- res_xhigh_po ladder across each series MIM unit: 0.35 um wide, 2 kohm/sq, about 1 Mohm
LADDER_L_UM = 175

# ---- MIM arrays: cap_mim_m3_1 drawn as Magic types, and their res_xhigh_po ladders
# The rating is the range over which the kit's SPICE model is valid, |Vc0 - Vc1| = 0 to 5.0 V,
# from the SkyWater SKY130 PDK documentation, Device Details, "MiM capacitors", section "Spice
# Model Information".  The documents give no other figure.
MIM_RATING_V = 5.0
CAPM_SP = 840           # capm.2a      capm spacing
CAPM_BOT_SP = 1200      # capm.2b      bottom plate to bottom plate
M3_ENC_CAPM = 140       # capm.3       metal3 enclosure of capm
CAPM_ENC_VIA3 = 140     # capm.4       capm enclosure of via3
CAPM_VIA3_SP = 140      # capm.5       capm spacing to via3
CAPM_M3_SP = 1340       # capm.11      capm to unrelated metal3 (the kit's Magic deck)
M4_ENC_MIMCC = 5        # m4.3 - via3.4  metal4 past the mimcc area
# The kit's model card (r+c corners, tt): camimc 2.00 fF/um2, cpmimc 0.19 fF/um on the drawn
# sides shrunk by m3_dw = -0.025 um
MIM_CA_F_UM2 = 2.00e-15
MIM_CP_F_UM = 0.19e-15
MIM_DW_MODEL_UM = -0.025
XPO_W = 350             # p+ poly.1a   res_xhigh_po width, the 0p35 size
XPC_L = 2160            # licon.1c + li.5  poly resistor contact past the body
XPO_SP = 480            # poly.9       resistor to resistor and to diffusion, as the kit's PCell

# ---- poly resistors: res_high_po is Magic's xhrpoly, res_xhigh_po its uhrpoly, both ended by xpc
XPO_SIZES = (350, 690, 1410, 2850, 5730)  # p+ poly.1a  the widths of the kit's devices (_0p35 to _5p73)
POLY_RESISTORS = {
    "res_high_po": {"model": "sky130_fd_pr__res_high_po", "body": "xhrpoly", "head": "xpc"},
    "res_xhigh_po": {"model": "sky130_fd_pr__res_xhigh_po", "body": "uhrpoly", "head": "xpc"},
}

# ---- devices: model name, Magic types, rules that differ between them
DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "diff": "ndiff", "fet": "nfet", "diffc": "ndc",
        "tap": "psubdiff", "tapc": "psc",
        "l_min": POLY_W,          # poly.1a
        "w_min": FET_W,           # diff/tap.2
        "diff_w_min": DIFF_W,     # diff/tap.1
        "tap_sp": DIFF_TAP_SP,    # diff/tap.3
        "pcon_sp": PCON_DIFF_SP,  # licon.14
    },
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "diff": "mvndiff", "fet": "mvnfet", "diffc": "mvndc",
        "tap": "mvpsubdiff", "tapc": "mvpsc",
        "l_min": MVGATE_L,        # poly.13
        "w_min": FET_W,           # diff/tap.2
        "diff_w_min": MVDIFF_W,   # diff/tap.14
        "tap_sp": MVDIFF_MVTAP_SP,  # diff/tap.3
        "pcon_sp": PCON_DIFF_SP,  # licon.14
    },
    "pfet_01v8": {
        "model": "sky130_fd_pr__pfet_01v8",
        "diff": "pdiff", "fet": "pfet", "diffc": "pdc",
        "tap": "nsubdiff", "tapc": "nsc",
        "l_min": POLY_W,          # poly.1a
        "w_min": FET_W,           # diff/tap.2
        "diff_w_min": DIFF_W,     # diff/tap.1
        "tap_sp": DIFF_TAP_SP,    # diff/tap.3
        "pcon_sp": PCON_PDIFF_SP,  # licon.9 + psdm.5a
        "well": "nwell",
        "well_enc": NW_ENC_PDIFF,     # diff/tap.8
        "well_enc_tap": NW_ENC_NTAP,  # diff/tap.10
    },
}

# Low-Vt devices: the same shapes with the kit's low-Vt gate types, whose LVTN implant Magic
# grows from the gate; the pfet's least length is 0.35 um (the kit's lvt pfet model)
DEVICES["nfet_01v8_lvt"] = {**DEVICES["nfet_01v8"], "model": "sky130_fd_pr__nfet_01v8_lvt", "fet": "nfetlvt"}
DEVICES["pfet_01v8_lvt"] = {**DEVICES["pfet_01v8"], "model": "sky130_fd_pr__pfet_01v8_lvt", "fet": "pfetlvt",
                            "l_min": PFET_LVT_L}

# ---- the metal stack, bottom up: min width, spacing, wide spacing (nm), sheet resistance
# (ohm/sq, from the kit's technology LEF named below)
METALS = {
    "metal1": {"rule": "m1.1", "w": M1_W, "sp": M1_SP, "wide_sp": M1_WIDE_SP, "ohm_sq": 0.125},
    "metal2": {"rule": "m2.1", "w": M2_W, "sp": M2_SP, "wide_sp": M2_WIDE_SP, "ohm_sq": 0.125},
    "metal3": {"rule": "m3.1", "w": M3_W, "sp": M3_SP, "wide_sp": M3_WIDE_SP, "ohm_sq": 0.047},
    "metal4": {"rule": "m4.1", "w": M4_W, "sp": M4_SP, "wide_sp": M4_WIDE_SP, "ohm_sq": 0.047},
    "metal5": {"rule": "m5.1", "w": M5_W, "sp": M5_SP, "wide_sp": M5_SP, "ohm_sq": 0.0285},
}

# Vias, each under the metal above it.  Magic draws a via as a contact area whose edge is the
# lower metal's enclosure ("border"); the cuts fill it, centred.  "inset" keeps the area that
# far inside both metals, for the one-direction enclosures and the upper metal's.
VIAS = {
    "metal1": {"type": "via1", "cut": VIA1, "sp": VIA1_SP, "border": M1_ENC_VIA1,
               "inset": max(M1_ENC_VIA1_1D, M2_ENC_VIA1, M2_ENC_VIA1_1D) - M1_ENC_VIA1},
    "metal2": {"type": "via2", "cut": VIA2, "sp": VIA2_SP, "border": M2_ENC_VIA2,
               "inset": max(M2_ENC_VIA2_1D, M3_ENC_VIA2) - M2_ENC_VIA2},
    "metal3": {"type": "via3", "cut": VIA3, "sp": VIA3_SP, "border": M3_ENC_VIA3,
               "inset": max(M3_ENC_VIA3_1D, M4_ENC_VIA3) - M3_ENC_VIA3},
    "metal4": {"type": "via4", "cut": VIA4, "sp": VIA4_SP, "border": M4_ENC_VIA4,
               "inset": M5_ENC_VIA4 - M4_ENC_VIA4},
}

# ---- current density limits
# From the kit's technology LEF of the sky130_fd_sc_hd library (nominal corner), layers met1 to
# met5 and via to via4: DCCURRENTDENSITY AVERAGE and ACCURRENTDENSITY RMS, both stated at a
# junction temperature of 90 C.  mA per um of width; a via's figure is mA per cut (average).
DENSITY_TJ_C = 90.0
CURRENT_DENSITY_MA_UM = {
    "metal1": {"average": 2.8, "rms": 6.1},
    "metal2": {"average": 2.8, "rms": 6.1},
    "metal3": {"average": 6.8, "rms": 14.9},
    "metal4": {"average": 6.8, "rms": 14.9},
    "metal5": {"average": 10.17, "rms": 22.34},
}
VIA_CURRENT_MA = {"via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

# ---- Magic type names of the routing layers
POLY = "poly"
PCON = "pc"
LI = "li"
MCON_T = "mcon"
M1 = "metal1"
M2 = "metal2"
VIA1_T = "via1"
PTAP = "psubdiff"
PTAPC = "psc"
NTAP = "nsubdiff"
NTAPC = "nsc"
NWELL = "nwell"
DNWELL = "dnwell"


def snap(nm: float) -> int:
    """Round down to the manufacturing grid (x.1b), in nm."""
    return int(nm // GRID) * GRID


def on_grid(nm: float) -> bool:
    return abs(nm / GRID - round(nm / GRID)) < 1e-6
