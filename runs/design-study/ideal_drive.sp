stack and load network with a square gate drive and a fixed cascode gate
* Placeholders filled by study.py.  Finite feed and resonant L0 C0 off-block as in the tran
* bench; the gate of the thin switch is a 30 ps-edged square wave from 0 to VDD.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@
.temp @TEMP@
.param vdd = @VDD@ f0 = 2.44e9 qind = 30 period = {1 / f0}
.param wt = @THIN@ wc = @CASCODE@ cm = @MIM@ lfeed = @LFEED@ q = @Q@ vgc = @GC@ edge = 30p
.param rl = 50 w0 = {2 * 3.14159265 * f0} l0 = {q * rl / w0} c0 = {1 / (w0 * w0 * l0)}
VPA vpa 0 {vdd}
VGC gc 0 {vgc}
VG g 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
XM1 mid g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m={wt / 5}
XM2 drain gc mid 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m={wc / 5}
Lf vpa f1 {lfeed}
Rf f1 drain {w0 * lfeed / qind}
Cm drain 0 {cm}
C0 drain out {c0}
L0 out o1 {l0}
R0 o1 o2 {w0 * l0 / qind}
RL o2 0 {rl}
.csparam period = {period}
.csparam rload = {rl}
.csparam vsupply = {vdd}
.csparam fc = {f0}
.control
set num_threads=1
let tstep = period / 200
let tmax = period / 100
let t1 = 20 * period
let t2 = 60 * period
tran $&tstep $&t2 0 $&tmax
meas tran ipa avg i(VPA) from=$&t1 to=$&t2
meas tran vmid max v(mid) from=$&t1 to=$&t2
let vcas = v(drain) - v(mid)
meas tran vcasmax max vcas from=$&t1 to=$&t2
let w = 2 * pi * fc
let c1 = v(o2) * cos(w * time)
let s1 = v(o2) * sin(w * time)
meas tran a1 integ c1 from=$&t1 to=$&t2
meas tran b1 integ s1 from=$&t1 to=$&t2
let amp1 = 2 / (t2 - t1) * sqrt(a1^2 + b1^2)
let pout = amp1^2 / (2 * rload)
let pout_dbm = 10 * log10(pout / 1e-3)
let de_pct = -100 * pout / (vsupply * ipa)
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "vds_sw_max = $&vmid"
echo "vds_cas_max = $&vcasmax"
.endc
.end
