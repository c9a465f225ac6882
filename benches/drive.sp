drive: the driver from a 50 ohm source at the stage's Pin into the stage-size pair's gate
* The pair works into the stage's load network (sizing record, as ideal parts: feed 3.45 nH, the
* layout's 44 fF of shunt MIM beside the pair's own charge, C0 0.466 pF, L0 6.52 nH, 50 ohm) with
* its cascode gate held at vdd + 0.75 V, so that G sees the gate charge of the running stage.
* The carrier starts at t = 0 from the rest point (EN and READY high).  Each period's means of N1
* and VDRV and G's extremes go to drive.txt, where benches/drive.py reads the bias time constants
* and G's levels; the deck prints G's duty, edges and the driver's supply power over the window.
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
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
.csparam vsupply = {vdd}

.control
set num_threads=1
* 15 periods settle more than five of the bias time constants (at most 2.7 periods in the
* sign-off run of runs/benchmark.md); 8 are measured
let nset = 15
let nmeas = 8
let periods = nset + nmeas
let t1 = nset * period
let t2 = periods * period
let tstep = period / 200
let tmax = period / 100
* one period more than is read, so that the last window does not end on the last point
let tend = t2 + period
tran $&tstep $&tend 0 $&tmax

echo "vdd $&vsupply" > drive.txt
echo "measured $&nset $&periods" >> drive.txt
echo "period n1 vdrv gmin gmax" >> drive.txt
let k = 0
while k < periods
  let a = k * period
  let b = (k + 1) * period
  meas tran mn1 avg v(xdrv.n1) from=$&a to=$&b
  meas tran mvdrv avg v(xdrv.vdrv) from=$&a to=$&b
  meas tran mgmin min v(g) from=$&a to=$&b
  meas tran mgmax max v(g) from=$&a to=$&b
  echo "$&k $&mn1 $&mvdrv $&mgmin $&mgmax" >> drive.txt
  let k = k + 1
end

meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let pdrv_mw = -1e3 * vsupply * idd

* edges between 20 and 80 % of G's swing over the window, each second crossing searched from
* its first; duty from the first rising crossing of vdd/2 in the window to the next falling one
meas tran gmin min v(g) from=$&t1 to=$&t2
meas tran gmax max v(g) from=$&t1 to=$&t2
let vh = vsupply / 2
let v20 = gmin + 0.2 * (gmax - gmin)
let v80 = gmin + 0.8 * (gmax - gmin)
meas tran up when v(g)=$&vh rise=1 td=$&t1
meas tran down when v(g)=$&vh fall=1 td=$&up
let duty_pct = 100 * (down - up) / period
meas tran r20 when v(g)=$&v20 rise=1 td=$&t1
meas tran r80 when v(g)=$&v80 rise=1 td=$&r20
meas tran f80 when v(g)=$&v80 fall=1 td=$&t1
meas tran f20 when v(g)=$&v20 fall=1 td=$&f80
let trise_ps = 1e12 * (r80 - r20)
let tfall_ps = 1e12 * (f20 - f80)

echo "pdrv_mw = $&pdrv_mw"
echo "duty_pct = $&duty_pct"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
.endc
.end
