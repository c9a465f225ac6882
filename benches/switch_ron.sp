switch arrays: on-resistance at Vgs = vdd, Vds = 50 mV, against the bare device
* Each primitive switch array is driven at its gate from {vdd} with 50 mV across
* drain and source; the same device with the same w, l and m, with no wiring, is
* the reference.  Prints ron_CELL_ohm and ron_CELL_wiring_pct, the share that the
* cell's own wiring adds to the device's on-resistance.
.param vds = 0.05

Vg g 0 {vdd}
Xa da g 0 0 sw_thin_nf4
Xb db g 0 0 sw_thin_nf40
Xc dc g 0 0 sw_thick_nf4
Xd dd g 0 0 sw_thick_nf48
Xe de g 0 0 sw_thin_nf40_m3
Va da 0 {vds}
Vb db 0 {vds}
Vc dc 0 {vds}
Vd dd 0 {vds}
Ve de 0 {vds}

* references: the bare devices
XMa ra g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
XMb rb g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40
XMc rc g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=4
XMd rd g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=48
XMe re g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=40
Vra ra 0 {vds}
Vrb rb 0 {vds}
Vrc rc 0 {vds}
Vrd rd 0 {vds}
Vre re 0 {vds}

.control
op
let ron_a = 0.05 / (-i(Va))
let ron_b = 0.05 / (-i(Vb))
let ron_c = 0.05 / (-i(Vc))
let ron_d = 0.05 / (-i(Vd))
let ron_e = 0.05 / (-i(Ve))
let pct_a = 100 * (ron_a * (-i(Vra)) / 0.05 - 1)
let pct_b = 100 * (ron_b * (-i(Vrb)) / 0.05 - 1)
let pct_c = 100 * (ron_c * (-i(Vrc)) / 0.05 - 1)
let pct_d = 100 * (ron_d * (-i(Vrd)) / 0.05 - 1)
let pct_e = 100 * (ron_e * (-i(Vre)) / 0.05 - 1)
echo "ron_sw_thin_nf4_ohm = $&ron_a"
echo "ron_sw_thin_nf40_ohm = $&ron_b"
echo "ron_sw_thick_nf4_ohm = $&ron_c"
echo "ron_sw_thick_nf48_ohm = $&ron_d"
echo "ron_sw_thin_nf40_m3_ohm = $&ron_e"
echo "ron_sw_thin_nf4_wiring_pct = $&pct_a"
echo "ron_sw_thin_nf40_wiring_pct = $&pct_b"
echo "ron_sw_thick_nf4_wiring_pct = $&pct_c"
echo "ron_sw_thick_nf48_wiring_pct = $&pct_d"
echo "ron_sw_thin_nf40_m3_wiring_pct = $&pct_e"
.endc
.end
