`timescale 1ns / 1ps

module row_reset_tb #(
    parameter int Columns = 8
);

  localparam int SelectBits = $clog2(Columns);
  localparam int Outputs = 18;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'bx;
  logic                  start = 1'bx;
  logic                  settle = 1'bx;
  logic [   Columns-1:0] cmp = 'x;
  logic [SelectBits-1:0] rd_col = 'x;
  logic az, ramp_rst, hold, done, row_valid, dout_under, dout_over;
  logic [10:0] dout;

  inuslope_row #(.Columns(Columns)) row (.*);

  int unknowns = 0;
  int ramp_cycles = 0;
  bit clock_on = 0;

  always #5 if (clock_on) clk = ~clk;

  task automatic check_known(input string when);
    logic [Outputs-1:0] outputs;
    outputs = {az, ramp_rst, hold, done, row_valid, dout_under, dout_over, dout};
    for (int i = 0; i < Outputs; i++) begin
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
    cmp    = '0;
    rd_col = '0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check_known("idle");
    end

    // one row, each cmp rising part way down both ramps, rd_col stepping
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int i = 0; i < 1400; i++) begin
      ramp_cycles = ramp_rst ? 0 : ramp_cycles + 1;
      for (int c = 0; c < Columns; c++) cmp[c] = ramp_cycles > 20 + c % 40;
      rd_col = SelectBits'(i % Columns);
      check_known("converting");
      if (done) break;
      @(negedge clk);
    end
    if (done !== 1'b1) begin
      unknowns += 1;
      $display("no done after reset");
    end
    @(negedge clk);
    check_known("after done");
    if (row_valid !== 1'b1) begin
      unknowns += 1;
      $display("no row_valid after done");
    end
    for (int i = 0; i < Columns + 2; i++) begin
      rd_col = SelectBits'(i % Columns);
      @(negedge clk);
      check_known("reading out");
    end

    $display("row_reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
