#!/usr/bin/env bash
# Place and route adc_digital with the stock ORFS flow, then time it one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
mkdir -p "$out"
rm -rf "$work"

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/adc_digital/base
logs=$work/logs/sky130hd/adc_digital/base

# Flow
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    ADC_ROOT="$root" NUM_CORES=2 finish > "$out/orfs.log" 2>&1; then
    echo "flow: ORFS failed, see $out/orfs.log" >&2
    tail -n 30 "$out/orfs.log" >&2
    exit 1
fi

# Sign-off timing, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
        SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
        echo "flow: OpenSTA failed at $corner, see $out/sta_$corner.log" >&2
        exit 1
    fi
done

# CPU time of the children (user + sys) goes to a log, because stdout carries figures only
times > "$out/times.txt"
echo "wall $(( $(date +%s) - start )) s; CPU of the shell, then of its children (user, sys):" > "$out/flow_time.txt"
cat "$out/times.txt" >> "$out/flow_time.txt"

python3 "$root/flow/figures.py" --slow "$out/sta_slow.log" --fast "$out/sta_fast.log" \
    --drc "$work/reports/sky130hd/adc_digital/base/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
