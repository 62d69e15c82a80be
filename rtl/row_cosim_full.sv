`timescale 1ns / 1ps

// Wide ports break vlnggen's shim, which sets input bits with an int shift, so the 256
// comparator inputs come in sixteen 16-bit ports. Verilator orders ports of one width class
// as declared: ctl, then cmp15 (columns 255 to 240) down to cmp0.
module row_cosim_full (
    input  wire [11:0] ctl,
    input  wire [15:0] cmp15,
    input  wire [15:0] cmp14,
    input  wire [15:0] cmp13,
    input  wire [15:0] cmp12,
    input  wire [15:0] cmp11,
    input  wire [15:0] cmp10,
    input  wire [15:0] cmp9,
    input  wire [15:0] cmp8,
    input  wire [15:0] cmp7,
    input  wire [15:0] cmp6,
    input  wire [15:0] cmp5,
    input  wire [15:0] cmp4,
    input  wire [15:0] cmp3,
    input  wire [15:0] cmp2,
    input  wire [15:0] cmp1,
    input  wire [15:0] cmp0,
    output wire [17:0] out
);

  wire [17:0] core;

  inuslope_row #(
      .Columns(256)
  ) row (
      .clk       (ctl[11]),
      .rst_n     (ctl[10]),
      .start     (ctl[9]),
      .settle    (ctl[8]),
      .rd_col    (ctl[7:0]),
      .cmp       ({cmp15, cmp14, cmp13, cmp12, cmp11, cmp10, cmp9, cmp8, cmp7, cmp6, cmp5, cmp4, cmp3, cmp2, cmp1, cmp0}),
      .az        (core[17]),
      .ramp_rst  (core[16]),
      .hold      (core[15]),
      .done      (core[14]),
      .row_valid (core[13]),
      .dout_under(core[12]),
      .dout_over (core[11]),
      .dout      (core[10:0])
  );

  // outputs in the reset state while rst_n is low, as in row_cosim
  assign out = ctl[10] ? core : 18'h1_0000;

endmodule
