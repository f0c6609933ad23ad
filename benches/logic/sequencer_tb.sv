`timescale 1ns / 1ps

// Self-checking testbench of the range sequencer around the filter model
module sequencer_tb;

  localparam real BASE_PERIOD = 2500.0;
  localparam int SETTLE_CLOCKS = 64;
  localparam int RESET_SYNC_CLOCKS = 2;
  localparam real AMPLITUDE = 0.25;
  localparam real TONE_HZ = 1000.0;
  localparam real INPUT_STEP = 250.0;

  // A 0.1 dB gain error on the tone, as a sample error against the settled copy.
  localparam real TOLERANCE = 0.01158 * AMPLITUDE;
  localparam int MINIMUM_CHECKS = 200;

  // clocks: the low-range clock divides the 400 kHz base, so their rising edges line up
  logic base_clock = 1'b0;
  logic low_clock = 1'b0;
  logic high_selected = 1'b1;
  logic [1:0] divider = '0;
  wire clk = high_selected ? base_clock : low_clock;

  always #(BASE_PERIOD / 2) base_clock = ~base_clock;

  always @(posedge base_clock) begin
    if (divider == 0)
      low_clock = ~low_clock;
    divider = divider + 1'b1;
  end

  // sequencer
  logic rst_n = 1'b0;
  logic range_pin = 1'b1;
  wire range, range_b, ready;

  sequencer dut (.clk, .rst_n, .range_pin, .range, .range_b, .ready);

  // filter under the sequencer, and a settled copy on each range
  real vdd = 1.8;
  real in = 0.9;
  real out, settled_low, settled_high;

  filter_model filter (.clk, .range, .in, .out);
  filter_model reference_low (.clk(low_clock), .range(1'b0), .in, .out(settled_low));
  filter_model reference_high (.clk(base_clock), .range(1'b1), .in, .out(settled_high));

  always #(INPUT_STEP) in = vdd / 2.0 + AMPLITUDE * $sin(2.0 * 3.141592653589793 * TONE_HZ * $realtime * 1e-9);

  int failures = 0;
  int gain_checks[2] = '{0, 0};
  real worst_error[2] = '{0.0, 0.0};

  task automatic fail(string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0.0f ns: %s", $realtime, message);
  endtask

  // clocks since reset release or the last range change
  int since_event = 0;
  int pin_stable = 0;
  logic last_range = 1'b0;
  logic last_pin = 1'b1;

  always @(negedge rst_n)
    since_event = 0;

  always @(posedge clk) begin
    #1;
    if (!rst_n)
      since_event = 0;
    else if (range !== last_range)
      since_event = 0;
    else
      since_event++;
    pin_stable = (range_pin === last_pin) ? pin_stable + 1 : 0;
    last_range = range;
    last_pin = range_pin;

    if ((^{range, range_b, ready}) === 1'bx)
      fail("unknown sequencer output");
    if (range_b !== ~range)
      fail("range_b is not the complement of range");
    if (ready && since_event < SETTLE_CLOCKS)
      fail($sformatf("ready %0d clocks after reset or a range change", since_event));
    if (!ready && rst_n && since_event > SETTLE_CLOCKS + RESET_SYNC_CLOCKS && pin_stable > 3 &&
        range_pin === range)
      fail($sformatf("ready still low %0d clocks after reset or a range change", since_event));
  end

  // ready drops at once when the pin leaves the synchronised range, and in reset
  always @(range_pin or range or rst_n) begin
    #0.01;
    if (ready && range_pin !== range)
      fail("ready high while the pin and the range differ");
    if (ready && !rst_n)
      fail("ready high in reset");
  end

  // while ready, the output holds the settled response of its range
  always @(negedge clk) begin
    real error;
    if (ready === 1'b1) begin
      error = out - (range ? settled_high : settled_low);
      if (error < 0.0)
        error = -error;
      gain_checks[range]++;
      if (error > worst_error[range])
        worst_error[range] = error;
      if (error > TOLERANCE)
        fail($sformatf("output %0.4f V from the settled range %0d response", error, range));
    end
  end

  // The pin moves where both clocks are low, and the clock follows 100 ns later.
  task automatic change_range(logic level);
    @(negedge low_clock);
    @(negedge base_clock);
    #100 range_pin = level;
    #1;
    if (ready)
      fail("ready high before the clock moves");
    #99 high_selected = level;
  endtask

  task automatic wait_ready(int extra_clocks);
    wait (ready === 1'b1);
    repeat (extra_clocks) @(posedge clk);
  endtask

  task automatic pin_glitch(real before_edge, real width);
    @(posedge clk);
    @(negedge clk);
    if (high_selected)
      #(BASE_PERIOD / 2 - before_edge);
    else
      #(4 * BASE_PERIOD - before_edge);
    range_pin = ~range_pin;
    #(width) range_pin = ~range_pin;
  endtask

  initial begin
    // reset released while the high-range clock runs
    repeat (10) @(posedge clk);
    #600 rst_n = 1'b1;
    wait_ready(80);

    // range changes that move the clock
    change_range(1'b0);
    wait_ready(60);
    change_range(1'b1);
    wait_ready(80);

    // pin glitches shorter than a clock, between edges and across one
    pin_glitch(1000.0, 400.0);
    repeat (20) @(posedge clk);
    pin_glitch(100.0, 1100.0);
    wait_ready(40);

    // reset again, released mid-phase
    #700 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b1;
    wait_ready(40);

    // low range with a glitch across an edge
    change_range(1'b0);
    wait_ready(10);
    pin_glitch(2000.0, 9000.0);
    wait_ready(20);

    if (gain_checks[0] < MINIMUM_CHECKS / 4 || gain_checks[1] < MINIMUM_CHECKS)
      fail($sformatf("only %0d and %0d gain checks on the low and high range",
                     gain_checks[0], gain_checks[1]));
    $display("%0d gain checks on the low range and %0d on the high range, worst errors %0.3f and %0.3f mV",
             gain_checks[0], gain_checks[1], worst_error[0] * 1e3, worst_error[1] * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

  // limit by clocks in case ready never rises
  initial begin
    repeat (3000) @(posedge base_clock);
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
