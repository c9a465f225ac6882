"""The primitive cells that wicpa builds and signs off (signoff/primitives.toml)."""

# Parameters only: the layout path (wicpa.primitives) and the schematic writer (wicpa.schematic)
# each read them and share no other code.  Sizes in um, currents in mA.  The large pair takes
# the sizing record's switch and cascode widths; its peak current is the stage's (docs/design.md).
PRIMITIVE_CELLS = {
    "sw_thin_nf4": ("SwitchArray", {"device": "nfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 4}),
    "sw_thin_nf40": ("SwitchArray", {"device": "nfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 40}),
    "sw_thick_nf4": ("SwitchArray", {"device": "nfet_g5v0d10v5", "w_um": 5.0, "l_um": 0.5, "nf": 4}),
    "sw_thick_nf48": ("SwitchArray", {"device": "nfet_g5v0d10v5", "w_um": 5.0, "l_um": 0.5, "nf": 48}),
    "sw_thin_nf40_m3": ("SwitchArray", {"device": "nfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 40,
                                        "strap_layers": ["metal1", "metal2", "metal3"], "peak_ma": 40.0}),
    "sw_pfet_nf4": ("SwitchArray", {"device": "pfet_01v8", "w_um": 1.0, "l_um": 0.15, "nf": 4}),
    "sw_pfet_nf40": ("SwitchArray", {"device": "pfet_01v8", "w_um": 5.0, "l_um": 0.15, "nf": 40}),
    "sw_pfet_lvt_nf4": ("SwitchArray", {"device": "pfet_01v8_lvt", "w_um": 4.0, "l_um": 0.35, "nf": 4}),
    "sw_nfet_lvt_nf4": ("SwitchArray", {"device": "nfet_01v8_lvt", "w_um": 2.0, "l_um": 0.15, "nf": 4}),
    "cas_40_80": ("CascodePair", {"thin_um": 40.0, "thick_um": 80.0, "subarrays": 2, "finger_um": 5.0,
                                  "peak_ma": 10.0, "strap_layers": ["metal1", "metal2"]}),
    "cas_400_760": ("CascodePair", {"thin_um": 400.0, "thick_um": 760.0, "subarrays": 4, "finger_um": 5.0,
                                    "peak_ma": 110.0, "strap_layers": ["metal1", "metal2", "metal3"]}),
    # the stage-size pair redrawn where the loss budget points (runs/loss-budget, runs/pair-redraw):
    # metal2 over the switch's gate straps too
    "cas_400_760_gl": ("CascodePair", {"thin_um": 400.0, "thick_um": 760.0, "subarrays": 4, "finger_um": 5.0,
                                       "peak_ma": 110.0, "strap_layers": ["metal1", "metal2", "metal3"],
                                       "switch_gate_lines": True}),
    "cas_40_80_ring": ("CascodePair", {"thin_um": 40.0, "thick_um": 80.0, "subarrays": 2, "finger_um": 5.0,
                                       "peak_ma": 10.0, "strap_layers": ["metal1", "metal2"], "rings": True}),
    "cas_400_760_ring": ("CascodePair", {"thin_um": 400.0, "thick_um": 760.0, "subarrays": 4, "finger_um": 5.0,
                                         "peak_ma": 110.0, "strap_layers": ["metal1", "metal2", "metal3"],
                                         "rings": True}),
    "mim_2x2_7p35": ("MimArray", {"unit_w_um": 7.35, "unit_h_um": 7.35, "rows": 2, "cols": 2}),
    "mim_s2_21p435": ("MimArray", {"unit_w_um": 21.435, "unit_h_um": 21.435, "rows": 1, "cols": 1, "series": 2}),
    "res_hpo_0p35_3": ("PolyResistor", {"model": "res_high_po", "w_um": 0.35, "l_um": 3.0}),
    "res_hpo_0p35_200_f8": ("PolyResistor", {"model": "res_high_po", "w_um": 0.35, "l_um": 200.0, "segments": 8}),
}
