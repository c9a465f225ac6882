#!/bin/sh
# The driver's drive, rest and settle benches at the crossings, on the extracted driver and pair.
# From the project's root, after make layout netlist; writes output.txt here.  A bench whose runs
# miss a measure makes signoff sim exit non-zero; the next bench runs all the same.
cd "$(dirname "$0")/../.."
for bench in drive driver_rest settle; do
    signoff sim runs/driver-crossings/crossings.toml "$bench" --samples 0
done > runs/driver-crossings/output.txt 2>&1
