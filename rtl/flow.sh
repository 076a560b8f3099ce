#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
out="$root/build/flow"

# Check the tools
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME"; exit 1; }

# Start from an empty work folder
# make runs in the work folder, because OpenROAD leaves a few files in its
# working directory and $FLOW_HOME is shared.
rm -rf "$out"
mkdir -p "$out"
cd "$out"
started=$SECONDS

# Run synthesis to the final report, then the kit's KLayout DRC on the GDS
echo "flow: running the stock flow into build/flow (log build/flow/flow.log)"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/rtl/flow.mk" \
    WORK_HOME="$out" NUM_CORES=2 finish drc > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow: the stock flow failed"
  exit 1
fi
echo "flow: stock flow done in $((SECONDS - started)) s"

# Read the violations and the slack at both corners
# violations adds up the detailed router's DRC markers, antenna net
# violations, failed placement checks, slew, capacitance and fanout limits
# missed at either corner, and the markers of the kit's KLayout deck less
# its chip-level density rules. Timing misses are the slack figures.
results="$out/results/ihp-sg13g2/sequencer/base"
reports="$out/reports/ihp-sg13g2/sequencer/base"
logs="$out/logs/ihp-sg13g2/sequencer/base"
echo "flow: timing the routed design at the slow and fast corners"
RESULTS="$results" REPORTS="$reports" LOGS="$logs" SDC="$root/rtl/sequencer.sdc" \
  SLOW_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -threads 2 -exit "$root/rtl/flow_report.tcl" > report.log 2>&1 || {
    tail -n 30 report.log
    echo "flow: the report step failed"
    exit 1
  }
grep -E '^flow:' report.log || true

# Print the figures
# A figure missing from the report step means a report could not be read.
grep -E '^(setup|hold)_slack_(slow|fast)_ns = |^cell_count = ' report.log || true
status=0
for figure in violations setup_slack_ns hold_slack_ns; do
  line="$(grep -E "^$figure = " report.log | tail -n 1)"
  if [ -z "$line" ]; then
    echo "flow: no $figure in report.log"
    status=1
  else
    echo "$line"
  fi
done
echo "flow: finished in $((SECONDS - started)) s"
exit "$status"
