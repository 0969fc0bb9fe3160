`timescale 1ps/1ps

module band_search_case #(
  parameter int  BITS = 4,
  parameter real STEP = 1.07
) (
  output bit finished,
  output int checks,
  output int failures
);

  localparam int    PERIOD = 4000;
  localparam int    BANDS  = 1 << BITS;
  localparam real   FASTEST = 5.6e9;

  logic            clk = 1'b0;
  logic            rst_n = 1'b1;
  logic            fb = 1'b0;
  logic            enable = 1'b1;
  logic            start = 1'b0;
  logic            tag = 1'b0;
  logic            done_tag;
  logic            walk = 1'b0;
  logic            walk_up = 1'b0;
  logic [1:0]      lead = 2'd0;
  logic            reload;
  int              reloads;
  logic [BITS-1:0] band_from = '0;
  logic [7:0]      fb_count;
  logic [BITS-1:0] band;
  logic            busy;
  logic            done;

  real scale = 1.0;
  int  ratio = 16;
  int  busy_cycles;
  int  count_windows;
  bit  monotonic;
  int  direction;

  fb_counter counter (.clk(clk), .rst_n(rst_n), .fb(fb), .count(fb_count));
  band_search #(.BAND_BITS(BITS)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps (%0d band bits): %s", $time, BITS, what);
    end
  endtask

  function automatic real frequency(input int b);
    return scale * FASTEST / $pow(STEP, b);
  endfunction

  // fb counts in 64 reference cycles with the DAC at mid-code
  function automatic real ideal_count(input int b, input int n);
    return 64.0 * frequency(b) / (n * 250.0e6);
  endfunction

  // fb from the band in force, half periods rounded to 1 ps
  always begin
    #(0.5e12 * ratio / frequency(band === 'x ? 0 : band)) fb = !fb;
  end

  logic [BITS-1:0] band_before;

  always @(posedge clk) begin
    #150;
    check((^{band, busy, done}) !== 1'bx, "unknown output");
    if (reload) reloads++;
    if (busy) begin
      busy_cycles++;
      if (band != band_before && direction != 0)
        check(int'(band) - int'(band_before) == direction, $sformatf("walk stepped from %0d to %0d", band_before, band));
    end
    band_before = band;
  end

  function automatic bit ambiguous(input int n, input int threshold);
    for (int b = 0; b < BANDS; b++)
      if (ideal_count(b, n) > threshold - 1.1 && ideal_count(b, n) < threshold + 0.1) return 1'b1;
    return 1'b0;
  endfunction

  function automatic int expected_search(input int n);
    for (int b = 0; b < BANDS; b++)
      if (ideal_count(b, n) < 66.0) return b;
    return BANDS - 1;
  endfunction

  function automatic int expected_walk(input int n, input int from, input bit up, input int steps);
    int b;
    b = up ? from - steps : from + steps;
    if (b < 0) b = 0;
    if (b > BANDS - 1) b = BANDS - 1;
    if (up) while (b > 0 && ideal_count(b, n) < 64.0) b--;
    else    while (b < BANDS - 1 && ideal_count(b, n) >= 66.0) b++;
    return b;
  endfunction

  task automatic run_search(input int n);
    int want;
    want = expected_search(n);
    ratio = n;
    direction = 0;
    @(posedge clk);
    #200 start = 1'b1;
    @(posedge clk);
    #200 start = 1'b0;
    busy_cycles = 0;
    wait (done);
    @(posedge clk);
    #200;
    check(band == want, $sformatf("search, scale %.3f, N %0d: band %0d expected %0d", scale, n, band, want));
    check(busy_cycles >= BITS * 72 - 1 && busy_cycles <= BITS * 72 + 1,
          $sformatf("search took %0d cycles", busy_cycles));
  endtask

  task automatic run_walk(input int n, input int from, input bit up, input int steps = 0);
    int want;
    want = expected_walk(n, from, up, steps);
    ratio = n;
    @(posedge clk);
    #200;
    band_from = from;
    walk_up = up;
    lead = steps;
    reloads = 0;
    walk = 1'b1;
    @(posedge clk);
    #200 walk = 1'b0;
    direction = up ? -1 : 1;
    wait (done);
    @(posedge clk);
    #200;
    direction = 0;
    check(reloads == (steps != 0), $sformatf("walk with %0d lead steps gave %0d reloads", steps, reloads));
    check(band == want, $sformatf("walk %s from %0d, scale %.3f, N %0d: band %0d expected %0d",
                                  up ? "up" : "down", from, scale, n, band, want));
  endtask

  int searches;

  initial begin
    checks = 0;
    failures = 0;
    finished = 1'b0;

    #10 rst_n = 1'b0;
    #10;
    check(band == 0 && !busy && !done, "reset values");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // search over target positions, every ratio
    searches = 0;
    for (real s = 0.62; s < 1.45; s += 0.037) begin
      scale = s;
      for (int n = 12; n <= 16; n += 2) begin
        if (ambiguous(n, 66)) continue;
        run_search(n);
        searches++;
      end
    end
    check(searches > 30, $sformatf("only %0d unambiguous searches", searches));

    // ratio changes walk one band at a time
    scale = 1.0;
    for (int from = 0; from < BANDS; from += BITS - 1) begin
      for (int n = 12; n <= 16; n++) begin
        if (!ambiguous(n, 64)) run_walk(n, from, 1'b1);
        if (!ambiguous(n, 66)) run_walk(n, from, 1'b0);
      end
    end

    // lead steps of one or two bands, with one reload, before the first count
    for (int n = 12; n <= 16; n++) begin
      for (int steps = 1; steps <= 2; steps++) begin
        if (!ambiguous(n, 64)) run_walk(n, BANDS / 2, 1'b1, steps);
        if (!ambiguous(n, 66)) run_walk(n, BANDS / 2 - 3, 1'b0, steps);
      end
    end

    // walks stop at the ends of the band set
    scale = 2.0;
    run_walk(12, BANDS - 3, 1'b0);
    check(band == BANDS - 1, "walk down stops at the slowest band");
    scale = 0.3;
    run_walk(16, 2, 1'b1);
    check(band == 0, "walk up stops at the fastest band");

    // enable low drops a search at once and no done follows; each done carries its start's tag
    scale = 1.0;
    while (ambiguous(16, 66)) scale += 0.01;
    ratio = 16;
    @(posedge clk);
    #200 start = 1'b1;
    tag = 1'b1;
    @(posedge clk);
    #200 start = 1'b0;
    repeat (200) @(posedge clk);
    #200 enable = 1'b0;
    @(posedge clk);
    #200;
    check(!busy, "search kept running with enable low");
    begin
      int dones;
      dones = 0;
      repeat (300) begin
        @(posedge clk);
        #200;
        dones += done;
      end
      check(dones == 0, $sformatf("%0d dones after the abort", dones));
    end
    enable = 1'b1;
    tag = 1'b0;
    run_search(16);
    check(done_tag == 1'b0, "done carries an old tag");
    tag = 1'b1;
    run_walk(16, 3, 1'b0);
    check(done_tag == 1'b1, "walk's done carries an old tag");

    // asynchronous reset in mid search
    @(posedge clk);
    #200 start = 1'b1;
    @(posedge clk);
    #200 start = 1'b0;
    repeat (100) @(posedge clk);
    #700 rst_n = 1'b0;
    #10;
    check(band == 0 && !busy && !done, "async reset");
    #1000 rst_n = 1'b1;

    finished = 1'b1;
  end

endmodule

module band_search_tb;

  bit finished4, finished5;
  int checks4, checks5, failures4, failures5;

  band_search_case #(.BITS(4), .STEP(1.07))  four (.finished(finished4), .checks(checks4), .failures(failures4));
  band_search_case #(.BITS(5), .STEP(1.035)) five (.finished(finished5), .checks(checks5), .failures(failures5));

  initial begin
    wait (finished4 && finished5);
    $display("checks %0d failures %0d", checks4 + checks5, failures4 + failures5);
    $finish;
  end

  initial begin
    #(4000 * 2000000);
    $display("timeout");
    $finish;
  end

endmodule
