#!/usr/bin/env bash
# Drain charge of the 400 um / 800 um stack at three corners, cascode gate at VDD and VDD + 0.55 V.
set -euo pipefail
cd "$(dirname "$0")"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
out=$(mktemp -d)
for point in "tt 27 1.5" "ss 125 1.35" "ff -40 1.65"; do
    set -- $point
    for gc in "$3" "$(python3 -c "print(round($3 + 0.55, 2))")"; do
        sed -e "s|@PDK_ROOT@|$PDK_ROOT|; s|@CORNER@|$1|; s|@TEMP@|$2|; s|@VDD@|$3|; s|@VGC@|$gc|" \
            drain_charge.sp > "$out/deck.sp"
        (cd "$out" && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>/dev/null) | grep -E '^(cdrain_f|per_um_f) =' \
            | tr '\n' ' ' | sed "s/^/$1 $2 C $3 V, GC $gc V: /"
        echo
    done
done
rm -rf "$out"
