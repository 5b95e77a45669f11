// ----------------------------------------------------------------------------
// benches/logic/logic_tb.sv  self-checking bench of kobrel_ctrl in its macro
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_tb;

  localparam int  COUNT   = 1024;
  localparam time PERIOD  = 62500;
  localparam int  LATENCY = 3;           // two DET synchroniser stages and the CLKEN flop
  localparam time RUN_LIMIT = 90_000_000;  // enable to RDY, with margin

  logic en = 1'b1;
  logic clk_r, det, bias_ok, ana_en, gateq, clk;
  logic clk_en, rdy, stop;

  kobrel_ctrl dut (
      .clk_r(clk_r), .det(det), .en(en), .bias_ok(bias_ok), .ana_en(ana_en),
      .clk_en(clk_en), .rdy(rdy), .stop(stop)
  );

  kobrel_analog_model analog (
      .en(en), .clk_en(clk_en), .stop(stop),
      .clk_r(clk_r), .det(det), .bias_ok(bias_ok), .ana_en(ana_en), .gateq(gateq), .clk(clk)
  );

  int    failures = 0;
  int    runts    = 0;
  string scenario = "power-up";

  // the first LINES failures and runts are printed, every one is counted
  localparam int LINES = 50;

  task automatic fail(input string message);
    failures++;
    if (failures <= LINES) $display("FAIL %0t ps [%s] %s", $time, scenario, message);
  endtask

  task automatic note(input string message);
    $display("logic_tb: %s", message);
  endtask

  // ==== Reference ================================================================
  // DET and EN are sampled at every CLKR rising edge from the third after the reset
  // release (two edges of the reset synchroniser). CLKEN rises LATENCY edges after
  // the 1,024th consecutive DET-high sample and falls, with STOP rising, two edges
  // after the first EN-low sample. RDY is a flop too: it rises with CLKEN unless an
  // EN-low sample has been taken by then, and falls one edge after the first EN-low
  // sample (one edge before CLKEN), or at the clear.

  logic released;
  assign released = (ana_en === 1'b1) && (bias_ok === 1'b1);

  int         clkr_edges = 0;   // every CLKR rising edge of the run
  int         edge_n;           // edges since the reset release
  int         det_run;
  int         det_restarts = 0;   // DET-low samples that ended a run of highs
  int         lost_edge;
  logic [3:0] qualified_hist;   // [k]: qualified as of the sample k edges ago
  logic [3:0] lost_hist;        // [k]: EN seen low as of the sample k edges ago
  logic       exp_clk_en, exp_stop, exp_lost, exp_rdy;
  time        last_input_change = -1;
  time        last_clkr_rise = 0;
  time        prev_clkr_rise = 0;   // the CLKR rising edge before last_clkr_rise

  task automatic clear_reference;
    edge_n         = 0;
    det_run        = 0;
    lost_edge      = -1;
    qualified_hist = '0;
    lost_hist      = '0;
    exp_clk_en     = 1'b0;
    exp_stop       = 1'b0;
    exp_lost       = 1'b0;
    exp_rdy        = 1'b0;
  endtask

  initial clear_reference;

  always @(det, en) last_input_change = $time;

  always @(negedge released) begin
    clear_reference;
    #1;
    if (analog.powered && (clk_en !== 1'b0 || rdy !== 1'b0 || stop !== 1'b0))
      fail($sformatf("outputs not cleared in reset: clk_en %b rdy %b stop %b", clk_en, rdy, stop));
  end

  always @(posedge clk_r) begin : reference
    logic qualified_now, lost_now;

    clkr_edges++;
    prev_clkr_rise = last_clkr_rise;
    last_clkr_rise = $time;
    if ($time == last_input_change)
      fail("DET or EN moved at a CLKR rising edge, so the sample is undefined");

    if (released) begin
      edge_n++;
      qualified_now = qualified_hist[0];
      lost_now      = lost_hist[0];
      if (edge_n >= 3) begin
        if (det !== 1'b1 && det_run > 0) det_restarts++;
        det_run = (det === 1'b1) ? det_run + 1 : 0;
        if (det_run >= COUNT) qualified_now = 1'b1;
        if (en !== 1'b1 && !lost_now) begin
          lost_now  = 1'b1;
          lost_edge = edge_n;
        end
      end
      qualified_hist = {qualified_hist[2:0], qualified_now};
      lost_hist      = {lost_hist[2:0], lost_now};
      exp_clk_en     = qualified_hist[LATENCY] & ~lost_hist[2];
      exp_stop       = lost_hist[2];
      exp_lost       = lost_hist[0];
      // RDY's flop takes the qualified flag and lost1 as they stood before this edge
      exp_rdy        = qualified_hist[LATENCY] & ~lost_hist[1];

      #1;
      if (clk_en !== exp_clk_en)
        fail($sformatf("CLKEN %b, expected %b (edge %0d after release, DET run %0d)",
                       clk_en, exp_clk_en, edge_n, det_run));
      if (stop !== exp_stop)
        fail($sformatf("STOP %b, expected %b (edge %0d after release)", stop, exp_stop, edge_n));
      if (rdy !== exp_rdy)
        fail($sformatf("RDY %b, expected %b (edge %0d after release)", rdy, exp_rdy, edge_n));
      if (lost_edge > 0 && edge_n - lost_edge >= 3)
        fail($sformatf("ANA_EN still high %0d edges after EN was seen low", edge_n - lost_edge));
    end
  end

  // ==== Invariants ===============================================================

  // RDY leaves a flop on CLKR rising: it moves only on a CLKR rising edge or by the
  // clear, is high only with CLKEN, never rises once an EN-low sample has been taken
  // in this run (so it rises after EN fell only when EN fell after the last CLKR edge
  // before the rise, which had seen it high), falls on the CLKR edge after the first
  // EN-low sample or at the clear, and no high pulse is shorter than a CLKR period.
  logic rdy_was = 1'bx;
  time  rdy_rise = 0;
  time  last_en_fall = -1;
  time  rdy_shortest = 0, rdy_fall_min = 0, rdy_fall_max = 0;
  int   rdy_pulses = 0, rdy_late_rises = 0, rdy_sync_falls = 0, rdy_clear_falls = 0;

  always @(negedge en) last_en_fall = $time;

  always @(rdy) begin
    if (released && $time != last_clkr_rise)
      fail($sformatf("RDY moved to %b away from a CLKR rising edge", rdy));
    if (rdy_was === 1'b0 && rdy === 1'b1) begin
      rdy_rise = $time;
      // edge_n and lost_edge already hold this edge's sample (the reference runs first)
      if (lost_edge > 0 && lost_edge < edge_n)
        fail($sformatf("RDY rose at edge %0d after release, after EN was sampled low at edge %0d",
                       edge_n, lost_edge));
      if (en !== 1'b1) begin
        rdy_late_rises++;
        if (last_en_fall <= prev_clkr_rise)
          fail($sformatf("RDY rose with EN low since %0d ps, before the last CLKR edge's sample",
                         $time - last_en_fall));
      end
    end else if (rdy_was === 1'b1 && rdy === 1'b0) begin
      rdy_pulses++;
      if (rdy_pulses == 1 || $time - rdy_rise < rdy_shortest) rdy_shortest = $time - rdy_rise;
      if ($time - rdy_rise < analog.t_high + analog.t_low)
        fail($sformatf("RDY high for %0d ps, under a CLKR period", $time - rdy_rise));
      if (released) begin
        if (lost_edge <= 0 || edge_n != lost_edge + 1)
          fail($sformatf("RDY fell at edge %0d after release, not on the edge after the first EN-low sample (%0d)",
                         edge_n, lost_edge));
        else begin
          rdy_sync_falls++;
          if (rdy_sync_falls == 1 || $time - last_en_fall < rdy_fall_min) rdy_fall_min = $time - last_en_fall;
          if (rdy_sync_falls == 1 || $time - last_en_fall > rdy_fall_max) rdy_fall_max = $time - last_en_fall;
        end
      end else rdy_clear_falls++;
    end
    rdy_was = rdy;
  end

  always @(rdy, clk_en) begin
    #1;
    if (rdy === 1'b1 && clk_en !== 1'b1) fail("RDY high while CLKEN is low");
  end

  // CLKEN moves only on a CLKR rising edge or by the reset
  always @(clk_en)
    if (released && $time != last_clkr_rise)
      fail($sformatf("CLKEN moved to %b away from a CLKR rising edge", clk_en));

  always @(stop, clk_en) begin
    #1;
    if (stop === 1'b1 && clk_en !== 1'b0) fail("STOP high while CLKEN is high");
  end

  // gated clock: no pulse before the release in a run, none after STOP, none missing
  logic released_once = 1'b0;
  time  stop_rise = 0;
  logic gate_passed = 1'b0;

  always @(posedge released) released_once = 1'b0;
  always @(posedge clk_en) released_once = 1'b1;
  always @(posedge stop) stop_rise = $time;

  always @(negedge clk_r) gate_passed = (clk_en === 1'b1);
  always @(released) gate_passed = 1'b0;


  always @(posedge clk_r) begin : gate_check
    logic expected;
    expected = gate_passed && released;
    #2;
    if (clk !== expected) fail($sformatf("CLK %b at a CLKR rising edge, expected %b", clk, expected));
  end

  always @(negedge ana_en) begin
    #1;
    if (clk !== 1'b0 || gateq !== 1'b0) fail("CLK or GATEQ high in power-down");
  end

  // ---- Runts: every CLK phase at least as long as the CLKR phase ---------------
  time  clk_rise = 0, clk_fall = 0;
  logic clk_seen = 1'b0;
  logic clk_was  = 1'bx;

  always @(clk) begin
    if (clk_was === 1'b0 && clk === 1'b1) begin
      if (!released_once) fail("CLK pulse before CLKEN rose in this run");
      if (stop === 1'b1 && stop_rise < $time) fail("CLK pulse after STOP rose");
      if (clk_seen && $time - clk_fall < analog.t_low) begin
        runts++;
        if (runts <= LINES) $display("RUNT %0t ps [%s] CLK low for %0d ps", $time, scenario, $time - clk_fall);
      end
      clk_rise = $time;
    end else if (clk_was === 1'b1 && clk === 1'b0) begin
      if ($time - clk_rise < analog.t_high) begin
        runts++;
        if (runts <= LINES) $display("RUNT %0t ps [%s] CLK high for %0d ps", $time, scenario, $time - clk_rise);
      end
      clk_fall = $time;
      clk_seen = 1'b1;
    end else if (analog.powered && (clk_was !== 1'bx || clk !== 1'b0))
      fail($sformatf("CLK moved from %b to %b", clk_was, clk));
    clk_was = clk;
  end

  // ---- Edge bookkeeping for the scenarios ----------------------------------------
  int det_rise_edge = 0;
  int clk_en_rise_edge = 0;
  int first_clk_edge = 0;
  int ana_en_falls = 0;

  always @(posedge det) det_rise_edge = clkr_edges;
  always @(posedge clk_en) clk_en_rise_edge = clkr_edges;
  always @(negedge ana_en) ana_en_falls++;

  always @(posedge clk)
    if (first_clk_edge <= clk_en_rise_edge) first_clk_edge = clkr_edges;

  // ==== Scenario steps ==============================================================

  // returns 1 ps after RDY rises, once the edge bookkeeping of that time step has run
  // (RDY and CLKEN are flops on the same edge: their order within the step is free)
  task automatic wait_ready(input string what);
    fork
      begin
        wait (rdy === 1'b1);
        #1;
      end
      #(RUN_LIMIT) fail({"no RDY: ", what});
    join_any
    disable fork;
  endtask

  task automatic wait_power_down(input string what);
    fork
      wait (ana_en === 1'b0);
      #(analog.t_limit + 1_000_000) fail({"ANA_EN did not fall: ", what});
    join_any
    disable fork;
  endtask

  // EN at an offset after a CLKR rising edge, or at once when CLKR is not running
  task automatic set_en(input logic value, input time offset);
    if (released && analog.xtal_on && !analog.hold) begin
      @(posedge clk_r);
      #(offset);
    end
    en = value;
  endtask

  task automatic shut_down;
    set_en(1'b0, 20300);
    wait_power_down("shut-down");
    #(analog.t_wait + 100_000);
  endtask

  // RDY exactly LATENCY edges after 1,024 DET-high samples, first CLK pulse one later
  task automatic check_full_count(input string what);
    wait_ready(what);
    @(posedge clk_r);
    #3;
    if (clk_en_rise_edge - det_rise_edge != COUNT + LATENCY)
      fail($sformatf("%s: CLKEN rose %0d edges after DET, expected %0d", what,
                     clk_en_rise_edge - det_rise_edge, COUNT + LATENCY));
    if (first_clk_edge != clk_en_rise_edge + 1)
      fail($sformatf("%s: first CLK pulse %0d edges after CLKEN, expected 1", what,
                     first_clk_edge - clk_en_rise_edge));
  endtask

  task automatic run_for(input int cycles);
    repeat (cycles) @(posedge clk_r);
  endtask

  // waits for edge `n` of the run; wakes after the bookkeeping of that edge
  task automatic wait_edge(input int n);
    wait (clkr_edges >= n);
  endtask

  integer seed = 20240611;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // ==== Scenarios ====================================================================

  // power-up with EN high, full count, then DET dropping after the release
  task automatic power_up;
    scenario = "power-up";
    #1000 analog.powered = 1'b1;
    check_full_count("power-up with EN high");
    note($sformatf("power-up: CLKEN %0d edges after DET, first CLK %0d edge later",
                   clk_en_rise_edge - det_rise_edge, first_clk_edge - clk_en_rise_edge));
    run_for(100);

    scenario = "det-drop-after-release";
    @(posedge clk_r) #(analog.t_high / 2) analog.det_level = 1'b0;
    run_for(300);
    @(posedge clk_r) #(analog.t_high / 2) analog.det_level = 1'b1;
    run_for(100);
    if (rdy !== 1'b1) fail("RDY lost after DET dropped once released");
  endtask

  // DET low for exactly one sample after `highs` high samples
  task automatic det_restart(input int highs, input bit span_edge);
    int start;

    if (span_edge) scenario = $sformatf("det-drop-after-%0d", highs);
    else scenario = $sformatf("det-glitch-after-%0d", highs);
    shut_down;
    analog.det_cycles = 1 << 30;
    analog.det_level  = 1'b0;
    set_en(1'b1, 0);
    wait (released && analog.xtal_on);
    run_for(10);

    // DET arms half a phase after edge `start`, so edge start + n is its nth sample
    start = clkr_edges + 1;
    wait_edge(start);
    #(analog.t_high / 2) analog.det_on = 1'b1;
    analog.det_level = 1'b1;
    run_for(highs - 1);
    @(posedge clk_r);
    #(analog.t_high / 2) analog.det_level = 1'b0;
    if (span_edge) @(posedge clk_r) #(analog.t_high / 2);
    else #5000;
    analog.det_level = 1'b1;

    wait_ready(scenario);
    if (span_edge && highs < COUNT) begin
      if (clk_en_rise_edge != start + highs + 1 + COUNT + LATENCY)
        fail($sformatf("CLKEN at edge %0d after DET, expected %0d (count restarted)",
                       clk_en_rise_edge - start, highs + 1 + COUNT + LATENCY));
    end else if (clk_en_rise_edge != start + COUNT + LATENCY)
      fail($sformatf("CLKEN at edge %0d after DET, expected %0d", clk_en_rise_edge - start,
                     COUNT + LATENCY));
    note($sformatf("%s: CLKEN %0d edges after DET", scenario, clk_en_rise_edge - start));
    analog.det_cycles = 20;
  endtask

  // DET chatter before and during the count, then steady
  task automatic det_glitches;
    int width, phase, restarts;

    scenario = "det-glitches";
    shut_down;
    analog.det_cycles = 1 << 30;
    analog.det_level  = 1'b1;
    set_en(1'b1, 0);
    wait (released && analog.xtal_on);
    run_for(5);

    // short high pulses while the amplitude is below threshold
    repeat (200) begin
      @(posedge clk_r);
      phase = pick(500, 61500);
      width = pick(100, 150000);
      if ((phase + width) % PERIOD == 0) width++;
      #(phase) analog.det_on = 1'b1;
      #(width) analog.det_on = 1'b0;
    end

    // steady, with low dropouts of random width: some miss every edge, some do not
    @(posedge clk_r) #(analog.t_high / 2) analog.det_on = 1'b1;
    restarts = det_restarts;
    repeat (12) begin
      run_for(pick(20, 300));
      phase = pick(500, 60000);
      width = pick(100, 150000);
      if ((phase + width) % PERIOD == 0) width++;
      if (rdy === 1'b1) break;
      #(phase) analog.det_level = 1'b0;
      #(width) analog.det_level = 1'b1;
    end
    wait_ready(scenario);
    note($sformatf("det-glitches: %0d restarts of the count after DET steadied",
                   det_restarts - restarts));
    analog.det_cycles = 20;
  endtask

  // shut down and start again twice: each start counts afresh
  task automatic enable_cycles;
    for (int cycle = 1; cycle <= 2; cycle++) begin
      scenario = $sformatf("enable-cycle-%0d", cycle);
      shut_down;
      set_en(1'b1, 0);
      check_full_count(scenario);
      run_for(50);
    end
  endtask

  // CLKR stopped low or high: while running, during the count, and before EN falls
  task automatic clkr_stops;
    for (int level = 0; level <= 1; level++) begin
      scenario = $sformatf("clkr-stops-%s-running", level ? "high" : "low");
      if (rdy !== 1'b1) wait_ready(scenario);
      analog.hold_level = level;
      analog.hold = 1'b1;
      #3_000_000 analog.hold = 1'b0;
      run_for(100);
      if (rdy !== 1'b1) fail("RDY lost after CLKR stopped");

      scenario = $sformatf("clkr-stops-%s-counting", level ? "high" : "low");
      shut_down;
      set_en(1'b1, 0);
      wait (det === 1'b1);
      run_for(500);
      analog.hold_level = level;
      analog.hold = 1'b1;
      #2_000_000 analog.hold = 1'b0;
      wait_ready(scenario);
      if (clk_en_rise_edge - det_rise_edge != COUNT + LATENCY)
        fail($sformatf("CLKEN %0d edges after DET across the stop", clk_en_rise_edge - det_rise_edge));
      run_for(50);

      // EN falls while CLKR is stopped: only the timeout ends ANA_EN
      scenario = $sformatf("clkr-stops-%s-then-en-falls", level ? "high" : "low");
      analog.hold_level = level;
      analog.hold = 1'b1;
      #200_000 en = 1'b0;
      wait_power_down(scenario);
      analog.hold = 1'b0;
      #(analog.t_wait) set_en(1'b1, 0);
      check_full_count(scenario);
      run_for(50);

      // CLKR stops between the first EN-low sample and STOP
      scenario = $sformatf("clkr-stops-%s-during-shut-down", level ? "high" : "low");
      set_en(1'b0, 10300);
      @(posedge clk_r);
      #(level ? 10_000 : analog.t_high + 10_000);
      analog.hold_level = level;
      analog.hold = 1'b1;
      wait_power_down(scenario);
      analog.hold = 1'b0;
      #(analog.t_wait) set_en(1'b1, 0);
      check_full_count(scenario);
      run_for(50);
    end
  endtask

  // EN-low pulses from under a CLKR cycle to several microseconds, at six phases
  task automatic en_low_widths;
    longint widths[31] = '{200, 1000, 5000, 10000, 20000, 30000, 31250, 40000, 50000, 62500,
                      70000, 100000, 125000, 130000, 150000, 187500, 205000, 250000, 300000,
                      500000, 750000, 1000000, 1300000, 1500000, 2000000, 3000000, 3500000,
                      4500000, 5000000, 6000000, 8000000};
    longint phases[6] = '{300, 5300, 20300, 31550, 45300, 61900};
    int  filtered, restarted, falls;

    foreach (widths[w]) begin
      filtered  = 0;
      restarted = 0;
      foreach (phases[p]) begin
        scenario = $sformatf("en-low-%0dps-phase-%0dps", widths[w], phases[p]);
        if (rdy !== 1'b1) wait_ready(scenario);
        run_for(20);
        falls = ana_en_falls;
        set_en(1'b0, phases[p]);
        #(widths[w]) en = 1'b1;
        run_for(10);
        wait_ready(scenario);
        if (ana_en_falls == falls) filtered++;
        else begin
          restarted++;
          if (clk_en_rise_edge - det_rise_edge != COUNT + LATENCY)
            fail($sformatf("restart CLKEN %0d edges after DET", clk_en_rise_edge - det_rise_edge));
        end
      end
      note($sformatf("en-low %0d ps: %0d filtered, %0d shut down and restarted",
                     widths[w], filtered, restarted));
    end
  endtask

  // EN falls from three cycles before to three after the qualifying CLKR edge
  task automatic en_fall_near_qualify;
    localparam int STEPS = (6 * PERIOD - 300) / 2500 + 1;
    longint at, base;
    int     qualify_edge, ready_runs, late_runs, late_before;

    ready_runs = 0;
    late_runs  = 0;
    scenario = "en-fall-near-qualify";
    shut_down;

    // the sweep in 2.5 ns steps, then 100 ps either side of the edge
    for (int k = 0; k < STEPS + 2; k++) begin
      at = k < STEPS ? -3 * PERIOD + 300 + 2500 * k : (k == STEPS ? -100 : 100);
      scenario = $sformatf("en-fall-%0dps-from-qualify", at);
      set_en(1'b1, 0);
      wait (det === 1'b1);
      #1;
      qualify_edge = det_rise_edge + COUNT + LATENCY;

      // the last edge at or before the fall, then the rest of the offset
      base = at >= 0 ? at / PERIOD : -((-at + PERIOD - 1) / PERIOD);
      wait_edge(qualify_edge + base);
      #(at - base * PERIOD);
      late_before = rdy_late_rises;
      en = 1'b0;
      wait_power_down(scenario);
      if (clk_en_rise_edge == qualify_edge) ready_runs++;
      if (rdy_late_rises != late_before) late_runs++;
      #(analog.t_wait + 200_000);
    end
    note($sformatf("en-fall-near-qualify: %0d falls, %0d with CLKEN risen on the qualifying edge, %0d with RDY risen after EN fell",
                   STEPS + 2, ready_runs, late_runs));
    scenario = "en-fall-near-qualify";
    set_en(1'b1, 0);
    wait_ready("after the EN-fall sweep");
  endtask

  // unequal CLKR phases and the extremes of the two timers
  task automatic duty_and_timers;
    longint highs[2] = '{28125, 34375};
    foreach (highs[h]) begin
      scenario = $sformatf("clkr-high-%0dps", highs[h]);
      shut_down;
      analog.t_high  = highs[h];
      analog.t_low   = PERIOD - highs[h];
      analog.t_wait  = h ? 1_700_000 : 1_100_000;
      analog.t_limit = h ? 4_700_000 : 3_200_000;
      set_en(1'b1, 0);
      check_full_count(scenario);
      set_en(1'b0, 300);
      #130_000 en = 1'b1;
      wait_ready(scenario);
      run_for(20);
      analog.hold = 1'b1;
      analog.hold_level = 1'b1;
      #100_000 en = 1'b0;
      wait_power_down(scenario);
      analog.hold = 1'b0;
      #(analog.t_wait) set_en(1'b1, 0);
      wait_ready(scenario);
    end
    shut_down;
    analog.t_high  = PERIOD / 2;
    analog.t_low   = PERIOD / 2;
    analog.t_wait  = 1_400_000;
    analog.t_limit = 4_000_000;
    set_en(1'b1, 0);
    wait_ready("nominal again");
  endtask

  initial begin
    #200_000_000_000;
    fail("bench time-out");
    $display("failures = %0d", failures);
    $display("runts = %0d", runts);
    $finish(0);
  end

  // ==== Main ==========================================================================

  initial begin
    power_up;
    det_restart(1022, 1'b1);
    det_restart(1023, 1'b1);
    det_restart(1024, 1'b1);
    det_restart(1023, 1'b0);
    det_glitches;
    enable_cycles;
    clkr_stops;
    duty_and_timers;
    en_low_widths;
    en_fall_near_qualify;
    run_for(100);
    note($sformatf("simulated %0d us, %0d CLKR edges", $time / 1_000_000, clkr_edges));
    note($sformatf("rdy: %0d high pulses, shortest %0d ps; %0d rose after EN fell, within the CLKR period before the first EN-low sample",
                   rdy_pulses, rdy_shortest, rdy_late_rises));
    note($sformatf("rdy: %0d falls on the CLKR edge after the first EN-low sample, %0d to %0d ps after EN fell; %0d at the clear",
                   rdy_sync_falls, rdy_fall_min, rdy_fall_max, rdy_clear_falls));
    $display("failures = %0d", failures);
    $display("runts = %0d", runts);
    $finish(0);
  end

endmodule
