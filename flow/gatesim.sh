#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:?usage: gatesim.sh NETLIST WORK}
work=${2:?usage: gatesim.sh NETLIST WORK}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cases=$root/tests/logic/cases.txt

rm -rf "$work"
mkdir -p "$work"

# SOURCES
sed 's/^module quell_sar (/module quell_sar_routed (/' "$netlist" > "$work/quell_sar_routed.v"
grep -q '^module quell_sar_routed (' "$work/quell_sar_routed.v" || {
  echo "error: no module quell_sar in $netlist" >&2
  exit 1
}

# Icarus 13 does not support the bench's one `inside` expression, so a copy
# spells it out. A bench that still holds `inside` fails to compile below.
sed 's/text\[i\] inside {\["0":"9"\], "\.", "-", "+", "e"}/(text[i] >= "0" \&\& text[i] <= "9") || text[i] == "." || text[i] == "-" || text[i] == "+" || text[i] == "e"/' \
  "$root/tests/logic/sar_tb.sv" > "$work/sar_tb.sv"

# BUILD
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_tb -Psar_tb.VOTES=7 -o "$work/sar_tb.vvp" \
  "$work/sar_tb.sv" "$root/flow/gatesim_shell.sv" "$work/quell_sar_routed.v" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$work/build.log" 2>&1 || {
  cat "$work/build.log" >&2
  echo "error: the routed netlist and the bench do not compile" >&2
  exit 1
}

# CASES
# Every seven-vote case of the logic list that is expected to pass.
while read -r name expect bench arguments; do
  [ "$bench" = sar_v7 ] && [ "$expect" = pass ] || continue
  read -ra argv <<< "$arguments"
  log=$work/$name.log
  if vvp -n "$work/sar_tb.vvp" +name="$name" "${argv[@]}" > "$log" 2>&1 && grep -q "^PASS $name\$" "$log"; then
    echo "PASS $name"
  else
    echo "FAIL $name ($log)"
  fi
done < <(grep -v '^#' "$cases") > "$work/result.txt"
awk '$1 == "PASS" {p++} $1 == "FAIL" {f++} END {printf "%d passed, %d failed\n", p, f}' \
  "$work/result.txt" >> "$work/result.txt"
cat "$work/result.txt"

status=0
grep -q '^PASS' "$work/result.txt" || status=1
grep -q '^FAIL' "$work/result.txt" && status=1

# ACTIVITY
if ! vvp -n "$work/sar_tb.vvp" +name=activity +offset=37.3 +done_period=58 +vcd="$work/calibration.vcd" \
  > "$work/activity.log" 2>&1 || ! grep -q 'gatesim_shell.sv.*\$finish' "$work/activity.log"; then
  echo "error: the activity run did not reach done, see $work/activity.log" >&2
  rm -f "$work/calibration.vcd"
  status=1
fi

exit $status
