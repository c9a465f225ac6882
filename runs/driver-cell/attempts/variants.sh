#!/usr/bin/env bash
# Re-runs the variants of the attempts on ss, 1.35 V, -40 C (README.md) and writes variants.txt.
set -euo pipefail
cd "$(dirname "$0")"
corners=ss_lv_cold,tt_lv_cold,ss_lv_hot,ff_lv_hot,ff_hv_hot
run() {  # name, netlist
    echo "== $1" >> variants.txt
    NET="$2" python3 bench.py '{}' drive,driver_rest "$corners" >> variants.txt
}
: > variants.txt
work=$(mktemp -d)
run "replica front, sizes as drawn (lumped wiring)" lumped.spice
BASE=lumped.spice python3 selfbias.py lumped.spice "$work/self.spice" 3 30
python3 setdev.py "$work/self.spice" "$work/self_lvt2.spice" '{"XP2":["pfet_01v8_lvt",5,6,0.35],"XN2":["nfet_01v8_lvt",7.5,2,0.15]}'
run "self-biased first inverter (3 um feedback, 30 um xhigh_po offset to VSS), low-Vt second" "$work/self_lvt2.spice"
BASE=lumped.spice python3 selfbias.py lumped.spice "$work/self_only.spice" 3
run "self-biased first inverter, no offset" "$work/self_only.spice"
python3 six.py "$work/six.spice" '{}'
run "six inverters after the first-draft chain (self-biased, 200 um offset), 25 fF a node" "$work/six.spice"
python3 ac2.py "$work/ac_std.spice" '{}'
run "AC-coupled self-biased second inverter, standard pfet" "$work/ac_std.spice"
python3 ac2.py "$work/ac_lvt.spice" '{"p2":["pfet_01v8_lvt",5,8,0.35],"n2":["nfet_01v8_lvt",7.5,3]}'
run "AC-coupled self-biased second inverter, low-Vt pfet" "$work/ac_lvt.spice"
python3 front.py "$work/front.spice" '{}'
run "three low-Vt inverters after the replica" "$work/front.spice"
rm -rf "$work"
