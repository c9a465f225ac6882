* GC generator t3: free-running Dickson pump of lvt nfet diodes on G and GB into VP, thick pfet pass
* from VP to GC, switched by a sensor whose pfet gate sits on a VDD divider
.subckt classe_gcbias CK EN VDD GC VSS CKB
XE1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XE2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XGCD GC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XRPU GC VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=175 mult=1 m=1

* Dickson pump, VDD to VP; each diode in its own p-well at its anode
XD1 VDD VDD N1 VDD sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wd} nf=1 m=1
XC1 CK N1 sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XD2 N1 N1 N2 N1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wd} nf=1 m=1
XC2 CKB N2 sky130_fd_pr__cap_mim_m3_1 W={sfly} L={sfly} MF=1 m=1
XD3 N2 N2 VP N2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wd} nf=1 m=1
XCVP VP VSS sky130_fd_pr__cap_mim_m3_1 W={svp} L={svp} MF=1 m=1

* sensor, trips near VDD/2 + 1.45 V where the pfet's tempco is small
XR1 VDD SG VSS sky130_fd_pr__res_xhigh_po W=0.35 L={l1} mult=1 m=1
XR2 SG VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={l2} mult=1 m=1
XS SN SG GC GC sky130_fd_pr__pfet_g5v0d10v5 L={ls} W={ws} nf=1 m=1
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

* level shift to VP and pass device
XLN1 PG ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wln} nf=1 m=1
XLN2 PGB ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wln} nf=1 m=1
XLP1 PG PGB VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wlp} nf=1 m=1
XLP2 PGB PG VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wlp} nf=1 m=1
XPASS GC PG VP VP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={wpass} nf=1 m=1

* decoupling, MIM over thick-gate nfets
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 W={sdec} L={sdec} MF=1 m=1
XMGC VSS GC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 m={mdec}
.ends
