hold: EN high and READY low with the carrier on; G's peak
* The same source, pair and load network as bench drive.  Until READY, the front is stopped and
* the last inverter's supply held low, so no carrier may reach G.
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 0
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Xdrv rfin en ready vddp g 0 classe_driver
Vgc gc 0 {vdd + 0.75}
Vpa pa 0 {vdd}
Lf pa f1 3.45n
Rf f1 d {2 * 3.14159265 * f0 * 3.45n / qind}
Cs d 0 44f
C0 d o1 0.466p
L0 o1 o2 6.52n
R0 o2 load {2 * 3.14159265 * f0 * 6.52n / qind}
Rl load 0 50
Xpair d g gc 0 0 cas_400_760_gl

.csparam period = {1 / f0}

.control
set num_threads=1
let tstep = period / 200
let tmax = period / 100
let tend = 3 * period
tran $&tstep $&tend 0 $&tmax
meas tran gpeak max v(g)
meas tran idd avg i(Vdd) from=$&period to=$&tend
let g_hold_mv = 1e3 * gpeak
let idd_hold_ua = -1e6 * idd
echo "g_hold_mv = $&g_hold_mv"
echo "idd_hold_ua = $&idd_hold_ua"
.endc
.end
