#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  trim logic through the OpenROAD flow, with its figures
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs

# every run starts afresh, so no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

platform=$FLOW_HOME/platforms/ihp-sg13g2
logs=$work/logs/ihp-sg13g2/ldo_trim/base
results=$work/results/ihp-sg13g2/ldo_trim/base

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# The final report step leaves 6_final.odb and 6_final.spef. The GDS is not
# streamed, because no figure here reads it.
flow_status=0
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$logs/6_report.log" > "$out/flow.log" 2>&1 || flow_status=$?
if [ "$flow_status" -ne 0 ]; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow failed with status $flow_status, see $out/flow.log" >&2
    exit 1
fi

# -----------------------------------------------------------------------------
# Slack, one corner at a time
# -----------------------------------------------------------------------------

# A corner whose run fails leaves no log, so it gets no figure
reports=$work/reports/ihp-sg13g2/ldo_trim/base
status=0
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    rm -f "$out/slack_$corner.log"
    if TRIM_ODB=$results/6_final.odb \
       TRIM_SPEF=$results/6_final.spef \
       TRIM_SDC=$root/flow/ldo_trim.sdc \
       TRIM_LIBERTY=$liberty \
       TRIM_CORNER=$corner \
       openroad -no_init -no_splash -threads 2 -exit flow/slack.tcl > "$out/slack_$corner.tmp" 2>&1
    then
        mv "$out/slack_$corner.tmp" "$out/slack_$corner.log"
    else
        tail -n 20 "$out/slack_$corner.tmp" >&2
        echo "timing run at the $corner corner failed" >&2
        status=1
    fi
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 flow/figures.py \
    --route "$logs/5_2_route.log" \
    --drc   "$reports/5_route_drc.rpt" \
    --slow  "$out/slack_slow.log" \
    --fast  "$out/slack_fast.log" || status=1
exit "$status"
