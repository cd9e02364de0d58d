#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : chivra_duty through ORFS on sky130hd
# ----------------------------------------------------------------------------
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
run="${SIGNOFF_DIR:-$here/../build/flow}"
mkdir -p "$run"
run="$(cd "$run" && pwd)"
cores=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# kit
# ----------------------------------------------------------------------------
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]] || fail "PDK_ROOT does not hold sky130A"
[[ -f "$here/../rtl/chivra_duty.sv" ]] || fail "rtl/chivra_duty.sv is missing"

# The controller's least lead in cycles follows its clock period, so the
# period that it is synthesised for must be the one that it is timed at.
sdc_ps="$(sed -n 's/^set period *\([0-9.]*\).*$/\1/p' "$here/constraint.sdc" | awk '{ printf "%d", $1 * 1000 + 0.5 }')"
top_ps="$(sed -n 's/^export VERILOG_TOP_PARAMS *= *CLK_PERIOD_PS *\([0-9]*\) *$/\1/p' "$here/config.mk")"
[[ -n "$sdc_ps" && -n "$top_ps" ]] || fail "no clock period in constraint.sdc or no CLK_PERIOD_PS in config.mk"
[[ "$sdc_ps" == "$top_ps" ]] || fail "constraint.sdc times a $sdc_ps ps clock but config.mk sets CLK_PERIOD_PS $top_ps"
openroad="${OPENROAD_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/openroad}"
[[ -x "$openroad" ]] || openroad="$(command -v openroad)" || fail "openroad is not installed"

# ----------------------------------------------------------------------------
# flow
# ----------------------------------------------------------------------------
# Earlier results are removed because make would keep any that are newer than
# the RTL, even after a change to the configuration.
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
folders=(
    WORK_HOME="$run"
    RESULTS_DIR="$run/results"
    LOG_DIR="$run/logs"
    REPORTS_DIR="$run/reports"
    OBJECTS_DIR="$run/objects"
)

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" "${folders[@]}" NUM_CORES=$cores "$@"
}

echo "flow: ORFS running, log in $run/flow.log" >&2
orfs finish > "$run/flow.log" 2>&1 || fail "ORFS stopped, see $run/flow.log"

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s "$run/results/$file" ]] || fail "results/$file is missing"
done

# ----------------------------------------------------------------------------
# routed slack, one corner at a time
# ----------------------------------------------------------------------------
for corner in slow fast; do
    name="${corner^^}_LIB_FILES"
    lib="$(orfs -s "print-$name" | sed -n "s/^$name: //p")"
    [[ -n "$lib" && -f "$lib" ]] || fail "ORFS gives no Liberty file for $corner"
    CORNER_NAME=$corner LIBERTY="$lib" SDC="$here/constraint.sdc" \
        ODB="$run/results/6_final.odb" SPEF="$run/results/6_final.spef" \
        "$openroad" -no_init -no_splash -exit -threads $cores "$here/slack.tcl" \
        > "$run/sta_$corner.log" 2>&1 \
        || fail "STA at $corner stopped, see $run/sta_$corner.log"
done

# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
python3 "$here/figures.py" "$run/logs/5_2_route.log" "$run/reports/5_route_drc.rpt" \
    "$run/sta_slow.log" "$run/sta_fast.log"
