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
    if tail and tail[-1][-1] == "split":
        # last inverter's gates driven apart: (p-side drive pfet/nfet, n-side drive pfet/nfet,
        # last pfet, last nfet, "split"), so that one device turns off before the other turns on
        ppd, npd, ppn, npn, wp, wn, _ = tail[-1]
        k = len(tail) - 1
        i = nodes[k]
        t += mos("PDP", "GP", i, "VDRV", "VDRV", "pfet_01v8", ppd, 0.15, fingers(ppd))
        t += mos("PDN", "GP", i, "VSS", "VSS", "nfet_01v8_lvt", npd, 0.15, fingers(npd))
        t += mos("NDP", "GN", i, "VDRV", "VDRV", "pfet_01v8", ppn, 0.15, fingers(ppn))
        t += mos("NDN", "GN", i, "VSS", "VSS", "nfet_01v8_lvt", npn, 0.15, fingers(npn))
        t += mos("PL", "G", "GP", "VDRV", "VDRV", "pfet_01v8", wp, 0.15, fingers(wp))
        t += mos("NL", "G", "GN", "VSS", "VSS", "nfet_01v8_lvt", wn, 0.15, fingers(wn))
        tail = tail[:-1]
        nodes = nodes[:k] + [nodes[k]]
    for k, stage in enumerate(tail):
        # (pfet um, nfet um) standard Vt, (..., "lvt") as the first inverter, (..., "nlvt") a low-Vt nfet
        wp, wn = stage[:2]
        kind = stage[2] if len(stage) > 2 else ""
        low = kind == "lvt"
        p, n, lp = ("pfet_01v8_lvt", "nfet_01v8_lvt", 0.35) if low else ("pfet_01v8", "nfet_01v8", 0.15)
        if kind == "nlvt":
            n = "nfet_01v8_lvt"
        t += mos(f"P{k + 2}", nodes[k + 1], nodes[k], "VDRV", "VDRV", p, wp, lp, fingers(wp, 4 if low else 5))
        t += mos(f"N{k + 2}", nodes[k + 1], nodes[k], "VSS", "VSS", n, wn, 0.15, fingers(wn, 4 if low else 5))
    t += mos("GD", "G", "ENB", "VSS", "VSS", "nfet_01v8", 2, 0.15, 2)
    return t + ".ends\n"


# name: (first inverter pfet / nfet um, replica pfet / nfet um, tail inverters pfet / nfet um)
VARIANTS = {
    "T4a": ((16, 8), (12, 7.5), [(24, 12), (60, 25), (130, 70)]),
    "U1": ((20, 10), (16, 10), [(30, 15), (60, 25), (130, 70)]),
    "U2": ((24, 12), (16, 10), [(30, 15), (70, 30), (130, 70)]),
    "U3": ((20, 10), (16, 10), [(30, 15), (60, 30), (150, 75)]),
    "V1": ((16, 8), (8, 5), [(32, 16, "lvt"), (60, 25), (130, 70)]),
    "V2": ((16, 8), (8, 5), [(48, 24, "lvt"), (60, 25), (130, 70)]),
    "V3": ((20, 10), (10, 6), [(48, 24, "lvt"), (70, 30), (130, 70)]),
    "V4": ((16, 8), (8, 5), [(40, 20, "lvt"), (50, 20), (130, 70)]),
    "W1": ((16, 8), (12, 7.5), [(30, 15), (70, 30), (130, 70)]),
    "W2": ((16, 8), (12, 7.5), [(30, 15), (70, 30), (140, 70)]),
    "W3": ((16, 8), (10, 7.5), [(30, 15), (70, 30), (130, 70)]),
    "W4": ((20, 10), (14, 10), [(30, 15), (70, 30), (130, 70)]),
    "X1": ((20, 10), (10, 7), [(30, 15), (70, 30), (130, 70)]),
    "X2": ((20, 10), (14, 10), [(30, 15), (70, 30), (120, 65)]),
    "X3": ((20, 10), (14, 10), [(30, 15), (60, 30), (130, 70)]),
    "X4": ((20, 10), (10, 7), [(30, 15), (60, 30), (130, 70)]),
    "Y1": ((20, 10), (14, 10), [(30, 15), (60, 35), (180, 60)]),
    "Y2": ((20, 10), (14, 10), [(30, 15), (70, 35), (200, 50)]),
    "Y3": ((20, 10), (14, 10), [(30, 15), (50, 35), (160, 60)]),
    "Y4": ((20, 10), (14, 10), [(24, 18), (50, 35), (180, 50)]),
    "Z1": ((20, 10), (14, 10), [(30, 15, "nlvt"), (70, 30, "nlvt"), (130, 70, "nlvt")]),
    "Z2": ((16, 8), (11, 8), [(24, 12, "nlvt"), (60, 25, "nlvt"), (150, 60, "nlvt")]),
    "Z3": ((20, 10), (14, 10), [(30, 15, "nlvt"), (60, 25, "nlvt"), (150, 60, "nlvt")]),
    "Z4": ((16, 8), (11, 8), [(24, 12, "nlvt"), (50, 20, "nlvt"), (130, 60, "nlvt")]),
    "Z5": ((20, 10), (14, 10), [(30, 15, "nlvt"), (60, 30, "nlvt"), (180, 60, "nlvt")]),
    "Z6": ((20, 10), (14, 10), [(30, 15, "nlvt"), (70, 25, "nlvt"), (180, 70, "nlvt")]),
    "Z7": ((20, 10), (14, 10), [(30, 15, "nlvt"), (60, 25, "nlvt"), (170, 50, "nlvt")]),
    "Z8": ((20, 10), (14, 10), [(36, 15, "nlvt"), (70, 30, "nlvt"), (180, 60, "nlvt")]),
    "S1": ((20, 10), (14, 10), [(40, 20, "nlvt"), (50, 10, 10, 15, 170, 50, "split")]),
    "S2": ((20, 10), (14, 10), [(30, 15, "nlvt"), (40, 8, 8, 12, 150, 50, "split")]),
    "S3": ((20, 10), (14, 10), [(40, 20, "nlvt"), (60, 12, 12, 20, 170, 60, "split")]),
    "S4": ((16, 8), (11, 8), [(30, 15, "nlvt"), (50, 10, 10, 15, 150, 50, "split")]),
    "R64": ((20, 10), (14, 10), [(30, 15, "nlvt"), (50, 20, "nlvt"), (135, 40, "nlvt")]),
    "R72": ((20, 10), (14, 10), [(30, 15, "nlvt"), (55, 22.5, "nlvt"), (155, 45, "nlvt")]),
    "R64b": ((20, 10), (14, 10), [(30, 15, "nlvt"), (60, 25, "nlvt"), (135, 40, "nlvt")]),
}
