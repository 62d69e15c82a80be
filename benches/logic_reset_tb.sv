`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       settle = 1'bx;
  logic       cmp = 1'bx;
  logic az, ramp_rst, hold, valid, done, under, over;
  logic [9:0] code;

  inuslope_ctrl ctrl (.*);

  int unknowns = 0;
  bit clock_on = 0;

  always #5 if (clock_on) clk = ~clk;

  task automatic check_known(input string when);
    logic [16:0] outputs;
    outputs = {az, ramp_rst, hold, valid, done, under, over, code};
    for (int i = 0; i < 17; i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns += 1;
        $display("unknown output bit %0d %0s (t = %0t)", i, when, $realtime);
      end
    end
  endtask

  initial begin
    // reset with every input unknown and the clock stopped
    #1 rst_n = 1'b0;
    #1 check_known("in reset, clock stopped");

    clock_on = 1;
    repeat (5) begin
      @(negedge clk);
      check_known("in reset, clock running");
    end

    start  = 1'b0;
    settle = 1'b0;
    cmp    = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check_known("idle");
    end

    // one conversion, cmp rising part way down the ramp
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int i = 0; i < 1200; i++) begin
      if (i == 600) cmp = 1'b1;
      check_known("converting");
      if (done) break;
      @(negedge clk);
    end
    if (!done) begin
      unknowns += 1;
      $display("no done after reset");
    end
    @(negedge clk);
    check_known("after done");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
