#!/usr/bin/env bash
# Drain charge of the extracted cascode pairs at the three primitive corners.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff sim signoff/primitives.toml pair_charge
for corner in tt ss_lv_hot ff_hv_cold; do
    echo "== $corner"
    cat "build/signoff/primitives.sim.pair_charge/spec/pair_charge/$corner/post.log"
done
