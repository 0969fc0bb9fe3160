`timescale 1ps/1ps

module sequencer_tb;

  localparam int PERIOD = 4000;
  localparam logic [2:0] IDLE = 0, BIAS = 1, SEARCH = 2, ACQUIRE = 3, LOCKED = 4, WALK = 5;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              run = 1'b1;
  logic              ratio_changed = 1'b0;
  logic              ratio_up = 1'b0;
  logic              override_band = 1'b0;
  logic              band_released = 1'b0;
  logic              sign = 1'b0;
  logic              slip = 1'b0;
  logic [9:0]        code = 10'd512;
  logic              search_done = 1'b0;
  logic              done_tag = 1'b0;
  logic              reload = 1'b0;
  logic              lock = 1'b0;
  logic              loss = 1'b0;
  logic [2:0]        state;
  logic              pen, prst, fast, bias_enable;
  logic              start_search, start_walk, walk_up, search_enable, search_tag, expired;
  logic [1:0]        lead;
  logic              integral_enable, integral_load, lock_enable, trim_active;
  logic signed [4:0] k;

  int checks = 0;
  int failures = 0;
  int searches = 0;
  int walks = 0;
  int loads = 0;
  int fast_cycles = 0;
  int expiries = 0;

  sequencer dut (.*);

  // a longer bias wait, as the DAC may need
  logic [2:0] long_state;
  logic       long_fast;
  int         long_fast_cycles = 0;

  sequencer #(.BIAS_CYCLES(300)) long_wait (
    .clk (clk), .rst_n (rst_n), .run (run), .ratio_changed (1'b0), .ratio_up (1'b0), .override_band (1'b0),
    .band_released (1'b0), .sign (1'b0), .slip (1'b0), .code (10'd512), .search_done (1'b0), .done_tag (1'b0),
    .reload (1'b0), .lock (1'b0), .loss (1'b0), .state (long_state), .pen (), .prst (), .fast (long_fast),
    .bias_enable (), .start_search (), .start_walk (), .search_enable (), .search_tag (), .walk_up (), .lead (),
    .integral_enable (), .integral_load (), .lock_enable (), .trim_active (), .expired (), .k ()
  );

  always @(posedge clk) begin
    #150;
    if (rst_n && long_fast) long_fast_cycles++;
  end

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // the pump runs only in acquisition and lock, every other state holds it off
  always @(posedge clk) begin
    #150;
    check((^{state, pen, prst, fast, bias_enable, start_search, start_walk, walk_up, integral_enable,
             integral_load, lock_enable, trim_active, k}) !== 1'bx, "unknown output");
    if (rst_n) begin
      check(pen == (state == ACQUIRE || state == LOCKED) && prst == !pen, $sformatf("pen %b prst %b in state %0d", pen, prst, state));
      check(!integral_enable || pen, "integral runs only with the pump");
      if (start_search) searches++;
      if (start_walk) walks++;
      if (integral_load && state == WALK) loads++;
      if (fast) fast_cycles++;
      if (expired) expiries++;
      check(search_enable == (state == SEARCH || state == WALK), $sformatf("search_enable %b in state %0d", search_enable, state));
    end
  end

  task automatic cycles(input int count);
    repeat (count) begin
      @(posedge clk);
      #200;
    end
  endtask

  task automatic pulse_done;
    search_done = 1'b1;
    done_tag    = search_tag;
    cycles(1);
    search_done = 1'b0;
    cycles(1);
  endtask

  task automatic pulse_stale_done;
    search_done = 1'b1;
    done_tag    = !search_tag;
    cycles(1);
    search_done = 1'b0;
    cycles(1);
  endtask

  task automatic pulse_release;
    band_released = 1'b1;
    cycles(1);
    band_released = 1'b0;
    cycles(1);
  endtask

  task automatic pulse_reload;
    reload = 1'b1;
    cycles(1);
    reload = 1'b0;
    cycles(1);
  endtask

  task automatic pulse_lock;
    lock = 1'b1;
    cycles(1);
    lock = 1'b0;
    cycles(1);
  endtask

  task automatic pulse_loss;
    loss = 1'b1;
    cycles(1);
    loss = 1'b0;
    cycles(1);
  endtask

  task automatic change_ratio(input bit up);
    ratio_up = up;
    ratio_changed = 1'b1;
    cycles(1);
    ratio_changed = 1'b0;
    cycles(1);
  endtask

  task automatic reach(input logic [2:0] target);
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    run = 1'b1;
    code = 10'd512;
    cycles(70);
    if (target == BIAS) begin
      rst_n = 1'b0;
      #100 rst_n = 1'b1;
      cycles(10);
      return;
    end
    if (target == SEARCH) return;
    pulse_done();
    if (target == ACQUIRE) return;
    pulse_lock();
    if (target == LOCKED) return;
    change_ratio(1'b1);
  endtask

  task automatic check_reset(input string name);
    check(state == IDLE && !pen && prst && !fast && !bias_enable && !start_search && !start_walk &&
          !integral_enable && integral_load && !lock_enable && !trim_active && k == 2,
          $sformatf("%s: reset values", name));
  endtask

  int first_search;

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check_reset("power-on");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // bias wait of 64 cycles with the filter bypassed
    cycles(1);
    check(state == BIAS && bias_enable && fast, "bias wait");
    cycles(80);
    check(fast_cycles == 64, $sformatf("fast high for %0d cycles", fast_cycles));
    check(state == SEARCH && searches == 1 && integral_load && !pen, "search started once");
    cycles(240);
    check(long_fast_cycles == 300 && long_state == SEARCH,
          $sformatf("bias wait of 300: fast high for %0d cycles, state %0d", long_fast_cycles, long_state));

    // acquisition, step gearing from +2 down to the preset
    pulse_done();
    check(state == ACQUIRE && pen && !prst && integral_enable && lock_enable && !integral_load && k == 2,
          "acquisition");
    cycles(5);
    check(k == 2, "k held without a sign change");
    for (int step = 1; step <= 9; step++) begin
      sign = !sign;
      cycles(1);
      check(k == ((2 - step < -5) ? -5 : 2 - step), $sformatf("k %0d after %0d sign changes", k, step));
      cycles(2);
    end

    // a cycle slip gears back up by one, over a sign change in the same cycle, up to the start
    slip = 1'b1;
    sign = !sign;
    cycles(1);
    slip = 1'b0;
    check(k == -4, $sformatf("k %0d after a slip with a sign change", k));
    slip = 1'b1;
    cycles(8);
    slip = 1'b0;
    check(k == 2, $sformatf("k %0d after eight slips", k));
    sign = !sign;
    cycles(1);
    check(k == 1, $sformatf("k %0d after a sign change with no slip", k));

    // lock, trim, and loss of lock back to a search
    pulse_lock();
    check(state == LOCKED && trim_active && pen && k == -5, "locked");
    cycles(10);
    searches = 0;
    pulse_loss();
    check(state == SEARCH && searches == 1 && !pen && prst && !trim_active && integral_load, "loss restarts the search");
    change_ratio(1'b0);
    check(state == SEARCH && searches == 2, "ratio change in a search restarts it");
    pulse_done();
    check(state == ACQUIRE, "acquisition after the search");
    pulse_loss();
    check(state == SEARCH, "DAC end in acquisition restarts the search");

    // walk up from a code above mid: no load at entry, one with the lead step
    pulse_done();
    pulse_lock();
    code = 10'd600;
    walks = 0;
    loads = 0;
    change_ratio(1'b1);
    check(state == WALK && walks == 1 && walk_up && lead == 1 && !pen && prst && !integral_enable, "walk up");
    cycles(20);
    check(loads == 0, $sformatf("walk up from code 600: %0d loads at entry", loads));
    pulse_reload();
    check(loads == 1, $sformatf("reload with the lead step: %0d loads", loads));
    pulse_done();
    check(state == ACQUIRE && k == 2 && loads == 1, $sformatf("walk end: state %0d, %0d loads", state, loads));

    // more than a band step above mid takes two lead steps
    code = 10'd800;
    loads = 0;
    change_ratio(1'b1);
    check(state == WALK && lead == 2 && loads == 0, $sformatf("walk up from code 800: lead %0d", lead));
    pulse_done();

    // walk up from below mid loads mid-code at once
    code = 10'd400;
    loads = 0;
    change_ratio(1'b1);
    check(state == WALK && lead == 0 && loads == 1, "walk up from code 400 loads mid-code");
    code = 10'd512;

    // a second change restarts the walk with its own direction
    change_ratio(1'b0);
    check(state == WALK && walks == 4 && !walk_up && lead == 0, $sformatf("second change restarts the walk (%0d walks)", walks));
    pulse_done();
    check(state == ACQUIRE, "acquisition after the walk");

    // walk down from above mid loads at once, from below it leads by one or two bands
    code = 10'd700;
    loads = 0;
    change_ratio(1'b0);
    check(state == WALK && loads == 1 && lead == 0, "walk down from code 700 loads mid-code");
    pulse_done();
    code = 10'd300;
    change_ratio(1'b0);
    check(state == WALK && lead == 1, $sformatf("walk down from code 300: lead %0d", lead));
    pulse_done();
    code = 10'd200;
    change_ratio(1'b0);
    check(state == WALK && lead == 2, $sformatf("walk down from code 200: lead %0d", lead));

    // a done whose tag is not the running search's is ignored
    pulse_done();
    pulse_lock();
    pulse_loss();
    check(state == SEARCH, "search after a loss");
    pulse_stale_done();
    check(state == SEARCH, "a stale done ended the search");
    pulse_done();
    check(state == ACQUIRE, "the search's own done");

    // acquisition times out after 2048 cycles with a flag and a new search
    expiries = 0;
    searches = 0;
    cycles(2040);
    check(state == ACQUIRE && expiries == 0, $sformatf("acquisition after 2042 cycles: state %0d", state));
    cycles(10);
    check(state == SEARCH && expiries == 1 && searches == 1, $sformatf("time-out: state %0d, %0d flags, %0d searches", state, expiries, searches));

    // a walk restarts the time-out
    pulse_done();
    cycles(2000);
    change_ratio(1'b1);
    pulse_done();
    check(state == ACQUIRE, "acquisition after the walk");
    cycles(2000);
    check(state == ACQUIRE && expiries == 1, $sformatf("after the walk: state %0d, %0d flags", state, expiries));
    cycles(100);
    check(state == SEARCH && expiries == 2, $sformatf("time-out after the walk: state %0d, %0d flags", state, expiries));

    // with the band overridden a search gives way to acquisition on that band, a time-out or a
    // ratio change starts acquisition again, and clearing the override starts a search
    override_band = 1'b1;
    cycles(2);
    check(state == ACQUIRE && k == 2, $sformatf("override in a search: state %0d", state));
    sign = !sign;
    cycles(3);
    check(k == 1, "k geared in acquisition on the overridden band");
    change_ratio(1'b0);
    check(state == ACQUIRE && k == 2 && !start_walk, $sformatf("ratio change with the override: state %0d k %0d", state, k));
    searches = 0;
    cycles(2050);
    check(state == ACQUIRE && expiries == 3 && searches == 0, $sformatf("time-out with the override: state %0d, %0d flags", state, expiries));
    pulse_lock();
    check(state == LOCKED, "lock on the overridden band");
    pulse_loss();
    check(state == ACQUIRE && searches == 0, "loss with the override: acquisition again");
    override_band = 1'b0;
    pulse_release();
    check(state == SEARCH && searches == 1, "clearing the override starts a search");
    pulse_done();
    pulse_lock();
    override_band = 1'b1;
    cycles(2);
    override_band = 1'b0;
    pulse_release();
    check(state == SEARCH && searches == 2, "clearing the override in lock starts a search");
    pulse_done();
    pulse_lock();
    change_ratio(1'b1);
    check(state == WALK, "walk before the override");
    override_band = 1'b1;
    cycles(2);
    check(state == ACQUIRE && k == 2, "override in a walk");
    override_band = 1'b0;
    band_released = 1'b1;
    run = 1'b0;
    cycles(1);
    band_released = 1'b0;
    run = 1'b1;
    cycles(30);
    override_band = 1'b1;
    cycles(40);
    check(state == ACQUIRE && searches == 2, $sformatf("override through the bias wait: state %0d, %0d searches", state, searches));
    override_band = 1'b0;
    pulse_release();

    // run low stops everything
    run = 1'b0;
    cycles(2);
    check(state == IDLE && !pen && prst && !bias_enable, "run low");
    run = 1'b1;
    cycles(2);
    check(state == BIAS, "run high again");

    // reset in every state
    for (logic [3:0] target = BIAS; target <= WALK; target++) begin
      reach(target[2:0]);
      check(state == target[2:0], $sformatf("reached state %0d, in %0d", target, state));
      #(PERIOD / 3) rst_n = 1'b0;
      #10;
      check_reset($sformatf("reset in state %0d", target));
      cycles(2);
      check_reset($sformatf("held in reset from state %0d", target));
      rst_n = 1'b1;
    end

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 100000);
    $display("timeout");
    $finish;
  end

endmodule
