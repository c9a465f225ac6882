.subckt pump CK CKB VDD VP VSS
XCA1 CK PA1 sky130_fd_pr__cap_mim_m3_1 W={sfly1} L={sfly1} MF=1 m=1
XCB1 CKB PB1 sky130_fd_pr__cap_mim_m3_1 W={sfly1} L={sfly1} MF=1 m=1
XN11 VDD PB1 PA1 VDD sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn1} nf=1 m=1
XN12 VDD PA1 PB1 VDD sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn1} nf=1 m=1
XP11 V1 PB1 PA1 V1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp1} nf=1 m=1
XP12 V1 PA1 PB1 V1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp1} nf=1 m=1
XCA2 CKB PA2 sky130_fd_pr__cap_mim_m3_1 W={sfly2} L={sfly2} MF=1 m=1
XCB2 CK PB2 sky130_fd_pr__cap_mim_m3_1 W={sfly2} L={sfly2} MF=1 m=1
XN21 V1 PB2 PA2 V1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn2} nf=1 m=1
XN22 V1 PA2 PB2 V1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wqn2} nf=1 m=1
XP21 VP PB2 PA2 VP sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp2} nf=1 m=1
XP22 VP PA2 PB2 VP sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wqp2} nf=1 m=1
.ends
