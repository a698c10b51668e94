#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${FLOW_WORK:-build/flow}}")
results=$work/results/sky130hd/calibration/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export TMPDIR=/tmp
export NUM_CORES=2

mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/sta_*.rpt
cd "$work"

# place and route, then the kit's klayout deck on the gds
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base finish drc > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing at each corner alone
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER_LIB=$lib RESULTS_DIR=$results FLOW_SDC=$root/flow/calibration.sdc \
    openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "sta_$corner.rpt" 2>&1
done
