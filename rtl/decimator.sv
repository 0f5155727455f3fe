// Cancellation and sinc3 decimation
`timescale 1ns / 1ps

module decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               c1,
    input  logic               c2,
    output logic signed [24:0] word,
    output logic               valid
);

    logic signed [3:0] y;
    logic              y_valid;

    cancel cancellation (
        .clk    (clk),
        .rst_n  (rst_n),
        .c1     (c1),
        .c2     (c2),
        .y      (y),
        .y_valid(y_valid)
    );

    sinc3 #(
        .IN_WIDTH (4),
        .OUT_WIDTH(25),
        .LOG2_RATE(7)
    ) filter (
        .clk       (clk),
        .rst_n     (rst_n),
        .data      (y),
        .data_valid(y_valid),
        .word      (word),
        .valid     (valid)
    );

endmodule
