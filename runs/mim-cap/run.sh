#!/usr/bin/env bash
# Capacitance, Q and middle node of the extracted MIM cells at the three primitive corners.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff sim signoff/primitives.toml mim_cap
for corner in tt ss_lv_hot ff_hv_cold; do
    echo "== $corner"
    grep -E "^[a-z_0-9]+ = " "build/signoff/primitives.sim.mim_cap/spec/mim_cap/$corner/run.log"
done
