#!/bin/sh
# Load network around the extracted pair at ss, 1.35 V, 125 C: feed and Q, with an ideal 2.4 V
# cascode gate and the first-draft chain (no pump).  Outside CI; prints retune.txt.
cd "$(dirname "$0")"
for lf in 2.4n 3.45n 5n; do
  for q in 2.0 3.0; do
    python3 study.py --draft --generator gen_ideal.sp --set vgc=2.4 --extracted cas_400_760 \
      --bench-set lfeed=$lf q=$q --corner ss_lv_hot | sed "s/^/lfeed=$lf q=$q /" &
  done
done
wait
