* case3_selfbias -- review 2, case 3: drift of a self-biased inverter's bias after the carrier starts
* nfet_01v8 w 10 / pfet_01v8 w 20, l 0.15, feedback 500 kohm output to input, input coupled
* by 1 pF from a 50 ohm source, 2.44 GHz, 0.4 V amplitude (open circuit; available power
* 0.4^2/(8 x 50 ohm) = 0.4 mW, -4 dBm). Output loaded by 50 fF (next stage's gate, assumed).
* tt, 27 C, 1.5 V. Starts from the operating point (no uic): the carrier is 0 at t = 0.
* 4880 periods (2 us), max step T/20; only v(in) and v(out) are saved; only measures print.
* run: OMP_NUM_THREADS=1 ngspice -b case3_selfbias.sp
* prints, for 20-period windows starting at period k (names _pK):
*   vin_mean_pK   mean v(in) over the window, V
*   duty_pK       output duty: high time / period of v(out) about VDD/2, first whole period of the window
*   vout_mean_pK  mean v(out) over the window, V
* and vin_op (rest point before the carrier), vin_final = vin_mean_p4860.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param vdd=1.5 f0=2.44e9
Vdd  vdd 0 {vdd}
Vrf  rf 0 sin(0 0.4 {f0})
Rsrc rf rfs 50
Cc   rfs in 1p
Rfb  out in 500k
XN   out in 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP   out in vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cl   out 0 50f
.control
set num_threads=1
save v(in) v(out)
op
let vin_op = v(in)
print vin_op
tran 2.04918e-11 2.00000e-06 0 2.04918e-11
meas tran vin_mean_p0 avg v(in) from=0.000000e+00 to=8.196721e-09
meas tran vout_mean_p0 avg v(out) from=0.000000e+00 to=8.196721e-09
meas tran tr_p0 when v(out)=0.75 rise=1 td=0.000000e+00
meas tran tf_p0 when v(out)=0.75 fall=1 td=$&tr_p0
meas tran tn_p0 when v(out)=0.75 rise=1 td=$&tf_p0
let duty_p0 = (tf_p0 - tr_p0)/(tn_p0 - tr_p0)
print duty_p0
meas tran vin_mean_p20 avg v(in) from=8.196721e-09 to=1.639344e-08
meas tran vout_mean_p20 avg v(out) from=8.196721e-09 to=1.639344e-08
meas tran tr_p20 when v(out)=0.75 rise=1 td=8.196721e-09
meas tran tf_p20 when v(out)=0.75 fall=1 td=$&tr_p20
meas tran tn_p20 when v(out)=0.75 rise=1 td=$&tf_p20
let duty_p20 = (tf_p20 - tr_p20)/(tn_p20 - tr_p20)
print duty_p20
meas tran vin_mean_p40 avg v(in) from=1.639344e-08 to=2.459016e-08
meas tran vout_mean_p40 avg v(out) from=1.639344e-08 to=2.459016e-08
meas tran tr_p40 when v(out)=0.75 rise=1 td=1.639344e-08
meas tran tf_p40 when v(out)=0.75 fall=1 td=$&tr_p40
meas tran tn_p40 when v(out)=0.75 rise=1 td=$&tf_p40
let duty_p40 = (tf_p40 - tr_p40)/(tn_p40 - tr_p40)
print duty_p40
meas tran vin_mean_p100 avg v(in) from=4.098361e-08 to=4.918033e-08
meas tran vout_mean_p100 avg v(out) from=4.098361e-08 to=4.918033e-08
meas tran tr_p100 when v(out)=0.75 rise=1 td=4.098361e-08
meas tran tf_p100 when v(out)=0.75 fall=1 td=$&tr_p100
meas tran tn_p100 when v(out)=0.75 rise=1 td=$&tf_p100
let duty_p100 = (tf_p100 - tr_p100)/(tn_p100 - tr_p100)
print duty_p100
meas tran vin_mean_p200 avg v(in) from=8.196721e-08 to=9.016393e-08
meas tran vout_mean_p200 avg v(out) from=8.196721e-08 to=9.016393e-08
meas tran tr_p200 when v(out)=0.75 rise=1 td=8.196721e-08
meas tran tf_p200 when v(out)=0.75 fall=1 td=$&tr_p200
meas tran tn_p200 when v(out)=0.75 rise=1 td=$&tf_p200
let duty_p200 = (tf_p200 - tr_p200)/(tn_p200 - tr_p200)
print duty_p200
meas tran vin_mean_p400 avg v(in) from=1.639344e-07 to=1.721311e-07
meas tran vout_mean_p400 avg v(out) from=1.639344e-07 to=1.721311e-07
meas tran tr_p400 when v(out)=0.75 rise=1 td=1.639344e-07
meas tran tf_p400 when v(out)=0.75 fall=1 td=$&tr_p400
meas tran tn_p400 when v(out)=0.75 rise=1 td=$&tf_p400
let duty_p400 = (tf_p400 - tr_p400)/(tn_p400 - tr_p400)
print duty_p400
meas tran vin_mean_p700 avg v(in) from=2.868852e-07 to=2.950820e-07
meas tran vout_mean_p700 avg v(out) from=2.868852e-07 to=2.950820e-07
meas tran tr_p700 when v(out)=0.75 rise=1 td=2.868852e-07
meas tran tf_p700 when v(out)=0.75 fall=1 td=$&tr_p700
meas tran tn_p700 when v(out)=0.75 rise=1 td=$&tf_p700
let duty_p700 = (tf_p700 - tr_p700)/(tn_p700 - tr_p700)
print duty_p700
meas tran vin_mean_p1000 avg v(in) from=4.098361e-07 to=4.180328e-07
meas tran vout_mean_p1000 avg v(out) from=4.098361e-07 to=4.180328e-07
meas tran tr_p1000 when v(out)=0.75 rise=1 td=4.098361e-07
meas tran tf_p1000 when v(out)=0.75 fall=1 td=$&tr_p1000
meas tran tn_p1000 when v(out)=0.75 rise=1 td=$&tf_p1000
let duty_p1000 = (tf_p1000 - tr_p1000)/(tn_p1000 - tr_p1000)
print duty_p1000
meas tran vin_mean_p1500 avg v(in) from=6.147541e-07 to=6.229508e-07
meas tran vout_mean_p1500 avg v(out) from=6.147541e-07 to=6.229508e-07
meas tran tr_p1500 when v(out)=0.75 rise=1 td=6.147541e-07
meas tran tf_p1500 when v(out)=0.75 fall=1 td=$&tr_p1500
meas tran tn_p1500 when v(out)=0.75 rise=1 td=$&tf_p1500
let duty_p1500 = (tf_p1500 - tr_p1500)/(tn_p1500 - tr_p1500)
print duty_p1500
meas tran vin_mean_p2000 avg v(in) from=8.196721e-07 to=8.278689e-07
meas tran vout_mean_p2000 avg v(out) from=8.196721e-07 to=8.278689e-07
meas tran tr_p2000 when v(out)=0.75 rise=1 td=8.196721e-07
meas tran tf_p2000 when v(out)=0.75 fall=1 td=$&tr_p2000
meas tran tn_p2000 when v(out)=0.75 rise=1 td=$&tf_p2000
let duty_p2000 = (tf_p2000 - tr_p2000)/(tn_p2000 - tr_p2000)
print duty_p2000
meas tran vin_mean_p3000 avg v(in) from=1.229508e-06 to=1.237705e-06
meas tran vout_mean_p3000 avg v(out) from=1.229508e-06 to=1.237705e-06
meas tran tr_p3000 when v(out)=0.75 rise=1 td=1.229508e-06
meas tran tf_p3000 when v(out)=0.75 fall=1 td=$&tr_p3000
meas tran tn_p3000 when v(out)=0.75 rise=1 td=$&tf_p3000
let duty_p3000 = (tf_p3000 - tr_p3000)/(tn_p3000 - tr_p3000)
print duty_p3000
meas tran vin_mean_p4000 avg v(in) from=1.639344e-06 to=1.647541e-06
meas tran vout_mean_p4000 avg v(out) from=1.639344e-06 to=1.647541e-06
meas tran tr_p4000 when v(out)=0.75 rise=1 td=1.639344e-06
meas tran tf_p4000 when v(out)=0.75 fall=1 td=$&tr_p4000
meas tran tn_p4000 when v(out)=0.75 rise=1 td=$&tf_p4000
let duty_p4000 = (tf_p4000 - tr_p4000)/(tn_p4000 - tr_p4000)
print duty_p4000
meas tran vin_mean_p4860 avg v(in) from=1.991803e-06 to=2.000000e-06
meas tran vout_mean_p4860 avg v(out) from=1.991803e-06 to=2.000000e-06
meas tran tr_p4860 when v(out)=0.75 rise=1 td=1.991803e-06
meas tran tf_p4860 when v(out)=0.75 fall=1 td=$&tr_p4860
meas tran tn_p4860 when v(out)=0.75 rise=1 td=$&tf_p4860
let duty_p4860 = (tf_p4860 - tr_p4860)/(tn_p4860 - tr_p4860)
print duty_p4860
let vin_final = vin_mean_p4860
print vin_final
.endc
.end
