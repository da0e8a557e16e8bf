#!/bin/bash
# One logic block through the kit's OpenROAD flow, with its routing and timing figures
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 DESIGN OUTPUT_FOLDER" >&2
    exit 2
fi
design=$1
root=$(cd "$(dirname "$0")/.." && pwd)

# slack figures that each design's timing must print at both corners
case $design in
    kawmod_cal) figures="setup_slack hold_slack" ;;
    kawmod_dwa) figures="setup_slack hold_slack d_to_sel_slack" ;;
    *) echo "$0: no flow configuration for $design" >&2; exit 2 ;;
esac
for file in "$root/flow/$design.mk" "$root/flow/$design.sdc"; do
    [ -f "$file" ] || { echo "$design flow: $file is missing" >&2; exit 1; }
done
paths=$root/flow/${design}_paths.tcl
[ -f "$paths" ] || paths=

mkdir -p "$2"
out=$(cd "$2" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/$design/base
logs=$out/logs/ihp-sg13g2/$design/base
reports=$out/reports/ihp-sg13g2/$design/base

# The flow writes scratch files into the folder it starts in, and KLayout and
# the image export into HOME and XDG_RUNTIME_DIR, so all of them go under the output
cd "$out"
rm -rf results logs reports objects home runtime
mkdir -p home
mkdir -m 700 runtime
export HOME=$out/home XDG_RUNTIME_DIR=$out/runtime

# stock flow, single-threaded
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/$design.mk" \
        WORK_HOME="$out" NUM_CORES=1 finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "$design flow: the flow failed, see $out/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "$design flow: $results/$file is missing" >&2; exit 1; }
done

# routing violations, from the router's last iteration and its report
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "$design flow: $drc_report is missing" >&2; exit 1; }
reported=$(grep -c '^violation type' "$drc_report" || true)
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
if [ -z "$logged" ]; then
    echo "$design flow: no violation count in $logs/5_2_route.log" >&2
    exit 1
fi
if [ "$logged" != "$reported" ]; then
    echo "$design flow: the router logged $logged violations and reported $reported" >&2
    exit 1
fi
echo "route_violations = $reported"

# OpenSTA on the final database, one corner's Liberty at a time. The slow
# library is at 1.08 V and 125 C, not at the modulator's cold corner.
status=0
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! STA_CORNER=$corner STA_RESULTS=$results STA_LIBERTY=$liberty STA_PATHS=$paths \
            KAWMOD_SDC_FILE=$root/flow/$design.sdc openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
        tail -n 20 "$out/sta_$corner.log" >&2
        echo "$design flow: timing at the $corner corner failed, see $out/sta_$corner.log" >&2
        status=1
        continue
    fi
    for name in $figures; do
        figure=$(grep -E "^${name}_${corner}_ns = -?[0-9.]+$" "$out/sta_$corner.log" || true)
        if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
            echo "$design flow: $out/sta_$corner.log lacks ${name}_${corner}_ns" >&2
            status=1
            continue
        fi
        printf '%s\n' "$figure"
    done
done

exit $status
