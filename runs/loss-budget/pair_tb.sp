@CELL@ as a class E switch with an ideal gate drive
* Placeholders filled by pair_variants.py.  Feed, shunt C and series arm of the stage at 1.35 V.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@
.options klu
.temp @TEMP@
.include "@PAIR@"
.param vdd = 1.35 vgc = 2.1 f0 = 2.44e9 period = {1 / f0} edge = 30p

* supplies and drive
VPA vpa 0 {vdd}
VG gs 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
RG gs g 2
VGC gcs 0 {vgc}
RGC gcs gc 1
CGC gc 0 20p

* pair, with a 0 V source to read its drain current
VDM drain d 0
XP d g gc 0 0 @CELL@

* feed, shunt C and series arm
Lf vpa f1 3.45n
Rf f1 drain 1.76
Cm drain 0 0.15p
C0 drain a1 0.466p
L0 a1 a2 6.52n
R0 a2 out 2.17
RL out 0 50

.csparam period = {period}
.csparam vsupply = {vdd}
.csparam fc = {f0}
.control
set num_threads=1
let tstep = period / 200
let tmax = period / 100
let t1 = 20 * period
let t2 = 30 * period
let ton = t1 + 15p
tran $&tstep $&t2 0 $&tmax

* supply, pair dissipation, peaks
meas tran ipa avg i(VPA) from=$&t1 to=$&t2
let ppair = v(d) * i(VDM)
meas tran pdiss avg ppair from=$&t1 to=$&t2
meas tran vmid max v(xp.mid) from=$&t1 to=$&t2
meas tran vmidmin min v(xp.mid) from=$&t1 to=$&t2
meas tran vdmax max v(d) from=$&t1 to=$&t2
meas tran vdon find v(d) at=$&ton
@PROBES@

* output at f0
let w = 2 * pi * fc
let c1 = v(out) * cos(w * time)
let s1 = v(out) * sin(w * time)
meas tran a1 integ c1 from=$&t1 to=$&t2
meas tran b1 integ s1 from=$&t1 to=$&t2
let amp1 = 2 / (t2 - t1) * sqrt(a1^2 + b1^2)
let pout = amp1^2 / (2 * 50)
let pout_dbm = 10 * log10(pout / 1e-3)
let pdc = -vsupply * ipa
let de_pct = 100 * pout / pdc
let pdc_mw = 1000 * pdc
let pdiss_mw = 1000 * pdiss
echo "pout_dbm = $&pout_dbm"
echo "pdc_mw = $&pdc_mw"
echo "de_pct = $&de_pct"
echo "pdiss_mw = $&pdiss_mw"
echo "vmid_max = $&vmid"
echo "vmid_min = $&vmidmin"
echo "vd_max = $&vdmax"
echo "vd_on = $&vdon"
.endc
.end
