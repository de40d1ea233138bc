#!/usr/bin/env bash
# The logic bench (command bench "logic", no corners): salvo_ctrl in Icarus.
#   bash benches/logic.sh               the RTL (rtl/salvo_ctrl.sv)
#   bash benches/logic.sh NETLIST.v     a gate netlist of the flow, with the kit's functional
#                                       cell models at unit delay (the flow bench calls this)
# Runs the self-checking bench (benches/logic_tb.sv) with four fixed seeds, 20000 random cycles
# each after the directed part, and the reset test (benches/logic_reset_tb.sv) from reset and
# from power-down, every flop starting unknown. Prints
#   failures = N          failed checks over the four seeds
#   unknown_outputs = N   output bits unknown after reset or pd, over both reset tests
#   checks = N            checks made (bench and reset test)
# Exits non-zero if Icarus is missing, a compile or a run fails, a run does not print its
# figures, or the reset test did not start from unknown flops. About 3 s on one core (RTL).
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
command -v iverilog >/dev/null 2>&1 || { echo "logic.sh: missing tool: iverilog" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "logic.sh: missing tool: vvp" >&2; exit 1; }

if [ $# -ge 1 ]; then
  netlist=$1
  [ -s "$netlist" ] || { echo "logic.sh: no netlist $netlist" >&2; exit 1; }
  : "${PDK_ROOT:=/opt/pdk}"
  V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  [ -f "$V/primitives.v" ] && [ -f "$V/sky130_fd_sc_hd.v" ] \
    || { echo "logic.sh: no cell models in $V" >&2; exit 1; }
  dut=("$netlist" "$V/primitives.v" "$V/sky130_fd_sc_hd.v")
  defs=(-DFUNCTIONAL -DUNIT_DELAY=#1)
  tag=gates
else
  dut=(rtl/salvo_ctrl.sv)
  defs=()
  tag=rtl
fi
OUT=${SIGNOFF_DIR:-$ROOT/build/logic}/icarus_$tag
mkdir -p "$OUT"

compile() {  # compile TOP_FILE OUT.vvp
  if ! iverilog -g2012 "${defs[@]}" -o "$2" "$1" "${dut[@]}" > "$2.log" 2>&1; then
    cat "$2.log" >&2
    echo "logic.sh: compile of $1 failed" >&2
    exit 1
  fi
}
compile benches/logic_tb.sv "$OUT/tb.vvp"
compile benches/logic_reset_tb.sv "$OUT/reset.vvp"

# figure NAME LOG: the one value printed as "NAME = N" (an integer), else exit
figure() {
  local v
  v=$(grep -E "^$1 = [0-9]+$" "$2" | awk '{print $3}')
  if [ "$(printf '%s\n' "$v" | grep -c .)" -ne 1 ]; then
    echo "logic.sh: $2 has no single '$1 = N' line" >&2
    exit 1
  fi
  echo "$v"
}

failures=0
unknown=0
checks=0
for seed in 1 2 3 4; do
  log=$OUT/tb_seed$seed.log
  if ! vvp -n "$OUT/tb.vvp" +seed=$seed +cycles=20000 > "$log" 2>&1; then
    cat "$log" >&2; echo "logic.sh: the bench failed to run (seed $seed)" >&2; exit 1
  fi
  grep "^FAIL" "$log" | head -5 >&2 || true
  failures=$((failures + $(figure failures "$log")))
  checks=$((checks + $(figure checks "$log")))
done
for mode in rst pd; do
  log=$OUT/reset_$mode.log
  if ! vvp -n "$OUT/reset.vvp" +mode=$mode > "$log" 2>&1; then
    cat "$log" >&2; echo "logic.sh: the reset test failed to run ($mode)" >&2; exit 1
  fi
  grep "^UNKNOWN" "$log" | head -5 >&2 || true
  start=$(figure start_unknown "$log")
  if [ "$start" -ne 5 ]; then
    echo "logic.sh: reset test ($mode) started with $start of 5 outputs unknown: its flops did not start unknown" >&2
    exit 1
  fi
  unknown=$((unknown + $(figure unknown_outputs "$log")))
  checks=$((checks + $(figure checks "$log")))
done
echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "checks = $checks"
