"""SKY130 rule values and Magic type names used by wicpa's generators.

Every rule value a generator uses lives here and nowhere else, in nm, under
the kit's rule name (SkyWater SKY130 periphery rules, as written in the kit's
Magic technology file sky130A.tech, section "drc", where each check names its
rule).  A planted fault may change one of these values.
"""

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
    },
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "diff": "mvndiff", "fet": "mvnfet", "diffc": "mvndc",
        "tap": "mvpsubdiff", "tapc": "mvpsc",
        "l_min": MVGATE_L,        # poly.13
        "w_min": FET_W,           # diff/tap.2
        "diff_w_min": MVDIFF_W,   # diff/tap.14
        "tap_sp": MVDIFF_MVTAP_SP,  # diff/tap.3
    },
}

# ---- Magic type names of the routing layers
POLY = "poly"
PCON = "pc"
LI = "li"
MCON_T = "mcon"
M1 = "metal1"


def snap(nm: float) -> int:
    """Round down to the manufacturing grid (x.1b), in nm."""
    return int(nm // GRID) * GRID


def on_grid(nm: float) -> bool:
    return abs(nm / GRID - round(nm / GRID)) < 1e-6
