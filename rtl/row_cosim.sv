`timescale 1ns / 1ps

module row_cosim (
    input  wire [14:0] in,
    output wire [17:0] out
);

  wire [17:0] core;

  inuslope_row #(
      .Columns(8)
  ) row (
      .clk       (in[14]),
      .rst_n     (in[13]),
      .start     (in[12]),
      .settle    (in[11]),
      .rd_col    (in[10:8]),
      .cmp       (in[7:0]),
      .az        (core[17]),
      .ramp_rst  (core[16]),
      .hold      (core[15]),
      .done      (core[14]),
      .row_valid (core[13]),
      .dout_under(core[12]),
      .dout_over (core[11]),
      .dout      (core[10:0])
  );

  // A simulator sees no reset edge while rst_n is low from time zero, so the flops would start
  // from their initial values. Silicon holds them in reset at that level, so the outputs show
  // the reset state (az and ramp_rst high) until rst_n rises.
  assign out = in[13] ? core : 18'h3_0000;

endmodule
