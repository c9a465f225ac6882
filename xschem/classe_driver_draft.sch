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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=GC}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=E1 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=E2 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=H W=3000 L=0.15 nf=600 mult=1 ad=435 pd=3174 as=436.45 ps=3184.58 nrd=9.66666666667e-05 nrs=9.66666666667e-05 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=VDRV}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=CV W=5 L=4 nf=1 mult=200 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VDRV}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=RFIN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=N1}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RFB W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l20 lab=N1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=ROFF W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 lab=N1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=P1 W=20 L=0.35 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l25 lab=N2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l27 lab=VDRV}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=N1 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=N1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=P2 W=30 L=0.35 nf=6 mult=1 ad=4.35 pd=31.74 as=5.8 ps=42.32 nrd=0.00966666666667 nrs=0.00966666666667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l33 lab=N3}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=N2}
C {devices/lab_pin.sym} 920 270 0 0 {name=l35 lab=VDRV}
C {devices/lab_pin.sym} 920 300 0 0 {name=l36 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=N2 W=15 L=0.15 nf=3 mult=1 ad=2.9 pd=21.16 as=2.9 ps=21.16 nrd=0.0193333333333 nrs=0.0193333333333 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=N3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=N2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=P5 W=50 L=0.15 nf=10 mult=1 ad=7.25 pd=52.9 as=8.7 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l41 lab=N4}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l42 lab=N3}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l43 lab=VDRV}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l44 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=N5 W=25 L=0.15 nf=5 mult=1 ad=4.35 pd=31.74 as=4.35 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=N4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=N3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=P6 W=80 L=0.15 nf=16 mult=1 ad=11.6 pd=84.64 as=13.05 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l49 lab=N5}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=N4}
C {devices/lab_pin.sym} 320 570 0 0 {name=l51 lab=VDRV}
C {devices/lab_pin.sym} 320 600 0 0 {name=l52 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=N6 W=40 L=0.15 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l53 lab=N5}
C {devices/lab_pin.sym} 580 600 0 0 {name=l54 lab=N4}
C {devices/lab_pin.sym} 620 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=P3 W=150 L=0.15 nf=30 mult=1 ad=21.75 pd=158.7 as=23.2 ps=169.28 nrd=0.00193333333333 nrs=0.00193333333333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l57 lab=GB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l58 lab=N5}
C {devices/lab_pin.sym} 920 570 0 0 {name=l59 lab=VDRV}
C {devices/lab_pin.sym} 920 600 0 0 {name=l60 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=N3 W=75 L=0.15 nf=15 mult=1 ad=11.6 pd=84.64 as=11.6 ps=84.64 nrd=0.00386666666667 nrs=0.00386666666667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=GB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=N5}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=P4 W=250 L=0.15 nf=50 mult=1 ad=36.25 pd=264.5 as=37.7 ps=275.08 nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l65 lab=G}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l66 lab=GB}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l67 lab=VDRV}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l68 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=N4 W=125 L=0.15 nf=25 mult=1 ad=18.85 pd=137.54 as=18.85 ps=137.54 nrd=0.00232 nrs=0.00232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 lab=G}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=GB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=GD W=5 L=0.15 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l73 lab=G}
C {devices/lab_pin.sym} 280 900 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 320 930 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CP1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l77 lab=G}
C {devices/lab_pin.sym} 600 930 0 0 {name=l78 lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CP2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l79 lab=GB}
C {devices/lab_pin.sym} 900 930 0 0 {name=l80 lab=PB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=Q1 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l81 lab=VDRV}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=PB}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l83 lab=PA}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l84 lab=VDRV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=Q2 W=10 L=0.15 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l85 lab=VDRV}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l86 lab=PA}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l87 lab=PB}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l88 lab=VDRV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Q3 W=20 L=0.35 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l89 lab=GC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=PB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=PA}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=GC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=Q4 W=20 L=0.35 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l93 lab=GC}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l94 lab=PA}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l95 lab=PB}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l96 lab=GC}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=K W=200 L=0.15 nf=40 mult=1 ad=29 pd=211.6 as=30.45 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l97 lab=GC}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l98 lab=GC}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l99 lab=KM}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l100 lab=KM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=K2 W=200 L=0.15 nf=40 mult=1 ad=29 pd=211.6 as=30.45 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l101 lab=KM}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l102 lab=KM}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l103 lab=VDRV}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l104 lab=VDRV}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1200 0 0 {name=RPU W=0.35 L=175 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l105 lab=GC}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l106 lab=VDRV}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1200 0 0 {name=GCD W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l108 lab=GC}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l109 lab=ENB}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CGC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l112 lab=GC}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l113 lab=VSS}
