pair_charge: cascode pairs' drain charge, switch off, DRAIN ramped from 0 to 3.6 vdd, against the bare devices
.param vtop = {3.6 * vdd}
.param vgc = {vdd + 0.55}

Vgc gc 0 {vgc}

* pairs
Xcas_40_80 d_cas_40_80 0 gc 0 0 cas_40_80
Xcas_400_760 d_cas_400_760 0 gc 0 0 cas_400_760
Xcas_400_760_gl d_cas_400_760_gl 0 gc 0 0 cas_400_760_gl
Vcas_40_80 d_cas_40_80 0 pwl(0 0 1n {vtop})
Vcas_400_760 d_cas_400_760 0 pwl(0 0 1n {vtop})
Vcas_400_760_gl d_cas_400_760_gl 0 pwl(0 0 1n {vtop})

* bare devices
XMa1 mid_40_80 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=8
XMa2 d_bare_40_80 gc mid_40_80 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=16
XMb1 mid_400_760 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=80
XMb2 d_bare_400_760 gc mid_400_760 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=152
Vbare_40_80 d_bare_40_80 0 pwl(0 0 1n {vtop})
Vbare_400_760 d_bare_400_760 0 pwl(0 0 1n {vtop})

* Each file holds time, the ramp source's current and the drain voltage, so charge.py
* takes the ramp's top from the same run as the charge.
.control
set num_threads=1
tran 1p 1n
set wr_singlescale
set wr_vecnames
wrdata charge_cas_40_80.txt i(Vcas_40_80) v(d_cas_40_80)
wrdata charge_cas_400_760.txt i(Vcas_400_760) v(d_cas_400_760)
wrdata charge_cas_400_760_gl.txt i(Vcas_400_760_gl) v(d_cas_400_760_gl)
wrdata charge_bare_40_80.txt i(Vbare_40_80) v(d_bare_40_80)
wrdata charge_bare_400_760.txt i(Vbare_400_760) v(d_bare_400_760)
.endc
.end
