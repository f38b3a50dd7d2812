// Self-checking testbench of the calibration around a zero-charge model of the channel

`timescale 1ns/1ps

module calibration_tb;

    localparam real ClockPeriod = 25.0;
    localparam int DoneClocks = 166;
    localparam int HoldClocks = 40;
    localparam real ModelStep = 0.5;

    // Channel, in volts at the shaper output unless named otherwise
    real trim_step;
    real offset;
    real threshold_gain;
    real hysteresis;         // at the discriminator input
    real settle_tau;         // ns
    real shaper_level = 0.0;
    real threshold_level = 0.0;
    real trim_level = 0.0;
    real discriminator_input;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit = 1'b0;
    logic [3:0] trim;
    logic       half;
    logic       done;

    int checks = 0;
    int failures = 0;
    int cases = 0;

    calibration dut (.clk(clk), .rst_n(rst_n), .hit(hit), .trim(trim), .half(half), .done(done));

    always #(ClockPeriod / 2.0) clk = ~clk;

    // Front end and discriminator
    // The trim level follows the code with a first-order lag. The model runs a quarter step off the clock
    // edges, so hit never changes at the same time as the edge that samples it.
    initial begin
        #(ModelStep / 2.0);
        forever begin
            trim_level = trim_level + (code_level(trim, half) - trim_level) * (1.0 - $exp(-ModelStep / settle_tau));
            discriminator_input = threshold_gain * (shaper_level - threshold_level - trim_level + offset);
            if (discriminator_input > hysteresis) hit = 1'b1;
            else if (discriminator_input < -hysteresis) hit = 1'b0;
            #(ModelStep);
        end
    end

    function automatic real code_level(input logic [3:0] code, input logic half_step);
        code_level = trim_step * ($itor(code) + (half_step ? 0.5 : 0.0) - 8.0);
    endfunction

    task automatic check(input string name, input string what, input bit pass, input string detail);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s %s: %s", name, what, detail);
        end
    endtask

    // One calibration
    // expected is -1 for an offset inside the trim range, else the code at the rail.
    task automatic calibrate(input string name, input real step_mv, input real offset_mv, input int expected,
                             input real tau_ns = 30.0);
        int clocks;
        logic [3:0] final_trim;
        real residual;
        real window;
        bit held;

        cases++;
        trim_step = step_mv * 1e-3;
        offset = offset_mv * 1e-3;
        threshold_gain = 3.3;
        hysteresis = 1e-3;
        settle_tau = tau_ns;

        // reset, released between clock edges
        @(negedge clk);
        rst_n = 1'b0;
        trim_level = code_level(4'b1000, 1'b0);
        repeat (4) @(negedge clk);
        check(name, "reset", trim === 4'b1000 && half === 1'b0 && done === 1'b0,
              $sformatf("trim=%b half=%b done=%b during reset", trim, half, done));
        rst_n = 1'b1;

        // done exactly 166 clocks after the release
        clocks = 0;
        while (clocks < DoneClocks - 1) begin
            @(posedge clk);
            #1;
            clocks++;
            if (done !== 1'b0) break;
        end
        check(name, "done_early", done === 1'b0,
              $sformatf("done=%b after %0d clocks", done, clocks));
        @(posedge clk);
        #1;
        clocks++;
        check(name, "done_time", clocks == DoneClocks && done === 1'b1,
              $sformatf("done=%b after %0d clocks, expected high after %0d", done, clocks, DoneClocks));

        // code and residual
        final_trim = trim;
        residual = offset - code_level(trim, half);
        window = trim_step / 2.0 + hysteresis / threshold_gain + 1e-9;
        check(name, "half", half === 1'b1, $sformatf("half=%b", half));
        if (expected < 0) begin
            check(name, "residual", !$isunknown(trim) && residual <= window && residual >= -window,
                  $sformatf("trim=%0d residual %.3f mV, allowed +-%.3f mV", trim, residual * 1e3, window * 1e3));
        end else begin
            check(name, "rail", trim === 4'(expected),
                  $sformatf("trim=%0d, expected the rail at %0d", trim, expected));
        end

        // hold while hit swings both ways
        held = 1'b1;
        offset = 0.1;
        repeat (HoldClocks) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || half !== 1'b1 || done !== 1'b1) held = 1'b0;
        end
        offset = -0.1;
        repeat (HoldClocks) begin
            @(posedge clk);
            #1;
            if (trim !== final_trim || half !== 1'b1 || done !== 1'b1) held = 1'b0;
        end
        check(name, "hold", held, $sformatf("trim=%b half=%b done=%b, was %b 1 1", trim, half, done, final_trim));

        $display("case %s step %.3f mV offset %.3f mV trim %0d half %b", name, step_mv, offset_mv, final_trim, half);
    endtask

    initial begin
        // nominal step, 0.1 fC at 52 mV/fC
        calibrate("zero", 5.2, 0.0, -1);
        calibrate("positive", 5.2, 11.7, -1);
        calibrate("negative", 5.2, -13.4, -1);
        calibrate("small_positive", 5.2, 1.1, -1);
        calibrate("small_negative", 5.2, -1.1, -1);

        // ends of the trim range
        calibrate("top", 5.2, 7.7 * 5.2, -1);
        calibrate("top_edge", 5.2, 7.98 * 5.2, -1);
        calibrate("bottom", 5.2, -7.7 * 5.2, -1);
        calibrate("bottom_edge", 5.2, -7.98 * 5.2, -1);

        // on a step boundary, where either neighbour is right
        calibrate("boundary_plus3", 5.2, 3.0 * 5.2, -1);
        calibrate("boundary_minus5", 5.2, -5.0 * 5.2, -1);
        calibrate("boundary_plus7", 5.2, 7.0 * 5.2, -1);

        // trim steps over corners and mismatch, 0.086 to 0.125 fC at 46.5 to 55.9 mV/fC
        calibrate("step_small", 0.086 * 46.5, 17.0, -1);
        calibrate("step_small_negative", 0.086 * 46.5, -23.0, -1);
        calibrate("step_low", 0.086 * 50.0, -9.9, -1);
        calibrate("step_high", 0.125 * 50.0, 30.1, -1);
        calibrate("step_large", 0.125 * 55.9, 47.0, -1);
        calibrate("step_large_negative", 0.125 * 55.9, -40.5, -1);

        // slower front end
        calibrate("slow_settle", 5.2, 8.3, -1, 50.0);
        calibrate("slow_settle_negative", 5.2, -19.0, -1, 50.0);

        // beyond the range
        calibrate("beyond_top", 5.2, 8.6 * 5.2, 15);
        calibrate("beyond_bottom", 5.2, -8.6 * 5.2, 0);
        calibrate("far_top", 5.2, 200.0, 15);
        calibrate("far_bottom", 5.2, -200.0, 0);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("bench end");
        $finish;
    end

    // hang guard
    initial begin
        #2ms;
        $display("FAIL bench timeout: the bench did not finish");
        $fatal(1);
    end

endmodule
