#!/bin/sh
# zt_sequencer through the stock ORFS flow on ihp-sg13g2, then violations and slack of the final database
set -eu

cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at ORFS's flow folder}"
export TMPDIR=/tmp
cores="${NUM_CORES:-2}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/zt_sequencer/base"
reports="$work/reports/ihp-sg13g2/zt_sequencer/base"
logs="$work/logs/ihp-sg13g2/zt_sequencer/base"

rm -rf "$work"
mkdir -p "$work"

# synthesis to filled layout
# The flow's lvs target fails as installed on this kit, so it is not run.
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: the flow failed (log in $work/flow.log)" >&2
    exit 1
}

# routing DRC and antennas
python3 -m zaptrace violations "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$reports/drt_antennas.log"

# slack, one corner's Liberty at a time
# Both corners read the flow's one extraction (OpenRCX has a single corner on this platform).
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    SEQ_RESULTS="$results" SEQ_LIBERTY="$liberty" SEQ_FIGURE="slack_${corner}_ns" \
        openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
        tail -n 20 "$work/slack_$corner.log" >&2
        echo "seq_flow: timing at the $corner corner failed (log in $work/slack_$corner.log)" >&2
        exit 1
    }
    figures=$(grep -E "^(setup|hold|slack)_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/slack_$corner.log" || true)
    if [ "$(printf '%s\n' "$figures" | wc -l)" -ne 3 ]; then
        echo "seq_flow: no slack figures at the $corner corner (log in $work/slack_$corner.log)" >&2
        exit 1
    fi
    printf '%s\n' "$figures"
done
