#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=${FLOW_WORK:-$root/build/flow}
fi
results=$work/results/sky130hd/quell_sar/base
reports=$work/reports/sky130hd/quell_sar/base
logs=$work/logs/sky130hd/quell_sar/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

rm -rf "$work"
mkdir -p "$work"
cd "$work" || exit 1

# FLOW
if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "error: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

# KLAYOUT DRC
# The platform's deck asks for four threads, so a copy runs it on one.
sed 's/^threads([0-9]*)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > drc_one_thread.lydrc
if ! grep -qx 'threads(1)' drc_one_thread.lydrc; then
  echo "error: the platform's DRC deck sets no thread count to replace" >&2
  exit 1
fi
if ! "${orfs[@]}" KLAYOUT_DRC_FILE="$work/drc_one_thread.lydrc" drc > drc.log 2>&1; then
  tail -n 30 drc.log >&2
  echo "error: the flow's DRC stopped, see $work/drc.log" >&2
  exit 1
fi

# TIMING
# One Liberty corner a session, on the routed netlist with its extracted
# parasitics, at the start rate of 400 kHz and at the 1 MHz stretch rate. The
# slow and fast corners are each timed at both temperature ends of the kit,
# because the cells at 1.60 V are slower when cold. A report is kept only when
# its session ends cleanly.
status=0
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
  for rate in 400khz:2500 1mhz:1000; do
    report=timing_${corner}_${rate%%:*}.rpt
    if QUELL_CORNER=$corner QUELL_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib \
      QUELL_NETLIST=$results/6_final.v QUELL_SPEF=$results/6_final.spef \
      QUELL_SDC=$root/flow/constraint.sdc QUELL_START_PERIOD_NS=${rate#*:} \
      sta -no_splash -exit "$root/flow/timing.tcl" > "$report.partial" 2>&1; then
      mv "$report.partial" "$report"
    else
      tail -n 20 "$report.partial" >&2
      echo "error: timing at $corner, ${rate%%:*} failed, see $work/$report.partial" >&2
      status=1
    fi
  done
done

# FIGURES
python3 "$root/flow/figures.py" \
  --route "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" \
  --slack slow timing_ss_100C_1v60_400khz.rpt timing_ss_n40C_1v60_400khz.rpt \
  --slack fast timing_ff_n40C_1v95_400khz.rpt timing_ff_100C_1v95_400khz.rpt || status=1

# STRETCH RATE
# Recorded beside the figures and judged by no row.
if python3 "$root/flow/figures.py" \
  --slack slow timing_ss_100C_1v60_1mhz.rpt timing_ss_n40C_1v60_1mhz.rpt \
  --slack fast timing_ff_n40C_1v95_1mhz.rpt timing_ff_100C_1v95_1mhz.rpt > stretch_1mhz.txt; then
  slow=$(sed -n 's/^slack_slow_ns = //p' stretch_1mhz.txt)
  fast=$(sed -n 's/^slack_fast_ns = //p' stretch_1mhz.txt)
  echo "At the 1 MHz stretch rate the worst slack is $slow ns at slow and $fast ns at fast (no row)."
else
  status=1
fi

exit $status
