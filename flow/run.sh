#!/usr/bin/env bash
# Conversion control through the stock flow
set -euo pipefail

# Each LIBRARY, a corner of the kit's sky130_fd_sc_hd libraries such as ss_100C_1v60, is timed after
# the flow's own slow and fast corners; it gives no figure, and a negative slack there fails the script
if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER [LIBRARY ...]" >&2
  exit 2
fi
project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
shift
libraries=("$@")

# Check the tools
for tool in make time openroad yosys klayout python3; do
  type -P "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no ORFS Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT has no sky130A" >&2; exit 1; }
[ -f /opt/signoff/sdc.tcl ] || { echo "flow: /opt/signoff/sdc.tcl is missing" >&2; exit 1; }

# Keep the flow's folders out of ORFS and out of the project's sources
case "$work/" in
  "$(realpath -m "$FLOW_HOME")"/*) echo "flow: $work lies inside FLOW_HOME" >&2; exit 1 ;;
  "$project"/build/*) ;;
  "$project"/*) echo "flow: $work lies among the project's sources, use build/ or a folder outside" >&2; exit 1 ;;
esac
mkdir -p "$work"

# Run ORFS from the work folder on one thread, with Yosys's abc scratch files in /tmp
export TMPDIR=/tmp
orfs() {
  (cd "$work" && make -j1 --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@")
}
setting() {
  local value
  value=$(orfs "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || { echo "flow: ORFS has no $1" >&2; exit 1; }
  echo "$value"
}

# Check the further libraries before routing
library_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for library in "${libraries[@]}"; do
  [ -f "$library_dir/sky130_fd_sc_hd__$library.lib" ] || { echo "flow: the kit has no sky130_fd_sc_hd__$library.lib" >&2; exit 1; }
done

# Start from empty folders
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*.rpt "$work"/flow.log

# Place and route
start=$(date +%s)
echo "flow: ORFS into $work" >&2
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s" >&2

# Time the routed block at each corner in an OpenSTA session of its own
# Each session reads the final database, the flow's extracted SPEF, the committed SDC after the tree
# and that corner's library alone, so the derate and the port budgets hold at the corner being timed.
results=$(setting RESULTS_DIR)
sdc=$(setting TAC_CTRL_SDC)
drc="$(setting REPORTS_DIR)/5_route_drc.rpt"
time_at() {
  local corner=$1 liberty=$2
  [ -f "$liberty" ] || { echo "flow: $liberty is missing" >&2; exit 1; }
  echo "flow: OpenSTA at the $corner corner ($(basename "$liberty"))" >&2
  if ! RESULTS_DIR="$results" STA_CORNER="$corner" STA_LIBERTY="$liberty" TAC_CTRL_SDC="$sdc" \
      openroad -no_init -no_splash -threads 1 -exit "$project/flow/sta.tcl" >"$work/sta_$corner.rpt" 2>&1; then
    tail -n 30 "$work/sta_$corner.rpt" >&2
    echo "flow: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
}
for corner in slow fast; do
  time_at "$corner" "$(setting "${corner^^}_LIB_FILES")"
done
for library in "${libraries[@]}"; do
  time_at "$library" "$library_dir/sky130_fd_sc_hd__$library.lib"
done
echo "flow: done in $(( $(date +%s) - start )) s" >&2

# Print the worst slack of the two corners and the violations left by the detailed router
cd "$project"
python3 -m tac.flow "$work" "$drc" "${libraries[@]}"
