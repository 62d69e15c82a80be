`timescale 1ns / 1fs

module row_tb #(
    parameter int Columns = 8
);

  localparam int SelectBits = $clog2(Columns);
  localparam real Period = 10.0;
  localparam int MaxCycles = 3000;
  localparam int AutoZeroCycles = 64;
  localparam int HoldCycles = 4;
  localparam int ReleaseCycles = 32;
  localparam int LeadCycles = 8;
  localparam int ResetCounts = 64;
  localparam int MidResetCycles = 32;
  localparam int SignalCounts = 1024;
  localparam int ResetRampCycles = LeadCycles + ResetCounts;
  localparam int SignalRampCycles = LeadCycles + SignalCounts;
  // START to START with START held: the row, done and one idle cycle
  localparam int BackToBackCycles = AutoZeroCycles + ReleaseCycles + ResetRampCycles +
      MidResetCycles + HoldCycles + SignalRampCycles + 2;
  // comparator delay after a crossing, in cycles
  localparam real CmpDelay = 0.37;

  typedef enum {
    PhaseIdle,
    PhaseAutoZero,
    PhaseHoldR,
    PhaseRampR,
    PhaseResetMid,
    PhaseHoldS,
    PhaseRampS,
    PhaseDone,
    PhaseIllegal
  } phase_t;

  typedef enum {
    StartOnce,
    StartHeld,
    StartPulsed,
    StartInPhase,
    StartTwoCycles,
    StartPending
  } start_pattern_t;

  typedef enum {
    SettleLow,
    SettleWindow,
    SettleAfterHold,
    SettleBeforeMid
  } settle_pattern_t;

  logic                       clk = 1'b0;
  logic                       rst_n = 1'b0;
  logic                       start = 1'b0;
  logic                       settle = 1'b0;
  logic [        Columns-1:0] cmp = '0;
  logic [     SelectBits-1:0] rd_col = '0;
  logic az, ramp_rst, hold, done, row_valid, dout_under, dout_over;
  logic [10:0] dout;

  inuslope_row #(.Columns(Columns)) dut (.*);

  always #5 clk = ~clk;

  // cases
  int failures = 0;
  int cases = 1;
  int failures_before = 0;
  string case_name = "idle after reset";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures += 1;
      $display("fail: %0s: %0s (t = %0t)", case_name, what, $realtime);
    end
  endtask

  task automatic close_case;
    $display("case %0s: %0s", case_name, failures == failures_before ? "pass" : "fail");
  endtask

  task automatic open_case(input string name);
    close_case();
    cases += 1;
    case_name = name;
    failures_before = failures;
  endtask

  // behavioural columns
  // Column i crosses its reset level pedestal[i] cycles after the ramp-start edge and its
  // signal level level[i] LSB later (one LSB is one cycle of ramp). Its cmp rises CmpDelay
  // after the crossing and falls when the ramp is reset.
  real pedestal[Columns];
  real level[Columns];
  bit  signal_ramp = 1'b0;

  always @(posedge az) signal_ramp = 1'b0;
  always @(posedge hold) signal_ramp = 1'b1;

  // an input far above the reset level crosses at the ramp's start
  function automatic real crossing(input int i, input bit signal);
    real t;
    t = pedestal[i] + CmpDelay + (signal ? level[i] : 0.0);
    return t < 0.05 ? 0.05 : t;
  endfunction

  for (genvar i = 0; i < Columns; i++) begin : column
    real delay;

    always @(negedge ramp_rst) begin
      delay = crossing(i, signal_ramp) * Period;
      fork
        #(delay) cmp[i] = 1'b1;
        @(posedge ramp_rst);
      join_any
      disable fork;
    end

    always @(posedge ramp_rst) cmp[i] = 1'b0;
  end

  // reference: a cmp rise t cycles after the ramp-start edge gives code floor(t) + 2 - LeadCycles,
  // UNDER below 0, and OVER above the last count, where the code is the last count
  task automatic code_rule(input real t, input int counts, output int code, output bit under,
                           output bit over);
    int ideal;
    check(t - $floor(t) > 0.02 && t - $floor(t) < 0.98, "bench crossing too close to an edge");
    ideal = $rtoi($floor(t)) + 2 - LeadCycles;
    under = ideal < 0;
    over  = ideal > counts - 1;
    code  = under ? 0 : over ? counts - 1 : ideal;
  endtask

  // expected readout of the row in flight, and of the row in the readout registers
  int pending_result[Columns];
  bit pending_under [Columns];
  bit pending_over  [Columns];
  int held_result   [Columns];
  bit held_under    [Columns];
  bit held_over     [Columns];
  bit held_read     [Columns];
  bit held_valid = 1'b0;

  task automatic expect_row;
    int code_r, code_s;
    bit under_r, under_s, over_r, over_s;
    for (int i = 0; i < Columns; i++) begin
      code_rule(crossing(i, 0), ResetCounts, code_r, under_r, over_r);
      code_rule(crossing(i, 1), SignalCounts, code_s, under_s, over_s);
      pending_result[i] = code_s - code_r;
      pending_under[i]  = under_r || under_s;
      pending_over[i]   = over_r || over_s;
    end
  endtask

  task automatic clear_held;
    held_valid = 1'b0;
    for (int i = 0; i < Columns; i++) begin
      held_result[i] = 0;
      held_under[i]  = 1'b0;
      held_over[i]   = 1'b0;
      held_read[i]   = 1'b0;
    end
  endtask

  // sampling
  // Every wait of the bench is a step to the next falling edge. A step checks that every output
  // is known, checks dout against the column that rd_col selected one edge earlier, takes in a
  // capture at the edge that ended DONE, and moves rd_col on to the next column.
  int edges = 0;
  bit capture_due = 1'b0;
  int read_col = 0;

  task automatic step;
    logic [17:0] outputs;
    logic [10:0] dout_now;
    @(negedge clk);
    edges += 1;

    // Icarus misjudges $isunknown on a concatenation written in the call, so it reads a vector
    outputs = {az, ramp_rst, hold, done, row_valid, dout_under, dout_over, dout};
    check(!$isunknown(outputs), "unknown output");

    check(dout === 11'(held_result[read_col]) && dout_under === held_under[read_col] &&
          dout_over === held_over[read_col],
          $sformatf("column %0d reads %0d under %b over %b, not %0d under %b over %b", read_col,
                    $signed(dout), dout_under, dout_over, held_result[read_col],
                    held_under[read_col], held_over[read_col]));
    held_read[read_col] = 1'b1;

    if (capture_due) begin
      if (held_valid)
        foreach (held_read[i]) check(held_read[i], $sformatf("column %0d never read", i));
      for (int i = 0; i < Columns; i++) begin
        held_result[i] = pending_result[i];
        held_under[i]  = pending_under[i];
        held_over[i]   = pending_over[i];
        held_read[i]   = 1'b0;
      end
      held_valid = 1'b1;
    end
    check(row_valid === held_valid, $sformatf("row_valid %b", row_valid));
    capture_due = done;

    read_col = (read_col + 1) % Columns;
    rd_col = SelectBits'(read_col);
    dout_now = dout;
    #1 check(dout === dout_now, "dout followed rd_col without a clock edge");
  endtask

  // readout registers move only at the edge that ends DONE, or in reset
  int register_changes = 0;

  for (genvar i = 0; i < Columns; i++) begin : monitor
    always @(dut.column[i].slice.result, dut.column[i].slice.under, dut.column[i].slice.over)
    begin
      if (rst_n === 1'b1) begin
        register_changes += 1;
        check(capture_due, $sformatf("readout register of column %0d changed outside DONE", i));
      end
    end
  end

  // cleared columns, on request
  event columns_cleared;

  for (genvar i = 0; i < Columns; i++) begin : cleared
    always @(columns_cleared)
      check(dut.column[i].slice.count == 0 && !dut.column[i].slice.latched &&
            !dut.column[i].slice.under_flag && !dut.column[i].slice.over_flag &&
            dut.column[i].slice.result == 0 && !dut.column[i].slice.under &&
            !dut.column[i].slice.over, $sformatf("column %0d not cleared", i));
  end

  // START as the control sees it, two edges late
  // start_taken is the value that the phase flops took at the last rising edge.
  logic start_meta_model = 1'b0;
  logic start_sync_model = 1'b0;
  logic start_taken = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta_model <= 1'b0;
      start_sync_model <= 1'b0;
      start_taken      <= 1'b0;
    end else begin
      start_taken      <= start_sync_model;
      start_sync_model <= start_meta_model;
      start_meta_model <= start;
    end
  end

  function automatic bit start_pending;
    return start_meta_model || start_sync_model;
  endfunction

  // rows
  // phase decode from the outputs: (az, ramp_rst, hold, done)
  // IDLE and AUTO_ZERO drive the same outputs, since the columns wait in auto-zero, and the
  // synchronised START tells them apart.
  function automatic phase_t decode(input phase_t last, input int hold_cycles);
    case ({az, ramp_rst, hold, done})
      4'b1100: begin
        if (last == PhaseAutoZero || (last == PhaseIdle && start_taken)) return PhaseAutoZero;
        return PhaseIdle;
      end
      4'b0100: return PhaseHoldR;
      4'b0000: return last <= PhaseRampR ? PhaseRampR : PhaseRampS;
      4'b0110: return hold_cycles <= MidResetCycles ? PhaseResetMid : PhaseHoldS;
      4'b0101: return PhaseDone;
      default: return PhaseIllegal;
    endcase
  endfunction

  function automatic string phase_label(input phase_t phase);
    case (phase)
      PhaseIdle:     return "IDLE";
      PhaseAutoZero: return "AUTO_ZERO";
      PhaseHoldR:    return "HOLD_R";
      PhaseRampR:    return "RAMP_R";
      PhaseResetMid: return "RESET_MID";
      PhaseHoldS:    return "HOLD_S";
      PhaseRampS:    return "RAMP_S";
      PhaseDone:     return "DONE";
      default:       return "no phase";
    endcase
  endfunction

  // SETTLE high at the edge that ends hold cycle h when settle_from <= h < settle_until, with
  // hold cycles counted from the start of RESET_MID. HOLD_S sees it two edges late and ends at
  // the first edge from its own fourth on that finds it low.
  function automatic int expected_hold_s(input int settle_from, input int settle_until);
    int h;
    for (int j = HoldCycles; j < MaxCycles; j++) begin
      h = MidResetCycles + j - 2;
      if (!(h >= settle_from && h < settle_until)) return j;
    end
    return -1;
  endfunction

  int counts[PhaseIllegal+1];
  int started_at = 0;
  int row_cycles = 0;
  int waited = 0;

  // Drives one row from idle, or from the idle cycle after a row with START held, sampling
  // every falling edge until the first idle cycle after DONE. A window SETTLE rises in hold
  // cycle settle_from (0 for the whole row) and falls in hold cycle settle_until. With
  // reset_in given, RST_N falls in cycle reset_cycle of that phase and the row ends there.
  // StartPending raises no START and runs the row that a START still in the synchroniser
  // starts. A START raised start_skew_ps after a rising edge (negative: before it) shows the
  // edge at which the synchroniser takes it.
  task automatic run_row(input start_pattern_t pattern = StartOnce,
                         input phase_t start_in = PhaseIdle,
                         input settle_pattern_t settle_pattern = SettleLow,
                         input int settle_from = 0, input int settle_until = 0,
                         input phase_t reset_in = PhaseIdle, input int reset_cycle = 0,
                         input bit skewed = 1'b0, input int start_skew_ps = 0);
    phase_t last, now;
    int hold_cycles;
    int hold_s_expected;
    int wait_expected;

    expect_row();
    foreach (counts[i]) counts[i] = 0;
    last = PhaseIdle;
    hold_cycles = 0;
    hold_s_expected = settle_pattern == SettleWindow ?
        expected_hold_s(settle_from, settle_until) : HoldCycles;
    settle = settle_pattern == SettleWindow && settle_from == 0;
    // from idle with START low at both synchroniser flops, the row starts on the third
    // rising edge
    wait_expected = start_pending() || pattern == StartPending ? -1 : 2;
    waited = 0;
    if (skewed) begin
      // a step returns 1 ns after a falling edge; on to the next rising edge, then the skew
      #(Period / 2 - 1.0 + start_skew_ps * 0.001);
      if (start_skew_ps > 0) wait_expected = 3;
      if (start_skew_ps == 0) wait_expected = -2;
    end
    if (pattern != StartPending) start = 1'b1;

    for (row_cycles = 0; row_cycles < MaxCycles; row_cycles++) begin
      step();
      if (hold) hold_cycles += 1;
      now = decode(last, hold_cycles);
      check(now != PhaseIllegal, $sformatf("outputs %b in no phase",
                                           {az, ramp_rst, hold, done}));
      if (now != last && now != PhaseIllegal)
        check(now == last + 1 || (last == PhaseDone && now == PhaseIdle),
              $sformatf("%0s after %0s", phase_label(now), phase_label(last)));
      if (now == PhaseIdle && last == PhaseDone) break;
      if (now == PhaseIdle) begin
        waited += 1;
        check(waited <= 3, "START not taken within three edges");
      end else begin
        if (last == PhaseIdle) started_at = edges;
        counts[now] += 1;
      end
      last = now;

      if (now != PhaseIdle && now == reset_in && counts[now] == reset_cycle) begin
        reset_now();
        return;
      end

      case (settle_pattern)
        SettleWindow: begin
          if (settle_from > 0 && hold && hold_cycles == settle_from) settle = 1'b1;
          else if (settle && hold_cycles >= settle_until) settle = 1'b0;
        end
        SettleAfterHold: settle = now == PhaseRampS || now == PhaseDone;
        SettleBeforeMid: settle = now >= PhaseAutoZero && now <= PhaseRampR;
        default:         settle = 1'b0;
      endcase

      case (pattern)
        StartHeld:      start = 1'b1;
        StartPulsed:    start = row_cycles % 7 == 3;
        StartInPhase:   start = now == start_in;
        StartTwoCycles: start = row_cycles == 0;
        default:        start = 1'b0;
      endcase
    end
    if (pattern != StartHeld) start = 1'b0;
    settle = 1'b0;

    check(row_cycles < MaxCycles, "row never finished");
    // an unknown wait (-1) is at most the synchroniser's two edges; at the edge itself (-2)
    // either of its two edges may take START
    if (wait_expected >= 0)
      check(waited == wait_expected, $sformatf("START taken after %0d idle cycles, not %0d",
                                               waited, wait_expected));
    else if (wait_expected == -1)
      check(waited <= 2, $sformatf("START taken after %0d idle cycles", waited));
    else
      check(waited == 2 || waited == 3, $sformatf("START taken after %0d idle cycles", waited));
    check(counts[PhaseAutoZero] == AutoZeroCycles,
          $sformatf("AUTO_ZERO %0d cycles", counts[PhaseAutoZero]));
    check(counts[PhaseHoldR] == ReleaseCycles,
          $sformatf("HOLD_R %0d cycles", counts[PhaseHoldR]));
    check(counts[PhaseRampR] == ResetRampCycles,
          $sformatf("RAMP_R %0d cycles", counts[PhaseRampR]));
    check(counts[PhaseResetMid] + counts[PhaseHoldS] == MidResetCycles + hold_s_expected,
          $sformatf("hold %0d cycles, not %0d", counts[PhaseResetMid] + counts[PhaseHoldS],
                    MidResetCycles + hold_s_expected));
    check(counts[PhaseRampS] == SignalRampCycles,
          $sformatf("RAMP_S %0d cycles", counts[PhaseRampS]));
    check(counts[PhaseDone] == 1, $sformatf("DONE %0d cycles", counts[PhaseDone]));
  endtask

  // RST_N falls between edges and holds for three cycles
  task automatic reset_now;
    #2 rst_n = 1'b0;
    start  = 1'b0;
    settle = 1'b0;
    clear_held();
    capture_due = 1'b0;
    #1 check_cleared();
    repeat (3) step();
    check_cleared();
    rst_n = 1'b1;
  endtask

  task automatic check_cleared;
    check(ramp_rst && az && !hold && !done, "phase outputs not in reset");
    check(!row_valid && dout == 0 && !dout_under && !dout_over, "readout not cleared");
    ->columns_cleared;
  endtask

  task automatic check_idle(input int idle_cycles);
    repeat (idle_cycles) begin
      step();
      check({az, ramp_rst, hold, done} == 4'b1100 && !start_taken, "not idle");
    end
  endtask

  // enough steps for the sweep to read every column of the last row
  task automatic read_out;
    repeat (Columns + 2) step();
    foreach (held_read[i]) check(held_read[i], $sformatf("column %0d never read", i));
  endtask

  task automatic set_column(input int i, input real reset_cycles, input real input_lsb);
    pedestal[i] = reset_cycles;
    level[i]    = input_lsb;
  endtask

  task automatic set_flat(input real reset_cycles, input real input_lsb);
    for (int i = 0; i < Columns; i++) set_column(i, reset_cycles, input_lsb);
  endtask

  task automatic set_distinct;
    for (int i = 0; i < Columns; i++) set_column(i, 10.25 + i % 37, (3 * i) % 1000 + 0.5);
  endtask

  // normal rows
  task automatic normal_rows;
    open_case("flat row");
    set_flat(20.25, 300.5);
    run_row();
    read_out();

    open_case("end columns differ from the rest");
    set_flat(20.25, 300.5);
    set_column(0, 8.25, 700.5);
    set_column(Columns - 1, 40.5, 12.25);
    run_row();
    read_out();

    open_case("every column read through rd_col, one cycle late");
    set_distinct();
    run_row();
    read_out();

    // the last column reaches the lowest result without a flag
    open_case("negative results, inputs above the reset level");
    for (int i = 0; i < Columns; i++) set_column(i, 40.25, -(i % 30) - 0.5);
    set_column(Columns - 1, 69.25, -62.75);
    run_row();
    read_out();
  endtask

  task automatic flag_rows;
    open_case("under in S");
    for (int i = 0; i < Columns; i++)
      case (i % 5)
        0: set_column(i, 10.25, -8.5);
        1: set_column(i, 20.25, -14.5);
        2: set_column(i, 20.25, -14.75);
        3: set_column(i, 10.25, -40.5);
        default: set_column(i, 30.25, 100.5);
      endcase
    run_row();
    read_out();

    open_case("under in R");
    for (int i = 0; i < Columns; i++)
      case (i % 5)
        0: set_column(i, 2.25, 100.5);
        1: set_column(i, 5.25, 100.5);
        2: set_column(i, 5.75, 100.5);
        3: set_column(i, 2.25, -1.5);
        default: set_column(i, 20.25, 10.5);
      endcase
    run_row();
    read_out();

    open_case("over in S");
    for (int i = 0; i < Columns; i++)
      case (i % 4)
        0: set_column(i, 20.25, 1100.5);
        1: set_column(i, 20.25, 1009.5);
        2: set_column(i, 20.25, 1008.5);
        default: set_column(i, 2.25, 1100.5);
      endcase
    run_row();
    read_out();

    open_case("over in R");
    for (int i = 0; i < Columns; i++)
      case (i % 4)
        0: set_column(i, 75.25, 100.5);
        1: set_column(i, 70.25, 100.5);
        2: set_column(i, 69.25, 100.5);
        default: set_column(i, 20.25, 50.5);
      endcase
    run_row();
    read_out();
  endtask

  // START ignored
  // START in the last two cycles of a row reaches the control in idle and starts the next.
  task automatic start_during(input string name, input start_pattern_t pattern,
                              input phase_t start_in = PhaseIdle);
    open_case(name);
    set_distinct();
    run_row(pattern, start_in);
    if (start_pending()) begin
      set_flat(20.25, 300.5);
      run_row(StartPending);
    end
    check_idle(20);
    read_out();
  endtask

  task automatic start_ignored;
    start_during("START pulsed every 7 cycles", StartPulsed);
    start_during("START high for two cycles", StartTwoCycles);
    start_during("START held through AUTO_ZERO", StartInPhase, PhaseAutoZero);
    start_during("START held through HOLD_R", StartInPhase, PhaseHoldR);
    start_during("START held through RAMP_R", StartInPhase, PhaseRampR);
    start_during("START held through RESET_MID", StartInPhase, PhaseResetMid);
    start_during("START held through HOLD_S", StartInPhase, PhaseHoldS);
    start_during("START held through RAMP_S", StartInPhase, PhaseRampS);
    start_during("START in the DONE cycle", StartInPhase, PhaseDone);
  endtask

  // START held
  task automatic back_to_back;
    int previous_start;

    // START raised in the DONE cycle reaches the control two edges later, so the next row
    // starts one cycle later than with START held
    open_case("START in the DONE cycle and the idle cycle after");
    set_flat(20.25, 300.5);
    run_row(StartInPhase, PhaseDone);
    previous_start = started_at;
    set_distinct();
    run_row();
    check(started_at - previous_start == BackToBackCycles + 1,
          $sformatf("second row started %0d cycles after the first",
                    started_at - previous_start));
    check_idle(20);
    read_out();

    open_case("START held, the row before read out while the next converts");
    for (int row = 0; row < 4; row++) begin
      case (row)
        0: set_flat(30.25, 500.5);
        1: set_distinct();
        2: for (int i = 0; i < Columns; i++) set_column(i, 40.25, -(i % 30) - 0.5);
        default: set_flat(2.25, 1100.5);
      endcase
      run_row(StartHeld);
      if (row > 0)
        check(started_at - previous_start == BackToBackCycles,
              $sformatf("row %0d started %0d cycles after the one before", row + 1,
                        started_at - previous_start));
      previous_start = started_at;
    end
    // START dropped after DONE is still in the synchroniser and starts one more row
    start = 1'b0;
    check(start_pending(), "START held through DONE not in the synchroniser");
    set_flat(20.25, 300.5);
    run_row(StartPending);
    check_idle(20);
    read_out();
  endtask

  task automatic registers_at_done;
    int changes_before;
    open_case("readout registers change only at DONE");
    changes_before = register_changes;
    set_flat(25.25, 200.5);
    run_row(StartHeld);
    set_distinct();
    run_row();
    check_idle(20);
    read_out();
    check(register_changes > changes_before, "no register change seen");
  endtask

  // RST_N low in a row
  task automatic reset_during(input phase_t phase, input int cycle);
    open_case($sformatf("RST_N low in %0s cycle %0d, then a row", phase_label(phase), cycle));
    set_distinct();
    run_row(StartOnce, PhaseIdle, SettleLow, 0, 0, phase, cycle);
    check(row_cycles < MaxCycles && counts[phase] == cycle, "reset phase never reached");
    check_idle(20);

    set_flat(20.25, 300.5);
    set_column(0, 8.25, 700.5);
    run_row();
    read_out();
  endtask

  task automatic reset_cases;
    reset_during(PhaseAutoZero, 1);
    reset_during(PhaseAutoZero, 30);
    reset_during(PhaseHoldR, 2);
    reset_during(PhaseRampR, 5);
    reset_during(PhaseRampR, 40);
    reset_during(PhaseResetMid, 10);
    reset_during(PhaseHoldS, 2);
    reset_during(PhaseRampS, 600);
    reset_during(PhaseDone, 1);

    open_case("RST_N low in idle with a row held, then a row");
    check(row_valid, "no row held before the reset");
    reset_now();
    check_idle(20);
    set_distinct();
    run_row();
    read_out();
  endtask

  // SETTLE
  task automatic settle_case(input string name, input settle_pattern_t pattern,
                             input int settle_from = 0, input int settle_until = 0);
    open_case(name);
    set_distinct();
    run_row(StartOnce, PhaseIdle, pattern, settle_from, settle_until);
    read_out();
  endtask

  task automatic settle_extends_hold;
    settle_case("SETTLE from START to hold cycle 40", SettleWindow, 0, 40);
    settle_case("SETTLE from START to hold cycle 150", SettleWindow, 0, 150);
    settle_case("SETTLE from RESET_MID cycle 20 to hold cycle 34", SettleWindow, 20, 34);
    settle_case("SETTLE from RESET_MID cycle 20 to hold cycle 35", SettleWindow, 20, 35);
    settle_case("SETTLE from HOLD_S cycle 2 to hold cycle 40", SettleWindow, 34, 40);
    settle_case("SETTLE from HOLD_S cycle 3 into RAMP_S", SettleWindow, 35, MaxCycles);
    settle_case("SETTLE only after hold has ended", SettleAfterHold);
    settle_case("SETTLE through AUTO_ZERO, HOLD_R and RAMP_R", SettleBeforeMid);
  endtask

  // START raised at a rising edge, 1 ps before it and 1 ps after it, and held until the row
  // starts: the edge that takes it may differ, the row may not
  task automatic start_at_edges;
    for (int skew_ps = -1; skew_ps <= 1; skew_ps++) begin
      open_case($sformatf("START raised %0d ps from a rising edge", skew_ps));
      set_distinct();
      run_row(StartInPhase, PhaseIdle, SettleLow, 0, 0, PhaseIdle, 0, 1'b1, skew_ps);
      check_idle(20);
      read_out();
    end
  endtask

  initial begin
    clear_held();
    set_flat(20.25, 300.5);
    repeat (3) step();
    rst_n = 1'b1;
    step();
    check_idle(5);
    check(!row_valid && dout == 0, "readout not clear after reset");

    normal_rows();
    flag_rows();
    start_ignored();
    start_at_edges();
    back_to_back();
    registers_at_done();
    reset_cases();
    settle_extends_hold();
    close_case();

    $display("columns = %0d", Columns);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
