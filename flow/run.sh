#!/bin/sh

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=$root/build/flow
reports=$work/reports/sky130hd/sequencer/base

rm -rf "$work" && mkdir -p "$work" || exit 1
cd "$work" || exit 1

# Yosys's abc hangs under a long TMPDIR.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ELKRAY_ROOT="$root" >flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the OpenROAD flow failed; see build/flow/flow.log" >&2
    exit 1
fi

if ! FINAL_ODB=$work/results/sky130hd/sequencer/base/6_final.odb DRC_REPORT=$reports/final_drc.rpt \
        openroad -exit -no_init "$root/flow/drc.tcl" >drc.log 2>&1; then
    tail -n 20 drc.log >&2
    echo "flow: the DRC check of the final database failed; see build/flow/drc.log" >&2
    exit 1
fi

cd "$root" || exit 1
python3 -m elkray.flow_report "$reports/corner_slack.rpt" "$reports/final_drc.rpt"
