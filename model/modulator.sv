// Real-number MASH 1-1 modulator
`timescale 1ns / 1ps

package model_parameters;

    // Read one "name value" line, refusing any other name or a value that is not a number
    task automatic read_real(input integer file, input string name, output real value);
        string found;
        integer count;
        count = $fscanf(file, "%s %f\n", found, value);
        if (count != 2 || found != name)
            $fatal(1, "parameter file: expected '%s <number>', found '%s' (%0d fields)", name, found, count);
    endtask

endpackage


module comparator_model #(
    parameter string NAME = "comparator1"
) (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output int   d
);

    import model_parameters::*;

    real offset_v, hysteresis_v;

    // Read this comparator's parameters
    task automatic load(input integer file);
        read_real(file, {NAME, "_offset_v"}, offset_v);
        read_real(file, {NAME, "_hysteresis_v"}, hysteresis_v);
    endtask

    // Decide as phase 1 begins; reset clears the latch to d = -1
    initial d = -1;

    // A positive hysteresis holds the last decision: after -1 the latch trips up at offset + hysteresis / 2,
    // after +1 it trips down at offset - hysteresis / 2.
    always @(posedge clk) begin
        if (rst)
            d <= -1;
        else
            d <= (u > offset_v - d * hysteresis_v / 2.0) ? 1 : -1;
    end

endmodule


module integrator_model #(
    parameter string NAME = "loop1",
    parameter int    INDEX = 1
) (
    input  logic clk,
    input  logic rst,
    input  logic crossed,
    input  real  x,
    input  int   d,
    output real  u
);

    import model_parameters::*;

    localparam int MAX_POINTS = 256;

    real full_scale_v;
    real k1, k2, input_gain, dac_gain_pos, dac_gain_neg, offset_v, offset_alternating_v, input_decision_gain;
    real tau_s, slew_v_per_s, phase2_s, noise_v_rms, output_gain;
    real curve_u[MAX_POINTS];
    real curve_e[MAX_POINTS];
    real curve_g[MAX_POINTS];
    int  points;
    real sampled;
    longint unsigned noise_state;

    // Read this loop's parameters in the file's order
    task automatic load(input integer file, input real full_scale, input int seed);
        real count, value;
        full_scale_v = full_scale;
        read_real(file, {NAME, "_k1"}, k1);
        read_real(file, {NAME, "_k2"}, k2);
        read_real(file, {NAME, "_input_gain"}, input_gain);
        read_real(file, {NAME, "_dac_gain_pos"}, dac_gain_pos);
        read_real(file, {NAME, "_dac_gain_neg"}, dac_gain_neg);
        read_real(file, {NAME, "_offset_v"}, offset_v);
        read_real(file, {NAME, "_offset_alternating_v"}, offset_alternating_v);
        read_real(file, {NAME, "_input_decision_gain"}, input_decision_gain);
        read_real(file, {NAME, "_tau_s"}, tau_s);
        read_real(file, {NAME, "_slew_v_per_s"}, slew_v_per_s);
        read_real(file, {NAME, "_phase2_s"}, phase2_s);
        read_real(file, {NAME, "_noise_v_rms"}, noise_v_rms);
        read_real(file, {NAME, "_output_gain"}, output_gain);
        read_real(file, {NAME, "_curve_points"}, count);
        points = int'(count);
        if (points < 2 || points > MAX_POINTS || real'(points) != count)
            $fatal(1, "parameter file: %s has %g error-curve points, 2 to %0d allowed", NAME, count, MAX_POINTS);
        // Read through locals, because Icarus writes an output argument of array[i] to the wrong element.
        for (int i = 0; i < points; i++) begin
            read_real(file, {NAME, "_curve_u"}, value);
            curve_u[i] = value;
            read_real(file, {NAME, "_curve_e"}, value);
            curve_e[i] = value;
            curve_g[i] = curve_u[i] + k2 * curve_e[i];
            if (i > 0 && (curve_u[i] <= curve_u[i - 1] || curve_g[i] <= curve_g[i - 1]))
                $fatal(1, "parameter file: %s error curve is not monotonic at point %0d", NAME, i);
        end
        noise_state = 64'(seed) * 64'h2545F4914F6CDD1D + 64'(INDEX);
    endtask

    // Find the segment of a rising table that holds value, the end segments continuing beyond the table
    function automatic int segment(input real value, input bit on_g);
        int low, high, middle;
        real pivot;
        low = 0;
        high = points - 2;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            pivot = on_g ? curve_g[middle] : curve_u[middle];
            if (value >= pivot)
                low = middle;
            else
                high = middle - 1;
        end
        return low;
    endfunction

    // Interpolate the summing-node error voltage e(u)
    function automatic real error_voltage(input real output_v);
        int j;
        j = segment(output_v, 1'b0);
        return curve_e[j] + (output_v - curve_u[j]) * (curve_e[j + 1] - curve_e[j]) / (curve_u[j + 1] - curve_u[j]);
    endfunction

    // Solve v + k2 e(v) = charge for the output v, exactly because e is linear within a segment
    function automatic real charge_balance(input real charge);
        int j;
        j = segment(charge, 1'b1);
        return curve_u[j] + (charge - curve_g[j]) * (curve_u[j + 1] - curve_u[j]) / (curve_g[j + 1] - curve_g[j]);
    endfunction

    // Find the share of the step left unsettled when phase 2 ends
    function automatic real settling_error(input real delta);
        real size, linear_s;
        size = (delta < 0.0) ? -delta : delta;
        if (size == 0.0)
            return 0.0;
        if (tau_s > 0.0 && size <= slew_v_per_s * tau_s)
            return $exp(-phase2_s / tau_s);
        linear_s = size / slew_v_per_s - tau_s;
        // A step still slewing when phase 2 ends has moved at the slew rate alone.
        if (linear_s >= phase2_s)
            return 1.0 - slew_v_per_s * phase2_s / size;
        if (tau_s <= 0.0)
            return 0.0;
        return (slew_v_per_s * tau_s / size) * $exp(-(phase2_s - linear_s) / tau_s);
    endfunction

    // Draw N(0,1) from splitmix64 and Box-Muller
    function automatic real uniform();
        longint unsigned z;
        noise_state = noise_state + 64'h9E3779B97F4A7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) * 2.0 ** -53;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // Sample the input in phase 1
    initial u = 0.0;

    always @(posedge clk) begin
        if (!rst)
            sampled = (noise_v_rms > 0.0) ? x + noise_v_rms * gaussian() : x;
    end

    // Integrate input and DAC charge in phase 2
    // The offset is a residual and a part whose sign follows OTA1's chopper. output_gain is charge that
    // each cycle adds in proportion to the output it starts from, beyond the OTA's gain (the chop edge), and
    // input_decision_gain charge in proportion to input times decision (bottom-plate strays on the DAC plates).
    always @(negedge clk) begin
        real offset, step, target;
        if (rst) begin
            u <= 0.0;
        end else begin
            offset = offset_v + (crossed ? -offset_alternating_v : offset_alternating_v);
            step = input_gain * (sampled + offset) + input_decision_gain * sampled * d
                   - full_scale_v * d * ((d > 0) ? dac_gain_pos : dac_gain_neg);
            target = charge_balance(u + k1 * error_voltage(u) + output_gain * u + step);
            u <= u + (target - u) * (1.0 - settling_error(target - u));
        end
    end

endmodule


module modulator (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output logic c1,
    output logic c2,
    output real  u1,
    output real  u2
);

    import model_parameters::*;

    int d1, d2;
    logic crossed;

    // Set the chopper state of the coming phase 2 as phase 1 begins
    // The circuit toggles chop as each phase 2 begins and raises it as reset falls, so the first phase 2
    // after the release is straight; only phase 2 depends on it, so the model sets it one half cycle early.
    initial crossed = 1'b1;
    always @(posedge clk)
        crossed <= rst ? 1'b1 : !crossed;

    integrator_model #(.NAME("loop1"), .INDEX(1)) loop1 (.clk(clk), .rst(rst), .crossed(crossed), .x(vin), .d(d1), .u(u1));
    integrator_model #(.NAME("loop2"), .INDEX(2)) loop2 (.clk(clk), .rst(rst), .crossed(crossed), .x(u1), .d(d2), .u(u2));

    comparator_model #(.NAME("comparator1")) comparator1 (.clk(clk), .rst(rst), .u(u1), .d(d1));
    comparator_model #(.NAME("comparator2")) comparator2 (.clk(clk), .rst(rst), .u(u2), .d(d2));

    assign c1 = (d1 > 0);
    assign c2 = (d2 > 0);

    // Read the parameters of both loops and both comparators
    task automatic load(input string path, input int seed);
        integer file;
        real full_scale;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        read_real(file, "full_scale_v", full_scale);
        loop1.load(file, full_scale, seed);
        loop2.load(file, full_scale, seed);
        comparator1.load(file);
        comparator2.load(file);
        read_real(file, "end", full_scale);
        $fclose(file);
    endtask

endmodule
