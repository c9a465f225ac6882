driver study: carrier switched on at t = 0 from the rest point; per-period mean of N1 and VDRV
.param pin_dbm = -3
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Xdut rfin en vddp g 0 classe_driver
XM1 0 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=80
.csparam period = {1 / f0}
.control
let ts = period / 200
let t2 = 40 * period
tran $&ts $&t2 0 $&ts
let k = 0
while k < 40
  let a = k * period
  let b = (k + 1) * period
  meas tran mn1 avg v(xdut.n1) from=$&a to=$&b
  meas tran mvdrv avg v(xdut.vdrv) from=$&a to=$&b
  echo "period $&k n1 $&mn1 vdrv $&mvdrv"
  let k = k + 1
end
.endc
.end
