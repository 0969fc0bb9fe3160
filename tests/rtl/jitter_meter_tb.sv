`timescale 1ps/1ps

module jitter_meter_tb;

  localparam int PERIOD = 4000;
  localparam int MAX_SAMPLES = 65536;
  localparam int MAX_WINDOWS = 512;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic [21:0]       acc = 22'h20_0000;
  logic              sign = 1'b0;
  logic signed [4:0] k = 5'sd0;
  logic [2:0]        pcode = 3'd0;
  logic [4:0]        window_log2 = 5'd6;
  logic [4:0]        segment_log2 = 5'd6;
  logic [23:0]       variance;
  logic [23:0]       j_code;
  logic [12:0]       kept;
  logic              valid;
  logic [7:0]        done_count;
  logic              multiply;
  logic [38:0]       multiplicand;
  logic [26:0]       multiplier;
  logic              product_ready;
  logic [53:0]       product;

  int checks = 0;
  int failures = 0;

  int          samples [0:MAX_SAMPLES-1];
  bit          signs [0:MAX_SAMPLES-1];
  int          windows_seen = 0;
  logic [23:0] seen_variance [0:MAX_WINDOWS-1];
  logic [23:0] seen_j [0:MAX_WINDOWS-1];
  logic [12:0] seen_kept [0:MAX_WINDOWS-1];
  logic        valid_before = 1'b0;
  int unsigned lfsr = 32'h1234_5678;

  jitter_meter dut (.*);

  multiplier shared (
    .clk      (clk),
    .rst_n    (rst_n),
    .request0 (multiply),
    .a0       (multiplicand),
    .b0       (multiplier),
    .request1 (1'b0),
    .a1       ('0),
    .b1       ('0),
    .ready0   (product_ready),
    .ready1   (),
    .product  (product)
  );

  // the same meter with its window floor lowered to 16 cycles
  logic [23:0] low_variance;
  logic [23:0] low_j;
  logic [12:0] low_kept;
  logic        low_valid;
  int          low_windows = 0;
  logic [23:0] low_first_variance;
  logic [23:0] low_first_j;
  logic        low_multiply;
  logic [38:0] low_multiplicand;
  logic [26:0] low_multiplier;
  logic        low_ready;
  logic [53:0] low_product;

  multiplier low_shared (
    .clk      (clk),
    .rst_n    (rst_n),
    .request0 (low_multiply),
    .a0       (low_multiplicand),
    .b0       (low_multiplier),
    .request1 (1'b0),
    .a1       ('0),
    .b1       ('0),
    .ready0   (low_ready),
    .ready1   (),
    .product  (low_product)
  );

  jitter_meter #(.MIN_WINDOW_LOG2(4)) low_floor (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .acc          (acc),
    .sign         (sign),
    .k            (k),
    .pcode        (pcode),
    .window_log2  (window_log2),
    .segment_log2  (segment_log2),
    .multiply      (low_multiply),
    .multiplicand  (low_multiplicand),
    .multiplier    (low_multiplier),
    .product_ready (low_ready),
    .product       (low_product),
    .variance     (low_variance),
    .j_code       (low_j),
    .kept         (low_kept),
    .valid        (low_valid),
    .done_count   ()
  );

  always @(posedge clk) begin
    #1;
    if (low_valid) begin
      if (low_windows == 0) begin
        low_first_variance = low_variance;
        low_first_j        = low_j;
      end
      low_windows++;
    end
  end

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Icarus 13 can return 1 from $isunknown on a known concatenation, so an
  // unknown bit is detected through the reduction XOR instead
  function automatic bit known(input logic [69:0] value);
    return (^value) !== 1'bx;
  endfunction

  // record every valid pulse, which must last one cycle
  always @(posedge clk) begin
    #1;
    check(known({variance, j_code, kept, valid, done_count}), "unknown output");
    if (valid) begin
      check(!valid_before, "valid longer than one cycle");
      if (windows_seen < MAX_WINDOWS) begin
        seen_variance[windows_seen] = variance;
        seen_j[windows_seen]        = j_code;
        seen_kept[windows_seen]     = kept;
      end
      windows_seen++;
    end
    valid_before = valid;
  end

  function automatic int next_random(input int spread);
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return int'(lfsr % spread);
  endfunction

  function automatic real beta(input int code);
    return 0.233 * $pow(1.0545, code);
  endfunction

  // variance about each segment's least-squares line, over the segments whose share of
  // positive signs lies within 25 to 75% and whose accumulator moved by 0 or +-2^k at every step
  // within 2^19 raw LSB of its first sample, raw units squared
  int reference_kept;

  function automatic real reference_variance(input int first, input int length, input int segment,
                                             input int step_log2);
    real total;
    real d, sum1, sum2, sum_xy, centre, residual;
    int  ones, move, step;
    bit  regular;
    total = 0.0;
    reference_kept = 0;
    step = 1 << (step_log2 + 12);
    for (int start = first; start < first + length; start += segment) begin
      sum1 = 0.0;
      sum2 = 0.0;
      sum_xy = 0.0;
      ones = 0;
      regular = 1'b1;
      for (int i = 0; i < segment; i++) begin
        d = samples[start + i] - samples[start];
        if (i > 0) begin
          move = samples[start + i] - samples[start + i - 1];
          if (move != 0 && move != step && move != -step) regular = 1'b0;
        end
        if (d > 524287.0 || d < -524288.0) regular = 1'b0;
        sum1 += d;
        sum2 += d * d;
        sum_xy += i * d;
        ones += signs[start + i];
      end
      if (4 * ones < segment || 4 * ones > 3 * segment || !regular) continue;
      centre = sum_xy - sum1 * (segment - 1) / 2.0;
      residual = sum2 - sum1 * sum1 / segment
               - centre * centre * 12.0 / (real'(segment) * (real'(segment) * segment - 1.0));
      total += residual / segment;
      reference_kept++;
    end
    return reference_kept == 0 ? 0.0 : total / reference_kept;
  endfunction

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  int window_length;

  task automatic configure(input int window_bits, input int segment_bits, input int step_log2,
                           input int pump_code);
    window_length = 1 << (window_bits < 6 ? 6 : window_bits);
    after_rise();
    enable       = 1'b0;
    window_log2  = window_bits;
    segment_log2 = segment_bits;
    k            = step_log2;
    pcode        = pump_code;
    after_rise();
    windows_seen = 0;
  endtask

  // The meter stops as soon as the windows fed have given their results, or 400 cycles after the
  // last sample. A window held on the last sample can end before that, and is dropped with the
  // enable.
  task automatic feed(input int count);
    for (int i = 0; i < count; i++) begin
      acc    = samples[i];
      sign   = signs[i];
      enable = 1'b1;
      after_rise();
    end
    for (int i = 0; i < 400 && windows_seen < count / window_length; i++) after_rise();
    enable = 1'b0;
    after_rise();
  endtask

  task automatic check_window(input string name, input int index, input int first, input int length,
                              input int segment, input int step_log2, input int pump_code);
    real v;
    real variance_want;
    real j_want;
    real j_floor;
    int  kept_want;
    v = reference_variance(first, length, segment, step_log2);
    kept_want = reference_kept;
    variance_want = v / 65536.0;
    j_want = v / 16777216.0 * $pow(2.0, real'(-step_log2)) / beta(pump_code) * 256.0;
    if (j_want > 16777215.0) j_want = 16777215.0;
    check(windows_seen > index, $sformatf("%s: window %0d never completed", name, index));
    check(seen_kept[index] == kept_want,
          $sformatf("%s: kept %0d expected %0d", name, seen_kept[index], kept_want));
    check(seen_variance[index] <= variance_want + 0.01 && seen_variance[index] > variance_want - 1.0,
          $sformatf("%s: variance %0d expected %.3f", name, seen_variance[index], variance_want));
    // the meter floors the variance to whole raw units before it scales it
    j_floor = (v - 1.0 > 0.0 ? v - 1.0 : 0.0) / 16777216.0 * $pow(2.0, real'(-step_log2)) / beta(pump_code) * 256.0;
    if (j_floor > 16777215.0) j_floor = 16777215.0;
    check(seen_j[index] <= j_want * 1.005 + 1.0 && seen_j[index] >= j_floor * 0.995 - 1.0,
          $sformatf("%s: j_code %0d expected %.1f", name, seen_j[index], j_want));
  endtask

  task automatic fill_signs_alternating(input int count);
    for (int i = 0; i < count; i++) signs[i] = i % 2;
  endtask

  task automatic fill_constant(input int count, input int value);
    for (int i = 0; i < count; i++) samples[i] = value;
    fill_signs_alternating(count);
  endtask

  task automatic fill_alternating(input int count, input int low, input int step);
    for (int i = 0; i < count; i++) samples[i] = (i % 2) ? low + step : low;
    fill_signs_alternating(count);
  endtask

  task automatic fill_ramp(input int count, input int start, input int step);
    for (int i = 0; i < count; i++) samples[i] = start + i * step;
    fill_signs_alternating(count);
  endtask

  // steps of one sign each cycle, the shape the integral path gives near lock, held within
  // spread steps of the centre
  task automatic fill_walk(input int count, input int centre, input int step, input int drift_per_mille,
                           input int spread = 64);
    int value;
    value = centre;
    for (int i = 0; i < count; i++) begin
      signs[i] = (next_random(1000) < 500 + drift_per_mille) || (value < centre - spread * step);
      if (value > centre + spread * step) signs[i] = 1'b0;
      value += signs[i] ? step : -step;
      samples[i] = value;
    end
  endtask

  // a walk that also holds still, with signs drawn apart from its steps
  task automatic fill_random(input int count, input int centre, input int step, input int spread);
    int value;
    value = centre;
    for (int i = 0; i < count; i++) begin
      case (next_random(3))
        0:       if (value < centre + spread * step) value += step;
        1:       if (value > centre - spread * step) value -= step;
        default: ;
      endcase
      samples[i] = value;
      signs[i]   = next_random(2);
    end
  endtask

  task automatic fill_triangle(input int count, input int start, input int step, input int half);
    for (int i = 0; i < count; i++) samples[i] = start + step * (((i / half) % 2) ? half - i % half : i % half);
    fill_signs_alternating(count);
  endtask

  int pump_codes [0:5] = '{5, 0, 7, 3, 1, 6};
  int step_logs  [0:5] = '{-3, 2, -12, 0, -7, 1};

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(variance == 0 && j_code == 0 && kept == 0 && !valid && done_count == 0, "reset values");
    check(known({variance, j_code, kept, valid, done_count}), "unknown output in reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // constant reads zero
    configure(6, 6, 0, 0);
    fill_constant(64, 22'h20_0000);
    feed(64);
    check(windows_seen == 1, $sformatf("constant: %0d windows", windows_seen));
    check(seen_variance[0] == 0 && seen_j[0] == 0 && seen_kept[0] == 1,
          $sformatf("constant: variance %0d j_code %0d kept %0d", seen_variance[0], seen_j[0], seen_kept[0]));
    check(done_count == 1, $sformatf("done_count %0d", done_count));

    // alternation by one step, J = Var * 2^-k / beta for several segment lengths
    for (int i = 0; i < 6; i++) begin
      configure(8, (i % 2) + 7, step_logs[i], pump_codes[i]);
      fill_alternating(256, 22'h20_0000, 1 << (step_logs[i] + 12));
      feed(256);
      check(windows_seen == 1, $sformatf("alternation %0d: %0d windows", i, windows_seen));
      check_window("alternation", 0, 0, 256, 128 << (i % 2), step_logs[i], pump_codes[i]);
    end

    // every table entry
    for (int code = 0; code < 8; code++) begin
      configure(6, 6, -3, code);
      fill_walk(64, 22'h18_0000, 512, 0, 8);
      feed(64);
      check_window($sformatf("pcode %0d", code), 0, 0, 64, 64, -3, code);
    end

    // every step size
    for (int step_log2 = -12; step_log2 <= 2; step_log2++) begin
      configure(8, 7, step_log2, 4);
      fill_walk(256, 22'h18_0000, 1 << (step_log2 + 12), 0, 8);
      feed(256);
      check_window($sformatf("k %0d", step_log2), 0, 0, 256, 128, step_log2, 4);
    end

    // a 16-cycle window is raised to the floor of 64, or kept where the floor is 16
    configure(4, 6, -3, 2);
    low_windows = 0;
    fill_walk(64, 22'h20_0000, 512, 100, 6);
    feed(64);
    check(windows_seen == 1, $sformatf("floor of 64: %0d windows", windows_seen));
    check_window("floor of 64", 0, 0, 64, 64, -3, 2);
    check(low_windows >= 1, $sformatf("floor of 16: %0d windows", low_windows));
    begin
      real low_want;
      low_want = reference_variance(0, 16, 16, -3) / 65536.0;
      check(low_first_variance <= low_want + 0.01 && low_first_variance > low_want - 1.0,
            $sformatf("floor of 16: variance %0d expected %.3f", low_first_variance, low_want));
      low_want = low_want * 8.0 / beta(2);
      check(low_first_j <= low_want * 1.005 + 1.0 && low_first_j >= low_want * 0.995 - 1.0,
            $sformatf("floor of 16: j_code %0d expected %.1f", low_first_j, low_want));
    end

    // a ramp drops out with its slope, alone or under a walk
    configure(11, 11, -8, 7);
    fill_ramp(2048, 22'h20_0000, 16);
    feed(2048);
    check(seen_variance[0] == 24'd0, $sformatf("ramp, one segment: variance %0d", seen_variance[0]));
    check_window("ramp, one segment", 0, 0, 2048, 2048, -8, 7);
    configure(11, 8, -8, 7);
    feed(2048);
    check(seen_variance[0] == 24'd0, $sformatf("ramp, 256-cycle segments: variance %0d", seen_variance[0]));
    configure(11, 8, -5, 0);
    fill_walk(2048, 22'h20_0000, 128, 150, 2048);
    feed(2048);
    check_window("ramp under a walk", 0, 0, 2048, 256, -5, 0);

    // walks that also hold still, several segmentations
    configure(10, 7, -5, 2);
    fill_random(1024, 22'h20_0000, 128, 40);
    feed(1024);
    check_window("random, 128-cycle segments", 0, 0, 1024, 128, -5, 2);
    configure(10, 10, -5, 2);
    feed(1024);
    check_window("random, one segment", 0, 0, 1024, 1024, -5, 2);
    configure(10, 8, 1, 6);
    fill_random(1024, 22'h1f_0000, 8192, 30);
    feed(1024);
    check_window("random, 256-cycle segments", 0, 0, 1024, 256, 1, 6);

    // walks of the integral path, with and without a drift, in the longest window
    configure(16, 14, -10, 3);
    fill_walk(65536, 22'h20_0000, 4, 0);
    feed(65536);
    check_window("walk, 2^16 window", 0, 0, 65536, 16384, -10, 3);
    configure(12, 10, -5, 0);
    fill_walk(4096, 22'h20_0000, 128, 120);
    feed(4096);
    check_window("drifting walk", 0, 0, 4096, 1024, -5, 0);

    // lopsided segments are dropped, and the kept ones are averaged by division
    configure(11, 8, -5, 1);
    fill_random(2048, 22'h20_0000, 128, 40);
    for (int i = 512; i < 768; i++) signs[i] = 1'b1;
    for (int i = 1280; i < 1536; i++) signs[i] = 1'b0;
    feed(2048);
    check_window("two lopsided segments", 0, 0, 2048, 256, -5, 1);
    check(seen_kept[0] == 6, $sformatf("two lopsided segments: kept %0d", seen_kept[0]));

    // sign share at the edges of 25 and 75%: 32 or 96 of 128 kept, 31 or 97 dropped
    configure(9, 7, -5, 1);
    fill_random(512, 22'h20_0000, 128, 40);
    for (int i = 0; i < 512; i++) signs[i] = 1'b0;
    for (int i = 0; i < 32; i++) signs[i] = 1'b1;
    for (int i = 128; i < 159; i++) signs[i] = 1'b1;
    for (int i = 256; i < 352; i++) signs[i] = 1'b1;
    for (int i = 384; i < 481; i++) signs[i] = 1'b1;
    feed(512);
    check(seen_kept[0] == 2, $sformatf("share edges: kept %0d", seen_kept[0]));
    check_window("share edges", 0, 0, 512, 128, -5, 1);

    // every segment dropped reads zero
    configure(8, 7, -5, 1);
    fill_random(256, 22'h20_0000, 128, 40);
    for (int i = 0; i < 256; i++) signs[i] = 1'b1;
    feed(256);
    check(windows_seen == 1 && seen_kept[0] == 0 && seen_variance[0] == 0 && seen_j[0] == 0,
          $sformatf("all dropped: kept %0d variance %0d j_code %0d", seen_kept[0], seen_variance[0], seen_j[0]));

    // a step other than 0 or +-2^k, as at a saturated accumulator or after k changed, drops its segment
    configure(10, 8, -5, 1);
    fill_random(1024, 22'h20_0000, 128, 40);
    for (int i = 300; i < 1024; i++) samples[i] += 5;
    for (int i = 800; i < 1024; i++) samples[i] += 128 * (i - 799);
    feed(1024);
    check(seen_kept[0] == 2, $sformatf("irregular steps: kept %0d", seen_kept[0]));
    check_window("irregular steps", 0, 0, 1024, 256, -5, 1);

    // offsets beyond 2^19 raw LSB from the segment's first sample drop it, those within keep it
    configure(6, 6, 2, 4);
    fill_ramp(64, 22'h10_0000, 16384);
    for (int i = 32; i < 64; i++) samples[i] = samples[31] - (i - 31) * 16384;
    feed(64);
    check(seen_kept[0] == 1, $sformatf("offsets of 2^19 at most: kept %0d", seen_kept[0]));
    check_window("offsets of 2^19 at most", 0, 0, 64, 64, 2, 4);
    configure(6, 6, 2, 4);
    for (int i = 0; i < 64; i++) samples[i] = 22'h10_0000 + 16384 * (i < 33 ? i : 66 - i);
    feed(64);
    check(seen_kept[0] == 0, $sformatf("offset beyond 2^19: kept %0d", seen_kept[0]));

    // j_code saturates
    configure(14, 14, -8, 0);
    fill_triangle(16384, 22'h08_0000, 16, 8192);
    feed(16384);
    check(seen_j[0] == 24'hff_ffff, $sformatf("j_code saturation: %h", seen_j[0]));
    check_window("large variance", 0, 0, 16384, 16384, -8, 0);

    // consecutive windows
    configure(9, 8, -3, 3);
    fill_alternating(512, 22'h20_0000, 512);
    for (int i = 512; i < 1024; i++) samples[i] = 22'h21_0000;
    for (int i = 1024; i < 1536; i++) samples[i] = (i % 2) ? 22'h20_0200 : 22'h20_0000;
    for (int i = 1028; i < 1536; i += 5) samples[i] = 22'h20_0200;
    fill_signs_alternating(1536);
    feed(1536);
    check(windows_seen == 3, $sformatf("consecutive windows: %0d", windows_seen));
    check_window("consecutive, first", 0, 0, 512, 256, -3, 3);
    check_window("consecutive, second", 1, 512, 512, 256, -3, 3);
    check_window("consecutive, third", 2, 1024, 512, 256, -3, 3);

    // outputs hold between windows
    repeat (5) begin
      after_rise();
      check(!valid && variance == seen_variance[2], $sformatf("hold: valid %b variance %0d", valid, variance));
    end

    // segments of 16 cycles end faster than their arithmetic: a window with a segment lost
    // gives no result, and the meter goes on with the next
    configure(7, 4, -3, 3);
    fill_random(512, 22'h20_0000, 512, 30);
    feed(512);
    check(windows_seen < 4, $sformatf("16-cycle segments: %0d windows of 4", windows_seen));

    // settings changed while enabled wait for the next restart
    configure(6, 6, 0, 0);
    fill_alternating(64, 22'h20_0000, 4096);
    for (int i = 0; i < 64; i++) begin
      acc    = samples[i];
      sign   = signs[i];
      enable = 1'b1;
      if (i == 10) begin
        window_log2  = 5'd9;
        segment_log2 = 5'd7;
        k            = -5'sd3;
        pcode        = 3'd7;
      end
      after_rise();
    end
    for (int i = 0; i < 400 && windows_seen == 0; i++) after_rise();
    check(windows_seen == 1, $sformatf("change while enabled: %0d windows", windows_seen));
    check_window("change while enabled", 0, 0, 64, 64, 0, 0);
    enable = 1'b0;
    after_rise();
    windows_seen = 0;
    window_length = 512;
    fill_walk(512, 22'h20_0000, 512, 0, 8);
    feed(512);
    check(windows_seen == 1, $sformatf("after restart: %0d windows", windows_seen));
    check_window("after restart", 0, 0, 512, 128, -3, 7);

    // enable low discards a partial window
    configure(6, 6, 0, 0);
    fill_alternating(20, 22'h20_0000, 4096);
    for (int i = 0; i < 20; i++) begin
      acc    = samples[i];
      sign   = signs[i];
      enable = 1'b1;
      after_rise();
    end
    enable = 1'b0;
    after_rise();
    fill_constant(64, 22'h20_0000);
    feed(64);
    check(windows_seen == 1 && seen_variance[0] == 0 && seen_j[0] == 0,
          $sformatf("restart: %0d windows, variance %0d", windows_seen, seen_variance[0]));

    // done_count saturates
    configure(7, 7, 0, 0);
    fill_constant(MAX_SAMPLES, 22'h20_0000);
    feed(128 * 260);
    check(done_count == 8'hff, $sformatf("done_count %0d", done_count));

    // asynchronous reset clears the outputs
    #700 rst_n = 1'b0;
    #10;
    check(variance == 0 && j_code == 0 && kept == 0 && !valid && done_count == 0, "async reset");
    #1000 rst_n = 1'b1;

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 400000);
    $display("timeout");
    $finish;
  end

endmodule
