#!/bin/sh
set -u

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out" || exit 1

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# compile
iverilog -g2012 -Wall -Wno-timescale -s sith_trim_tb -o "$out/sith_trim_tb.vvp" \
  bench/sith_trim_tb.sv model/sith_model.sv rtl/sith_trim.sv || fail "sith_trim_tb does not compile"
iverilog -g2012 -Wall -Wno-timescale -s sith_trim_reset -o "$out/sith_trim_reset.vvp" \
  bench/sith_trim_reset.sv rtl/sith_trim.sv || fail "sith_trim_reset does not compile"

# run
vvp -n "$out/sith_trim_tb.vvp" > "$out/sith_trim_tb.log" 2>&1 || {
  cat "$out/sith_trim_tb.log"
  fail "sith_trim_tb ended with an error"
}
vvp -n "$out/sith_trim_reset.vvp" > "$out/sith_trim_reset.log" 2>&1 || {
  cat "$out/sith_trim_reset.log"
  fail "sith_trim_reset ended with an error"
}

# each bench must end with exactly one figure line
grep -v '^failures = ' "$out/sith_trim_tb.log"
grep -v '^reset_unknowns = ' "$out/sith_trim_reset.log"
failures=$(grep -E '^failures = [0-9]+$' "$out/sith_trim_tb.log")
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/sith_trim_reset.log")
[ "$(echo "$failures" | grep -c .)" -eq 1 ] || fail "sith_trim_tb printed no single failures line"
[ "$(echo "$unknowns" | grep -c .)" -eq 1 ] || fail "sith_trim_reset printed no single reset_unknowns line"
echo "$failures"
echo "$unknowns"
