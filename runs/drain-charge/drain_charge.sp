drain charge of the bare stack, switch off, DRAIN ramped from 0 to 3.6 VDD
* Placeholders filled by run.sh: corner library, temperature, supply, cascode gate.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@
.temp @TEMP@
.param vdd = @VDD@
.param vtop = {3.6 * vdd}
VG g 0 0
VGC gc 0 @VGC@
VD drain 0 pwl(0 0 1n {vtop})
XM1 mid g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=80
XM2 drain gc mid 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=160
.csparam vtop = {vtop}
.control
set num_threads=1
tran 1p 1n
meas tran q integ i(VD) from=0 to=1n
let cdrain = -q / vtop
let per_um = cdrain / 800
echo "cdrain_f = $&cdrain"
echo "per_um_f = $&per_um"
.endc
.end
