// Model testbench with the cancellation and decimator RTL
`timescale 1ns / 1ps

module testbench;

    localparam real TWO_PI = 6.283185307179586;

    logic               clk = 1'b0;
    logic               rst = 1'b0;
    logic               rst_n = 1'b1;
    real                vin = 0.0;
    logic               c1, c2;
    real                u1, u2;
    logic signed [3:0]  y;
    logic               y_valid;
    logic signed [24:0] word;
    logic               valid;
    logic               words_wanted = 1'b0;

    string  parameter_path, record_path, word_path, kind;
    integer cycles, reset_cycles, seed, signal_bin, record_length, trace;
    real    amplitude_v, level_v;
    integer record_file, word_file;

    modulator dut (.clk(clk), .rst(rst), .vin(vin), .c1(c1), .c2(c2), .u1(u1), .u2(u2));

    cancel cancellation (.clk(clk), .rst_n(rst_n), .c1(c1), .c2(c2), .y(y), .y_valid(y_valid));

    // Clock the decimator only when its words are asked for, which saves most of its events
    decimator decimation (.clk(clk & words_wanted), .rst_n(rst_n), .c1(c1), .c2(c2), .word(word), .valid(valid));

    // Compute the input of cycle n, counted from the release of reset
    function automatic real stimulus(input integer n);
        if (kind == "sine")
            return amplitude_v * $sin(TWO_PI * signal_bin * (n % record_length) / record_length);
        return level_v;
    endfunction

    // Fetch a required plusarg
    task automatic need(input bit found, input string name);
        if (!found)
            $fatal(1, "missing +%s", name);
    endtask

    initial begin
        // Read the run's settings
        need($value$plusargs("params=%s", parameter_path), "params");
        need($value$plusargs("record=%s", record_path), "record");
        words_wanted = $value$plusargs("words=%s", word_path);
        need($value$plusargs("cycles=%d", cycles), "cycles");
        need($value$plusargs("reset=%d", reset_cycles), "reset");
        need($value$plusargs("seed=%d", seed), "seed");
        need($value$plusargs("kind=%s", kind), "kind");
        if (kind == "sine") begin
            need($value$plusargs("amplitude=%f", amplitude_v), "amplitude");
            need($value$plusargs("bin=%d", signal_bin), "bin");
            need($value$plusargs("length=%d", record_length), "length");
        end else if (kind == "dc") begin
            need($value$plusargs("level=%f", level_v), "level");
        end else begin
            $fatal(1, "stimulus kind '%s' is neither sine nor dc", kind);
        end
        if (!$value$plusargs("trace=%d", trace))
            trace = 0;

        // Load the parameters and open the outputs
        dut.load(parameter_path, seed);
        record_file = $fopen(record_path, "w");
        if (record_file == 0)
            $fatal(1, "cannot write %s", record_path);
        if (words_wanted) begin
            word_file = $fopen(word_path, "w");
            if (word_file == 0)
                $fatal(1, "cannot write %s", word_path);
        end

        // Reset the logic once, so a run without a reset period still starts defined
        rst_n = 1'b0;
        #1 rst_n = 1'b1;

        // Run cycle n with its input at 100n + 25, phase 1 from 100n + 50 and phase 2 from 100n + 100
        for (integer n = 0; n < reset_cycles + cycles; n++) begin
            #24;
            rst = (n < reset_cycles);
            rst_n = !rst;
            vin = stimulus(n - reset_cycles);
            #25 clk = 1'b1;
            #25;
            // Write one byte a cycle unless the loop outputs are traced, because text costs more than the model
            if (trace != 0)
                $fwrite(record_file, "%0d %0d %0d %0d %0d %.9e %.9e\n", rst, c1, c2, y, y_valid, u1, u2);
            else
                $fwrite(record_file, "%c", 8'(65 + rst + 2 * c1 + 4 * c2 + 8 * y_valid + 16 * (int'(y) + 5)));
            if (words_wanted && valid === 1'b1)
                $fwrite(word_file, "%0d %0d\n", n - 1, word);
            #25 clk = 1'b0;
            #1;
        end
        $fclose(record_file);
        if (words_wanted)
            $fclose(word_file);
        $display("done cycles=%0d", reset_cycles + cycles);
        $finish;
    end

endmodule
