// susmon_ctrl_reset_tb: asynchronous resets in every state under random inputs; counts X and Z outputs.
`timescale 1ns / 1ps

module susmon_ctrl_reset_tb;

  // Fixed seed of the xorshift32 stream: every run draws the same times.
  localparam int unsigned SEED = 32'h5e7c_a11b;
  // Bound on each scenario's wait, in clocks (its state is reached in a few hundred).
  localparam int WAIT_BOUND = 20000;
  localparam int ROUNDS = 4;

  logic clk = 1'b0, rst_n = 1'b1, range_req, rdy;
  wire f1, s1, f2, s2, valid, range_ack;

  susmon_ctrl dut (.*);

  // 50 MHz, first rising edge at 10 ns.
  always #10 clk = ~clk;

  int unsigned state = SEED;
  function automatic int unsigned next();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction
  // A whole number from lo to hi.
  function automatic longint rnd(longint lo, longint hi);
    return lo + longint'(next() % (hi - lo + 1));
  endfunction
  task automatic wait_ps(longint ps);
    #(ps * 1.0e-3);
  endtask

  // ---- Counting: every output at both clock edges and 1 ps after each assertion of rst_n ----
  bit     armed = 1'b0;  // set at the first assertion: before it the registers have no state
  longint samples = 0, unknown_outputs = 0, reset_checks = 0, reset_state_errors = 0;
  int     resets = 0, resets_in_sequence = 0, resets_in_settle = 0, resets_while_valid = 0;
  int     resets_in_startup = 0, short_resets = 0;

  task automatic sample_outputs();
    logic [5:0] o;
    o = {f1, s1, f2, s2, valid, range_ack};
    for (int i = 0; i < 6; i++) begin
      samples++;
      if (o[i] !== 1'b0 && o[i] !== 1'b1) unknown_outputs++;
    end
  endtask

  // While rst_n is low every switch is on (the overlap) and valid is low.
  task automatic check_reset_state();
    reset_checks++;
    if ({f1, s1, f2, s2, valid} !== 5'b11110) begin
      reset_state_errors++;
      if (reset_state_errors <= 10)
        $display("reset state wrong at %0t ps: f1 s1 f2 s2 valid = %b%b%b%b %b", $time, f1, s1, f2, s2,
                 valid);
    end
  endtask

  // 1 ps after an edge: the edge's nonblocking updates are done and no other event has come.
  always @(clk)
    if (armed) begin
      #0.001;
      sample_outputs();
      if (!rst_n) check_reset_state();
    end

  always @(negedge rst_n) begin
    armed = 1'b1;
    #0.001;
    sample_outputs();
    check_reset_state();
  end

  // ---- Asynchronous inputs: each toggles at random times, off the clock grid ----
  initial begin
    range_req = next() % 2;
    forever begin
      wait_ps(rnd(40_000, 9_000_000));
      range_req = ~range_req;
      // now and then a pulse shorter than a clock
      if (next() % 4 == 0) begin
        wait_ps(rnd(500, 15_000));
        range_req = ~range_req;
      end
    end
  end

  initial begin
    rdy = next() % 2;
    forever begin
      if (rdy) wait_ps(rnd(1_000_000, 16_000_000));
      else wait_ps(rnd(3_000, 2_000_000));
      rdy = ~rdy;
    end
  end

  // ---- Resets ----
  localparam logic [2:0] WAIT = 3'd1, SETTLE = 3'd4;

  // Assert rst_n now and release it after hold_ps.
  task automatic pulse_reset(longint hold_ps);
    resets++;
    rst_n = 1'b0;
    wait_ps(hold_ps);
    rst_n = 1'b1;
  endtask

  // Poll a condition at falling clock edges (mid-clock: the state is stable there).
  task automatic wait_until(input int kind, input string what);
    int n;
    bit hit;
    for (n = 0; n < WAIT_BOUND; n++) begin
      @(negedge clk);
      case (kind)
        0: hit = (dut.step == WAIT);
        1: hit = (dut.step == SETTLE);
        2: hit = (valid === 1'b1);
        3: hit = (dut.rdy_s === 1'b1) && (dut.started === 1'b0) && (dut.scnt > 10);
        default: hit = 1'b0;
      endcase
      if (hit) return;
    end
    $fatal(1, "scenario not reached in %0d clocks: %s", WAIT_BOUND, what);
  endtask

  initial begin
    // before the first reset the inputs already move and the registers are unknown
    wait_ps(rnd(30_000, 90_000));
    pulse_reset(rnd(25_000, 120_000));
    for (int round = 0; round < ROUNDS; round++) begin
      // in a range change: the wait, the sense step or the force step, between clock edges
      wait_until(0, "a range change");
      repeat (rnd(0, dut.WAIT_COUNT + 2)) @(negedge clk);
      wait_ps(rnd(100, 9_900));
      if (dut.step >= 3'd1 && dut.step <= 3'd3) resets_in_sequence++;
      pulse_reset(rnd(1_000, 200_000));

      // during the settle count
      wait_until(1, "the settle count");
      repeat (rnd(1, dut.SETTLE_COUNT - 10)) @(negedge clk);
      wait_ps(rnd(100, 19_900));
      if (dut.step == SETTLE) resets_in_settle++;
      pulse_reset(rnd(1_000, 200_000));

      // with valid high
      repeat (rnd(0, 40)) @(negedge clk);
      wait_until(2, "valid high");
      wait_ps(rnd(100, 9_900));
      if (valid === 1'b1) resets_while_valid++;
      pulse_reset(rnd(1_000, 400_000));

      // during the start-up count
      wait_until(3, "the start-up count");
      wait_ps(rnd(100, 9_900));
      if (dut.rdy_s === 1'b1 && dut.started === 1'b0) resets_in_startup++;
      pulse_reset(rnd(1_000, 60_000));

      // a pulse shorter than a clock, at a random time
      wait_ps(rnd(200_000, 3_000_000));
      short_resets++;
      pulse_reset(rnd(300, 15_000));
    end
    repeat (500) @(negedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $display("reset_state_errors = %0d", reset_state_errors);
    $display("reset_checks = %0d", reset_checks);
    $display("resets = %0d", resets);
    $display("resets_in_sequence = %0d", resets_in_sequence);
    $display("resets_in_settle = %0d", resets_in_settle);
    $display("resets_while_valid = %0d", resets_while_valid);
    $display("resets_in_startup = %0d", resets_in_startup);
    $display("short_resets = %0d", short_resets);
    $display("reset test complete");
    $finish;
  end

endmodule
