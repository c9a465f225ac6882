#!/bin/sh
# Runs quoted in README.md; prints one line a corner (results.txt).  Outside CI.
set -e
cd "$(dirname "$0")"
S="python3 study.py"
V1="wbp=40 wbn=20 wqn=20 wqp=40 sfly=25 wgp=12 wgn=12"
FOUR="ss_lv_hot ss_lv_cold ff_hv_cold ff_hv_hot"

# ideal cascode gate: the driver cell, and the first-draft chain without its pump
for v in 2.1 2.4 2.7; do $S --generator gen_ideal.sp --set vgc=$v --corner $FOUR ff_lv_hot; done
$S --draft --generator gen_ideal.sp --set vgc=2.1 --corner $FOUR ff_lv_hot
$S --draft --generator gen_ideal.sp --set vgc=2.4 --corner ss_lv_hot

# v1: doubler buffered from G, clock gated by the sensor
$S --generator gen_v1.sp --set $V1 --corner $FOUR
$S --generator gen_v1.sp --set $V1 --settle 200 --measure 20 --corner ss_lv_hot ss_lv_cold

# v2: plates on G and the driver cell's N4
$S --generator gen_v2.sp --set sfly=25 wqn=20 wqp=40 bn=VDD sdec=50 --settle 100 --measure 20 --corner ss_lv_hot ss_lv_cold ff_hv_cold

# v3: plates on the first-draft chain's G and GB, supply header gated by the sensor
for d in 50 70 100; do $S --draft --generator gen_v3.sp --set sfly=25 wqn=20 wqp=40 sdec=$d --corner $FOUR; done
$S --draft --generator gen_v3.sp --set sfly=25 wqn=20 wqp=40 sdec=50 --settle 200 --measure 20 --corner ss_lv_hot ff_hv_cold

# v4 and v5 on the driver sizes of driver/README.md
$S --driver-netlist driver/nets/chosen.spice --generator gen_v4.sp --set sfly=25 wqn=20 wqp=40 lk=3.5 --settle 150 --measure 20 --corner ss_lv_hot ss_lv_cold ff_lv_hot ff_hv_cold ff_hv_hot ss_hv_cold
$S --driver-netlist driver/nets/chosen.spice --generator gen_v5.sp --set $V1 lk=3.5 --settle 150 --measure 20 --corner ss_lv_hot ss_lv_cold ff_lv_hot ff_hv_cold ff_hv_hot ss_hv_cold

# d1: DRAIN's peaks rectified into a reservoir, series pass to GC (first-draft chain)
$S --draft --generator gen_d1.sp --set wd=20 svr=30 wpass=40 sdec=50 lk=3.5 --corner $FOUR
