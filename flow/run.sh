#!/usr/bin/env bash
# hackle_digital through the stock OpenROAD flow, then routing, slack, area and power figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
design=hackle_digital
gate=sky130_fd_sc_hd__dlclkp_1
start=$SECONDS

# flow, from scratch in the run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1) || {
  echo "flow failed, log in $work/flow.log" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$results/1_2_yosys.v" "$results/6_final.odb" "$results/6_final.sdc" \
  "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.json" \
  "$logs/6_report.json" "$logs/6_report.log"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# The decimator's clock gate must reach the netlist as the kit's cell, once,
# and no log may call it unknown, a black box or removed.
gate_notes() {
  cat "$@" | grep -i -E "$gate|clock_gate" |
    grep -i -E "unknown|undefined|not found|missing|black ?box|no liberty|remov|dropp|delet" || true
}
synth_gates=$(grep -c "^ *$gate " "$results/1_2_yosys.v" || true)
notes=$(gate_notes "$work/flow.log" "$logs"/*.log)
[[ $synth_gates == 1 && -z $notes ]] || {
  echo "clock gate lost in synthesis ($synth_gates in the netlist)" >&2
  [ -z "$notes" ] || echo "$notes" >&2
  exit 1
}

# Nets with two or more pins and no wire. Power nets are routed by the grid.
cat > "$work/unrouted.tcl" <<EOF
read_db $results/6_final.odb
set count 0
set gates 0
foreach net [[ord::get_db_block] getNets] {
  if {[lsearch {POWER GROUND} [\$net getSigType]] >= 0} continue
  if {[llength [\$net getITerms]] + [llength [\$net getBTerms]] < 2} continue
  if {[\$net getWire] eq "NULL"} { incr count }
}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[\$inst getMaster] getName] eq "$gate"} { incr gates }
}
puts "unrouted_nets \$count"
puts "clock_gates \$gates"
EOF
openroad -no_init -exit "$work/unrouted.tcl" > "$work/unrouted.log" 2>&1 || true
unrouted=$(awk '$1 == "unrouted_nets" {print $2}' "$work/unrouted.log")
layout_gates=$(awk '$1 == "clock_gates" {print $2}' "$work/unrouted.log")
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || drc=
listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
[[ $unrouted =~ ^[0-9]+$ && $drc =~ ^[0-9]+$ && $drc == "$listed" ]] || {
  echo "cannot read the routing counts (metric '$drc', report '$listed', unrouted '$unrouted')" >&2
  exit 1
}
[ "$layout_gates" = 1 ] || { echo "clock gate lost in the layout ('$layout_gates' placed)" >&2; exit 1; }

# Each corner is timed in a session of its own, with its Liberty alone,
# because clock latencies mix corners when both are loaded. Every register
# must be clocked by clk, those behind the clock gate too, and the gate's
# own setup and hold check on GATE must be timed.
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
sta::with_output_to_variable problems { check_setup -no_clock -multiple_clock -loops -generated_clocks -verbose }
puts "setup_problems <\$problems>"
puts "registers [llength [all_registers]] [llength [all_registers -clock clk]]"
set gate_pin [get_pins -of_objects [get_cells -hierarchical -filter "ref_name == $gate"] -filter "lib_pin_name == GATE"]
report_checks -to \$gate_pin -path_delay min_max -digits 4
puts "gate_setup_slack [get_property \$gate_pin slack_max]"
puts "gate_hold_slack [get_property \$gate_pin slack_min]"
puts "setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
EOF
  openroad -no_init -exit "$work/sta_$name.tcl" > "$work/sta_$name.log" 2>&1 || {
    echo "timing at $name failed, log in $work/sta_$name.log" >&2
    exit 1
  }
  grep -q '^setup_problems <>$' "$work/sta_$name.log" || {
    echo "unclocked registers, loops or clock problems at $name, log in $work/sta_$name.log" >&2
    exit 1
  }
  awk '$1 == "registers" && $2 > 0 && $2 == $3 {found = 1} END {exit !found}' "$work/sta_$name.log" || {
    echo "registers outside clk at $name, log in $work/sta_$name.log" >&2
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
worst gate_setup_slack > /dev/null && worst gate_hold_slack > /dev/null || {
  echo "the clock gate's check is not timed" >&2
  exit 1
}

# Area, from the finish stage's metrics (6_report.json), which must agree
# with the "Design area" line of its report_design_area in 6_report.log. The
# standard-cell area counts the tap cells and leaves out the fillers.
read -r cell_area die_area < <(python3 - "$logs/6_report.json" "$logs/6_report.log" <<'EOF'
import json, re, sys
metrics = json.load(open(sys.argv[1]))
cells = float(metrics["finish__design__instance__area__stdcell"])
die = float(metrics["finish__design__die__area"])
lines = re.findall(r"^Design area (\d+) um\^2 ", open(sys.argv[2]).read(), re.M)
if len(lines) != 1 or abs(int(lines[0]) - cells) > 1 or not 0 < cells < die:
    sys.exit(f"area metric {cells} against report {lines}")
print(f"{cells:.1f} {die / 1e6:.5f}")
EOF
) || true
[[ ${cell_area:-} =~ ^[0-9.]+$ && ${die_area:-} =~ ^[0-9.]+$ ]] || {
  echo "cannot read the area from $logs/6_report.json" >&2
  exit 1
}

# Power from OpenSTA's report_power on the routed design and its SPEF, each
# case in a session of its own. power_uw is the total of the running case at
# typical: clk at 2.56 MHz from the SDC with every register clocked on every
# edge, data at 0.5 transitions a clock with a duty of 0.5, and pd, SEL, SCAN
# and OSR static with pd low. leakage_nw and leakage_ff_hot_nw are the leakage
# column with pd high and every input static, which is the VDDD draw in
# power-down with the clocks stopped. A running CLK adds the switching of the
# sequencer and its clock tree, which these figures leave out.
for case in running:tt_025C_1v80 standby:tt_025C_1v80 standby_hot:ff_100C_1v95; do
  name=${case%%:*}
  if [ "$name" = running ]; then
    activity="set_power_activity -input_ports data -activity 0.5 -duty 0.5
set_power_activity -input_ports {pd sel_in[*] scan_in osr_in} -activity 0 -duty 0"
  else
    activity="set_power_activity -input_ports pd -activity 0 -duty 1
set_power_activity -input_ports {data sel_in[*] scan_in osr_in} -activity 0 -duty 0"
  fi
  cat > "$work/power_$name.tcl" <<EOF
read_db $results/6_final.odb
read_liberty $lib/sky130_fd_sc_hd__${case#*:}.lib
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
$activity
report_activity_annotation
report_power -digits 6
EOF
  openroad -no_init -exit "$work/power_$name.tcl" > "$work/power_$name.log" 2>&1 || {
    echo "power $name failed, log in $work/power_$name.log" >&2
    exit 1
  }
done

# the Total row of report_power: internal, switching, leakage, total, in W
power_column() {
  awk -v column="$2" -v scale="$3" '$1 == "Total" && NF == 6 && $6 == "100.0%" {
      for (i = 2; i <= 5; i++) if ($i !~ /^[0-9.]+e[-+][0-9]+$/) bad = 1
      value = $column * scale
      count++
    }
    END {
      if (bad || count != 1 || value <= 0) exit 1
      printf "%.2f\n", value
    }' "$work/power_$1.log"
}
power=$(power_column running 5 1e6) || { echo "cannot read the running power" >&2; exit 1; }
leakage=$(power_column standby 4 1e9) || { echo "cannot read the leakage at typical" >&2; exit 1; }
leakage_hot=$(power_column standby_hot 4 1e9) || { echo "cannot read the leakage at ff_100C_1v95" >&2; exit 1; }

notes=$(gate_notes "$work"/unrouted.log "$work"/sta_*.log "$work"/power_*.log)
[ -z "$notes" ] || { echo "$notes" >&2; exit 1; }

echo "drc_violations = $drc"
echo "unrouted_nets = $unrouted"
echo "violations = $((drc + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "cell_area_um2 = $cell_area"
echo "die_area_mm2 = $die_area"
echo "power_uw = $power"
echo "leakage_nw = $leakage"
echo "leakage_ff_hot_nw = $leakage_hot"
echo "flow took $((SECONDS - start)) s" >&2
