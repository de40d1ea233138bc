#!/usr/bin/env bash
# salvo_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
# platform sky130hd): synthesis, floorplan, placement, clock tree, routing, final report.
#   bash flow/run.sh [WORK]      WORK defaults to build/flow (the flow's objects, logs, reports,
#                                results); nothing is written into $FLOW_HOME
# Then types the routed netlist into the kit's SPICE cells: WORK/salvo_ctrl.sp
# (flow/spice_netlist.py; cells/salvo_ctrl.sp is the committed copy).
# Uses two cores. Exits non-zero if a tool is missing or any step fails.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

[ -n "${FLOW_HOME:-}" ] || { echo "flow/run.sh: FLOW_HOME is not set (the flow's folder)" >&2; exit 1; }
case "$WORK" in "$FLOW_HOME"*) echo "flow/run.sh: the work folder must lie outside FLOW_HOME" >&2; exit 1;; esac
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no flow at $FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow/run.sh: missing tool: $tool" >&2; exit 1; }
done

# a fresh run each time: the flow's make would otherwise keep stale results
rm -rf "$WORK/objects" "$WORK/logs" "$WORK/reports" "$WORK/results" "$WORK"/salvo_ctrl*
export SALVO_ROOT=$ROOT
make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish

RES="$WORK/results/sky130hd/salvo_ctrl/base"
# the routed netlist with supply pins and physical cells, then typed into the kit's SPICE cells
SALVO_ODB="$RES/6_final.odb" SALVO_PG_NETLIST="$WORK/salvo_ctrl_pg.v" \
  openroad -exit -no_init "$ROOT/flow/write_pg_netlist.tcl" > "$WORK/write_pg_netlist.log" 2>&1 \
  || { echo "flow/run.sh: writing the netlist failed ($WORK/write_pg_netlist.log)" >&2; exit 1; }
python3 "$ROOT/flow/spice_netlist.py" "$WORK/salvo_ctrl_pg.v" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  -o "$WORK/salvo_ctrl.sp"
echo "flow/run.sh: routed $RES/6_final.odb; netlist $WORK/salvo_ctrl.sp"
