"""Driver variants of the study, written as SPICE subcircuits with the kit's junction areas."""


def mos(name, d, g, s, b, model, w, l, nf):
    # drain and source areas and perimeters as the kit's xschem symbols give them
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}\n")


def fingers(w, finger=5.0):
    return max(2, 2 * round(w / finger / 2))


def replica_driver(inv1, rep, tail, cin_um=10, rb_l_um=0.7, header_um=400, decap_fingers=40):
    """Replica-biased first inverter (lvt), then the standard inverters of TAIL; an even count
    of inverters in all, so that G follows N1 and rests low with N1 under the first trip point."""
    t = ".subckt classe_driver RFIN EN VDD G VSS\n"
    t += mos("E1", "ENB", "EN", "VDD", "VDD", "pfet_01v8", 2, 0.15, 2)
    t += mos("E2", "ENB", "EN", "VSS", "VSS", "nfet_01v8", 1, 0.15, 2)
    t += mos("H", "VDRV", "ENB", "VDD", "VDD", "pfet_01v8", header_um, 0.15, fingers(header_um))
    t += mos("CV", "VSS", "VDRV", "VSS", "VSS", "nfet_01v8", 5 * decap_fingers, 4, decap_fingers)
    t += f"XCIN RFIN N1 sky130_fd_pr__cap_mim_m3_1 W={cin_um} L={cin_um} MF=1\n"
    t += f"XRB NB N1 VSS sky130_fd_pr__res_high_po W=0.35 L={rb_l_um}\n"
    t += mos("PB", "NB", "NB", "VDRV", "VDRV", "pfet_01v8_lvt", rep[0], 0.35, 2)
    t += mos("NB", "NB", "NB", "VSS", "VSS", "nfet_01v8_lvt", rep[1], 0.15, 2)
    t += mos("P1", "N2", "N1", "VDRV", "VDRV", "pfet_01v8_lvt", inv1[0], 0.35, fingers(inv1[0], 4))
    t += mos("N1", "N2", "N1", "VSS", "VSS", "nfet_01v8_lvt", inv1[1], 0.15, 2)
    nodes = [f"N{k}" for k in range(2, 2 + len(tail))] + ["G"]
    for k, (wp, wn) in enumerate(tail):
        t += mos(f"P{k + 2}", nodes[k + 1], nodes[k], "VDRV", "VDRV", "pfet_01v8", wp, 0.15, fingers(wp))
        t += mos(f"N{k + 2}", nodes[k + 1], nodes[k], "VSS", "VSS", "nfet_01v8", wn, 0.15, fingers(wn))
    t += mos("GD", "G", "ENB", "VSS", "VSS", "nfet_01v8", 2, 0.15, 2)
    return t + ".ends\n"


# name: (first inverter pfet / nfet um, replica pfet / nfet um, tail inverters pfet / nfet um)
VARIANTS = {
    "T4a": ((16, 8), (12, 7.5), [(24, 12), (60, 25), (130, 70)]),
    "U1": ((20, 10), (16, 10), [(30, 15), (60, 25), (130, 70)]),
    "U2": ((24, 12), (16, 10), [(30, 15), (70, 30), (130, 70)]),
    "U3": ((20, 10), (16, 10), [(30, 15), (60, 30), (150, 75)]),
}
