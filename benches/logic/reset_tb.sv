`timescale 1ns / 1ps

// Reset test of the range sequencer
module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic range_pin = 1'bx;
  wire range, range_b, ready;
  int unknown_outputs = 0;
  int checks = 0;

  sequencer dut (.clk, .rst_n, .range_pin, .range, .range_b, .ready);

  task automatic check_outputs(string where);
    checks++;
    if ((^{range, range_b, ready}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s at %0.0f ns: range=%b range_b=%b ready=%b",
               where, $realtime, range, range_b, ready);
    end
  endtask

  task automatic clocks(int count, string where);
    repeat (count) begin
      #1250 clk = 1'b1;
      #1 check_outputs(where);
      #1249 clk = 1'b0;
    end
  endtask

  initial begin
    // reset with the clock stopped and the pin unknown
    #100 rst_n = 1'b0;
    #1 check_outputs("in reset, clock stopped");

    // clock running through reset, for each pin level
    for (int level = 0; level < 2; level++) begin
      range_pin = level[0];
      rst_n = 1'b0;
      #1 check_outputs("in reset");
      clocks(4, "in reset, clock running");
      #300 rst_n = 1'b1;
      #1 check_outputs("at release");
      clocks(80, "after release");
    end

    // release while the clock is high
    rst_n = 1'b0;
    #700 clk = 1'b1;
    #200 rst_n = 1'b1;
    #1 check_outputs("released with the clock high");
    #1000 clk = 1'b0;
    clocks(70, "after release with the clock high");

    $display("%0d output checks after reset", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
