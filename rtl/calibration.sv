// Start-up threshold calibration for one THUMP channel.
// After reset release the module waits for the front end to settle, then runs a 4-bit successive-approximation
// search on the TrimDAC, MSB first: each trial bit is set, given 4 clocks to settle, and kept only if the
// synchronised hit is high on more than 16 of the next 32 clocks. After the LSB it moves the half-step cell to its
// final side and raises done, and both hold until the next reset.

`timescale 1ns/1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [3:0] trim,
    output logic       half,
    output logic       done
);

    localparam int WaitClocks   = 16;
    localparam int SettleClocks = 4;
    localparam int CountClocks  = 32;
    localparam int Majority     = 16;

    typedef enum logic [2:0] {
        Waiting,
        Settling,
        Counting,
        Deciding,
        Finished
    } state_t;

    state_t     state;
    logic [4:0] timer;
    logic [5:0] ones;
    logic [1:0] bit_index;
    logic [1:0] release_sync;
    logic [1:0] hit_sync;

    // Reset release
    // Reset asserts asynchronously but is released through two flops, so that no state flop sees rst_n rise
    // close to a clock edge. These are the first 2 of the 166 clocks.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // Hit synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hit_sync <= 2'b00;
        else        hit_sync <= {hit_sync[0], hit};
    end

    // Search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= Waiting;
            timer     <= 5'(WaitClocks - 1);
            ones      <= '0;
            bit_index <= 2'd3;
            trim      <= 4'b1000;
            half      <= 1'b0;
            done      <= 1'b0;
        end else if (release_sync[1]) begin
            case (state)
                Waiting: begin
                    if (timer == 0) begin
                        state <= Settling;
                        timer <= 5'(SettleClocks - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                Settling: begin
                    if (timer == 0) begin
                        state <= Counting;
                        timer <= 5'(CountClocks - 1);
                        ones  <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                Counting: begin
                    ones <= ones + 6'(hit_sync[1]);
                    if (timer == 0) state <= Deciding;
                    else            timer <= timer - 1'b1;
                end

                Deciding: begin
                    trim[bit_index] <= (ones > 6'(Majority));
                    if (bit_index == 2'd0) begin
                        state <= Finished;
                        half  <= 1'b1;
                        done  <= 1'b1;
                    end else begin
                        trim[bit_index - 1'b1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state     <= Settling;
                        timer     <= 5'(SettleClocks - 1);
                    end
                end

                default: begin
                    state <= Finished;
                end
            endcase
        end
    end

endmodule
