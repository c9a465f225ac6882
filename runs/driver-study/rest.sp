driver study: EN high, RFIN at its bias through 50 ohm, no carrier; the stage-size switch's gate as load
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Rsrc rfin 0 50
Xdut rfin en vddp g 0 classe_driver
XM1 0 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=80
.control
op
let vg_rest_mv = 1e3 * v(g)
let idriver_ua = -1e6 * i(Vdd)
let vn1 = v(xdut.n1)
let vn2 = v(xdut.n2)
echo "vg_rest_mv = $&vg_rest_mv"
echo "idriver_ua = $&idriver_ua"
echo "n1_v = $&vn1"
echo "n2_v = $&vn2"
.endc
.end
