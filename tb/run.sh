#!/usr/bin/env bash
# Bench of hackle_digital around the model and reset test, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# the kit's own cell models, for the decimator's clock gate, with zero delay
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cells=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
rtl=("$root/rtl/hackle_seq.sv" "$root/rtl/hackle_dec.sv" "$root/rtl/hackle_digital.sv")

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hackle_digital_tb -o "$work/logic_bench.vvp" \
  "${cells[@]}" "${rtl[@]}" "$root/model/hackle_model.sv" "$root/tb/hackle_digital_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hackle_digital_reset_tb -o "$work/logic_reset.vvp" \
  "${cells[@]}" "${rtl[@]}" "$root/tb/hackle_digital_reset_tb.sv"

# a figure that a log prints exactly once
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  if [ -z "$lines" ] || [ "$(wc -l <<< "$lines")" != 1 ]; then
    echo "$log: no single '$name' line" >&2
    return 1
  fi
  echo "$lines"
}

# Run both and print what each measured. A run that fails prints no figure.
status=0
for bench in logic_bench:failures logic_reset:unknown_outputs; do
  name=${bench%%:*}
  if (cd "$work" && vvp -n "$name.vvp" > "$name.log" 2>&1); then
    grep -h '^FAIL \|^UNKNOWN \|^mean \|checks, \|further failures\|^failures in \|unknown before PD' "$work/$name.log" || true
    figure "${bench#*:}" "$work/$name.log" || status=1
  else
    echo "$name: vvp failed, log in $work/$name.log" >&2
    tail -n 20 "$work/$name.log" >&2
    status=1
  fi
done
exit $status
