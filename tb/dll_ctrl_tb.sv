// dll_ctrl_tb.sv  Self-checking testbench of the sequencer and analog model
// =============================================================================
`timescale 1ps / 1fs

module dll_ctrl_tb;

  //---- sequencer and analog model -------------------------------------------
  logic       rst_n        = 1'b1;
  logic       cfg_mode     = 1'b1;
  logic       cfg_out_en   = 1'b1;
  logic       cfg_code_ovr = 1'b0;
  logic [3:0] cfg_code     = 4'd0;
  logic       cfg_trim_ovr = 1'b0;
  logic [2:0] cfg_trim     = 3'd0;
  logic       cfg_restart  = 1'b0;
  logic       upset        = 1'b0;

  logic       ref_clk, clk, early, late, srch, ref_lost;
  logic [3:0] code;
  logic [2:0] trim, state;
  logic       preset, run, pat, rq, m4, en, locked, search_failed, busy;
  logic [7:0] lol_count;

  // Checked as one vector: $isunknown of a concatenation that holds a
  // one-bit variable returns 1 in Icarus 13.
  wire [26:0] all_outputs = {code, trim, preset, run, pat, rq, m4, en, state, locked,
                             search_failed, busy, lol_count};

  dll_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .late(late), .srch(srch),
      .ref_lost(ref_lost), .cfg_mode(cfg_mode), .cfg_out_en(cfg_out_en),
      .cfg_code_ovr(cfg_code_ovr), .cfg_code(cfg_code), .cfg_trim_ovr(cfg_trim_ovr),
      .cfg_trim(cfg_trim), .cfg_restart(cfg_restart), .code(code), .trim(trim),
      .preset(preset), .run(run), .pat(pat), .rq(rq), .m4(m4), .en(en), .state(state),
      .locked(locked), .search_failed(search_failed), .busy(busy), .lol_count(lol_count)
  );

  analog_model model (
      .code(code), .preset(preset), .run(run), .pat(pat), .rq(rq), .upset(upset),
      .ref_clk(ref_clk), .clk(clk), .early(early), .late(late), .srch(srch),
      .ref_lost(ref_lost)
  );

  //---- constants ------------------------------------------------------------
  localparam int  LOCK_LIMIT  = 300;    // reference cycles, cold start to locked
  localparam real RATIO_LOW   = 0.67;   // band delay over period at lock
  localparam real RATIO_HIGH  = 1.0;
  localparam int  FINE_CYCLES = 64;     // logic cycles before a FINE time-out
  localparam int  DROP_LIMIT  = 8;      // ref_lost rises that fail the search
  localparam int  LOCK_COUNT  = 16;     // consecutive samples in window that lock
  localparam int  LOSS_LIMIT  = 32;     // net samples out of window that unlock
  localparam real V2I_FITTED  = 2390.0;  // ps, the v2i pole fitted at tt
  localparam real RUN_LIMIT   = 60.0e6;  // ps, the whole bench

  // Pump trim by band, code 0 first
  localparam logic [47:0] TRIM_TABLE = {
      3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd1, 3'd1,
      3'd1, 3'd2, 3'd2, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1
  };

  function automatic int table_trim(input int band);
    return TRIM_TABLE[3 * (15 - band) +: 3];
  endfunction

  //---- results --------------------------------------------------------------
  int    failures = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.2f ns)", case_name, what, $realtime / 1000.0);
    end
  endtask

  // Each monitor reports its first failure in a case only
  bit [15:0] reported;

  task automatic monitor(input bit ok, input int id, input string what);
    if (!ok && !reported[id]) begin
      reported[id] = 1'b1;
      check(1'b0, what);
    end
  endtask

  //---- event log ------------------------------------------------------------
  real release_time, lock_time, unlock_time, code_time, low_time, run_time, rise_time;
  real mode_time, rq_fall_time, fine_time, return_time;
  int  pattern_rises, fine_entries, lock_rises, unlock_count, en_rises;
  bit  search_seen, watch;

  task automatic clear_log();
    reported      = '0;
    pattern_rises = 0;
    fine_entries  = 0;
    lock_rises    = 0;
    unlock_count  = 0;
    en_rises      = 0;
    search_seen   = 1'b0;
    lock_time     = -1.0;
    unlock_time   = -1.0;
    fine_time     = -1.0;
  endtask

  always @(code) code_time = $realtime;
  always @(negedge pat) low_time = $realtime;
  always @(posedge en) en_rises++;
  always @(cfg_mode) mode_time = $realtime;

  always @(posedge locked) begin
    lock_rises++;
    lock_time = $realtime;
  end

  always @(negedge locked) begin
    unlock_count++;
    unlock_time = $realtime;
  end

  // Consecutive samples in window at the synchroniser's input. The sequencer
  // acts on each sample two logic clock edges after it is taken.
  int window_run = 0, window_run_last = 0, window_run_seen = 0;

  always @(posedge clk) begin
    window_run_seen = window_run_last;
    window_run_last = window_run;
    window_run      = (!early && !late) ? window_run + 1 : 0;
  end

  always @(negedge ref_lost) return_time = $realtime;

  //---- protocol monitors ----------------------------------------------------
  // The search pattern rises on a settled code, into an emptied line
  always @(posedge pat) if (watch) begin
    pattern_rises++;
    rise_time = $realtime;
    monitor(!run, 0, "pattern rose in run mode");
    monitor($realtime - code_time >= 12.0 * model.period - 1.0, 1,
            "code held under 12 reference periods before the pattern rose");
    monitor($realtime - low_time >= 12.0 * model.period - 1.0, 2,
            "pattern low under 12 reference periods before it rose");
  end

  // The code is read at the strobe, two periods after the pattern rises. The
  // PFD check waits 1 ps because a reset moves the code and rq together.
  always @(code) if (watch && rst_n) begin
    monitor($realtime - rise_time >= 2.0 * model.period, 3, "code changed before the strobe");
    #1;
    monitor(rq === 1'b1, 4, "code changed with the PFD released");
  end

  always @(run) if (watch) begin
    monitor(!pat, 5, "run switched with the pattern high");
    run_time = $realtime;
    if (!run) low_time = $realtime;
  end

  always @(negedge rq) if (watch) begin
    fine_entries++;
    rq_fall_time = $realtime;
    monitor(run && $realtime - run_time >= 2.0 * model.period, 6,
            "PFD released under 2 reference periods after run");
  end

  always @(posedge rq) if (watch && fine_time < 0.0) fine_time = $realtime - rq_fall_time;

  always @(posedge locked) if (watch)
    monitor(window_run_seen >= LOCK_COUNT, 7, "locked before 16 consecutive samples in window");

  always @(negedge clk) if (watch) begin
    if (state == 3'd1) search_seen = 1'b1;
    monitor(!en || locked, 8, "enable without lock");
    monitor(locked == (state == 3'd5), 9, "locked does not match the state");
    monitor(search_failed == (state == 3'd6), 10, "search_failed does not match the state");
    monitor(busy == (state >= 3'd1 && state <= 3'd4), 11, "busy does not match the state");
    monitor(preset == rq && preset == !(state == 3'd4 || state == 3'd5), 12,
            "preset or rq does not match the state");
    monitor(run == !(state == 3'd1 || state == 3'd2), 13, "run does not match the state");
    monitor($realtime - mode_time < 3.0 * 4.0 * model.period || m4 == cfg_mode, 14,
            "m4 does not follow the mode register");
  end

  // Every output bit, on a fixed grid, so that a stopped clock is covered too
  always #50 if (watch)
    monitor(!$isunknown(all_outputs), 15, "output x or z after reset");

  //---- steps ----------------------------------------------------------------
  task automatic begin_case(input string name, input real mhz, input real d8);
    case_name       = name;
    model.period    = 1.0e6 / mhz;
    model.d8        = d8;
    model.supply    = 1.0;
    model.beta      = 0.05;
    model.ref_on    = 1'b1;
    model.forced_in = 1'b0;
    cfg_mode        = 1'b1;
    cfg_out_en      = 1'b1;
    cfg_code_ovr    = 1'b0;
    cfg_trim_ovr    = 1'b0;
    cfg_restart     = 1'b0;
    upset           = 1'b0;
    rst_n           = 1'b0;
    #(20.0 * model.period);
  endtask

  task automatic release_reset();
    clear_log();
    rst_n        = 1'b1;
    release_time = $realtime;
  endtask

  task automatic cycles(input real count);
    #(count * model.period);
  endtask

  task automatic logic_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Smallest code with D < T - tau at vstart, 16 if none
  function automatic int expected_band();
    for (int k = 0; k < 16; k++)
      if (model.supply * model.d8 * 1.2 ** (8 - k) < model.period - model.tau) return k;
    return 16;
  endfunction

  // Waits up to limit reference cycles from the given start for locked
  task automatic wait_lock(input string what, input real start, input int limit);
    real cycles_taken;
    while (!locked && $realtime - start < limit * model.period) cycles(1.0);
    cycles_taken = (lock_time - start) / model.period;
    check(locked, {what, ": no lock"});
    if (locked)
      $display("INFO %s: %s after %0.0f reference cycles, band %0d, D/T %0.3f", case_name, what,
               cycles_taken, code, model.band_delay() / model.period);
  endtask

  // Checks taken once a cold start has locked, in a band from low to high
  task automatic check_served(input int low, input int high);
    real ratio;
    ratio = model.band_delay() / model.period;
    check(locked && state == 3'd5, "not locked");
    if (low == high)
      check(code == low, $sformatf("band %0d, %0d expected", code, low));
    else
      check(code >= low && code <= high,
            $sformatf("band %0d, %0d to %0d expected", code, low, high));
    check(ratio >= RATIO_LOW && ratio <= RATIO_HIGH, $sformatf("band D/T %0.3f", ratio));
    check($abs(model.line_delay() - model.period) < model.tau,
          $sformatf("delay error %0.1f ps at lock", model.line_delay() - model.period));
    check(en == cfg_out_en, "enable does not follow the register once locked");
    check(!search_failed && !busy, "status wrong once locked");
  endtask

  task automatic check_locked(input int band);
    check_served(band, band);
  endtask

  task automatic cold_start(input string name, input real mhz);
    begin_case(name, mhz, 930.0);
    release_reset();
    wait_lock("cold start", release_time, 400);
    check(lock_time - release_time <= LOCK_LIMIT * model.period,
          $sformatf("lock after %0.0f reference cycles", (lock_time - release_time) / model.period));
    check_locked(expected_band());
    check(trim == table_trim(code),
          $sformatf("trim %0d, table gives %0d", trim, table_trim(code)));
    check(pattern_rises == 6, $sformatf("%0d pattern pulses, 6 expected", pattern_rises));
    check(fine_entries == 1 && en_rises == 1, "more than one fine start");
    logic_cycles(100);
    check(locked && unlock_count == 0 && lol_count == 0, "lock not held");
  endtask

  task automatic out_of_band(input string name, input real mhz, input real d8);
    begin_case(name, mhz, d8);
    release_reset();
    cycles(400.0);
    check(search_failed, "search_failed not raised");
    check(state == 3'd6 && preset && rq && run && !pat && !busy, "not held in preset");
    check(lock_rises == 0 && en_rises == 0, "lock claimed");
    check(fine_entries == 0, "fine loop started");
  endtask

  // A reference at the edge between bands low and low + 1, both of which
  // serve it, with the fitted v2i pole
  task automatic band_edge(input real mhz, input int low);
    real pole;
    begin_case($sformatf("band_edge_%0.2f", mhz), mhz, 930.0);
    pole          = model.v2i_tau;
    model.v2i_tau = V2I_FITTED;
    release_reset();
    wait_lock("cold start", release_time, 400);
    check(lock_time - release_time <= LOCK_LIMIT * model.period,
          $sformatf("lock after %0.0f reference cycles", (lock_time - release_time) / model.period));
    check_served(low, low + 1);
    model.v2i_tau = pole;
  endtask

  // Sets the next count samples that the sequencer reads, in window or early
  task automatic force_samples(input bit in_window, input int count);
    repeat (count) begin
      @(negedge clk);
      upset           = !in_window;
      model.forced_in = in_window;
    end
  endtask

  // FINE with every sample out of window but two runs in it, one sample apart
  task automatic lock_count(input string name, input int first, input int second);
    bit expect_lock;
    expect_lock = first >= LOCK_COUNT || second >= LOCK_COUNT;
    begin_case(name, 1000.0, 930.0);
    upset = 1'b1;
    release_reset();
    while (state != 3'd4 && $realtime - release_time < 200.0 * model.period) logic_cycles(1);
    check(state == 3'd4, "fine loop not started");
    force_samples(1'b0, 8);
    force_samples(1'b1, first);
    force_samples(1'b0, 1);
    force_samples(1'b1, second);
    force_samples(1'b0, 4);
    if (expect_lock)
      check(locked && state == 3'd5 && lock_rises == 1,
            $sformatf("no lock after %0d and %0d samples in window", first, second));
    else
      check(!locked && state == 3'd4 && lock_rises == 0,
            $sformatf("lock after %0d and %0d samples in window", first, second));
  endtask

  // Lock, then a net count of samples out of window: 20 out, 4 in, the rest out
  task automatic loss_count(input string name, input int net);
    cold_start(name, 1000.0);
    force_samples(1'b1, LOSS_LIMIT);
    force_samples(1'b0, 20);
    force_samples(1'b1, 4);
    force_samples(1'b0, net - 16);
    force_samples(1'b1, 4);
    if (net >= LOSS_LIMIT)
      check(!locked && unlock_count == 1 && lol_count == 1,
            $sformatf("lock held at a net %0d samples out of window", net));
    else
      check(locked && unlock_count == 0 && lol_count == 0,
            $sformatf("lock lost at a net %0d samples out of window", net));
    upset           = 1'b0;
    model.forced_in = 1'b0;
    if (net >= LOSS_LIMIT) begin
      wait_lock("relock", unlock_time, LOCK_LIMIT);
      check_locked(8);
    end
  endtask

  //---- cases ----------------------------------------------------------------
  initial begin
    // Reset values, asynchronously, before the first clock edge
    #10;
    rst_n = 1'b0;
    #1;
    watch = 1'b1;
    check(!$isunknown(all_outputs), "output x or z in reset");
    check(code == 4'd8 && trim == table_trim(8) && preset && rq && run && !pat && m4 && !en &&
          state == 3'd0 && !locked && !search_failed && !busy && lol_count == 0,
          "reset values");

    // Cold starts
    cold_start("cold_600", 600.0);
    cold_start("cold_875", 875.0);
    cold_start("cold_1000", 1000.0);
    cold_start("cold_1200", 1200.0);

    // References at band edges
    band_edge(1035.40, 8);
    band_edge(1035.85, 8);
    band_edge(1036.30, 8);
    band_edge(1036.75, 8);
    band_edge(1037.20, 8);
    band_edge(868.52, 7);
    band_edge(868.80, 7);
    band_edge(727.55, 6);
    band_edge(727.77, 6);

    // References outside every band
    out_of_band("below_band", 280.0, 780.0);

    // A reference slower than the monitor's time-out: ref_lost rises every period
    begin_case("below_band_dropout", 200.0, 930.0);
    release_reset();
    while (!search_failed && $realtime - release_time < 100.0 * model.period) cycles(1.0);
    check(search_failed, "search_failed not raised");
    if (search_failed)
      $display("INFO %s: search_failed after %0.0f reference cycles", case_name,
               ($realtime - release_time) / model.period);
    for (int i = 0; i < 2 * DROP_LIMIT; i++) begin
      @(posedge ref_lost);
      #1;
      check(search_failed && state == 3'd6, "search_failed low while ref_lost is high");
    end
    check(state == 3'd6 && preset && rq && run && !pat && !busy, "not held in preset");
    check(lock_rises == 0 && en_rises == 0 && fine_entries == 0 && pattern_rises == 0,
          "calibration ran");

    // A restart clears it, and the reference raises it again
    cfg_restart = 1'b1;
    logic_cycles(4);
    check(!search_failed && state != 3'd6, "search_failed not cleared by restart");
    cfg_restart = 1'b0;
    logic_cycles(12);
    check(search_failed && state == 3'd6, "search_failed not raised again after a restart");

    // Held when a reference inside a band returns, until a restart
    model.period = 1000.0;
    cycles(400.0);
    check(search_failed && lock_rises == 0 && en_rises == 0, "failure not held");
    cfg_restart = 1'b1;
    logic_cycles(4);
    cfg_restart = 1'b0;
    clear_log();
    wait_lock("relock after restart", $realtime, LOCK_LIMIT);
    check_locked(8);

    out_of_band("above_band_guard", 3000.0, 930.0);
    out_of_band("above_band_none", 4000.0, 930.0);

    // Search failure cleared by a restart
    case_name    = "failed_restart";
    model.period = 1000.0;
    model.d8     = 930.0;
    cycles(20.0);
    cfg_restart  = 1'b1;
    logic_cycles(4);
    check(!search_failed && state != 3'd6, "search_failed not cleared by restart");
    cfg_restart  = 1'b0;
    clear_log();
    wait_lock("relock", $realtime, LOCK_LIMIT);
    check_locked(8);

    // A line that cannot reach the window: two time-outs, then failure
    begin_case("fine_timeout", 1000.0, 930.0);
    model.beta = 0.0;
    release_reset();
    cycles(900.0);
    check(search_failed && lock_rises == 0 && en_rises == 0, "no failure after two time-outs");
    check(fine_entries == 2, $sformatf("%0d fine starts, 2 expected", fine_entries));
    check($abs(fine_time - FINE_CYCLES * 4.0 * model.period) < model.period,
          $sformatf("fine time-out after %0.1f logic cycles", fine_time / (4.0 * model.period)));
    check(pattern_rises == 12, $sformatf("%0d pattern pulses, 12 expected", pattern_rises));

    // One time-out, then lock: no failure
    begin_case("fine_retry", 1000.0, 930.0);
    model.beta = 0.0;
    release_reset();
    while (fine_time < 0.0 && $realtime - release_time < 800.0 * model.period) cycles(1.0);
    check(fine_time >= 0.0, "no fine time-out");
    model.beta = 0.05;
    wait_lock("lock after a time-out", release_time, 800);
    check(!search_failed && fine_entries == 2, "retry after one time-out");

    // Lock on exactly the 16th consecutive sample in window
    lock_count("lock_15", LOCK_COUNT - 1, 0);
    lock_count("lock_15_gap_15", LOCK_COUNT - 1, LOCK_COUNT - 1);
    lock_count("lock_16", LOCK_COUNT, 0);
    lock_count("lock_15_gap_16", LOCK_COUNT - 1, LOCK_COUNT);

    // A small supply step, tracked by the loop
    cold_start("small_step", 1000.0);
    model.supply = 1.08;
    logic_cycles(200);
    check(locked && unlock_count == 0 && lol_count == 0, "lock lost on a step inside the range");

    // A supply step beyond the fine range: loss of lock, search, relock
    cold_start("loss_of_lock", 1000.0);
    model.supply = 1.4;
    logic_cycles(40);
    check(!locked && !en && unlock_count == 1, "lock not dropped");
    check(lol_count == 1, $sformatf("lol_count %0d, 1 expected", lol_count));
    wait_lock("relock", unlock_time, LOCK_LIMIT);
    check_locked(expected_band());
    check(lol_count == 1, "lol_count moved at relock");

    // Scattered out-of-window samples: half leak away, two in three unlock
    cold_start("leaky_count", 1000.0);
    for (int i = 0; i < 200; i++) begin
      @(negedge clk) upset = i % 2;
    end
    @(negedge clk) upset = 1'b0;
    check(locked && unlock_count == 0, "lock lost at one sample in two out of window");
    for (int i = 0; i < 120 && locked; i++) begin
      @(negedge clk) upset = (i % 3 != 2);
    end
    @(negedge clk) upset = 1'b0;
    check(unlock_count == 1 && lol_count == 1, "lock held at two samples in three out of window");

    // Loss of lock at exactly a net 32 samples out of window
    loss_count("loss_31", LOSS_LIMIT - 1);
    loss_count("loss_32", LOSS_LIMIT);

    // Reference stop and return
    cold_start("ref_stop", 1000.0);
    model.ref_on = 1'b0;
    #(10000.0);
    check(ref_lost, "refmon did not fire");
    check(state == 3'd0 && preset && rq && !en && !locked && !busy, "not held in preset");
    #(10000.0);
    model.ref_on = 1'b1;
    cycles(2.0);
    check(!ref_lost, "refmon did not clear on the reference's return");
    wait_lock("relock after return", return_time, LOCK_LIMIT);
    check_locked(8);
    check(lol_count == 0, "reference loss counted as loss of lock");

    // Reference stop in the middle of the search
    begin_case("ref_stop_search", 1000.0, 930.0);
    release_reset();
    cycles(60.0);
    check(state == 3'd1, "not searching");
    model.ref_on = 1'b0;
    #(8000.0);
    check(state == 3'd0 && !pat && preset && run && !busy, "not held in preset");
    model.ref_on = 1'b1;
    cycles(2.0);
    wait_lock("relock after return", return_time, LOCK_LIMIT);
    check_locked(8);

    // Repeated stops, twice: one while locked, then one under the limit in
    // the search
    cold_start("ref_stops", 1000.0);
    for (int round = 0; round < 2; round++) begin
      model.ref_on = 1'b0;
      #(8000.0);
      model.ref_on = 1'b1;
      for (int i = 1; i < DROP_LIMIT; i++) begin
        cycles(30.0);
        check(state == 3'd1, "not searching");
        model.ref_on = 1'b0;
        #(8000.0);
        check(ref_lost, "refmon did not fire");
        model.ref_on = 1'b1;
      end
      clear_log();
      wait_lock("relock after stops", return_time, LOCK_LIMIT);
      check_locked(8);
      check(lol_count == 0, "reference loss counted as loss of lock");
    end

    // Eight stops in the search: the search runs after the seventh and fails
    // on the eighth
    begin_case("ref_stops_eight", 1000.0, 930.0);
    release_reset();
    for (int i = 0; i < DROP_LIMIT; i++) begin
      cycles(30.0);
      check(state == 3'd1 && !search_failed, $sformatf("not searching after %0d stops", i));
      model.ref_on = 1'b0;
      #(8000.0);
      check(ref_lost, "refmon did not fire");
      model.ref_on = 1'b1;
    end
    cycles(30.0);
    check(search_failed && state == 3'd6,
          $sformatf("search not failed after %0d stops", DROP_LIMIT));

    // Code and trim overrides
    begin_case("code_override", 1000.0, 930.0);
    cfg_code_ovr = 1'b1;
    cfg_code     = 4'd9;
    release_reset();
    wait_lock("override lock", release_time, LOCK_LIMIT);
    check_locked(9);
    check(pattern_rises == 0 && !search_seen, "search ran under override");

    begin_case("trim_override", 1200.0, 930.0);
    cfg_trim_ovr = 1'b1;
    cfg_trim     = 3'd6;
    release_reset();
    wait_lock("cold start", release_time, LOCK_LIMIT);
    check(trim == 3'd6, $sformatf("trim %0d, override 6", trim));

    // Mode switches and output enable while locked
    cold_start("mode_switch", 1000.0);
    // Registers change a reference period off the monitors' clock edge
    for (int i = 0; i < 4; i++) begin
      cycles(1.0);
      cfg_mode = ~cfg_mode;
      logic_cycles(20);
      check(m4 == cfg_mode, "m4 does not follow");
    end
    cfg_out_en = 1'b0;
    logic_cycles(4);
    check(!en && locked, "enable not cleared by the register");
    cfg_out_en = 1'b1;
    logic_cycles(4);
    check(en && locked, "enable not restored");
    check(unlock_count == 0, "lock lost on a mode switch");

    // Restart while locked
    cold_start("restart", 1000.0);
    search_seen = 1'b0;
    cfg_restart = 1'b1;
    logic_cycles(4);
    check(!locked && !en, "restart did not drop lock");
    cfg_restart = 1'b0;
    wait_lock("relock", $realtime, LOCK_LIMIT);
    check(search_seen, "restart skipped the search");

    // Reset while locked
    cold_start("reset_locked", 1000.0);
    rst_n = 1'b0;
    #1;
    check(code == 4'd8 && preset && rq && run && !pat && !en && state == 3'd0 && !locked &&
          !busy && lol_count == 0, "reset values");

    $display("failures = %0d", failures);
    $finish;
  end

  // A wait that never ends is a failure too
  initial begin
    #(RUN_LIMIT);
    check(1'b0, "bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
