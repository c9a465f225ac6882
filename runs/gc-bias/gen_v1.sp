* generator candidate v1: doubler clocked from CK, gated by a thick-pfet sensor
.subckt classe_gcbias CK EN VDD GC VSS
* enable
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XGCD GC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XRPU GC VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=175 mult=1 m=1
* sensor and comparator
XS SN VDD GC GC sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
XK SN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L={lk} W=0.42 nf=1 m=1
XCP SB SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XCN SB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
* clock complement and gates
XIP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wip} nf=1 m=1
XIN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={win} nf=1 m=1
XAP1 DA CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wgp} nf=1 m=1
XAP2 DA SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wgp} nf=1 m=1
XAN1 DA CK XA VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wgn} nf=1 m=1
XAN2 XA SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wgn} nf=1 m=1
XBP1 DB CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wgp} nf=1 m=1
XBP2 DB SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wgp} nf=1 m=1
XBN1 DB CKB XB VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wgn} nf=1 m=1
XBN2 XB SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wgn} nf=1 m=1
* plate drivers
XDAP BA DA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wbp} nf=1 m=1
XDAN BA DA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wbn} nf=1 m=1
XDBP BB DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wbp} nf=1 m=1
XDBN BB DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wbn} nf=1 m=1
* doubler
XCA BA PA sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XCB BB PB sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XQ1 VDD PB PA VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn} nf=1 m=1
XQ2 VDD PA PB VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn} nf=1 m=1
XQ3 GC PB PA GC sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp} nf=1 m=1
XQ4 GC PA PB GC sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp} nf=1 m=1
* decoupling
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 W={sdec} L={sdec} MF=1 m=1
XMGC VSS GC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 m={mdec}
.ends
