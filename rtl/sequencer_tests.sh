#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
work="${SIGNOFF_DIR:-$root/build/sequencer_tests}"
mkdir -p "$work"

# Compile and run one testbench, keeping its log
# A testbench that ends without its figure line counts as a crash. One that
# prints its figure and then stops with a non-zero status has found failures,
# which its figure already carries.
run_bench() {
  local name="$1" top="$2" figure="$3"
  shift 3
  echo "sequencer: compiling $name"
  if ! iverilog -g2012 -Wall -s "$top" -o "$work/$name.vvp" "$@" \
      > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log"
    echo "sequencer: $name does not compile"
    return 1
  fi
  echo "sequencer: running $name in $work"
  (cd "$work" && vvp -n "$name.vvp" > "$name.log" 2>&1)
  local status=$?
  grep -E '^(FAIL|PASS|sequencer_tb:|reset:)' "$work/$name.log"
  local line
  line="$(grep -E "^$figure = [0-9]+$" "$work/$name.log" | tail -n 1)"
  if [ -z "$line" ]; then
    tail -n 20 "$work/$name.log"
    echo "sequencer: $name printed no $figure (status $status)"
    return 1
  fi
  if [ "$status" -ne 0 ] && [ "${line##* = }" -eq 0 ]; then
    echo "sequencer: $name stopped with status $status and no failure counted"
    return 1
  fi
  echo "$line"
}

# Copy a parameter file with the input paths' gain lowered
dead_params() {
  awk -v mode="$1" '
    { line[NR] = $0; name[NR] = $1; value[NR] = $2 }
    $1 == "isolation_db" { isolation = $2 }
    END {
      if (mode == "stuck" && isolation == "") {
        print "sequencer: no isolation_db in model/typical.params" > "/dev/stderr"
        exit 1
      }
      drop = (mode == "stuck") ? isolation : 10
      for (i = 1; i <= NR; i++) {
        if (name[i] ~ /^input_cg_db_[0-9]+$/) {
          printf "%s %.4f\n", name[i], value[i] - drop
          cg++
        } else if (name[i] ~ /^input_cs_db_[0-9]+$/) {
          printf "%s %.4f\n", name[i], value[i] - drop
          cs++
        } else if (mode == "stuck" && name[i] == "isolation_db") {
          print "isolation_db 0"
        } else {
          print line[i]
        }
      }
      if (cg == 0 || cg != cs) {
        print "sequencer: input path gains missing in model/typical.params" > "/dev/stderr"
        exit 1
      }
    }'
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "sequencer: $tool is missing"; exit 1; }
done

status=0
run_bench reset sequencer_reset_tb unknown_outputs \
  rtl/sequencer.sv rtl/sequencer_reset_tb.sv || status=1

# Write the parameters of the good LNA and of two dead ones
# en stuck low keeps the input stages at their disabled gain (isolation_db
# below the enabled one) in both phases, and the weak LNA has 10 dB less
# gain in both input paths.
echo "sequencer: writing typical.params, en_stuck_low.params and gain_low.params"
if cp model/typical.params "$work/typical.params" \
    && dead_params stuck < model/typical.params > "$work/en_stuck_low.params" \
    && dead_params weak < model/typical.params > "$work/gain_low.params"; then
  run_bench bench sequencer_tb failures \
    rtl/sequencer.sv model/budlna.sv model/sequencer_tb.sv || status=1
else
  echo "sequencer: cannot write the parameter files"
  status=1
fi

exit "$status"
