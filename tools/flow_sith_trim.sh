#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/sith_trim/config.mk
sdc=$root/flow/sith_trim/constraint.sdc
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
results=$out/results/sky130hd/sith_trim/base
reports=$out/reports/sky130hd/sith_trim/base
logs=$out/logs/sky130hd/sith_trim/base

fail() {
  echo "flow_sith_trim: $*" >&2
  exit 1
}

orfs() {
  (cd "$out" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$config" WORK_HOME="$out" "$@")
}

# place and route
# the final report writes into its working folder, so make runs in the output folder
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
if ! orfs finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow failed, see $out/flow.log"
fi

# routing violations
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no $drc_report"
if grep -v -e '^violation type:' -e '^[[:space:]]' -e '^$' "$drc_report" > /dev/null; then
  fail "unexpected line in $drc_report"
fi
drc=$(grep -c '^violation type:' "$drc_report" || true)
[ -f "$logs/5_2_route.json" ] || fail "no $logs/5_2_route.json"
drc_metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ "$drc" = "$drc_metric" ] || fail "$drc_report has $drc violations, the route metrics '$drc_metric'"

# antennas of the final design
cat > "$out/antennas.tcl" <<EOF
read_db $results/6_final.odb
puts "antenna_nets [check_antennas]"
EOF
openroad -no_init -threads 1 -exit "$out/antennas.tcl" > "$out/antennas.log" 2>&1 \
  || fail "antenna check failed, see $out/antennas.log"
antennas=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$out/antennas.log")
[ -n "$antennas" ] || fail "no antenna count in $out/antennas.log"

# one timing session for each corner
figures=
for corner in slow fast; do
  upper=$(echo "$corner" | tr a-z A-Z)
  lib=$(orfs print-${upper}_LIB_FILES | sed -n "s/^${upper}_LIB_FILES: //p")
  [ -n "$lib" ] || fail "no Liberty for the $corner corner"
  cat > "$out/timing_$corner.tcl" <<EOF
foreach lib {$lib} { read_liberty \$lib }
read_db $results/6_final.odb
read_sdc $sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
if { ![check_setup -verbose] } { error "constraints incomplete" }
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
EOF
  openroad -no_init -threads 1 -exit "$out/timing_$corner.tcl" > "$out/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $out/timing_$corner.log"
  setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$out/timing_$corner.log")
  hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$out/timing_$corner.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $out/timing_$corner.log"
  figures="${figures}setup_slack_$corner = $setup
hold_slack_$corner = $hold
"
done

echo "violations = $((drc + antennas))"
printf '%s' "$figures"
