* case1_chain_ss -- review 2, case 1: driver rest point with EN high and no carrier,
* corner ss, 1.65 V, at -40, 27 and 125 C. Circuit in case1_chain.cir.
* run: OMP_NUM_THREADS=1 ngspice -b case1_chain_ss.sp
* prints, per temperature (m40 = -40 C):
*   vg_a, vg_b        v(G) of the plain chain (a) and of the skewed fix (b), V
*   vn1               rest point of the self-biased first inverter, V
*   istack_a, _b      DC current of the switch stack driven by that G, mA
*   vflip_a, _b       offset at stage 2's input that moves G through VDD/2, V
*                     (negative: G already rests high; positive: margin before G goes high)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include case1_chain.cir
.control
set num_threads=1
option temp=-40
op
let vg_a_ss_m40 = v(ga)
let vg_b_ss_m40 = v(gb)
let vn1_ss_m40 = v(n1a)
let istack_a_ma_ss_m40 = 1000*(v(vpa)-v(draina))/1.22
let istack_b_ma_ss_m40 = 1000*(v(vpa)-v(drainb))/1.22
print vg_a_ss_m40 vg_b_ss_m40 vn1_ss_m40 istack_a_ma_ss_m40 istack_b_ma_ss_m40
dc voffa -0.3 0.3 0.5m
meas dc vflip_a_ss_m40 when v(ga)=0.825
dc voffb -0.3 0.3 0.5m
meas dc vflip_b_ss_m40 when v(gb)=0.825
option temp=27
op
let vg_a_ss_27 = v(ga)
let vg_b_ss_27 = v(gb)
let vn1_ss_27 = v(n1a)
let istack_a_ma_ss_27 = 1000*(v(vpa)-v(draina))/1.22
let istack_b_ma_ss_27 = 1000*(v(vpa)-v(drainb))/1.22
print vg_a_ss_27 vg_b_ss_27 vn1_ss_27 istack_a_ma_ss_27 istack_b_ma_ss_27
dc voffa -0.3 0.3 0.5m
meas dc vflip_a_ss_27 when v(ga)=0.825
dc voffb -0.3 0.3 0.5m
meas dc vflip_b_ss_27 when v(gb)=0.825
option temp=125
op
let vg_a_ss_125 = v(ga)
let vg_b_ss_125 = v(gb)
let vn1_ss_125 = v(n1a)
let istack_a_ma_ss_125 = 1000*(v(vpa)-v(draina))/1.22
let istack_b_ma_ss_125 = 1000*(v(vpa)-v(drainb))/1.22
print vg_a_ss_125 vg_b_ss_125 vn1_ss_125 istack_a_ma_ss_125 istack_b_ma_ss_125
dc voffa -0.3 0.3 0.5m
meas dc vflip_a_ss_125 when v(ga)=0.825
dc voffb -0.3 0.3 0.5m
meas dc vflip_b_ss_125 when v(gb)=0.825
.endc
.end
