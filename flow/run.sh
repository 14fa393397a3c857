#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock OpenROAD flow of the self-test logic
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no ORFS flow in $FLOW_HOME, set FLOW_HOME" >&2
    exit 1
fi

work=$root/build/flow
stage=ihp-sg13g2/talro_selftest/base
results=$work/results/$stage
reports=$work/reports/$stage
logs=$work/logs/$stage

# Flags of a calling make would reach the flow's own makefile.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts empty, so no figure can come from an earlier layout.
rm -rf "$work"
mkdir -p "$work"

if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# One corner per session, as sign-off times them, so that the port delays
# count from that corner's own clock arrival.
slack_reports=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ]; then
        echo "run.sh: no Liberty for the $corner corner" >&2
        exit 1
    fi

    if ! TALRO_CORNER=$corner TALRO_LIBERTY=$liberty \
         TALRO_ODB=$results/6_final.odb TALRO_SPEF=$results/6_final.spef \
         TALRO_SDC=$root/flow/talro_selftest.sdc TALRO_SLACK=$work/slack_$corner.txt \
         openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.log" 2>&1; then
        tail -n 20 "$work/slack_$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed, see $work/slack_$corner.log" >&2
        exit 1
    fi
    slack_reports+=("$work/slack_$corner.txt")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -m talro.flow_report --drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" "${slack_reports[@]}"
