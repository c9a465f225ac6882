"""The primitive cells that wicpa builds and signs off (signoff configuration for the primitives).

Parameters only: the layout path (wicpa.primitives) and the schematic writer
(wicpa.schematic) each read them and share no other code.
"""

PRIMITIVE_CELLS = {
    # name: (primitive, parameters in um)
    "sw_thin_nf4": ("SwitchArray", {"device": "nfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 4}),
    "sw_thin_nf40": ("SwitchArray", {"device": "nfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 40}),
    "sw_thick_nf4": ("SwitchArray", {"device": "nfet_g5v0d10v5", "w_um": 5.0, "l_um": 0.5, "nf": 4}),
    "sw_thick_nf48": ("SwitchArray", {"device": "nfet_g5v0d10v5", "w_um": 5.0, "l_um": 0.5, "nf": 48}),
}
