#!/bin/sh
set -eu
root=$(pwd)
work=$root/build/flow/orfs
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"

# FLOW
# Always from scratch, so that a changed source is never judged on an old database.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$out/flow.log" 2>&1; then
  tail -20 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

# SLACK AND ROUTING
results=$work/results/sky130hd/tupref_trim/base
logs=$work/logs/sky130hd/tupref_trim/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
if ! RESULTS="$results" SDC="$root/flow/constraint.sdc" \
        SLOW_LIB="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" \
        FAST_LIB="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
        openroad -exit -no_init "$root/flow/slack.tcl" > "$out/slack.log" 2>&1; then
  tail -20 "$out/slack.log" >&2
  echo "flow: the slack script failed, see $out/slack.log" >&2
  exit 1
fi
python3 "$root/tools/flow_figures.py" "$out/slack.log" "$logs/5_2_route.json"
