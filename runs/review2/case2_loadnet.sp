* case2_loadnet -- review 2, case 2: voltage across the shunt and series MIM capacitors
* The plan's finite-feed class E load network (Grebennikov and Jaeger, parallel-circuit
* class E) at 50 ohm, 2.44 GHz, driven by an ideal switch (Ron 2 ohm, 50 % square drive).
*   VPA -- Lfeed + Rsf -- DRAIN ; DRAIN -- Csh -- 0 ; DRAIN -- C0 -- OUT -- L0 + Rs0 -- 50 ohm
*   Csh  = 0.685/(omega R)             = 0.8936 pF (total shunt C; here all of it is the capacitor)
*   Lf   = 0.732 R/omega               = 2.387 nH, Rsf = omega Lf/30 = 1.22 ohm
*   L0   = Q R/omega, Q = 5            = 16.31 nH, Rs0 = omega L0/30 = 8.33 ohm
*   C0   = 1/(omega^2 L0)              = 0.2609 pF: series-resonant at f0 (run "res")
*          Sokal's infinite-choke C0 = C1 (5.447/Q)(1 + 1.42/(Q - 2.08)) = 0.3878 pF (run "sok")
* 60 periods, step T/200; figures over the last 20 periods.
* run: OMP_NUM_THREADS=1 ngspice -b case2_loadnet.sp
* prints, per run (res/sok) and supply (1p65/1p35):
*   vdrain_max   peak v(DRAIN), i.e. across the shunt MIM, V
*   vc0_max      peak |v(DRAIN) - v(OUT)|, across the series MIM C0, V
*   pout_dbm     mean power into the 50 ohm load; de_pct = Pout / (VPA x mean feed current)
.param vdd=1.65 f0=2.44e9 c0=0.26089p
.param tper={1/f0} trf={tper/50}
Vpa  vpa 0 {vdd}
Lf   vpa f1 2.3873n
Rsf  f1 drain 1.22
Csh  drain 0 0.8936p
S1   drain 0 ctl 0 swid
.model swid sw(vt=0.5 vh=0 ron=2 roff=1e6)
Vctl ctl 0 pulse(0 1 0 {trf} {trf} {tper/2-trf} {tper})
C0   drain out {c0}
L0   out l0s 16.307n
Rs0  l0s load 8.333
Rl   load 0 50
.control
set num_threads=1
let t1 = 40/2.44e9
let t2 = 60/2.44e9
* --- C0 res = 0.26089pF, VPA = 1.65 V
alterparam c0=0.26089p
alterparam vdd=1.65
reset
tran 2.0492e-12 2.459e-8 0 2.0492e-12
let vc0 = v(drain) - v(out)
let pl = v(load)*v(load)/50
let pdc = -v(vpa)*i(vpa)
meas tran vdrain_max_res_1p65 max v(drain) from=$&t1 to=$&t2
meas tran vc0_hi_res_1p65 max vc0 from=$&t1 to=$&t2
meas tran vc0_lo_res_1p65 min vc0 from=$&t1 to=$&t2
meas tran pout_w_res_1p65 avg pl from=$&t1 to=$&t2
meas tran pdc_w_res_1p65 avg pdc from=$&t1 to=$&t2
let vc0_max_res_1p65 = max(abs(vc0_hi_res_1p65), abs(vc0_lo_res_1p65))
let pout_dbm_res_1p65 = 10*log10(pout_w_res_1p65/1e-3)
let de_pct_res_1p65 = 100*pout_w_res_1p65/pdc_w_res_1p65
print vc0_max_res_1p65 pout_dbm_res_1p65 de_pct_res_1p65
* --- C0 res = 0.26089pF, VPA = 1.35 V
alterparam c0=0.26089p
alterparam vdd=1.35
reset
tran 2.0492e-12 2.459e-8 0 2.0492e-12
let vc0 = v(drain) - v(out)
let pl = v(load)*v(load)/50
let pdc = -v(vpa)*i(vpa)
meas tran vdrain_max_res_1p35 max v(drain) from=$&t1 to=$&t2
meas tran vc0_hi_res_1p35 max vc0 from=$&t1 to=$&t2
meas tran vc0_lo_res_1p35 min vc0 from=$&t1 to=$&t2
meas tran pout_w_res_1p35 avg pl from=$&t1 to=$&t2
meas tran pdc_w_res_1p35 avg pdc from=$&t1 to=$&t2
let vc0_max_res_1p35 = max(abs(vc0_hi_res_1p35), abs(vc0_lo_res_1p35))
let pout_dbm_res_1p35 = 10*log10(pout_w_res_1p35/1e-3)
let de_pct_res_1p35 = 100*pout_w_res_1p35/pdc_w_res_1p35
print vc0_max_res_1p35 pout_dbm_res_1p35 de_pct_res_1p35
* --- C0 sok = 0.3878pF, VPA = 1.65 V
alterparam c0=0.3878p
alterparam vdd=1.65
reset
tran 2.0492e-12 2.459e-8 0 2.0492e-12
let vc0 = v(drain) - v(out)
let pl = v(load)*v(load)/50
let pdc = -v(vpa)*i(vpa)
meas tran vdrain_max_sok_1p65 max v(drain) from=$&t1 to=$&t2
meas tran vc0_hi_sok_1p65 max vc0 from=$&t1 to=$&t2
meas tran vc0_lo_sok_1p65 min vc0 from=$&t1 to=$&t2
meas tran pout_w_sok_1p65 avg pl from=$&t1 to=$&t2
meas tran pdc_w_sok_1p65 avg pdc from=$&t1 to=$&t2
let vc0_max_sok_1p65 = max(abs(vc0_hi_sok_1p65), abs(vc0_lo_sok_1p65))
let pout_dbm_sok_1p65 = 10*log10(pout_w_sok_1p65/1e-3)
let de_pct_sok_1p65 = 100*pout_w_sok_1p65/pdc_w_sok_1p65
print vc0_max_sok_1p65 pout_dbm_sok_1p65 de_pct_sok_1p65
* --- C0 sok = 0.3878pF, VPA = 1.35 V
alterparam c0=0.3878p
alterparam vdd=1.35
reset
tran 2.0492e-12 2.459e-8 0 2.0492e-12
let vc0 = v(drain) - v(out)
let pl = v(load)*v(load)/50
let pdc = -v(vpa)*i(vpa)
meas tran vdrain_max_sok_1p35 max v(drain) from=$&t1 to=$&t2
meas tran vc0_hi_sok_1p35 max vc0 from=$&t1 to=$&t2
meas tran vc0_lo_sok_1p35 min vc0 from=$&t1 to=$&t2
meas tran pout_w_sok_1p35 avg pl from=$&t1 to=$&t2
meas tran pdc_w_sok_1p35 avg pdc from=$&t1 to=$&t2
let vc0_max_sok_1p35 = max(abs(vc0_hi_sok_1p35), abs(vc0_lo_sok_1p35))
let pout_dbm_sok_1p35 = 10*log10(pout_w_sok_1p35/1e-3)
let de_pct_sok_1p35 = 100*pout_w_sok_1p35/pdc_w_sok_1p35
print vc0_max_sok_1p35 pout_dbm_sok_1p35 de_pct_sok_1p35
.endc
.end
