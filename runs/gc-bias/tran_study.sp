tran_study: a copy of benches/tran.sp with {nset} periods settled and {nmeas} measured, for study.py
* Adds G's and GC's figures; the MIM list keeps the series stack only (the runs change the rest).
* Off-block: feed Lfeed and resonator L0 as ideal inductors with series resistance omega L / qind.
* The stage current enters DRAIN through the feed from Vpa; the driver and the cascode gate take
* VDD from Vdd, both at vdd.  Pin is the source's available power: vs^2 / (8 x 50 ohm).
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
set num_threads=1
let nset = {nset}
let tstep = period / 200
let tmax = period / 100
let t1 = nset * period
let th = (nset + {nmeas} / 2) * period
let t2 = (nset + {nmeas}) * period
tran $&tstep $&t2 0 $&tmax
let points = length(time)

* supplies
meas tran ipa avg i(Vpa) from=$&t1 to=$&t2
meas tran idd avg i(Vdd) from=$&t1 to=$&t2
let pstage = -vsupply * ipa
let pdriver = -vsupply * idd

* fundamental and second harmonic at the load, whole window and each half
let w = 2 * pi * fc
let c1 = v(load) * cos(w * time)
let s1 = v(load) * sin(w * time)
let c2 = v(load) * cos(2 * w * time)
let s2 = v(load) * sin(2 * w * time)
let vsq = v(load) * v(load)
meas tran a1 integ c1 from=$&t1 to=$&t2
meas tran b1 integ s1 from=$&t1 to=$&t2
meas tran a2 integ c2 from=$&t1 to=$&t2
meas tran b2 integ s2 from=$&t1 to=$&t2
meas tran a1f integ c1 from=$&t1 to=$&th
meas tran b1f integ s1 from=$&t1 to=$&th
meas tran a1s integ c1 from=$&th to=$&t2
meas tran b1s integ s1 from=$&th to=$&t2
meas tran sq integ vsq from=$&t1 to=$&t2
let window = t2 - t1
let amp1 = 2 / window * sqrt(a1^2 + b1^2)
let amp2 = 2 / window * sqrt(a2^2 + b2^2)
let amp1f = 4 / window * sqrt(a1f^2 + b1f^2)
let amp1s = 4 / window * sqrt(a1s^2 + b1s^2)
let pout = amp1^2 / (2 * rload)
let pout_total = sq / window / rload

* peaks over the window
meas tran vmid max v(xdut.mid) from=$&t1 to=$&t2
let vcas = v(drain) - v(xdut.mid)
meas tran vcasmax max vcas from=$&t1 to=$&t2

* series stack units
let u3 = abs(v(drain) - v(xdut.c0m))
let u4 = abs(v(xdut.c0m) - v(out))
meas tran m3 max u3 from=$&t1 to=$&t2
meas tran m4 max u4 from=$&t1 to=$&t2
let vmim = m3
if m4 > vmim
  let vmim = m4
end

* switch gate: levels and duty at vdd / 2
meas tran gmax max v(xdut.g) from=$&t1 to=$&t2
meas tran gmin min v(xdut.g) from=$&t1 to=$&t2
let ghigh = v(xdut.g) gt (vsupply / 2)
meas tran gduty avg ghigh from=$&t1 to=$&t2

* cascode gate: level, ripple, approach from the operating point
meas tran gcmax max v(xdut.gc) from=$&t1 to=$&t2
meas tran gcmin min v(xdut.gc) from=$&t1 to=$&t2
let gc0 = v(xdut.gc)[0]
meas tran gcavg avg v(xdut.gc) from=$&t1 to=$&t2

let pout_dbm = 10 * log10(pout / 1e-3)
let pout_total_dbm = 10 * log10(pout_total / 1e-3)
let de_pct = 100 * pout / pstage
let pae_pct = 100 * (pout - pin_w) / (pstage + pdriver)
let h2_dbc = 20 * log10(amp2 / amp1)
let settle_db = abs(20 * log10(amp1s / amp1f))
let pstage_mw = 1e3 * pstage
let pdriver_mw = 1e3 * pdriver
echo "pout_dbm = $&pout_dbm"
echo "pout_total_dbm = $&pout_total_dbm"
echo "de_pct = $&de_pct"
echo "pae_pct = $&pae_pct"
echo "vds_sw_max = $&vmid"
echo "vds_cas_max = $&vcasmax"
echo "h2_dbc = $&h2_dbc"
echo "settle_db = $&settle_db"
echo "vmim_max = $&vmim"
echo "pstage_mw = $&pstage_mw"
echo "pdriver_mw = $&pdriver_mw"
echo "g_min_v = $&gmin"
echo "g_max_v = $&gmax"
let g_duty_pct = 100 * gduty
echo "g_duty_pct = $&g_duty_pct"
echo "gc_avg_v = $&gcavg"
echo "gc_max_v = $&gcmax"
echo "gc_min_v = $&gcmin"
let gc63 = gc0 + 0.632 * (gcavg - gc0)
meas tran tgc when v(xdut.gc)=$&gc63 cross=1
let gctau = tgc / period
echo "gc_tau_periods = $&gctau"
echo "gc0_v = $&gc0"
echo "points = $&points"
.endc
.end
