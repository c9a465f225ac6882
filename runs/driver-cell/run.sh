#!/bin/sh
# Every result file of README.md; at most six ngspice runs at a time.  Outside CI.
set -e
cd "$(dirname "$0")"
ROOT=$(cd ../.. && pwd)
SCRATCH=$(mktemp -d /tmp/driver-cell-run.XXXXXX)
S="python3 stage.py --pair $SCRATCH/cas_400_760_gl.spice"
SIX="tt ss_lv_hot ss_lv_cold ff_lv_hot ff_hv_cold ff_hv_hot"
FAILED=0

# the pair with R and C, extracted afresh into the scratch folder
(cd "$ROOT" && signoff extract signoff/primitives.toml cas_400_760_gl --to "$SCRATCH" --out "$SCRATCH/pair") \
    > "$SCRATCH/pair.log" 2>&1

# the driver cell's layout with R and C, and with C only as in its own configuration
echo "build/gds/classe_driver.gds sha256 $(sha256sum "$ROOT/build/gds/classe_driver.gds" | cut -c1-16)" > extract.txt
for p in rc c; do
    if python3 stage.py --extract-driver "$SCRATCH/$p" --parasitics $p > "$SCRATCH/$p.log" 2>&1; then
        echo "$p: extracted" >> extract.txt
    else
        { echo "$p: not extracted:"; sed "s|$SCRATCH|SCRATCH|g" "$SCRATCH/$p.log"; } >> extract.txt
    fi
done

# the driver cell's schematic at six corners
$S --corner $SIX > tran.txt || FAILED=1

# the other drivers at the weak corner, and the start-up runs at ff, 1.65 V, -40 C
$S --driver draft > "$SCRATCH/1" & P1=$!
$S --driver ideal > "$SCRATCH/2" & P2=$!
$S --study startup --corner ff_hv_cold > "$SCRATCH/3" & P3=$!
$S --study startup --corner ff_hv_cold --no-soft-start > "$SCRATCH/4" & P4=$!
$S --study startup --corner ff_hv_cold --driver ideal > "$SCRATCH/5" & P5=$!
$S --study return --corner ff_hv_cold > "$SCRATCH/6" & P6=$!
for p in $P1 $P2 $P3 $P4 $P5 $P6; do wait $p || FAILED=1; done
cat "$SCRATCH/1" "$SCRATCH/2" >> tran.txt
cat "$SCRATCH/3" "$SCRATCH/4" "$SCRATCH/5" > startup.txt
cat "$SCRATCH/6" > return.txt

# the extracted driver cell at six corners, where it could be extracted
: > tran_extracted.txt
for p in rc c; do
    if [ -f "$SCRATCH/$p/classe_driver.spice" ]; then
        $S --driver "$SCRATCH/$p/classe_driver.spice" --label "cell-$p" --corner $SIX >> tran_extracted.txt || FAILED=1
    fi
done

if [ $FAILED = 0 ]; then rm -rf "$SCRATCH"; else echo "run.sh: a run failed; its files are in $SCRATCH" >&2; fi
exit $FAILED
