// Stand-in for the calibration whose done flop has no reset, so the reset test must count it.
// Done toggles rather than sets, so that synthesis cannot tie it to a constant.

`timescale 1ns/1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [3:0] trim,
    output logic       half,
    output logic       done
);

    logic [4:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            trim  <= 4'b1000;
            half  <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (count == 5'd31) begin
                trim <= {trim[2:0], hit};
                half <= hit;
            end
        end
    end

    always_ff @(posedge clk) begin
        done <= done ^ (count == 5'd31);
    end

endmodule
