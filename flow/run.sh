#!/usr/bin/env bash
# Nagsteer sequencer flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}" PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
out="$(mkdir -p "${1:-${SIGNOFF_DIR:-$root/build/flow}}" && cd "${1:-${SIGNOFF_DIR:-$root/build/flow}}" && pwd)"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$out/orfs/results/sky130hd/nagsteer_seq/base"
start=$(date +%s)

# Run the stock flow from a clean folder
rm -rf "$out/orfs"
mkdir -p "$out/orfs"
echo "flow: ORFS on sky130hd into $out/orfs"
(cd "$out/orfs" && env NAGSTEER_ROOT="$root" TMPDIR=/tmp NUM_CORES="${NUM_CORES:-2}" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$out/orfs.log" 2>&1) || {
  tail -n 30 "$out/orfs.log"; exit 1; }
test -s "$results/6_final.odb" -a -s "$results/6_final.v" -a -s "$results/6_final.spef"
echo "flow: routed in $(( $(date +%s) - start )) s"

# Check the final layout and the cells left on CLK
CHECK_ODB="$results/6_final.odb" CHECK_DRC_REPORT="$out/drc.rpt" \
  openroad -no_init -exit "$root/flow/check.tcl" > "$out/check.log" 2>&1 || {
  tail -n 20 "$out/check.log"; exit 1; }
grep "^clocked in power-down\|^drc_violations =\|^pd_clocked_cells =" "$out/check.log"

# Time each corner on its own, with the router's extraction
for corner in slow_cold:ss_n40C_1v60 slow_hot:ss_100C_1v60 fast_cold:ff_n40C_1v95 fast_hot:ff_100C_1v95; do
  name=${corner%%:*}
  STA_LIB="$lib/sky130_fd_sc_hd__${corner#*:}.lib" STA_NETLIST="$results/6_final.v" \
    STA_SDC="$root/flow/nagsteer_seq.sdc" STA_SPEF="$results/6_final.spef" \
    sta -no_init -exit "$root/flow/sta.tcl" > "$out/sta_$name.log" 2>&1 || {
    tail -n 20 "$out/sta_$name.log"; exit 1; }
  if grep -q "^Warning\|^Error" "$out/sta_$name.log"; then
    grep "^Warning\|^Error" "$out/sta_$name.log"; exit 1
  fi
  sed -n "s/^\(setup\|hold\)_slack_ns = /\1_slack_${name}_ns = /p" "$out/sta_$name.log"
done

# Take the worst of the four corners
for check in setup hold; do
  values=$(cat "$out"/sta_*_*.log | sed -n "s/^${check}_slack_ns = //p")
  [ "$(echo "$values" | grep -c .)" -eq 4 ] || { echo "flow: $check slack missing at a corner"; exit 1; }
  echo "${check}_slack_ns = $(echo "$values" | sort -g | head -n 1)"
done

# Write the routed netlist as SPICE for the top level
python3 "$root/flow/write_spice.py" "$results/6_final.v" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$out/nagsteer_seq.spice"
echo "cells = $(grep -c '^x' "$out/nagsteer_seq.spice")"

# Run the sequencer bench on the routed netlist
bash "$root/tb/run.sh" "$out/gates" "$results/6_final.v" > "$out/gates.log" 2>&1 || {
  tail -n 20 "$out/gates.log"; exit 1; }
sed -n "s/^\(seq_failures\|reset_unknown\) = /gates_\1 = /p" "$out/gates.log"
echo "flow: done in $(( $(date +%s) - start )) s"
