`timescale 1ns / 1ps

module ctrl_cosim (
    input  wire [4:0]  in,
    output wire [16:0] out
);

  inuslope_ctrl ctrl (
      .clk     (in[4]),
      .rst_n   (in[3]),
      .start   (in[2]),
      .settle  (in[1]),
      .cmp     (in[0]),
      .az      (out[16]),
      .ramp_rst(out[15]),
      .hold    (out[14]),
      .valid   (out[13]),
      .done    (out[12]),
      .under   (out[11]),
      .over    (out[10]),
      .code    (out[9:0])
  );

endmodule
