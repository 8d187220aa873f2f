#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
work=${COSIM_WORK:-$root/build/logic/cosim}
mkdir -p "$work"

for library in quell_sar_cosim calib_seq_cosim; do
  if [ ! -s "$root/build/cosim/$library.so" ]; then
    echo "error: build/cosim/$library.so is missing, run make cosim" >&2
    exit 1
  fi
done

# Local copies with $ROOT filled in, as signoff does for a bench
sed "s|\$ROOT|$root|" "$root/spice/quell_sar_cosim.sp" > "$work/quell_sar_cosim.sp"
sed "s|\$ROOT|$root|" "$root/bench/calib_seq.sp" > "$work/calib_seq.sp"
sed 's|\.\./\.\./\.\./[a-z]*/|./|' "$root/tests/logic/cosim/cosim_loop.sp" > "$work/cosim_loop.sp"

cd "$work"
ngspice -b cosim_loop.sp > cosim_loop.log 2>&1 || { cat cosim_loop.log; exit 1; }

# EXPECTED FIGURES
# raw threshold 37.0 nA, trimmed threshold -3.1 nA, comparator high during calibration
failures=0
while read -r name expected; do
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' cosim_loop.log)
  if [ -z "$value" ]; then
    echo "$name missing"
    failures=$((failures + 1))
  elif awk -v a="$value" -v b="$expected" 'BEGIN { exit !(a - b > 0.01 || b - a > 0.01) }'; then
    echo "$name = $value, expected $expected"
    failures=$((failures + 1))
  else
    echo "$name = $value"
  fi
done <<'TABLE'
raw_code 149
trim_code -12
raw_ok_end 1.8
trim_ok_end 1.8
finished_end 1.8
trim6_end 0
trim5_end 1.8
trim0_end 1.8
half_end 1.8
cal_end 0
done_periods 58
TABLE

echo "cosim_failures = $failures"
[ "$failures" -eq 0 ]
