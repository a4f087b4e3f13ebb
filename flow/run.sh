#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Packetizer through the stock flow, with its figures
# ----------------------------------------------------------------------------

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
# A sign-off bench works in its own run folder.
work=${SIGNOFF_DIR:-$project/build/flow}
results=$work/results/sky130hd/packetizer/base
logs=$work/logs/sky130hd/packetizer/base

fail() {
    echo "flow: $*" >&2
    exit 1
}
trap 'fail "line $LINENO of flow/run.sh stopped with status $?"' ERR

# Make runs in the work area because the flow leaves files in its own
# working directory.
orfs() {
    make -C "$work" -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        "$@"
}

# ----------------------------------------------------------------------------
# Flow, run again whenever a source or setting changes
# ----------------------------------------------------------------------------

sources=(rtl/packetizer.sv flow/config.mk flow/packetizer.sdc flow/post_cts.tcl)
stamp=$(cd "$project" && sha256sum "${sources[@]}" | sha256sum | cut -d' ' -f1)

if [[ ! -f $work/stamp || $(cat "$work/stamp") != "$stamp" || ! -f $results/6_final.spef ]]; then
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/stamp"
    mkdir -p "$work"
    if ! orfs > "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "the stock flow failed, see build/flow/flow.log"
    fi
    echo "$stamp" > "$work/stamp"
fi

# The flow's own 'make lvs' fails as installed, so it is not run here.

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json" 2> /dev/null) || fail "no violation count in the detailed router's metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations'"
echo "route_violations = $violations"

# ----------------------------------------------------------------------------
# Slack, one Liberty corner a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$name" 2> /dev/null | sed -n "s/^$name: *//p") || true
    [[ -f $liberty ]] || fail "no Liberty file for the $corner corner"

    log=$work/slack_$corner.log
    if ! FLOW_LIBERTY=$liberty \
         FLOW_RESULTS=$results \
         PACKETIZER_SDC=$project/flow/packetizer.sdc \
         openroad -no_init -no_splash -exit -threads 1 "$project/flow/slack.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed, see build/flow/slack_$corner.log"
    fi

    for check in setup hold; do
        slack=$(grep -oP "^${check}_slack = \K\S+" "$log" || true)
        [[ -n $slack ]] || fail "no $check slack at the $corner corner"
        echo "${check}_slack_${corner}_ns = $slack"
    done
done
