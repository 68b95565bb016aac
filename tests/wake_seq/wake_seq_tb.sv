// wake_seq_tb: the self-checking Icarus bench of wake_seq.
`timescale 1ns / 1ps
`default_nettype none

module wake_seq_tb;

  localparam real TCLK = 1.0e9 / 32768.0;  // ns, 30517.578 ns
  localparam real HALF = TCLK / 2.0;
  localparam int WATCHDOG_CLOCKS = 4000;  // whole run, in CLK periods
  localparam int N_SEEDS = 24;  // POR cases, seeds 1..N_SEEDS

  logic CLK = 1'b0, PD_N = 1'b1, QSEL = 1'b0, POR_N = 1'b1;
  wire READY, BOOST, QSEL_INT;

  wake_seq dut (
      .CLK(CLK),
      .PD_N(PD_N),
      .QSEL(QSEL),
      .POR_N(POR_N),
      .READY(READY),
      .BOOST(BOOST),
      .QSEL_INT(QSEL_INT)
  );

  // ---------------------------------------------------------------- clock
  logic clk_run = 1'b0;
  always begin
    #(HALF);
    if (clk_run) CLK = 1'b1;
    #(HALF);
    CLK = 1'b0;
  end

  // Watchdog in simulated clock periods.
  initial begin
    #(WATCHDOG_CLOCKS * TCLK);
    $display("FAIL watchdog: run longer than %0d clocks", WATCHDOG_CLOCKS);
    $fatal(1, "watchdog");
  end

  // --------------------------------------------------------- edge monitors
  // Blocking count in the active region: an output that a flop changes at
  // the same rise (NBA region) sees the count already including that rise.
  integer rises = 0;
  integer r_ready_up, r_boost_up, r_boost_dn, r_qsel_up, r_qsel_dn;
  integer n_ready_up, n_boost_up, n_qsel_up;  // edges seen since reset

  always @(posedge CLK) rises = rises + 1;
  always @(posedge READY) begin
    r_ready_up = rises;
    n_ready_up = n_ready_up + 1;
  end
  always @(posedge BOOST) begin
    r_boost_up = rises;
    n_boost_up = n_boost_up + 1;
  end
  always @(negedge BOOST) r_boost_dn = rises;
  always @(posedge QSEL_INT) begin
    r_qsel_up = rises;
    n_qsel_up = n_qsel_up + 1;
  end
  always @(negedge QSEL_INT) r_qsel_dn = rises;

  task automatic reset_marks;
    rises = 0;
    r_ready_up = -1;
    r_boost_up = -1;
    r_boost_dn = -1;
    r_qsel_up = -1;
    r_qsel_dn = -1;
    n_ready_up = 0;
    n_boost_up = 0;
    n_qsel_up = 0;
  endtask

  // ---------------------------------------------------------------- report
  integer n_pass = 0, n_fail = 0;

  task automatic check(input string name, input bit ok, input string figure);
    if (ok) begin
      n_pass = n_pass + 1;
      $display("PASS %s: %s", name, figure);
    end else begin
      n_fail = n_fail + 1;
      $display("FAIL %s: %s", name, figure);
    end
  endtask

  // ----------------------------------------------------------- time helpers
  // Wait until off ns after the next point where CLK falls (or would fall).
  task automatic align(input real off);
    real t0;
    t0 = $ceil(($realtime - off) / TCLK) * TCLK + off;
    if (t0 <= $realtime) t0 = t0 + TCLK;
    #(t0 - $realtime);
  endtask

  task automatic wait_rises(input integer n);
    repeat (n) @(posedge CLK);
  endtask

  function automatic bit outs_clear();
    return READY === 1'b0 && BOOST === 1'b0 && QSEL_INT === 1'b0;
  endfunction

  function automatic bit state_clear();
    return dut.sync1 === 1'b0 && dut.sync2 === 1'b0 && dut.cnt === 5'd0 &&
        dut.qsel1 === 1'b0 && outs_clear();
  endfunction

  // Release PD_N 5 us into a low phase (10 us before the rise) and restart
  // the rise count there.
  task automatic wake;
    align(5000.0);
    reset_marks();
    PD_N = 1'b1;
  endtask

  // Drop PD_N 5 us into a low phase.
  task automatic power_down;
    align(5000.0);
    PD_N = 1'b0;
  endtask

  // One wake-up, checked: READY at 28, BOOST 2..21, QSEL_INT at 10 for a
  // QSEL held at qsel, READY held to rise 40.
  task automatic full_wake(input string name, input bit qsel);
    QSEL = qsel;
    wake();
    wait_rises(40);
    check({name, " ready"}, r_ready_up == 28 && n_ready_up == 1 && READY === 1'b1,
          $sformatf("ready_clocks = %0d, READY rises %0d, READY = %b at rise 40",
                    r_ready_up, n_ready_up, READY));
    check({name, " boost"}, r_boost_up == 2 && r_boost_dn == 21 && n_boost_up == 1,
          $sformatf("BOOST up at rise %0d, down at rise %0d, %0d rises",
                    r_boost_up, r_boost_dn, n_boost_up));
    check({name, " qsel"}, qsel ? (r_qsel_up == 10 && n_qsel_up == 1) : (n_qsel_up == 0),
          $sformatf("QSEL = %b: QSEL_INT up at rise %0d, %0d rises",
                    qsel, r_qsel_up, n_qsel_up));
  endtask

  // --------------------------------------------------------------- cases
  integer seed, r0, hold, i;
  logic [31:0] word;
  real off;
  bit ok;
  logic [2:0] rbq_12;  // {READY, BOOST, QSEL_INT}

  initial begin
    // Clear from an edge: PD_N x->1 at time 0 is no negedge, so fall now.
    #10 PD_N = 1'b0;
    #10;
    check("0 initial clear", state_clear(),
          $sformatf("READY BOOST QSEL_INT = %b%b%b cnt = %0d",
                    READY, BOOST, QSEL_INT, dut.cnt));
    clk_run = 1'b1;
    wait_rises(3);

    // 1, 2: ready count and BOOST window, QSEL = 0.
    QSEL = 1'b0;
    wake();
    wait_rises(40);
    check("1 ready count", r_ready_up == 28 && n_ready_up == 1,
          $sformatf("ready_clocks = %0d (READY rose %0d times)", r_ready_up, n_ready_up));
    check("1 ready held", READY === 1'b1,
          $sformatf("READY = %b at rise 40", READY));
    check("2 boost window", r_boost_up == 2 && r_boost_dn == 21 && n_boost_up == 1,
          $sformatf("BOOST up at rise %0d, down at rise %0d, %0d rises (design: 2, 21)",
                    r_boost_up, r_boost_dn, n_boost_up));
    check("2 qsel=0 held", n_qsel_up == 0,
          $sformatf("QSEL_INT rose %0d times with QSEL = 0", n_qsel_up));

    // 3: power-down at clock 12, CLK running; clears with no clock edge.
    power_down();
    wait_rises(3);
    QSEL = 1'b1;
    wake();
    wait_rises(12);
    rbq_12 = {READY, BOOST, QSEL_INT};
    align(5000.0);
    r0 = rises;
    PD_N = 1'b0;
    #1;
    check("3 pd at clock 12: clear", rbq_12 == 3'b011 && state_clear() && rises == r0,
          $sformatf("RBQ = %b at rise 12, %b%b%b cnt = %0d 1 ns after PD_N fall, %0d rises between",
                    rbq_12, READY, BOOST, QSEL_INT, dut.cnt, rises - r0));
    wait_rises(3);
    check("3 pd held", state_clear(),
          $sformatf("RBQ = %b%b%b after 3 rises in power-down", READY, BOOST, QSEL_INT));
    full_wake("3 next wake", 1'b1);

    // 4: CLK stopped in power-down, (a) in BOOST, (b) after READY.
    power_down();
    wait_rises(2);
    wake();
    wait_rises(15);
    ok = BOOST === 1'b1 && QSEL_INT === 1'b1;
    clk_run = 1'b0;
    align(5000.0);
    r0 = rises;
    PD_N = 1'b0;
    #1;
    check("4a clk stopped in boost", ok && state_clear() && rises == r0,
          $sformatf("RBQ = %b%b%b cnt = %0d 1 ns after PD_N fall, %0d rises",
                    READY, BOOST, QSEL_INT, dut.cnt, rises - r0));
    #(5 * TCLK);
    check("4a held, clk stopped", state_clear() && rises == r0,
          $sformatf("RBQ = %b%b%b 5 periods later, %0d rises", READY, BOOST, QSEL_INT, rises - r0));
    clk_run = 1'b1;
    wait_rises(2);
    full_wake("4b wake", 1'b1);
    clk_run = 1'b0;
    align(5000.0);
    r0 = rises;
    ok = READY === 1'b1;
    PD_N = 1'b0;
    #1;
    check("4b clk stopped after ready", ok && state_clear() && rises == r0,
          $sformatf("READY before = %b; RBQ = %b%b%b 1 ns after PD_N fall, %0d rises",
                    ok, READY, BOOST, QSEL_INT, rises - r0));
    // Wake with CLK still stopped: nothing moves until CLK returns.
    wake();
    #(5 * TCLK);
    check("4c released, clk stopped", outs_clear() && rises == 0,
          $sformatf("RBQ = %b%b%b 5 periods after PD_N rise, %0d rises",
                    READY, BOOST, QSEL_INT, rises));
    align(5000.0);
    clk_run = 1'b1;
    wait_rises(40);
    check("4c first clocks count", r_ready_up == 28 && r_boost_up == 2 && r_boost_dn == 21,
          $sformatf("ready_clocks = %0d, BOOST %0d..%0d", r_ready_up, r_boost_up, r_boost_dn));

    // 5: QSEL = 1 from the start.  qsel1 already holds 1 at rise 1, so
    // QSEL_INT rises exactly at rise 10.
    power_down();
    wait_rises(2);
    QSEL = 1'b1;
    wake();
    wait_rises(9);
    ok = QSEL_INT === 1'b0 && n_qsel_up == 0;
    wait_rises(1);
    #1;
    check("5 qsel held to rise 10", ok && QSEL_INT === 1'b1 && r_qsel_up == 10,
          $sformatf("QSEL_INT = 0 through rise 9: %b; up at rise %0d (design 10)",
                    ok, r_qsel_up));
    wait_rises(30);
    check("5 qsel stays", QSEL_INT === 1'b1 && n_qsel_up == 1,
          $sformatf("QSEL_INT = %b at rise 40, %0d rises", QSEL_INT, n_qsel_up));

    // 6: QSEL changed while active.  A change 10 us before rise k shows at
    // rise k + 1 (two flops).
    power_down();
    wait_rises(2);
    QSEL = 1'b0;
    wake();
    wait_rises(3);
    align(5000.0);
    QSEL = 1'b1;  // before rise 4, still held off
    wait_rises(12);
    check("6a change before rise 10", r_qsel_up == 10,
          $sformatf("QSEL 0->1 before rise 4: QSEL_INT up at rise %0d (design 10)", r_qsel_up));
    align(5000.0);
    QSEL = 1'b0;  // before rise 16, inside BOOST
    r0 = rises;
    wait_rises(3);
    check("6b change in boost", r_qsel_dn == r0 + 2,
          $sformatf("QSEL 1->0 before rise %0d: QSEL_INT down at rise %0d (%0d rises)",
                    r0 + 1, r_qsel_dn, r_qsel_dn - r0));
    wait_rises(20);
    align(5000.0);
    QSEL = 1'b1;  // after READY
    r0 = rises;
    wait_rises(3);
    check("6c change after ready, 0->1", r_qsel_up == r0 + 2 && READY === 1'b1,
          $sformatf("QSEL 0->1 before rise %0d: QSEL_INT up at rise %0d (%0d rises)",
                    r0 + 1, r_qsel_up, r_qsel_up - r0));
    align(5000.0);
    QSEL = 1'b0;
    r0 = rises;
    wait_rises(3);
    check("6c change after ready, 1->0", r_qsel_dn == r0 + 2 && READY === 1'b1,
          $sformatf("QSEL 1->0 before rise %0d: QSEL_INT down at rise %0d (%0d rises)",
                    r0 + 1, r_qsel_dn, r_qsel_dn - r0));

    // 7: POR from random register states, fixed seeds.  The values are
    // deposited with POR_N high and CLK stopped, then POR_N falls: the
    // model's asynchronous clear acts on the falling edge, as a real one
    // acts on the level.
    for (i = 1; i <= N_SEEDS; i = i + 1) begin
      seed = i;
      clk_run = 1'b0;
      align(5000.0);
      PD_N = 1'b1;
      POR_N = 1'b1;
      // Upper bits of $random: its low bits repeat across small seeds.
      word = $random(seed);
      QSEL = word[20];
      word = $random(seed);
      // Deposit by hierarchical assignment (no force: Icarus evaluates a
      // forced expression only once, and a deposit is what is meant).
      dut.sync1 = word[16];
      dut.sync2 = word[17];
      dut.cnt = word[22:18];
      dut.qsel1 = word[23];
      dut.READY = word[24];
      dut.BOOST = word[25];
      dut.QSEL_INT = word[26];
      #100;
      r0 = {dut.sync1, dut.sync2, dut.cnt, dut.qsel1, READY, BOOST, QSEL_INT};
      POR_N = 1'b0;
      #1;
      ok = state_clear();
      // Hold POR_N low for 2 to 6 clocks with CLK running.
      hold = 2 + ({$random(seed)} % 5);
      clk_run = 1'b1;
      wait_rises(hold);
      ok = ok && state_clear();
      // Release 1 to 12 us into a low phase (3.2 us or more before the rise).
      off = 1000.0 + 1000.0 * ({$random(seed)} % 12);
      align(off);
      reset_marks();
      POR_N = 1'b1;
      wait_rises(40);
      check($sformatf("7 por seed %0d", i),
            ok && r_ready_up == 28 && n_ready_up == 1 && r_boost_up == 2 && r_boost_dn == 21 &&
            (QSEL ? r_qsel_up == 10 : n_qsel_up == 0),
            $sformatf("state %b cleared: %b, hold %0d, release +%0.0f ns: ready_clocks = %0d, BOOST %0d..%0d, QSEL %b QSEL_INT up at %0d",
                      r0[10:0], ok, hold, off, r_ready_up, r_boost_up, r_boost_dn, QSEL, r_qsel_up));
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail > 0) $fatal(1, "wake_seq_tb: %0d failed", n_fail);
    $finish(0);
  end

endmodule

`default_nettype wire
