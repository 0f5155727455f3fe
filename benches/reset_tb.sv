// Decimator reset from unknown state
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 244.140625;
    localparam int  HELD = 4;

    logic               clk = 1'b1;
    logic               rst_n;
    logic               c1;
    logic               c2;
    logic signed [24:0] word;
    logic               valid;
    integer             cycles, checked, unknown, bit_index, shown;
    logic [31:0]        pattern = 32'hace1_2461;

    decimator dut (
        .clk  (clk),
        .rst_n(rst_n),
        .c1   (c1),
        .c2   (c2),
        .word (word),
        .valid(valid)
    );

    // Count every output bit that is X or Z, just after each falling edge
    task automatic check_outputs();
        integer found = 0;
        for (bit_index = 0; bit_index < 25; bit_index++)
            if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
                found++;
        if (valid !== 1'b0 && valid !== 1'b1)
            found++;
        if (found > 0 && shown < 5) begin
            $display("unknown cycle=%0d valid=%b word=%b", checked, valid, word);
            shown++;
        end
        unknown += found;
        checked++;
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) begin
            $display("error: no +cycles=N");
            $finish;
        end
        checked = 0;
        unknown = 0;
        shown   = 0;

        // Hold reset with c2 unknown and c1 unknown, then toggling
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (HELD) begin
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4);
            c1 = c1 === 1'b0;
        end

        // Release after a rising edge and drive a pseudo-random pattern
        rst_n = 1'b1;
        repeat (cycles) begin
            pattern = {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
            c1 = pattern[0];
            c2 = pattern[7];
            #(PERIOD / 4) clk = 1'b0;
            #1 check_outputs();
            #(PERIOD / 2 - 1) clk = 1'b1;
            #(PERIOD / 4);
        end

        $display("checked_cycles=%0d unknown_outputs=%0d", checked, unknown);
        $finish;
    end

endmodule
