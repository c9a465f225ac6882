driver_off: EN and READY low; the driver's supply current, with G held low
Vdd vddp 0 {vdd}
Ven en 0 0
Vready ready 0 0
Rsrc rfin 0 50
Xdrv rfin en ready vddp g 0 classe_driver
Vgc gc 0 0
Vd d 0 {vdd}
Xpair d g gc 0 0 cas_400_760_gl

.control
set num_threads=1
op
let ioff_ua = -1e6 * i(Vdd)
let vg_off_mv = 1e3 * v(g)
echo "ioff_ua = $&ioff_ua"
echo "vg_off_mv = $&vg_off_mv"
.endc
.end
