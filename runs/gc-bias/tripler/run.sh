#!/bin/sh
# Runs quoted in README.md; prints results.txt.  Outside CI.
set -e
cd "$(dirname "$0")/.."
S="python3 study.py --draft"
T1="sfly1=30 sfly2=30 wqn1=20 wqp1=40 wqn2=20 wqp2=40 svp=30 l1=75 l2=75 ls=0.5 ws=1 lk=3.5 wln=8 wlp=1 sdec=70 mdec=1"
FOUR="ss_lv_hot ss_lv_cold ff_hv_cold ff_hv_hot"

# sensor trip over VDD, DC
python3 sense.py tripler/sense_diode.sp ls=0.5 ws=1 lk=8 wk=0.42 ld=0.5 wd=0.42
for k in 5 3.5 3; do
  python3 sense.py tripler/sense_ztc.sp l1=75 l2=75 ls=0.5 ws=1 lk=$k $FOUR ff_lv_hot ss_hv_cold tt
done
python3 sense.py tripler/sense_ztc.sp l1=50 l2=100 ls=0.5 ws=1 lk=5 $FOUR ff_lv_hot ss_hv_cold tt

# tripler alone, ideal clocks, 10 pF load
python3 tripler/pump_bench.py tripler/pump_xc.sp ss_lv_hot sfly1=30 sfly2=30 wqn1=20 wqp1=40 wqn2=20 wqp2=40
python3 tripler/pump_bench.py tripler/pump_xc.sp ss_lv_hot sfly1=30 sfly2=30 wqn1=60 wqp1=200 wqn2=60 wqp2=200

# reference: ideal GC
$S --generator gen_ideal.sp --set vgc=2.4 --corner $FOUR

# t1 pass widths; t2, t3
$S --generator tripler/gen_t1.sp --set $T1 wpass=30 --corner $FOUR
$S --generator tripler/gen_t1.sp --set $T1 wpass=30 --settle 200 --measure 20 --corner ss_lv_hot ff_hv_cold
$S --generator tripler/gen_t2.sp --set $T1 wpass=30 sv1=5 wi0p=2 wi0n=1 wi1p=8 wi1n=4 wbp=40 wbn=20 --corner ss_lv_hot ff_hv_cold
$S --generator tripler/gen_t3.sp --set sfly=30 wd=20 svp=30 l1=75 l2=75 ls=0.5 ws=1 lk=3.5 wln=8 wlp=1 wpass=30 sdec=70 mdec=1 --corner ss_lv_hot ff_hv_cold

# t1 with wpass=12 at 13 corners, then settled
$S --generator tripler/gen_t1.sp --set $T1 wpass=12 --corner tt tt_lv_cold tt_lv_hot tt_hv_cold
$S --generator tripler/gen_t1.sp --set $T1 wpass=12 --corner tt_hv_hot ss_lv_cold ss_lv_hot ss_hv_cold
$S --generator tripler/gen_t1.sp --set $T1 wpass=12 --corner ss_hv_hot ff_lv_cold ff_lv_hot ff_hv_cold
$S --generator tripler/gen_t1.sp --set $T1 wpass=12 --corner ff_hv_hot
$S --generator tripler/gen_t1.sp --set $T1 wpass=12 --settle 200 --measure 20 --corner ss_lv_hot ff_hv_cold
$S --generator gen_ideal.sp --set vgc=2.35 --settle 200 --measure 20 --corner ss_lv_hot
$S --generator gen_ideal.sp --set vgc=2.6 --settle 200 --measure 20 --corner ff_hv_cold
