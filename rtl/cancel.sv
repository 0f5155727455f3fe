// MASH 1-1 cancellation
`timescale 1ns / 1ps

module cancel (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              c1,
    input  logic              c2,
    output logic signed [3:0] y,
    output logic              y_valid
);

    // Bitstream delay lines
    logic       c1_d1, c1_d2, c2_d1;
    logic [1:0] filled;

    // Sample on the falling edge, when the comparators' decisions are stable
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c1_d1  <= 1'b0;
            c1_d2  <= 1'b0;
            c2_d1  <= 1'b0;
            filled <= 2'd0;
        end else begin
            c1_d1 <= c1;
            c1_d2 <= c1_d1;
            c2_d1 <= c2;
            if (filled != 2'd2)
                filled <= filled + 2'd1;
        end
    end

    // Map bits to +-1 and form y = C1[n-2] + 2 (C2[n] - C2[n-1])
    function automatic logic signed [3:0] level(input logic bit_value);
        return bit_value ? 4'sd1 : -4'sd1;
    endfunction

    assign y       = level(c1_d2) + 4'sd2 * (level(c2) - level(c2_d1));
    assign y_valid = (filled == 2'd2);

endmodule
