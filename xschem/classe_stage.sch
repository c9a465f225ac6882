v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by wicpa schematic from the sizing record (wicpa.blocks.classe_stage); do not edit} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RFIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=DRAIN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {xschem/classe_driver_draft.sym} 0 0 0 0 {name=XDRV}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=RFIN}
C {devices/lab_pin.sym} -80 10 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l4 lab=G}
C {devices/lab_pin.sym} 80 10 0 0 {name=l5 lab=GC}
C {devices/lab_pin.sym} 80 30 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=5 L=0.15 nf=1 mult=80 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=MID}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=G}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 W=5 L=0.5 nf=1 mult=152 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=DRAIN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=GC}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=MID}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CS1 model=cap_mim_m3_1 W=14.715 L=14.715 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=DRAIN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=CSM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CS2 model=cap_mim_m3_1 W=14.715 L=14.715 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=CSM}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 300 0 0 {name=RS1 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l19 lab=CSM}
C {devices/lab_pin.sym} 300 270 0 0 {name=l20 lab=DRAIN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 300 0 0 {name=RS2 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 600 270 0 0 {name=l23 lab=CSM}
C {devices/lab_pin.sym} 580 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C01 model=cap_mim_m3_1 W=21.435 L=21.435 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l25 lab=DRAIN}
C {devices/lab_pin.sym} 900 330 0 0 {name=l26 lab=C0M}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C02 model=cap_mim_m3_1 W=21.435 L=21.435 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l27 lab=C0M}
C {devices/lab_pin.sym} 0 630 0 0 {name=l28 lab=OUT}
C {sky130_fd_pr/res_xhigh_po.sym} 300 600 0 0 {name=R01 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l29 lab=C0M}
C {devices/lab_pin.sym} 300 570 0 0 {name=l30 lab=DRAIN}
C {devices/lab_pin.sym} 280 600 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=R02 W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l32 lab=OUT}
C {devices/lab_pin.sym} 600 570 0 0 {name=l33 lab=C0M}
C {devices/lab_pin.sym} 580 600 0 0 {name=l34 lab=VSS}
