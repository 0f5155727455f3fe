// Sinc3 decimator by 128
`timescale 1ns / 1ps

module sinc3 #(
    parameter int IN_WIDTH  = 4,
    parameter int OUT_WIDTH = 25,
    parameter int LOG2_RATE = 7
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic signed [IN_WIDTH-1:0]  data,
    input  logic                        data_valid,
    output logic signed [OUT_WIDTH-1:0] word,
    output logic                        valid
);

    // Integrators wrap modulo 2^OUT_WIDTH; the combs undo the wrap
    logic signed [OUT_WIDTH-1:0] integ1, integ2, integ3;
    logic signed [OUT_WIDTH-1:0] next1, next2, next3;
    logic signed [OUT_WIDTH-1:0] comb1_d, comb2_d, comb3_d;
    logic signed [OUT_WIDTH-1:0] comb1, comb2, comb3;
    logic        [LOG2_RATE-1:0] phase;
    logic        [1:0]           outputs;

    // Include the present sample, so a word covers the last 3 * 128 - 2 inputs
    assign next1 = integ1 + OUT_WIDTH'(data);
    assign next2 = integ2 + next1;
    assign next3 = integ3 + next2;

    assign comb1 = next3 - comb1_d;
    assign comb2 = comb1 - comb2_d;
    assign comb3 = comb2 - comb3_d;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1  <= '0;
            integ2  <= '0;
            integ3  <= '0;
            comb1_d <= '0;
            comb2_d <= '0;
            comb3_d <= '0;
            phase   <= '0;
            outputs <= '0;
            word    <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (data_valid) begin
                integ1 <= next1;
                integ2 <= next2;
                integ3 <= next3;
                phase  <= phase + 1'b1;

                // Decimate once every 2^LOG2_RATE inputs
                if (&phase) begin
                    comb1_d <= next3;
                    comb2_d <= comb1;
                    comb3_d <= comb2;
                    word    <= comb3;
                    if (outputs != 2'd3)
                        outputs <= outputs + 2'd1;
                    // The first two words still span samples from before the reset
                    valid <= (outputs == 2'd2) || (outputs == 2'd3);
                end
            end
        end
    end

endmodule
