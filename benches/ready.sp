ready: READY held low with the carrier on, then raised; G's extremes and the pair's peaks by period
* The same source, pair and load network as bench drive.  EN is high throughout; READY rises at
* the end of period nlow.  Each period's extremes of G and the peak of the cascode's drain-source
* voltage go to ready.txt, where benches/ready.py reads G's peak while READY is low and the
* length of the soft start.
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
.param nlow = 3
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 pwl(0 0 {nlow / f0} 0 {nlow / f0 + 20p} {vdd})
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
.csparam low = {nlow}

.control
set num_threads=1
let periods = low + 55
let tstep = period / 200
let tmax = period / 50
let tend = (periods + 1) * period
tran $&tstep $&tend 0 $&tmax

let vcas = v(d) - v(xpair.mid)
echo "ready $&low" > ready.txt
echo "period gmin gmax vcas" >> ready.txt
let k = 0
while k < periods
  let a = k * period
  let b = (k + 1) * period
  meas tran mgmin min v(g) from=$&a to=$&b
  meas tran mgmax max v(g) from=$&a to=$&b
  meas tran mvcas max vcas from=$&a to=$&b
  echo "$&k $&mgmin $&mgmax $&mvcas" >> ready.txt
  let k = k + 1
end
.endc
.end
