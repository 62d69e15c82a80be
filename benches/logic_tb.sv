`timescale 1ns / 1fs

module logic_tb;

  localparam real Lsb = 0.8 / 1024;
  localparam int MaxCycles = 1200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       settle = 1'b0;
  real        vsig = 0.0;
  logic [5:0] trim = '0;
  logic az, ramp_rst, hold, valid, done, under, over, cmp;
  logic [9:0] code;

  inuslope_model adc (.*);

  always #5 clk = ~clk;

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures += 1;
      $display("fail: %0s (t = %0t)", what, $realtime);
    end
  endtask

  // phases seen by the last conversion
  int az_cycles, hold_cycles, ramp_cycles, done_cycles, cycles;
  bit valid_at_ramp_start;

  // Drives one conversion from idle and samples every negedge until the
  // cycle after done. settle stays high until hold has lasted settle_hold
  // cycles. START pulses all through the conversion with poke 1, and stays
  // high with poke 2.
  task automatic convert(input real level, input int settle_hold, input int poke);
    vsig = level;
    az_cycles = 0;
    hold_cycles = 0;
    ramp_cycles = 0;
    done_cycles = 0;
    valid_at_ramp_start = 0;
    settle = settle_hold > 0;

    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    for (cycles = 0; cycles < MaxCycles; cycles++) begin
      if (az) az_cycles += 1;
      if (hold) hold_cycles += 1;
      if (!ramp_rst) ramp_cycles += 1;
      if (done) done_cycles += 1;
      if (ramp_cycles == 1) valid_at_ramp_start = valid;
      check(!(az && hold) && !(az && !ramp_rst) && !(hold && !ramp_rst), "phases overlap");
      check(!(done && !ramp_rst), "done during the ramp");
      if (az) check(!valid, "valid during auto-zero");
      if (done_cycles > 0 && !done) break;
      if (settle && hold_cycles >= settle_hold) settle = 1'b0;
      if (poke == 1) start = cycles % 7 == 3;
      if (poke == 2) start = 1'b1;
      @(negedge clk);
    end
    start  = 1'b0;
    settle = 1'b0;
    check(cycles < MaxCycles, "conversion never finished");
  endtask

  task automatic check_phases(input int hold_expected, input string name);
    check(az_cycles == 64, $sformatf("%0s: auto-zero %0d cycles", name, az_cycles));
    check(hold_cycles == hold_expected, $sformatf("%0s: hold %0d cycles", name, hold_cycles));
    check(ramp_cycles == 1024, $sformatf("%0s: ramp %0d cycles", name, ramp_cycles));
    check(done_cycles == 1, $sformatf("%0s: done %0d cycles", name, done_cycles));
  endtask

  task automatic check_result(input int code_expected, input bit under_expected,
                              input bit over_expected, input string name);
    check(valid === 1'b1, $sformatf("%0s: valid low", name));
    check(code === 10'(code_expected), $sformatf("%0s: code %0d, not %0d", name, code,
                                                 code_expected));
    check(under === under_expected, $sformatf("%0s: under %b", name, under));
    check(over === over_expected, $sformatf("%0s: over %b", name, over));
  endtask

  task automatic check_idle(input int idle_cycles, input string name);
    for (int i = 0; i < idle_cycles; i++) begin
      check(!az && ramp_rst && !hold && !done, $sformatf("%0s: not idle", name));
      @(negedge clk);
    end
  endtask

  task automatic check_cleared(input string name);
    check(!az && ramp_rst && !hold && !done, $sformatf("%0s: phase outputs", name));
    check(!valid && !under && !over && code == 0, $sformatf("%0s: result outputs", name));
  endtask

  // ideal parameters: a crossing x LSB below the reset level gives floor(x) + 2
  function automatic int ideal_code(input real x);
    return $rtoi($floor(x)) + 2;
  endfunction

  task automatic normal_conversions;
    real inputs[6] = '{0.5, 100.5, 341.25, 511.5, 682.75, 1000.5};
    foreach (inputs[i]) begin
      convert(inputs[i] * Lsb, 0, 0);
      check_phases(4, "normal");
      check_result(ideal_code(inputs[i]), 0, 0, $sformatf("input %.2f LSB", inputs[i]));
      @(negedge clk);
    end
  endtask

  task automatic result_held;
    logic [9:0] held;
    convert(100.5 * Lsb, 0, 0);
    held = code;
    repeat (50) begin
      check(valid && code == held, "result not held in idle");
      @(negedge clk);
    end
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(az && !valid, "valid not cleared by start");
    for (int i = 0; i < MaxCycles && !done; i++) @(negedge clk);
    @(negedge clk);
  endtask

  task automatic level_latch;
    // input above the reset level: cmp high from hold
    convert(-5.0 * Lsb, 0, 0);
    check_phases(4, "under");
    check_result(0, 1, 0, "under");
    check(valid_at_ramp_start, "under: valid late");
    @(negedge clk);

    // cmp forced high late in hold, after 1.5, 2.5 and 3.5 of the 4 cycles
    level_latch_forced(15.0, 0, 1);
    level_latch_forced(25.0, 0, 0);
    level_latch_forced(35.0, 1, 0);
  endtask

  task automatic level_latch_forced(input real delay_ns, input int code_expected,
                                    input bit under_expected);
    fork
      begin
        @(negedge az);
        #(delay_ns) force adc.cmp = 1'b1;
      end
    join_none
    convert(700.5 * Lsb, 0, 0);
    release adc.cmp;
    check_phases(4, "forced cmp");
    check_result(code_expected, under_expected, 0,
                 $sformatf("cmp high %.0f ns into hold", delay_ns));
    @(negedge clk);
  endtask

  task automatic overrange;
    convert(1021.5 * Lsb, 0, 0);
    check_result(1023, 0, 0, "last code");
    @(negedge clk);
    convert(1022.5 * Lsb, 0, 0);
    check_result(1023, 0, 1, "just over");
    @(negedge clk);
    convert(1100.0 * Lsb, 0, 0);
    check_phases(4, "over");
    check_result(1023, 0, 1, "over");
    @(negedge clk);
  endtask

  task automatic start_ignored;
    convert(200.5 * Lsb, 0, 1);
    check_phases(4, "start pulsed");
    check_result(ideal_code(200.5), 0, 0, "start pulsed");
    check_idle(20, "after start pulsed");
    convert(200.5 * Lsb, 0, 2);
    check_phases(4, "start held");
    check_result(ideal_code(200.5), 0, 0, "start held");
    check_idle(20, "after start held");
  endtask

  task automatic settle_extends_hold;
    // settle passes a two-flop synchroniser, so hold outlasts it by two cycles
    convert(300.5 * Lsb, 10, 0);
    check_phases(12, "settle for 10");
    check_result(ideal_code(300.5), 0, 0, "settle for 10");
    @(negedge clk);
    convert(300.5 * Lsb, 2, 0);
    check_phases(4, "settle for 2");
    check_result(ideal_code(300.5), 0, 0, "settle for 2");
    @(negedge clk);
  endtask

  // RST_N falls between edges, after a number of cycles from start
  task automatic reset_during(input int after_cycles, input string name);
    vsig  = 100.5 * Lsb;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (after_cycles) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check_cleared(name);
    repeat (3) @(negedge clk);
    check_cleared(name);
    rst_n = 1'b1;
    check_idle(20, name);

    convert(100.5 * Lsb, 0, 0);
    check_phases(4, {name, ", then a conversion"});
    check_result(ideal_code(100.5), 0, 0, {name, ", then a conversion"});
    @(negedge clk);
  endtask

  task automatic reset_cases;
    reset_during(30, "reset in auto-zero");
    reset_during(66, "reset in hold");
    reset_during(700, "reset in the ramp after the latch");
    reset_during(1092, "reset in done");
    convert(100.5 * Lsb, 0, 0);
    #2 rst_n = 1'b0;
    #1 check_cleared("reset in idle");
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check_idle(5, "after reset");

    normal_conversions();
    result_held();
    level_latch();
    overrange();
    start_ignored();
    settle_extends_hold();
    reset_cases();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
