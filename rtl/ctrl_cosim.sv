`timescale 1ns / 1ps

module ctrl_cosim (
    input  wire [4:0]  in,
    output wire [16:0] out
);

  wire [16:0] core;

  inuslope_ctrl ctrl (
      .clk     (in[4]),
      .rst_n   (in[3]),
      .start   (in[2]),
      .settle  (in[1]),
      .cmp     (in[0]),
      .az      (core[16]),
      .ramp_rst(core[15]),
      .hold    (core[14]),
      .valid   (core[13]),
      .done    (core[12]),
      .under   (core[11]),
      .over    (core[10]),
      .code    (core[9:0])
  );

  // A simulator sees no reset edge while rst_n is low from time zero, so the flops would start
  // from their initial values. Silicon holds them in reset at that level, so the outputs show
  // the reset state (only ramp_rst high) until rst_n rises. This also sets the operating point.
  assign out = in[3] ? core : 17'h0_8000;

endmodule
