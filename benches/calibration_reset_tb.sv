// Reset from power-up with unknown state, on the RTL or a gate netlist of the calibration

`timescale 1ns/1ps

module calibration_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       hit = 1'bx;
    logic       toggling = 1'b0;
    wire  [3:0] trim;
    wire        half;
    wire        done;
    int         seed = 11;

    calibration dut (.clk(clk), .rst_n(rst_n), .hit(hit), .trim(trim), .half(half), .done(done));

    always #12.5 clk = ~clk;

    // hit at random, off the clock grid
    always #7.3 if (toggling) hit = 1'($random(seed) & 1);

    task automatic sample(input string point);
        $display("output %s trim[3] %b", point, trim[3]);
        $display("output %s trim[2] %b", point, trim[2]);
        $display("output %s trim[1] %b", point, trim[1]);
        $display("output %s trim[0] %b", point, trim[0]);
        $display("output %s half %b", point, half);
        $display("output %s done %b", point, done);
    endtask

    // Power-up, reset, release
    // rst_n and hit are unknown while the clock already runs; hit starts to toggle while reset is held.
    initial begin
        #210;
        rst_n = 1'b0;
        #100;
        toggling = 1'b1;
        #150;
        sample("reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #2;
        sample("release");
        $display("reset end");
        $finish;
    end

endmodule
