drive: the driver from a 50 ohm source at the stage's Pin into the stage-size pair's gate
* The pair works into the stage's load network (sizing record, as ideal parts: feed 3.45 nH, the
* layout's 44 fF of shunt MIM beside the pair's own charge, C0 0.466 pF, L0 6.52 nH, 50 ohm) with
* its cascode gate held at vdd + 0.75 V, so that G sees the gate charge of the running stage.
* Prints G's duty cycle (share of the period above vdd/2), its rise and fall times between 20 and
* 80 % of its swing, how far its levels stay from the rails, and the driver's supply power.
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Xdrv rfin en vddp g 0 classe_driver
Vgc gc 0 {vdd + 0.75}
Vpa pa 0 {vdd}
Lf pa f1 3.45n
Rf f1 d {2 * 3.14159265 * f0 * 3.45n / qind}
Cs d 0 44f
C0 d o1 0.466p
L0 o1 o2 6.52n
R0 o2 load {2 * 3.14159265 * f0 * 6.52n / qind}
Rl load 0 50
Xpair d g gc 0 0 cas_400_760

.csparam period = {1 / f0}
.csparam vsupply = {vdd}

.control
set num_threads=1
* the bias settles in a few periods (bench settle); 40 periods, then 20 measured
let t1 = 40 * period
let t2 = 60 * period
let tstep = period / 200
tran $&tstep $&t2 0 $&tstep
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let pdrv_mw = -1e3 * vsupply * idd

* levels over the window; edges between 20 and 80 % of that swing, each edge's second crossing
* searched from its first; duty from the 50th rising crossing of vdd/2 to the next falling one
meas tran gmin min v(g) from=$&t1 to=$&t2
meas tran gmax max v(g) from=$&t1 to=$&t2
let vh = vsupply / 2
let v20 = gmin + 0.2 * (gmax - gmin)
let v80 = gmin + 0.8 * (gmax - gmin)
meas tran up when v(g)=$&vh rise=50
meas tran down when v(g)=$&vh fall=1 td=$&up
let duty_pct = 100 * (down - up) / period
meas tran r20 when v(g)=$&v20 rise=50
meas tran r80 when v(g)=$&v80 rise=1 td=$&r20
meas tran f80 when v(g)=$&v80 fall=50
meas tran f20 when v(g)=$&v20 fall=1 td=$&f80
let trise_ps = 1e12 * (r80 - r20)
let tfall_ps = 1e12 * (f20 - f80)
let glow_mv = 1e3 * gmin
let ghigh_mv = 1e3 * (vsupply - gmax)

echo "pdrv_mw = $&pdrv_mw"
echo "duty_pct = $&duty_pct"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "glow_mv = $&glow_mv"
echo "ghigh_mv = $&ghigh_mv"
.endc
.end
