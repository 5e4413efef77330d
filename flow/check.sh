#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
libs=$flow_home/platforms/ihp-sg13g2/lib
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# under signoff the flow runs in the bench's own folder, which no other bench writes
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
  out=$SIGNOFF_DIR
else
  work=build/flow
  out=build/flow/check
fi
flow/run.sh "$work"

mkdir -p "$out"
rm -f "$out"/sta_*.log "$out"/layout_checks.log "$out"/final_drc.rpt "$out"/tb_gate.vvp "$out"/gate.log
export OUT=$out
export RESULTS=$work/results/ihp-sg13g2/sequencer/base

# timing, one corner at a time
setup=()
hold=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$out/sta_$corner.log
  LIBERTY=$libs/sg13g2_stdcell_$corner.lib sta -no_init -exit flow/sta.tcl > "$log" 2>&1 || true
  setup+=("$(awk '/^worst setup / {print $3}' "$log")")
  hold+=("$(awk '/^worst hold / {print $3}' "$log")")
  echo "$corner: setup ${setup[-1]:-missing} ns, hold ${hold[-1]:-missing} ns"
done

# routing and antenna rules of the final design
openroad -no_init -exit flow/layout_checks.tcl > "$out/layout_checks.log" 2>&1 || true
drc=""
if [ -f "$out/final_drc.rpt" ]; then
  drc=$(grep -c '^violation type' "$out/final_drc.rpt" || true)
fi
antenna=$(awk '/^antenna nets / {print $3}' "$out/layout_checks.log")
echo "drc ${drc:-missing}, antenna nets ${antenna:-missing}"

# testbench on the routed netlist
iverilog -g2012 -DNETLIST -o "$out/tb_gate.vvp" tests/logic/tb_sequencer.sv tests/logic/loop_model.sv "$RESULTS/6_final.v" \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$out/iverilog.log" 2>&1 || true
vvp -n "$out/tb_gate.vvp" > "$out/gate.log" 2>&1 || true
gate_failures=$(awk '/^failures = / {print $3}' "$out/gate.log")
gate_checks=$(awk '/^checks = / {print $3}' "$out/gate.log")
unknown=$(awk '/^unknown_outputs = / {print $3}' "$out/gate.log")
grep -E 'FAIL|passed,' "$out/gate.log" | head -n 40 || true

number='^-?[0-9]+(\.[0-9]+)?$'
for figure in "${setup[@]}" "${hold[@]}" "$drc" "$antenna" "$gate_failures" "$gate_checks" "$unknown"; do
  if ! [[ $figure =~ $number ]]; then
    echo "a figure could not be read, see $out" >&2
    exit 1
  fi
done

min() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(min "${setup[@]}")"
echo "hold_slack_ns = $(min "${hold[@]}")"
echo "violations = $((drc + antenna))"
echo "gate_failures = $gate_failures"
echo "gate_checks = $gate_checks"

# cpu time of the flow and its checks
times > "$out/times.log"
awk '{for (i = 1; i <= NF; i++) {split($i, part, /[ms]/); total += part[1] * 60 + part[2]}} END {printf "cpu_s = %.1f\n", total}' "$out/times.log"

if [ "$gate_failures" -ne 0 ] || [ "$unknown" -ne 0 ]; then
  echo "the testbench fails on the routed netlist" >&2
  exit 1
fi
