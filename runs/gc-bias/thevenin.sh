#!/bin/sh
# What a generator must be: an ideal source stepping from VDD to its level at the start, through
# an output resistance, with MIM decoupling on GC (first-draft chain).  Outside CI; thevenin.txt.
cd "$(dirname "$0")"
for c in "ss_lv_hot vgc=2.4 vstart=1.35" "ff_hv_cold vgc=2.7 vstart=1.65" "ff_hv_hot vgc=2.55 vstart=1.65"; do
  set -- $c
  for r in 30 100 300; do
    for d in 50 100; do
      python3 study.py --draft --generator gen_thevenin.sp --set $2 $3 rs=$r sdec=$d --corner $1 &
    done
  done
  wait
done
