#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow: scripts/flow.sh RUN_FOLDER
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:?usage: scripts/flow.sh RUN_FOLDER}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$run"
run=$(cd "$run" && pwd)

# Make would take results left by an earlier run as up to date.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# hooks named in flow/config.mk
cat > "$run/padding.tcl" <<'TCL'
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
TCL

cat > "$run/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# The kit's deck leaves its front-end rules off, and we run them as well. It also asks for
# four threads whatever NUM_CORES says.
cores=${NUM_CORES:-2}
deck="$run/sky130hd.lydrc"
sed -e 's/^FEOL *= *false/FEOL    = true/' -e "s/^threads([0-9]*)/threads($cores)/" \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^FEOL *= *true' "$deck"
grep -q "^threads($cores)" "$deck"

cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES="$cores" KLAYOUT_DRC_FILE="$deck" finish drc
