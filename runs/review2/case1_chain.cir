* case1_chain.cir -- included by case1_chain_{tt,ss,ff}.sp
* Two copies of the same driver + switch stack, side by side, EN high, no carrier.
*   chain A (plain): 3 inverters tapered x5, first self-biased (500 kohm), p/n = 2 in every stage
*   chain B (fix):   same, stage 2 skewed (strong pfet, weak nfet) so that it rests high and G rests low
* Stage 2's input carries a series offset source (voffa, voffb), 0 V in op; the dc sweep
* finds the offset at which G crosses VDD/2 (the flip offset).
* Stack: nfet_01v8 400/0.15 under nfet_g5v0d10v5 800/0.5, cascode gate at VDD,
* fed from vpa through Lfeed 2.39 nH + Rs = omega L / 30 = 1.22 ohm.
.param vsup=1.65
.param wn1=4  wp1=8
.param wn2=20 wp2=40
.param wn3=100 wp3=200
.param wn2f=5 wp2f=80
Vdd  vdd 0 {vsup}
Vpa  vpa 0 {vsup}
* RF source, 50 ohm, no carrier (0 V), AC-coupled by 1 pF
Vrf  rf 0 0
Rsrc rf rfs 50
* --- chain A (plain)
CcA  rfs ina 1p
RfA  n1a ina 500k
XN1a n1a ina 0 0 sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XP1a n1a ina vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
VoffA i2a n1a 0
XN2a n2a i2a 0 0 sky130_fd_pr__nfet_01v8 w={wn2} l=0.15
XP2a n2a i2a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15
XN3a ga n2a 0 0 sky130_fd_pr__nfet_01v8 w={wn3} l=0.15
XP3a ga n2a vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15
XMSa mida ga 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.15
XMCa draina vdd mida 0 sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5
LfA  vpa fa 2.39n
RsA  fa draina 1.22
* --- chain B (fix: stage 2 rests high, G low)
CcB  rfs inb 1p
RfB  n1b inb 500k
XN1b n1b inb 0 0 sky130_fd_pr__nfet_01v8 w={wn1} l=0.15
XP1b n1b inb vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15
VoffB i2b n1b 0
XN2b n2b i2b 0 0 sky130_fd_pr__nfet_01v8 w={wn2f} l=0.15
XP2b n2b i2b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2f} l=0.15
XN3b gb n2b 0 0 sky130_fd_pr__nfet_01v8 w={wn3} l=0.15
XP3b gb n2b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15
XMSb midb gb 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.15
XMCb drainb vdd midb 0 sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5
LfB  vpa fb 2.39n
RsB  fb drainb 1.22
