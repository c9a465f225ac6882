#!/bin/sh
# Driver variants in the stage with the ideal 2.1 V cascode gate; lines go to results.txt.
set -e
cd "$(dirname "$0")"
study() { python3 ../study.py --generator ../gen_ideal.sp --set vgc=2.1 "$@"; }
all13() {
  for group in "tt tt_lv_cold tt_lv_hot tt_hv_cold" "tt_hv_hot ss_lv_cold ss_lv_hot ss_hv_cold" \
               "ss_hv_hot ff_lv_cold ff_lv_hot ff_hv_cold" "ff_hv_hot"; do
    study "$@" --corner $group
  done
}
LV="ss_lv_cold tt_lv_cold ss_lv_hot ff_lv_hot"

# netlists
grep -v '^#' variants.txt | while read -r name changes; do python3 drivers.py "$name" "$changes" > /dev/null; done

# the cell as drawn and the chosen change, every corner
all13 --driver-netlist nets/cell.spice
all13 --driver-netlist nets/chosen.spice
all13 --driver-netlist nets/chosen.spice --rest

# steps and neighbours at the 1.35 V corners
for net in header360 header360_n4x8 header360_p4x50 header360_p4x50_n4x16 half_front six_inverters \
           copy_second_x1 copy_second_x2 copy_second_x3 chosen_p2_6 chosen_p2_8; do
  study --driver-netlist nets/$net.spice --corner $LV
done

# ideal G (no driver power): duty and edge
for net in ideal_d45_e50 ideal_d50_e50 ideal_d50_e100 ideal_d55_e50 ideal_d55_e100 ideal_d60_e50; do
  study --driver-netlist nets/$net.spice --corner $LV
done
study --driver-netlist nets/chosen_w8.spice --corner $LV
