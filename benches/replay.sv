// Bitstream replay through the decimator
`timescale 1ns / 1ps

module replay;

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               c1 = 1'b0;
    logic               c2 = 1'b0;
    logic signed [24:0] word;
    logic               valid;
    integer             file, count, sample, rst_value, c1_value, c2_value;
    string              path;

    decimator dut (
        .clk  (clk),
        .rst_n(rst_n),
        .c1   (c1),
        .c2   (c2),
        .word (word),
        .valid(valid)
    );

    // Report each word on the falling edge after it was registered
    always @(negedge clk) begin
        #1;
        if (valid === 1'b1)
            $display("word sample=%0d value=%0d", sample, word);
        else if (valid !== 1'b0 || ^word === 1'bx)
            $display("unknown sample=%0d", sample);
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

        // Drive one line a clock cycle: rst c1 c2, as sampled at the falling edge
        sample = 0;
        #1;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d %d\n", rst_value, c1_value, c2_value);
            if (count != 3) begin
                $display("error: line %0d is not 'rst c1 c2'", sample + 1);
                $finish;
            end
            #50 rst_n = !rst_value;
            c1 = c1_value[0];
            c2 = c2_value[0];
            #50 clk = 1'b0;
            #100 clk = 1'b1;
            sample = sample + 1;
        end
        #100 clk = 1'b0;
        #100 $display("done samples=%0d", sample);
        $finish;
    end

endmodule
