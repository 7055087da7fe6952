#!/usr/bin/env bash
set -u -o pipefail

cd "$(dirname "$0")/.."
build=build/tests
rtl="rtl/acquire.sv rtl/clock_gate.sv rtl/reset_release.sv"

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in model/assilo_model.sv model/corners.svh; do
  test -f "$file" || fail "$file is missing"
done

rm -rf "$build"
mkdir -p "$build"

# compile
iverilog -g2012 -Wall -I model -o "$build/acquire_test.vvp" -s acquire_test \
  tests/acquire_test.sv model/assilo_model.sv $rtl || fail "the bench around the model does not compile"
iverilog -g2012 -Wall -o "$build/reset_test.vvp" -s reset_test tests/reset_test.sv $rtl \
  || fail "the reset test does not compile"

# run
# Each test must end with exactly one line for each figure that it gives.
run() {
  local name=$1 figure lines
  shift
  vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1 || { cat "$build/$name.log"; fail "$name stopped with an error"; }
  grep -E "^(FAIL|MISS|unknown output)" "$build/$name.log"
  for figure in "$@"; do
    lines=$(grep -c -E "^$figure = [0-9]+$" "$build/$name.log")
    test "$lines" = 1 || { tail -20 "$build/$name.log"; fail "$name gave $lines lines '$figure = N'"; }
    grep -E "^$figure = " "$build/$name.log"
  done
}
run acquire_test failures misses
run reset_test reset_unknowns
