`timescale 1ns / 1ps

// Tones through the model, recorded like the transistor benches' wrdata output
module response_tb;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b1;
    logic range_select;
    real in = 0.0;
    real out;

    filter_model dut (.clk(clk), .range(range_select), .in(in), .out(out));

    integer range_value = 0;
    integer clocks = 110;
    integer samples = 20;
    integer steps = 64;
    real tone1 = 0.0;
    real tone2 = 0.0;
    real amplitude = 0.25;
    string record = "model.dat";
    real period;

    initial begin
        void'($value$plusargs("range=%d", range_value));
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("tone1=%f", tone1));
        void'($value$plusargs("tone2=%f", tone2));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("record=%s", record));
        range_select = range_value != 0;
        period = range_select ? 1.0 / 400e3 : 1.0 / 50e3;
    end

    // clock, high first like the harness
    initial begin
        #1;
        forever begin
            #(period * 0.5e9) clk = ~clk;
        end
    end

    function automatic real source(input real t);
        return dut.vdd / 2.0 + amplitude * ($sin(2.0 * PI * tone1 * t) + (tone2 > 0.0 ? $sin(2.0 * PI * tone2 * t) : 0.0));
    endfunction

    // Input steps much finer than the clock, so that the prefilter's held
    // input differs from the sine by a negligible delay.
    initial begin
        #0.5;
        forever begin
            in = source($realtime * 1e-9);
            #(period / steps * 1e9);
        end
    end

    // Samples fall half a sample after the grid, away from the clock edges.
    initial begin
        integer file;
        real t;
        #1;
        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "response_tb: cannot write %s", record);
        $fdisplay(file, "time v(in) v(out)");
        for (int i = 0; i < clocks * samples; i++) begin
            t = (i + 0.5) * period / samples;
            #(t * 1e9 - $realtime);
            $fdisplay(file, "%.10e %.10e %.10e", t, source(t), out);
        end
        $fclose(file);
        $finish;
    end

endmodule
