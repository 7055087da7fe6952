#!/usr/bin/env bash
set -u -o pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
build=$root/build/flow

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME does not hold the OpenROAD flow"
test -n "${PDK_ROOT:-}" && test -d "$PDK_ROOT/sky130A" || fail "PDK_ROOT does not hold sky130A"

# The flow runs with an empty home folder, so no user setting reaches it.
rm -rf "$build"
mkdir -p "$build/home"
mkdir -m 700 "$build/runtime"
flow() {
  env HOME="$build/home" XDG_RUNTIME_DIR="$build/runtime" PROJECT_ROOT="$root" NUM_CORES=2 \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" "$@"
}
setting() {
  flow -s "print-$1" | sed -n "s/^$1: *//p" | sed 's/ *$//'
}

# synthesis to routing
start=$(date +%s)
flow > "$build/flow.log" 2>&1 || { tail -40 "$build/flow.log"; fail "the OpenROAD flow failed (build/flow/flow.log)"; }
echo "flow: routed in $(( $(date +%s) - start )) s"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
test -n "$results" && test -f "$results/6_final.odb" || fail "no routed database"

# slack at each corner alone, and leakage
# Each corner is timed in a session of its own, because a generated clock's latency mixes
# corners when several are loaded together.
report() {
  env REPORT_LIBERTY="$2" RESULTS_DIR="$results" ACQUIRE_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$build/report_$1.log" 2>&1 \
    || fail "timing at the $1 corner failed (build/flow/report_$1.log)"
}
report slow "$(setting SLOW_LIB_FILES)"
report fast "$(setting FAST_LIB_FILES)"
report fast_cold "$(setting FAST_COLD_LIB_FILES)"
report typical "$(setting LIB_FILES)"

python3 "$root/flow/figures.py" \
  --timing "$build/report_slow.log" "$build/report_fast.log" "$build/report_fast_cold.log" \
  --leakage "$build/report_typical.log" --fast-leakage "$build/report_fast.log" \
  --route "$logs/5_2_route.json" --final "$logs/6_report.json"
