#!/usr/bin/env bash
# The flow bench (command bench "flow", no corners): salvo_ctrl through the kit's stock
# OpenROAD flow (flow/run.sh), its work folder in this run's folder under build/. Prints
#   setup_slack_ns, hold_slack_ns   worst over the slow and fast corners and every path group,
#                                   5 % derate, routed parasitics (measure/flow_report.py)
#   route_violations                detailed-routing violations (measure/flow_report.py)
#   netlist_diff_lines              lines where cells/salvo_ctrl.sp differs from the netlist
#                                   typed from this run (measure/netlist_diff.py)
#   gate_failures, gate_unknown_outputs, gate_checks
#                                   the logic bench and reset test on the routed netlist
#                                   (benches/logic.sh 6_final.v)
# Exits non-zero if the flow, a report, the netlist or a gate simulation fails. About 90 s on
# two cores.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
WORK=${SIGNOFF_DIR:-$ROOT/build/flow_bench}/flow
mkdir -p "$WORK"
if ! bash flow/run.sh "$WORK" > "$WORK/run.log" 2>&1; then
  tail -30 "$WORK/run.log" >&2
  echo "flow.sh: the flow failed ($WORK/run.log)" >&2
  exit 1
fi
python3 measure/flow_report.py "$WORK" --corners slow,fast
python3 measure/netlist_diff.py cells/salvo_ctrl.sp "$WORK/salvo_ctrl.sp"
gates=$(bash benches/logic.sh "$WORK/results/sky130hd/salvo_ctrl/base/6_final.v")
printf '%s\n' "$gates" | sed -e 's/^failures = /gate_failures = /' \
  -e 's/^unknown_outputs = /gate_unknown_outputs = /' -e 's/^checks = /gate_checks = /'
