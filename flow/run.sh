#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

say() { echo "flow: $*" >&2; }

# Pick the run folder
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  run=$(realpath -m "$SIGNOFF_DIR/orfs")
else
  run=$root/build/flow
fi
rm -rf "$run"
mkdir -p "$run"
say "run folder $run"

# Run the stock flow stage by stage
export TMPDIR=/tmp
results=$run/results/ihp-sg13g2/sequencer/base
logs=$run/logs/ihp-sg13g2/sequencer/base
for stage in synth floorplan place cts route finish; do
  say "stage $stage"
  if ! make -C "$run" -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
      "$stage" > "$run/make_$stage.log" 2>&1; then
    tail -n 40 "$run/make_$stage.log" >&2
    say "stage $stage failed, see $run/make_$stage.log"
    exit 1
  fi
done

# Time each corner in a session of its own. A corner whose parasitics or timing checks fail
# withholds every figure.
declare -A figure
checks_failed=0
number='^-?[0-9]+(\.[0-9]+)?$'
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  say "timing at the $corner corner"
  log=$run/slack_$corner.log
  if ! SLACK_RESULTS=$results SLACK_LIBERTY=$lib SLACK_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    say "timing at the $corner corner failed, see $log"
    checks_failed=1
    continue
  fi
  for check in setup hold; do
    value=$(awk -v check="$check" '$1 == "slack" && $2 == check { print $3 }' "$log" | tail -n 1 || true)
    if [[ $value =~ $number ]]; then
      figure[${check}_slack_${corner}_ns]=$value
    else
      say "no $check slack in $log"
    fi
  done
done

# Read the router's last violation count
value=$(grep 'Number of violations' "$logs/5_2_route.log" 2>/dev/null | tail -n 1 |
  sed -n 's/.*Number of violations = \([0-9]\+\)\.$/\1/p' || true)
if [[ $value =~ $number ]]; then
  figure[route_violations]=$value
else
  say "no violation count in $logs/5_2_route.log"
fi

# Print the figures
if [[ $checks_failed != 0 ]]; then
  say "figures withheld"
  exit 1
fi
status=0
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns route_violations; do
  if [[ -n ${figure[$name]:-} ]]; then
    echo "$name = ${figure[$name]}"
  else
    status=1
  fi
done
exit $status
