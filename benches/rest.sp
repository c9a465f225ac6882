rest: EN high, no carrier; the driver must hold the switch off
* RFIN sits at its bias through the 50 ohm source with no signal.  Prints the DRAIN supply's
* current, G's level and the driver's supply current at the operating point.
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vpa pa 0 {vdd}
Rsrc rfin 0 50
Lf pa drain 3.45n
Rl out 0 50
Xdut rfin en vddp drain out 0 classe_stage

.control
set num_threads=1
op
let idrain_ua = -1e6 * i(Vpa)
let vg_rest_mv = 1e3 * v(xdut.g)
let idriver_ua = -1e6 * i(Vdd)
echo "idrain_ua = $&idrain_ua"
echo "vg_rest_mv = $&vg_rest_mv"
echo "idriver_ua = $&idriver_ua"
.endc
.end
