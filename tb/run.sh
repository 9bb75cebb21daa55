#!/usr/bin/env bash
# Nagsteer sequencer bench in Icarus
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
out="${1:-${SIGNOFF_DIR:-$root/build/seq}}"
netlist="${2:-}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$out"

# Take the real-number model, or one given in NAGSTEER_MODEL
model="${NAGSTEER_MODEL:-$root/model/nagsteer_model.sv}"
test -f "$model" || { echo "seq: no output model at $model" >&2; exit 1; }
echo "seq: output stage from ${model#"$root"/}"

# Compile the RTL, or a routed netlist given as the second argument, with the kit's cell models
if [ -n "$netlist" ]; then
  design=(-DGATES "$netlist")
  echo "seq: gate-level netlist $netlist"
else
  design=("$root/rtl/nagsteer_seq.sv")
fi
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$out/seq.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$root/tb/nagsteer_seq_tb.sv" "$model" "${design[@]}" > "$out/compile.log" 2>&1 || {
  cat "$out/compile.log"; exit 1; }

# Run the bench; it reports its failures as figures, and a run that prints none has failed
cd "$out"
vvp -n seq.vvp | tee sim.log
grep -q "^seq_failures = [0-9]*$" sim.log || { echo "seq: the bench gave no figures" >&2; exit 1; }
