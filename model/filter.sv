`timescale 1ns / 1ps

// Real-number model of the filter: the RC prefilter, the three-integrator
// leapfrog as charge transfers at the end of each clock phase, and the held
// output. Capacitors come from the capacitor array and op-amp figures (gain,
// bandwidth, slew, swing, DC transfer) from block runs, through a "name value"
// file given by +model_params; a figure left out of the file is ideal.
module filter_model (
    input  logic clk,
    input  logic range,
    input  real  in,
    output real  out
);

    localparam real PI = 3.141592653589793;

    // parameters
    real cf1, c13, cin, cd1, c12, cf2, c21, c23, cf3, c31, c32, cd3;
    real vdd = 1.8;
    real prefilter_pole[0:1];
    real prefilter_capacitance = 0.0;
    real gain[1:3][0:1];
    real ugb[1:3][0:1];
    real slew_up[1:3][0:1];
    real slew_down[1:3][0:1];
    real out_low[1:3][0:1];
    real out_high[1:3][0:1];
    real poly2[1:3][0:1];
    real poly3[1:3][0:1];

    // state, in volts from analog ground, and summing-node charge in fF V
    real o[1:3];
    real charge[1:3];
    real prefilter_out = 0.0;
    real input_level = 0.0;
    real last_update = 0.0;
    real last_edge = -1.0;
    real last_rise = -1.0;
    real clock_period = 0.0;
    logic started = 1'b0;
    logic loaded = 1'b0;

    function automatic real agnd();
        return vdd / 2.0;
    endfunction

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    // parameter file
    function automatic void set_parameter(input string key, input real value);
        string figure, digit;
        int k, r;
        if (key == "Cf1")
            cf1 = value;
        else if (key == "C13")
            c13 = value;
        else if (key == "Cin")
            cin = value;
        else if (key == "Cd1")
            cd1 = value;
        else if (key == "C12")
            c12 = value;
        else if (key == "Cf2")
            cf2 = value;
        else if (key == "C21")
            c21 = value;
        else if (key == "C23")
            c23 = value;
        else if (key == "Cf3")
            cf3 = value;
        else if (key == "C31")
            c31 = value;
        else if (key == "C32")
            c32 = value;
        else if (key == "Cd3")
            cd3 = value;
        else if (key == "vdd")
            vdd = value;
        else if (key == "prefilter_capacitance_ff")
            prefilter_capacitance = value;
        else if (key == "prefilter_pole_hz_0")
            prefilter_pole[0] = value;
        else if (key == "prefilter_pole_hz_1")
            prefilter_pole[1] = value;
        else if (key.len() > 9 && key.substr(0, 4) == "opamp" && key.substr(6, 6) == "_"
                 && key.substr(key.len() - 2, key.len() - 2) == "_") begin
            digit = key.substr(5, 5);
            k = digit.atoi();
            digit = key.substr(key.len() - 1, key.len() - 1);
            r = digit.atoi();
            figure = key.substr(7, key.len() - 3);
            if (k < 1 || k > 3 || r < 0 || r > 1)
                $fatal(1, "filter_model: unknown parameter %s", key);
            if (figure == "gain")
                gain[k][r] = value;
            else if (figure == "ugb_hz")
                ugb[k][r] = value;
            else if (figure == "slew_up")
                slew_up[k][r] = value;
            else if (figure == "slew_down")
                slew_down[k][r] = value;
            else if (figure == "out_low")
                out_low[k][r] = value;
            else if (figure == "out_high")
                out_high[k][r] = value;
            else if (figure == "poly2")
                poly2[k][r] = value;
            else if (figure == "poly3")
                poly3[k][r] = value;
            else
                $fatal(1, "filter_model: unknown parameter %s", key);
        end
        else
            $fatal(1, "filter_model: unknown parameter %s", key);
    endfunction

    task automatic read_parameters();
        string path;
        integer file, code;
        reg [8*256-1:0] line;
        reg [8*64-1:0] word;
        string key;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "filter_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "filter_model: cannot open %s", path);

        cf1 = 0.0; c13 = 0.0; cin = 0.0; cd1 = 0.0; c12 = 0.0; cf2 = 0.0;
        c21 = 0.0; c23 = 0.0; cf3 = 0.0; c31 = 0.0; c32 = 0.0; cd3 = 0.0;
        for (int r = 0; r <= 1; r++) begin
            prefilter_pole[r] = 0.0;
            for (int k = 1; k <= 3; k++) begin
                gain[k][r] = 0.0;
                ugb[k][r] = 0.0;
                slew_up[k][r] = 0.0;
                slew_down[k][r] = 0.0;
                out_low[k][r] = -1e9;
                out_high[k][r] = 1e9;
                poly2[k][r] = 0.0;
                poly3[k][r] = 0.0;
            end
        end

        while (!$feof(file)) begin
            line = 0;
            code = $fgets(line, file);
            if (code == 0)
                continue;
            word = 0;
            code = $sscanf(line, "%s %f", word, value);
            key = $sformatf("%0s", word);
            if (code < 1 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (code != 2)
                $fatal(1, "filter_model: %s: no value for %s", path, key);
            set_parameter(key, value);
        end
        $fclose(file);

        if (cf1 <= 0 || c13 <= 0 || cin <= 0 || cd1 <= 0 || c12 <= 0 || cf2 <= 0 ||
            c21 <= 0 || c23 <= 0 || cf3 <= 0 || c31 <= 0 || c32 <= 0 || cd3 <= 0)
            $fatal(1, "filter_model: %s lacks a capacitor of the ladder", path);
    endtask

    initial begin
        read_parameters();
        o[1] = 0.0;
        o[2] = 0.0;
        o[3] = 0.0;
        charge[1] = 0.0;
        charge[2] = 0.0;
        charge[3] = 0.0;
        out = agnd();
    end

    // op-amp relations

    // Summing-node voltage that holds output level: the DC transfer, offset left out
    function automatic real summing(input int k, input real level);
        real error;
        error = poly2[k][range] * level * level + poly3[k][range] * level * level * level;
        if (gain[k][range] > 0.0)
            error += level / gain[k][range];
        return -error;
    endfunction

    function automatic real clamp(input int k, input real level);
        real low, high;
        low = out_low[k][range] - agnd();
        high = out_high[k][range] - agnd();
        if (level < low)
            return low;
        if (level > high)
            return high;
        return level;
    endfunction

    // Slewing until the remaining step is slew times tau, then exponential
    function automatic real settle(input int k, input real start, input real target,
                                   input real duration, input real feedback);
        real step, size, tau, slew, slewing;
        if (ugb[k][range] <= 0.0)
            return target;
        step = target - start;
        size = step < 0.0 ? -step : step;
        tau = 1.0 / (2.0 * PI * ugb[k][range] * feedback);
        slew = step > 0.0 ? slew_up[k][range] : slew_down[k][range];
        if (slew > 0.0 && size > slew * tau) begin
            slewing = (size - slew * tau) / slew;
            if (duration <= slewing)
                return start + (step > 0.0 ? 1.0 : -1.0) * slew * duration;
            return target - (step > 0.0 ? 1.0 : -1.0) * slew * tau * $exp(-(duration - slewing) / tau);
        end
        return target - step * $exp(-duration / tau);
    endfunction

    // prefilter

    function automatic real pole_hz();
        if (prefilter_pole[range] > 0.0)
            return prefilter_pole[range];
        if (clock_period > 0.0)
            return 8.0 / (25.0 * clock_period);
        return 0.0;
    endfunction

    // Exact one-pole step with the input held since the last update. The input
    // branch loads the capacitor while it samples, on phase 2 (clk low).
    task automatic advance_prefilter();
        real pole, tau, elapsed;
        elapsed = now() - last_update;
        last_update = now();
        pole = pole_hz();
        if (pole <= 0.0) begin
            prefilter_out = input_level;
            return;
        end
        tau = 1.0 / (2.0 * PI * pole);
        if (loaded)
            tau = tau * (prefilter_capacitance + cin) / prefilter_capacitance;
        prefilter_out = input_level + (prefilter_out - input_level) * $exp(-elapsed / tau);
    endtask

    always @(in) begin
        advance_prefilter();
        input_level = in - agnd();
    end

    // integrators 1 and 3, end of phase 2

    // Outputs of integrators 1 and 3 that hold the charges of their summing
    // nodes, with branches connected or not, iterating on the DC transfer.
    task automatic solve_outer(input real charge1, input real charge3, input logic branches,
                               input real vin, output real level1, output real level3);
        real total1, total3, a11, a13, a31, a33, b1, b3, s1, s3, det;
        total1 = cf1 + c13 + (branches ? cin + cd1 + c12 : 0.0);
        total3 = cf3 + c31 + (branches ? cd3 + c32 : 0.0);
        a11 = -(cf1 + (branches ? cd1 : 0.0));
        a13 = -c13;
        a31 = -c31;
        a33 = -(cf3 + (branches ? cd3 : 0.0));
        det = a11 * a33 - a13 * a31;
        level1 = o[1];
        level3 = o[3];
        for (int i = 0; i < 4; i++) begin
            s1 = summing(1, level1);
            s3 = summing(3, level3);
            b1 = charge1 + (branches ? cin * vin : 0.0) - total1 * s1;
            b3 = charge3 - total3 * s3;
            level1 = (b1 * a33 - a13 * b3) / det;
            level3 = (a11 * b3 - a31 * b1) / det;
        end
    endtask

    task automatic end_of_phase2(input real duration);
        real vin, target1, target3, s1, s3, total1, total3;
        vin = prefilter_out;
        solve_outer(charge[1], charge[3], 1'b1, vin, target1, target3);

        o[1] = clamp(1, settle(1, o[1], target1, duration, (cf1 + cd1) / (cf1 + c13 + cin + cd1 + c12)));
        o[3] = clamp(3, settle(3, o[3], target3, duration, (cf3 + cd3) / (cf3 + c31 + cd3 + c32)));

        // branches leave with the charge that the summing nodes hold now
        total1 = cf1 + c13 + cin + cd1 + c12;
        total3 = cf3 + c31 + cd3 + c32;
        s1 = (charge[1] + (cf1 + cd1) * o[1] + c13 * o[3] + cin * vin) / total1;
        s3 = (charge[3] + (cf3 + cd3) * o[3] + c31 * o[1]) / total3;
        charge[1] = cf1 * (s1 - o[1]) + c13 * (s1 - o[3]);
        charge[3] = cf3 * (s3 - o[3]) + c31 * (s3 - o[1]);

        // op-amps finish settling while they hold
        solve_outer(charge[1], charge[3], 1'b0, 0.0, target1, target3);
        o[1] = clamp(1, target1);
        o[3] = clamp(3, target3);
    endtask

    // integrator 2, end of phase 1

    task automatic end_of_phase1(input real duration);
        real total, target, s2, level;
        total = cf2 + c21 + c23;
        target = o[2];
        for (int i = 0; i < 4; i++)
            target = (total * summing(2, target) - charge[2] - c21 * o[1] - c23 * o[3]) / cf2;
        o[2] = clamp(2, settle(2, o[2], target, duration, cf2 / total));

        s2 = (charge[2] + cf2 * o[2] + c21 * o[1] + c23 * o[3]) / total;
        charge[2] = cf2 * (s2 - o[2]);

        level = o[2];
        for (int i = 0; i < 4; i++)
            level = (cf2 * summing(2, level) - charge[2]) / cf2;
        o[2] = clamp(2, level);
    endtask

    // clock

    always @(clk) begin
        real duration;
        advance_prefilter();
        duration = last_edge < 0.0 ? 1.0 : now() - last_edge;
        last_edge = now();

        if (clk) begin
            if (last_rise >= 0.0)
                clock_period = now() - last_rise;
            last_rise = now();
            loaded = 1'b0;
            if (started) begin
                end_of_phase2(duration);
                out = agnd() + o[3];
            end
        end else begin
            if (clock_period <= 0.0 && last_rise >= 0.0)
                clock_period = 2.0 * duration;
            if (started)
                end_of_phase1(duration);
            started = 1'b1;

            // phase 2 starts: the sampled branches join integrators 1 and 3
            charge[1] -= c12 * o[2];
            charge[3] -= c32 * o[2];
            if (prefilter_capacitance > 0.0) begin
                prefilter_out = prefilter_out * prefilter_capacitance / (prefilter_capacitance + cin);
                loaded = 1'b1;
            end
        end
    end

endmodule
