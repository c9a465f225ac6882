#!/bin/sh
# The candidates' benches, then each in the stage beside cas_400_760 and the drawn cas_400_760_gl.
set -e
cd "$(dirname "$0")/../.."
# signoff extract rewrites build/extracted while it runs: one extraction at a time, the candidates' first
python3 runs/pair-redraw/explore.py runs/pair-redraw/candidates.json
signoff extract signoff/primitives.toml cas_400_760 cas_400_760_gl > /dev/null
for cell in cas_400_760 cas_400_760_gl cas_400_760_gs cas_400_760_s8 cas_400_760_t25 cas_400_760_ws cas_400_760_t25g; do
    python3 runs/stack-study/sweep.py --extracted "$cell" --thin 400 --cascode 760 \
        --corner ss_lv_hot ff_lv_hot ff_hv_cold ff_hv_hot --open-corner | grep -v '^#' | sed "s/^/$cell /"
done
