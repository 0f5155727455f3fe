// Decimator testbench on a bitstream record
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 244.140625;

    logic               clk = 1'b1;
    logic               rst_n;
    logic               c1;
    logic               c2;
    logic signed [24:0] word;
    logic               valid;
    integer             file, count, sample, rst_value, c1_value, c2_value;
    bit                 reset_seen = 1'b0;
    string              path;

    decimator dut (
        .clk  (clk),
        .rst_n(rst_n),
        .c1   (c1),
        .c2   (c2),
        .word (word),
        .valid(valid)
    );

    // Report every strobed word, and any unknown output from the first reset on
    always @(negedge clk) begin
        #1;
        if (reset_seen && (valid !== 1'b0 && valid !== 1'b1 || ^word === 1'bx))
            $display("unknown sample=%0d valid=%b word=%b", sample, valid, word);
        else if (valid === 1'b1)
            $display("word sample=%0d value=%0d", sample, word);
    end

    initial begin
        if (!$value$plusargs("bits=%s", path)) begin
            $display("error: no +bits=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end

        // Apply each line after the rising edge, as the comparators do, for the falling edge to sample
        sample = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d\n", rst_value, c1_value, c2_value);
            if (count != 3) begin
                $display("error: line %0d is not 'rst c1 c2'", sample + 1);
                $finish;
            end
            #(PERIOD / 4);
            rst_n = !rst_value;
            c1    = c1_value[0];
            c2    = c2_value[0];
            if (rst_value != 0)
                reset_seen = 1'b1;
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            sample = sample + 1;
        end
        $display("done samples=%0d", sample);
        $finish;
    end

endmodule
