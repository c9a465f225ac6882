settle: the carrier switched on at t = 0 from the rest point, the pair in the stage's load network; the mean of N1 and of VDRV over
* each period goes to settle.txt for benches/settle.py, which fits their time constants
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

.control
set num_threads=1
let periods = 40
let tstep = period / 200
* one period more than is measured, so that the last window does not end on the last point
let t2 = (periods + 1) * period
tran $&tstep $&t2 0 $&tstep
echo "period n1 vdrv" > settle.txt
let k = 0
while k < periods
  let a = k * period
  let b = (k + 1) * period
  meas tran mn1 avg v(xdrv.n1) from=$&a to=$&b
  meas tran mvdrv avg v(xdrv.vdrv) from=$&a to=$&b
  echo "$&k $&mn1 $&mvdrv" >> settle.txt
  let k = k + 1
end
.endc
.end
