#!/usr/bin/env bash
# Value of the extracted poly resistor cells at the three primitive corners, and the tt figures
# against the kit's model card.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff sim signoff/primitives.toml res_value
for corner in tt ss_lv_hot ff_hv_cold; do
    echo "== $corner"
    grep -E "^[a-z_0-9]+ = " "build/signoff/primitives.sim.res_value/spec/res_value/$corner/run.log"
done
build/venv/bin/python runs/res-value/compare.py "build/signoff/primitives.sim.res_value/spec/res_value/tt/run.log"
