* generator candidate v3: doubler whose plates are the driver's G and GB; its supply VS gated by a
* header that a thick-pfet sensor turns off once GC is a threshold above VDD
.subckt classe_gcbias CK EN VDD GC VSS CKB
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XGCD GC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XRPU GC VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=175 mult=1 m=1
XS SN VDD GC GC sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
XK SN VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L={lk} W=0.42 nf=1 m=1
XCP SB SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XCN SB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XTP ST SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wtp} nf=1 m=1
XTN ST SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wtn} nf=1 m=1
XH VS ST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wh} nf=1 m=1
XCA CK PA sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XCB CKB PB sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XQ1 VS PB PA {bn} sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn} nf=1 m=1
XQ2 VS PA PB {bn} sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn} nf=1 m=1
XQ3 GC PB PA GC sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp} nf=1 m=1
XQ4 GC PA PB GC sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp} nf=1 m=1
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 W={sdec} L={sdec} MF=1 m=1
.ends
