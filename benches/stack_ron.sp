stack_ron: cascode pairs' on-resistance at G = GC = vdd, Vds = 50 mV, against the bare devices
* Each pair is driven at G and GC from {vdd} with 50 mV from D to S; the same two devices in
* series, with no wiring, are the reference.  Prints ron_CELL_ohm and ron_CELL_wiring_pct.
.param vds = 0.05

Vg g 0 {vdd}
Xa da g g 0 0 cas_40_80
Xb db g g 0 0 cas_400_760
Xc dc g g 0 0 cas_400_760_gl
Va da 0 {vds}
Vb db 0 {vds}
Vc dc 0 {vds}

* references: the bare devices
XMa1 ma g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8
XMa2 ra g ma 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=16
XMb1 mb g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=80
XMb2 rb g mb 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=152
Vra ra 0 {vds}
Vrb rb 0 {vds}

.control
op
let ron_a = 0.05 / (-i(Va))
let ron_b = 0.05 / (-i(Vb))
let ron_c = 0.05 / (-i(Vc))
let pct_a = 100 * (ron_a * (-i(Vra)) / 0.05 - 1)
let pct_b = 100 * (ron_b * (-i(Vrb)) / 0.05 - 1)
let pct_c = 100 * (ron_c * (-i(Vrb)) / 0.05 - 1)
echo "ron_cas_40_80_ohm = $&ron_a"
echo "ron_cas_400_760_ohm = $&ron_b"
echo "ron_cas_400_760_gl_ohm = $&ron_c"
echo "ron_cas_40_80_wiring_pct = $&pct_a"
echo "ron_cas_400_760_wiring_pct = $&pct_b"
echo "ron_cas_400_760_gl_wiring_pct = $&pct_c"
.endc
.end
