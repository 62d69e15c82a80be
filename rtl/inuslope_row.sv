`timescale 1ns / 1ps

module inuslope_row #(
    parameter int Columns = 256
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       start,
    input  logic                       settle,
    input  logic [        Columns-1:0] cmp,
    input  logic [$clog2(Columns)-1:0] rd_col,
    output logic                       az,
    output logic                       ramp_rst,
    output logic                       hold,
    output logic                       done,
    output logic                       row_valid,
    output logic [               10:0] dout,
    output logic                       dout_under,
    output logic                       dout_over
);

  localparam int AutoZeroCycles = 64;
  localparam int HoldCycles = 4;
  // the line settles from the columns' release of auto-zero before the reset ramp
  localparam int ReleaseCycles = 32;
  localparam int LeadCycles = 8;
  localparam int ResetCounts = 64;
  localparam int MidResetCycles = 32;
  localparam int SignalCounts = 1024;

  typedef enum logic [2:0] {
    IDLE,
    AUTO_ZERO,
    HOLD_R,
    RAMP_R,
    RESET_MID,
    HOLD_S,
    RAMP_S,
    DONE
  } phase_t;

  phase_t     phase;
  logic [5:0] timer;
  logic [9:0] count;
  logic [9:0] last_count;

  // column strobes
  logic clear;
  logic rearm;
  logic lead_end;
  logic counting;
  logic count_end;
  logic down;

  // reset synchroniser, asserted at once and released on a clock edge
  logic rst_meta_n;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // start and settle synchronisers
  // START reaches only its first flop, so an edge of START near a clock edge cannot split the
  // phase flops.
  logic start_meta;
  logic start_sync;
  logic settle_meta;
  logic settle_sync;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      start_meta  <= 1'b0;
      start_sync  <= 1'b0;
      settle_meta <= 1'b0;
      settle_sync <= 1'b0;
    end else begin
      start_meta  <= start;
      start_sync  <= start_meta;
      settle_meta <= settle;
      settle_sync <= settle_meta;
    end
  end

  assign last_count = phase == RAMP_R ? 10'(ResetCounts - 1) : 10'(SignalCounts - 1);

  // Each strobe is set one edge ahead of the cycle it marks, so the columns see it straight
  // from a flop across the whole row. The columns wait in auto-zero from reset and between
  // rows, so their gates never float before a row.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase     <= IDLE;
      timer     <= '0;
      count     <= '0;
      az        <= 1'b1;
      ramp_rst  <= 1'b1;
      hold      <= 1'b0;
      done      <= 1'b0;
      row_valid <= 1'b0;
      clear     <= 1'b0;
      rearm     <= 1'b0;
      lead_end  <= 1'b0;
      counting  <= 1'b0;
      count_end <= 1'b0;
      down      <= 1'b0;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE: begin
          if (start_sync) begin
            phase <= AUTO_ZERO;
            clear <= 1'b1;
            timer <= '0;
          end
        end

        AUTO_ZERO: begin
          if (timer == 6'(AutoZeroCycles - 1)) begin
            phase <= HOLD_R;
            clear <= 1'b0;
            az    <= 1'b0;
            timer <= '0;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        HOLD_R: begin
          if (timer == 6'(ReleaseCycles - 1)) begin
            phase    <= RAMP_R;
            ramp_rst <= 1'b0;
            down     <= 1'b1;
            timer    <= '0;
            count    <= '0;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        RAMP_R, RAMP_S: begin
          if (timer != 6'(LeadCycles)) begin
            timer    <= timer + 6'd1;
            lead_end <= timer == 6'(LeadCycles - 2);
            counting <= timer == 6'(LeadCycles - 1);
          end else if (count != last_count) begin
            count     <= count + 10'd1;
            count_end <= count == last_count - 10'd1;
          end else begin
            counting  <= 1'b0;
            count_end <= 1'b0;
            ramp_rst  <= 1'b1;
            timer     <= '0;
            if (phase == RAMP_R) begin
              phase <= RESET_MID;
              hold  <= 1'b1;
              rearm <= 1'b1;
              down  <= 1'b0;
            end else begin
              phase <= DONE;
              done  <= 1'b1;
            end
          end
        end

        RESET_MID: begin
          if (timer == 6'(MidResetCycles - 1)) begin
            phase <= HOLD_S;
            rearm <= 1'b0;
            timer <= '0;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        HOLD_S: begin
          if (timer != 6'(HoldCycles - 1)) begin
            timer <= timer + 6'd1;
          end else if (!settle_sync) begin
            phase    <= RAMP_S;
            hold     <= 1'b0;
            ramp_rst <= 1'b0;
            timer    <= '0;
            count    <= '0;
          end
        end

        // the columns copy their results at the edge that ends this cycle
        DONE: begin
          phase     <= IDLE;
          az        <= 1'b1;
          row_valid <= 1'b1;
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // column slices
  logic [10:0]        result [Columns];
  logic [Columns-1:0] under;
  logic [Columns-1:0] over;

  for (genvar i = 0; i < Columns; i++) begin : column
    inuslope_column_logic slice (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .cmp      (cmp[i]),
        .clear    (clear),
        .rearm    (rearm),
        .lead_end (lead_end),
        .counting (counting),
        .count_end(count_end),
        .down     (down),
        .capture  (done),
        .result   (result[i]),
        .under    (under[i]),
        .over     (over[i])
    );
  end

  // readout
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dout       <= '0;
      dout_under <= 1'b0;
      dout_over  <= 1'b0;
    end else if (int'(rd_col) < Columns) begin
      dout       <= result[rd_col];
      dout_under <= under[rd_col];
      dout_over  <= over[rd_col];
    end else begin
      dout       <= '0;
      dout_under <= 1'b0;
      dout_over  <= 1'b0;
    end
  end

endmodule

// The column slice shares the row's file, so the row is one source and the flow can still
// take the slice as its own top. The lint rule on file names is waived for it.
/* verilator lint_off DECLFILENAME */
module inuslope_column_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        clear,
    input  logic        rearm,
    input  logic        lead_end,
    input  logic        counting,
    input  logic        count_end,
    input  logic        down,
    input  logic        capture,
    output logic [10:0] result,
    output logic        under,
    output logic        over
);

  logic        cmp_meta;
  logic        cmp_sync;
  logic        latched;
  logic [10:0] count;
  logic        under_flag;
  logic        over_flag;

  // The strobes are registered in the row control and are high during the cycle whose closing
  // edge acts on them, so a column follows the code rule of inuslope_ctrl in each conversion.
  // The counter stops at the latching edge and at the last count, which leaves -code_R after
  // the reset conversion and code_S - code_R after the signal conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
      latched    <= 1'b0;
      count      <= '0;
      under_flag <= 1'b0;
      over_flag  <= 1'b0;
      result     <= '0;
      under      <= 1'b0;
      over       <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;

      if (clear) begin
        latched    <= 1'b0;
        count      <= '0;
        under_flag <= 1'b0;
        over_flag  <= 1'b0;
      end else if (rearm) begin
        latched <= 1'b0;
      end else if (lead_end) begin
        if (cmp_sync) begin
          latched    <= 1'b1;
          under_flag <= 1'b1;
        end
      end else if (counting && !latched) begin
        if (cmp_sync) latched <= 1'b1;
        else if (count_end) over_flag <= 1'b1;
        else if (down) count <= count - 11'd1;
        else count <= count + 11'd1;
      end

      // readout registers
      if (capture) begin
        result <= count;
        under  <= under_flag;
        over   <= over_flag;
      end
    end
  end

endmodule
/* verilator lint_on DECLFILENAME */
