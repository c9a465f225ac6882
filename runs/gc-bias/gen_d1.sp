* generator candidate d1: DRAIN's peaks rectified into a reservoir VR by a thick nfet diode, and a
* thick pfet pass from VR to GC switched by the VDD/2-referenced sensor
.subckt classe_gcbias EN VDD GC VSS DRAIN
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XGCD GC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XRPU GC VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=175 mult=1 m=1
XRVR VR VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=175 mult=1 m=1

* rectifier and reservoir
XD VR DRAIN DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wd} nf=1 m=1
XCVR VR VSS sky130_fd_pr__cap_mim_m3_1 W={svr} L={svr} MF=1 m=1

* sensor
XR1 VDD SG VSS sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
XR2 SG VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
XS SN SG GC GC sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XK SN VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={lk} mult=1 m=1

* comparator and enable
XCP SB SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XCN SB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XAP1 ONB SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XAP2 ONB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XAN1 ONB SB XA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XAN2 XA EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XOP ON ONB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
XON ON ONB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1

* level shift to VR and pass device
XLN1 PG ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 m=1
XLN2 PGB ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 m=1
XLP1 PG PGB VR VR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XLP2 PGB PG VR VR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XPASS GC PG VR VR sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wpass} nf=1 m=1

* decoupling
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 W={sdec} L={sdec} MF=1 m=1
.ends
