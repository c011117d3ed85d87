#!/bin/bash
# usage: flow/run.sh RUN_DIR [RTL]
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
run_dir=${1:?usage: flow/run.sh RUN_DIR [RTL]}
rtl=${2:-$root/rtl/docent_cal.sv}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
if [ ! -f "$rtl" ]; then
  echo "flow/run.sh: no RTL at $rtl" >&2
  exit 1
fi

mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
rm -rf "$run_dir/work" "$run_dir/report.txt" "$run_dir/report.drc"
mkdir -p "$run_dir/work"

# yosys's abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

export CAL_RTL=$(realpath "$rtl")
export CAL_FLOW_DIR=$flow_dir
export CAL_FLOW_REPORT=$run_dir/report.txt
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$run_dir/work" NUM_CORES="${NUM_CORES:-2}")

results=$run_dir/work/results/sky130hd/docent_cal/base

step() {
  local name=$1 seconds=$2 log=$3
  shift 3
  if ! timeout "$seconds" "$@" >> "$log" 2>&1; then
    echo "flow/run.sh: $name failed or timed out after $seconds s; the log ends:" >&2
    tail -n 15 "$log" >&2
    exit 1
  fi
}

start=$(date +%s)
: > "$run_dir/flow.log"
step synthesis 600 "$run_dir/flow.log" "${flow[@]}" "$results/1_2_yosys.v"

# yosys writes signed ports, which the netlist reader of this OpenROAD rejects (STA-0171);
# signedness means nothing in a gate netlist, so it is dropped before floorplan
sed -E -i 's/^(\s*(input|output|inout|wire|reg))\s+signed\b/\1/' "$results/1_2_yosys.v"

step "floorplan to final" 2400 "$run_dir/flow.log" "${flow[@]}" finish
flow_seconds=$(( $(date +%s) - start ))

# report.tcl writes its file only once every figure is in
: > "$run_dir/report.log"
step report 600 "$run_dir/report.log" "${flow[@]}" run RUN_SCRIPT="$flow_dir/report.tcl" \
  RUN_LOG_NAME_STEM=cal_report
if [ ! -s "$run_dir/report.txt" ]; then
  echo "flow/run.sh: the report script wrote no $run_dir/report.txt (see $run_dir/report.log)" >&2
  exit 1
fi
echo "flow_seconds $flow_seconds" >> "$run_dir/report.txt"
cat "$run_dir/report.txt"
