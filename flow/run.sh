#!/usr/bin/env bash
# hackle_seq through the stock OpenROAD flow, then routing and slack figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# flow, from scratch in the run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1) || {
  echo "flow failed, log in $work/flow.log" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

results=$work/results/sky130hd/hackle_seq/base
reports=$work/reports/sky130hd/hackle_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
  "$reports/5_route_drc.rpt" "$work/logs/sky130hd/hackle_seq/base/5_2_route.json"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# Nets with two or more pins and no wire. Power nets are routed by the grid.
cat > "$work/unrouted.tcl" <<EOF
read_db $results/6_final.odb
set count 0
foreach net [[ord::get_db_block] getNets] {
  if {[lsearch {POWER GROUND} [\$net getSigType]] >= 0} continue
  if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] < 2} continue
  if {[\$net getWire] eq "NULL"} { incr count }
}
puts "unrouted_nets \$count"
EOF
unrouted=$(openroad -no_init -exit "$work/unrouted.tcl" 2>&1 | tee "$work/unrouted.log" |
  awk '$1 == "unrouted_nets" {print $2}') || unrouted=
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/hackle_seq/base/5_2_route.json") || drc=
listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
[[ $unrouted =~ ^[0-9]+$ && $drc =~ ^[0-9]+$ && $drc == "$listed" ]] || {
  echo "cannot read the routing counts (metric '$drc', report '$listed', unrouted '$unrouted')" >&2
  exit 1
}

# Each corner is timed in a session of its own, with its Liberty alone,
# because clock latencies mix corners when both are loaded.
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  cat > "$work/sta_$name.tcl" <<EOF
read_db $results/6_final.odb
read_liberty $lib/sky130_fd_sc_hd__${corner#*:}.lib
read_sdc $results/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
EOF
  openroad -no_init -exit "$work/sta_$name.tcl" > "$work/sta_$name.log" 2>&1 || {
    echo "timing at $name failed, log in $work/sta_$name.log" >&2
    exit 1
  }
done

# worst of the two corners, in ns
worst() {
  awk -v key="$1" '$1 == key {
      if ($2 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ || $2 > 1e6 || $2 < -1e6) bad = 1
      else if (!seen || $2 < value) { value = $2; seen = 1 }
      count++
    }
    END {
      if (bad || count != 2) exit 1
      printf "%.4f\n", value
    }' "$work/sta_slow.log" "$work/sta_fast.log"
}
setup=$(worst setup_slack) || { echo "cannot read the setup slack" >&2; exit 1; }
hold=$(worst hold_slack) || { echo "cannot read the hold slack" >&2; exit 1; }

echo "drc_violations = $drc"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
