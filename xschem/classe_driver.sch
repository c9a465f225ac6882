v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by wicpa schematic from the sizing record (wicpa.blocks.classe_stage); do not edit} -400 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RFIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=READY}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=HF W=5 L=0.25 nf=1 mult=80 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=VFRONT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=CF W=5 L=4 nf=1 mult=16 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VFRONT}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=A1 W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=OFF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=A2 W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=OFF}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=READY}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=A3 W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=NS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=A4 W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=OFF}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=READY}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=NS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RS W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l33 lab=HG}
C {devices/lab_pin.sym} 600 270 0 0 {name=l34 lab=OFF}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l36 lab=HG}
C {devices/lab_pin.sym} 900 330 0 0 {name=l37 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=H W=5 L=0.2 nf=1 mult=160 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l38 lab=VDRV}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 lab=HG}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=CV W=5 L=4 nf=1 mult=80 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l43 lab=VDRV}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=VD W=1 L=0.15 nf=1 mult=4 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l46 lab=VDRV}
C {devices/lab_pin.sym} -20 600 0 0 {name=l47 lab=HG}
C {devices/lab_pin.sym} 20 630 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l50 lab=RFIN}
C {devices/lab_pin.sym} 300 630 0 0 {name=l51 lab=N1}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RB W=0.35 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l52 lab=N1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l53 lab=NB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=PB W=8.5 L=0.35 nf=1 mult=2 ad=1.2325 pd=8.79 as=1.2325 ps=8.79 nrd=0.0341176470588 nrs=0.0341176470588 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l56 lab=NB}
C {devices/lab_pin.sym} 920 570 0 0 {name=l57 lab=VFRONT}
C {devices/lab_pin.sym} 920 600 0 0 {name=l58 lab=VFRONT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=NB W=7.5 L=0.15 nf=1 mult=2 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 nrd=0.0386666666667 nrs=0.0386666666667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l59 lab=NB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=NB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=P1 W=5 L=0.35 nf=1 mult=6 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l63 lab=N2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l64 lab=N1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l65 lab=VFRONT}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l66 lab=VFRONT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=N1 W=7.5 L=0.15 nf=1 mult=2 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 nrd=0.0386666666667 nrs=0.0386666666667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l67 lab=N2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 lab=N1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=P2 W=5 L=0.15 nf=1 mult=8 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l71 lab=N3}
C {devices/lab_pin.sym} 280 900 0 0 {name=l72 lab=N2}
C {devices/lab_pin.sym} 320 870 0 0 {name=l73 lab=VFRONT}
C {devices/lab_pin.sym} 320 900 0 0 {name=l74 lab=VFRONT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=N2 W=3.75 L=0.15 nf=1 mult=6 ad=0.54375 pd=4.04 as=0.54375 ps=4.04 nrd=0.0773333333333 nrs=0.0773333333333 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l75 lab=N3}
C {devices/lab_pin.sym} 580 900 0 0 {name=l76 lab=N2}
C {devices/lab_pin.sym} 620 930 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=P3 W=5 L=0.15 nf=1 mult=22 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l79 lab=N4}
C {devices/lab_pin.sym} 880 900 0 0 {name=l80 lab=N3}
C {devices/lab_pin.sym} 920 870 0 0 {name=l81 lab=VFRONT}
C {devices/lab_pin.sym} 920 900 0 0 {name=l82 lab=VFRONT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=N3 W=6.25 L=0.15 nf=1 mult=6 ad=0.90625 pd=6.54 as=0.90625 ps=6.54 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l83 lab=N4}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l84 lab=N3}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=P4 W=5 L=0.15 nf=1 mult=50 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l87 lab=G}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l88 lab=N4}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l89 lab=VDRV}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l90 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=N4 W=5 L=0.15 nf=1 mult=12 ad=0.725 pd=5.29 as=0.725 ps=5.29 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=G}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 lab=N4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=N1H W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l95 lab=N1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l96 lab=OFF}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=GD W=1 L=0.15 nf=1 mult=2 ad=0.145 pd=1.29 as=0.145 ps=1.29 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l99 lab=G}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l100 lab=OFF}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l102 lab=VSS}
