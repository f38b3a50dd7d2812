#!/usr/bin/env bash
# The calibration logic through the stock OpenROAD flow, then its slack and violations
# Run from the project's root. The flow writes only under the run folder ($SIGNOFF_DIR, else build/flow).

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
[ -f "$root/rtl/calibration.sv" ] || fail "no rtl/calibration.sv; run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad sta python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
export TMPDIR=/tmp
export HOME="${HOME:-/tmp}"

out="${SIGNOFF_DIR:-$root/build/flow}/flow"
rm -rf "$out"
mkdir -p "$out"

# Place and route
start=$(date +%s)
if ! timeout 1200 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" THUMP_ROOT="$root" \
        WORK_HOME="$out" NUM_CORES="${NUM_CORES:-2}" < /dev/null > "$out/make.log" 2>&1; then
    tail -n 30 "$out/make.log" >&2
    fail "the flow stopped, see $out/make.log"
fi
echo "flow: place and route took $(( $(date +%s) - start )) s"

results="$out/results/ihp-sg13g2/calibration/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
export TIMING_NETLIST="$results/6_final.v"
export TIMING_SPEF="$results/6_final.spef"
export TIMING_SDC="$root/flow/calibration.sdc"

# One Liberty corner a session
for corner in slow fast; do
    case $corner in
        slow) export TIMING_LIBERTY="$platform/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) export TIMING_LIBERTY="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    timeout 120 sta -no_init -no_splash -exit "$root/flow/timing.tcl" < /dev/null > "$out/timing_$corner.log" 2>&1 \
        || fail "OpenSTA failed at $corner, see $out/timing_$corner.log"
done

python3 -m thump.flow --slow "$out/timing_slow.log" --fast "$out/timing_fast.log" \
    --reports "$out/reports/ihp-sg13g2/calibration/base" --logs "$out/logs/ihp-sg13g2/calibration/base"
