driver_rest: EN and READY high, RFIN at its bias through the 50 ohm source, no carrier
* G drives the stage-size pair, whose drain and cascode gate sit at vdd.  Prints G's level, the
* current that the pair draws from its drain, and the driver's supply current.
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Rsrc rfin 0 50
Xdrv rfin en ready vddp g 0 classe_driver
Vgc gc 0 {vdd}
Vd d 0 {vdd}
Xpair d g gc 0 0 cas_400_760_gl

.control
set num_threads=1
op
let vg_rest_mv = 1e3 * v(g)
let idrain_ua = -1e6 * i(Vd)
let idriver_ua = -1e6 * i(Vdd)
echo "vg_rest_mv = $&vg_rest_mv"
echo "idrain_ua = $&idrain_ua"
echo "idriver_ua = $&idriver_ua"
.endc
.end
