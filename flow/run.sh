#!/usr/bin/env bash
# rx_logic through the stock asap7 flow into RUN_FOLDER, then its figures at each corner and its power at TT
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-1}
flow=(make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run" NUM_CORES="$NUM_CORES")

"${flow[@]}"

eval "$("${flow[@]}" -s print-WC_LIB_FILES print-BC_LIB_FILES print-TC_NLDM_LIB_FILES print-RESULTS_DIR \
  print-REPORTS_DIR print-LOG_DIR | sed -n 's/^\([A-Z_]*\): \(.*\)$/export \1="\2"/p')"

run_openroad() {
  local log=$1 script=$2
  if ! openroad -no_init -exit "$script" > "$log" 2>&1; then
    echo "openroad stopped in $script, see $log: $(grep -m1 -E '^(\[ERROR|Error)' "$log" || tail -n 1 "$log")" >&2
    exit 1
  fi
}

# figures, one corner a session
rm -f "$REPORTS_DIR/6_flow.rpt"
for corner in WC BC; do
  libraries=${corner}_LIB_FILES
  REPORT_CORNER=$corner REPORT_LIB_FILES=${!libraries} run_openroad "$LOG_DIR/6_flow_$corner.log" "$flow_dir/report.tcl"
done
echo "== end" >> "$REPORTS_DIR/6_flow.rpt"

# power at the typical corner
REPORT_LIB_FILES=$TC_NLDM_LIB_FILES run_openroad "$LOG_DIR/6_power_tt.log" "$flow_dir/power.tcl"
