#!/usr/bin/env bash
# Logic power of the calibration at typical, added to the analog power of the power bench
#
# The calibration is synthesised onto sg13g2_stdcell (typical Liberty, 1.2 V), the gate netlist runs one whole
# calibration in Icarus, and OpenSTA takes the power from that VCD with a 25 ns clock. The gate-level VCD
# gives every net its own toggle rate, where an RTL VCD would leave the combinational nets to OpenSTA's
# propagated defaults. The window runs from reset release to done, the busiest part of the logic's life.
# Without SIGNOFF_DIR it prints logic_mw alone, into build/power/.

set -euo pipefail

fail() {
    echo "logic_power: $*" >&2
    exit 1
}

# abc hangs here with a long TMPDIR
export TMPDIR=/tmp
# CI may run with an empty HOME
export HOME="${HOME:-/tmp}"

root=$(pwd)
rtl="$root/rtl/calibration.sv"
[ -f "$rtl" ] || fail "no $rtl; run from the project's root"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
[ -f "$liberty" ] || fail "no typical Liberty at $liberty"
for tool in yosys iverilog vvp sta; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Analog figure first, so a failed deck stops here
analog_mw=""
if [ -n "${SIGNOFF_DIR:-}" ]; then
    log="$SIGNOFF_DIR/run.log"
    [ -f "$log" ] || fail "no run log at $log"
    analog_mw=$(sed -n 's/^[[:space:]]*analog_mw[[:space:]]*=[[:space:]]*\([^[:space:]]*\).*/\1/p' "$log" | tail -n 1)
    [ -n "$analog_mw" ] || fail "no 'analog_mw = <number>' in $log"
    awk -v x="$analog_mw" 'BEGIN { exit !(x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) }' \
        || fail "analog_mw in $log is not a number: '$analog_mw'"
    build="$SIGNOFF_DIR/logic_power"
else
    build="$root/build/power"
fi
rm -rf "$build"
mkdir -p "$build"

export POWER_RTL="$rtl"
export POWER_LIBERTY="$liberty"
export POWER_NETLIST="$build/calibration.v"
export POWER_STAT="$build/stat.txt"
export POWER_VCD="$build/calibration.vcd"

# Synthesis
timeout 60 yosys -q -l "$build/yosys.log" -c "$root/flow/power_synth.tcl" < /dev/null > /dev/null 2>&1 \
    || fail "synthesis failed, see $build/yosys.log"
[ -s "$POWER_NETLIST" ] || fail "synthesis wrote no netlist"
cell_count=$(sed -n 's/^[[:space:]]*\([0-9][0-9]*\)[[:space:]].*cells$/\1/p' "$POWER_STAT" | head -n 1)
[ -n "$cell_count" ] || fail "no cell count in $POWER_STAT"

# One calibration on the gate netlist
# The hit model is the zero-charge comparator with its offset 10.4 trim steps from code 0 and 0.3 step rms
# noise, so the search ends at 1010 and its last trials toggle hit at random, as in the channel.
cat > "$build/power_bench.v" <<'EOF'
`timescale 1ns/10ps
module power_bench;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg hit = 1'b0;
    wire [3:0] trim;
    wire half;
    wire done;
    integer seed = 17;
    integer level;

    calibration dut (.clk(clk), .rst_n(rst_n), .hit(hit), .trim(trim), .half(half), .done(done));

    always #12.5 clk = ~clk;

    // offset and noise in tenths of a trim step
    always @(negedge clk) begin
        level = 104 - 10 * trim + $dist_normal(seed, 0, 3);
        hit <= (level > 0);
    end

    initial begin
        #200;
        @(negedge clk);
        $dumpfile(`VCD);
        $dumpvars(0, dut);
        rst_n = 1'b1;
        @(posedge done);
        repeat (2) @(posedge clk);
        #1;
        $display("calibration trim=%b half=%b at %0d ns", trim, half, $time);
        $finish;
    end

    initial begin
        #20000;
        $display("calibration did not finish");
        $fatal(1);
    end
endmodule
EOF
iverilog -g2012 -DVCD="\"$POWER_VCD\"" -o "$build/power_bench.vvp" \
    "$build/power_bench.v" "$POWER_NETLIST" "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v" \
    > "$build/iverilog.log" 2>&1 || fail "gate netlist does not compile, see $build/iverilog.log"
timeout 60 vvp -n "$build/power_bench.vvp" > "$build/vvp.log" 2>&1 \
    || fail "gate-level calibration run failed, see $build/vvp.log"
grep -q '^calibration trim=1010 half=1' "$build/vvp.log" \
    || fail "gate netlist did not calibrate to 1010, see $build/vvp.log"

# Power
(cd "$build" && timeout 60 sta -no_init -no_splash -exit "$root/flow/power.tcl" < /dev/null > sta.log 2>&1) \
    || fail "OpenSTA failed, see $build/sta.log"
grep -q '^Error' "$build/sta.log" && fail "OpenSTA reported an error, see $build/sta.log"
power_w=$(sed -n 's/^logic_power_w[[:space:]]*\([-+0-9.eE]*\)$/\1/p' "$build/sta.log" | tail -n 1)
[ -n "$power_w" ] || fail "no total power in $build/sta.log"

logic_mw=$(awk -v w="$power_w" 'BEGIN { printf "%.4f", w * 1000 }')
awk -v x="$logic_mw" 'BEGIN { exit !(x > 0) }' || fail "logic power is not positive: $logic_mw mW"

echo "logic: $cell_count cells, activity from a gate-level VCD of one calibration, typical Liberty at 1.2 V"
echo "logic_mw = $logic_mw"
if [ -n "$analog_mw" ]; then
    total_mw=$(awk -v a="$analog_mw" -v l="$logic_mw" 'BEGIN { printf "%.4f", a + l }')
    echo "total_mw = $total_mw"
fi
