#!/bin/sh
# Writes the ngspice outputs in tests/cases/ that tests/test_measure.py reads:
#   wrdata_rc.txt      header and the first 150 ps of wrdata_rc.sp's wrdata file
#   meas_rc.log        ngspice -b log of meas_rc.sp
#   meas_rc_twice.log  the same deck without its closing quit (ngspice -b runs it twice)
# Needs ngspice 45 on PATH; runs in a temporary folder.
set -e
here=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
cd "$tmp"
cp "$here/wrdata_rc.sp" "$here/meas_rc.sp" .
ngspice -b wrdata_rc.sp > wrdata_rc.log 2>&1
awk 'NR == 1 || $1 <= 1.5e-10' out.txt > "$here/wrdata_rc.txt"
ngspice -b meas_rc.sp > "$here/meas_rc.log" 2>&1
grep -v '^quit$' meas_rc.sp > meas_rc_twice.sp
ngspice -b meas_rc_twice.sp > "$here/meas_rc_twice.log" 2>&1
