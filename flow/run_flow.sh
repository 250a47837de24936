#!/bin/sh
# kulamp_seq through the stock OpenROAD flow
set -eu

root=$(pwd)
work=build/flow
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "error: PDK_ROOT does not hold sky130A"; exit 1; }
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "error: missing tool $tool"; exit 1; }
done

# Run the stock flow from synthesis to the filled, routed block
rm -rf "$work"
mkdir -p "$work"
echo "Running the OpenROAD flow for kulamp_seq in $work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. KULAMP_ROOT="$root" finish) \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "error: the flow failed, see $work/flow.log"
    exit 1
fi
results=$work/results/sky130hd/kulamp_seq/base
echo "Flow finished"

# Time the routed block at the Liberty corners nearest slow_cold and fast_hot
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_n40C_1v60.lib; rc=max ;;
        fast) lib=sky130_fd_sc_hd__ff_100C_1v95.lib; rc=min ;;
    esac
    echo "Timing at the $corner corner"
    if ! KULAMP_LIB="$lib_dir/$lib" KULAMP_ODB="$results/6_final.odb" \
            KULAMP_RC_RULES="$rules.$rc.calibre" KULAMP_SPEF="$work/$corner.spef" \
            KULAMP_SDC="$root/flow/constraint.sdc" KULAMP_REPORT="$work/timing_$corner.rpt" \
            openroad -exit -no_init -threads 1 "$root/flow/report_timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -20 "$work/timing_$corner.log"
        echo "error: timing at the $corner corner failed"
        exit 1
    fi
done

# Print the figures from the timing logs and the routing report
python3 "$root/flow/flow_figures.py" "$work"
