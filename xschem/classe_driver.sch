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
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=G}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=E1 W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=E2 W=0.5 L=0.15 nf=1 mult=2 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=H W=5 L=0.25 nf=1 mult=120 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=VDRV}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=CV W=5 L=4 nf=1 mult=40 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VDRV}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=RFIN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=N1}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB W=0.35 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=PB W=10.5 L=0.35 nf=1 mult=2 ad=1.5225 pd=10.79 as=1.5225 ps=10.79 nrd=0.027619047619 nrs=0.027619047619 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l23 lab=NB}
C {devices/lab_pin.sym} 320 270 0 0 {name=l24 lab=VDRV}
C {devices/lab_pin.sym} 320 300 0 0 {name=l25 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=NB W=7.5 L=0.15 nf=1 mult=2 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 nrd=0.0386666666667 nrs=0.0386666666667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=P1 W=5 L=0.35 nf=1 mult=6 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 880 300 0 0 {name=l31 lab=N1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l32 lab=VDRV}
C {devices/lab_pin.sym} 920 300 0 0 {name=l33 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=N1 W=7.5 L=0.15 nf=1 mult=2 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 nrd=0.0386666666667 nrs=0.0386666666667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 lab=N2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=N1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=P2 W=5 L=0.15 nf=1 mult=6 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l38 lab=N3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=N2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l40 lab=VDRV}
C {devices/lab_pin.sym} 20 600 0 0 {name=l41 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=N2 W=3.75 L=0.15 nf=1 mult=4 ad=0.54375 pd=4.04 as=0.54375 ps=4.04 nrd=0.0773333333333 nrs=0.0773333333333 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l42 lab=N3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l43 lab=N2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=P3 W=5 L=0.15 nf=1 mult=16 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l46 lab=N4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l47 lab=N3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l48 lab=VDRV}
C {devices/lab_pin.sym} 620 600 0 0 {name=l49 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=N3 W=6.25 L=0.15 nf=1 mult=4 ad=0.90625 pd=6.54 as=0.90625 ps=6.54 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l50 lab=N4}
C {devices/lab_pin.sym} 880 600 0 0 {name=l51 lab=N3}
C {devices/lab_pin.sym} 920 630 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=P4 W=5 L=0.15 nf=1 mult=40 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l55 lab=N4}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l56 lab=VDRV}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l57 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=N4 W=5 L=0.15 nf=1 mult=12 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l58 lab=G}
C {devices/lab_pin.sym} -20 900 0 0 {name=l59 lab=N4}
C {devices/lab_pin.sym} 20 930 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=GD W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 280 900 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 320 930 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l65 lab=VSS}
