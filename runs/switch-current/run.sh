#!/usr/bin/env bash
# The switch's drain current in the stage (schematic), for the straps of the stage-size pair.
# Runs the tran bench at every corner on a scratch copy whose netlist has a 0 V probe in
# series with the switch's source.  Needs a built netlist (make netlist).
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d)"
git -C "$root" archive HEAD | tar -x -C "$work"
mkdir -p "$work/build"
cp -r "$root/build/netlist" "$work/build/"

cd "$work"
python3 - <<'PY'
net = "build/netlist/classe_stage.spice"
s = open(net).read()
s = s.replace("XM1 MID G VSS VSS", "Vsw SWS VSS 0\nXM1 MID G SWS VSS", 1)
open(net, "w").write(s)
deck = "benches/tran.sp"
s = open(deck).read()
probe = """meas tran ipk max v.xdut.vsw#branch from=$&t1 to=$&t2
meas tran iavg avg v.xdut.vsw#branch from=$&t1 to=$&t2
let isq = v.xdut.vsw#branch * v.xdut.vsw#branch
meas tran isqa avg isq from=$&t1 to=$&t2
let irms = sqrt(isqa)
echo "isw_peak_ma = $&ipk"
echo "isw_rms_ma = $&irms"
* supplies"""
s = s.replace("tran $&tstep", "save all v.xdut.vsw#branch\ntran $&tstep", 1)
s = s.replace("* supplies", probe, 1)
open(deck, "w").write(s)
PY
signoff sim signoff/classe_stage.toml tran --schematic --samples 0 > sim.txt 2>&1 || true
grep -o "^tran [a-z_]*: ipk=[^,]*, iavg=[^,]*, isqa=[^,]*" sim.txt | sed "s/: ipk=/ peak_A=/; s/, iavg=/ average_A=/; s/, isqa=/ mean_square_A2=/"
runs=$(grep -c '^tran [a-z_]*: ipk=' sim.txt || true)
[ "$runs" = 13 ] || { echo "run.sh: $runs of 13 corners printed; see $work/sim.txt" >&2; exit 1; }
echo "scratch copy: $work"
