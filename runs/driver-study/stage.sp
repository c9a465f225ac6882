driver study: class E stage at f0 into 50 ohm, cascode gate held at its level in the committed design
.param rl = 50
.param q = 2.0
.param lfeed = 3.45n
.param pin_dbm = -3
.param w0 = {2 * 3.14159265358979 * f0}
.param l0 = {q * rl / w0}
.param vs = {sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Vdd vddp 0 {vdd}
Ven en 0 {vdd}
Vpa pa 0 {vdd}
Vrf rfs 0 sin(0 {vs} {f0})
Rsrc rfs rfin 50
Lf pa f1 {lfeed}
Rf f1 drain {w0 * lfeed / qind}
L0 out o1 {l0}
R0 o1 load {w0 * l0 / qind}
Rl load 0 {rl}
Xdut rfin en vddp drain out 0 classe_stage
.csparam period = {1 / f0}
.csparam rload = {rl}
.csparam vsupply = {vdd}
.csparam fc = {f0}
.csparam pin_w = {1e-3 * pow(10, pin_dbm / 10)}
.control
* the driver settles within a few periods; 40 periods, then 40 measured
let tstep = period / 200
let tmax = period / 100
let t1 = 40 * period
let t2 = 80 * period
tran $&tstep $&t2 0 $&tmax
meas tran ipa avg i(Vpa) from=$&t1 to=$&t2
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let pstage = -vsupply * ipa
let pdriver = -vsupply * idd
let w = 2 * pi * fc
let c1 = v(load) * cos(w * time)
let s1 = v(load) * sin(w * time)
meas tran a1 integ c1 from=$&t1 to=$&t2
meas tran b1 integ s1 from=$&t1 to=$&t2
let amp1 = 2 / (t2 - t1) * sqrt(a1^2 + b1^2)
let pout = amp1^2 / (2 * rload)
meas tran vmid max v(xdut.mid) from=$&t1 to=$&t2
let vh = vsupply / 2
meas tran gr when v(xdut.g)=$&vh rise=50
meas tran gf when v(xdut.g)=$&vh fall=50
let dd = (gf - gr) / period
let duty_pct = 100 * (dd - floor(dd))
let v10 = 0.1 * vsupply
let v90 = 0.9 * vsupply
meas tran a10 when v(xdut.g)=$&v10 rise=50
meas tran a90 when v(xdut.g)=$&v90 rise=50
meas tran b90 when v(xdut.g)=$&v90 fall=50
meas tran b10 when v(xdut.g)=$&v10 fall=50
meas tran gmin min v(xdut.g) from=$&t1 to=$&t2
meas tran gmax max v(xdut.g) from=$&t1 to=$&t2
let glow_mv = 1e3 * gmin
let ghigh_mv = 1e3 * (vsupply - gmax)
echo "glow_mv = $&glow_mv"
echo "ghigh_mv = $&ghigh_mv"
let trise_ps = 1e12 * (a90 - a10)
let tfall_ps = 1e12 * (b10 - b90)
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
let pout_dbm = 10 * log10(pout / 1e-3)
let de_pct = 100 * pout / pstage
let pae_pct = 100 * (pout - pin_w) / (pstage + pdriver)
let pstage_mw = 1e3 * pstage
let pdriver_mw = 1e3 * pdriver
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "pae_pct = $&pae_pct"
echo "vds_sw_max = $&vmid"
echo "pstage_mw = $&pstage_mw"
echo "pdriver_mw = $&pdriver_mw"
echo "duty_pct = $&duty_pct"
.endc
.end
