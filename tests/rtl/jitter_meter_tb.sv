`timescale 1ps/1ps

module jitter_meter_tb;

  localparam int PERIOD = 4000;
  localparam int MAX_SAMPLES = 16384;
  localparam int MAX_WINDOWS = 512;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic [21:0]       acc = 22'h20_0000;
  logic signed [4:0] k = 5'sd0;
  logic [2:0]        pcode = 3'd0;
  logic [3:0]        window_log2 = 4'd4;
  logic [3:0]        segment_log2 = 4'd4;
  logic [23:0]       variance;
  logic [23:0]       j_code;
  logic              valid;
  logic [7:0]        done_count;

  int checks = 0;
  int failures = 0;

  int          samples [0:MAX_SAMPLES-1];
  int          windows_seen = 0;
  logic [23:0] seen_variance [0:MAX_WINDOWS-1];
  logic [23:0] seen_j [0:MAX_WINDOWS-1];
  logic        valid_before = 1'b0;
  int unsigned lfsr = 32'h1234_5678;

  jitter_meter dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // record every valid pulse, which must last one cycle
  always @(posedge clk) begin
    #1;
    check(known({variance, j_code, valid, done_count}), "unknown output");
    if (valid) begin
      check(!valid_before, "valid longer than one cycle");
      if (windows_seen < MAX_WINDOWS) begin
        seen_variance[windows_seen] = variance;
        seen_j[windows_seen]        = j_code;
      end
      windows_seen++;
    end
    valid_before = valid;
  end

  // Icarus 13 can return 1 from $isunknown on a known concatenation, so an
  // unknown bit is detected through the reduction XOR instead
  function automatic bit known(input logic [56:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic int next_random(input int spread);
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return int'(lfsr % spread);
  endfunction

  function automatic real beta(input int code);
    return 0.233 * $pow(1.0545, code);
  endfunction

  // population variance about each segment's mean, averaged over the window, raw units squared
  function automatic real reference_variance(input int first, input int length, input int segment);
    real total;
    real d;
    real sum1;
    real sum2;
    real mean;
    total = 0.0;
    for (int start = first; start < first + length; start += segment) begin
      sum1 = 0.0;
      sum2 = 0.0;
      for (int i = start; i < start + segment; i++) begin
        d = samples[i] - samples[start];
        if (d > 524287.0) d = 524287.0;
        if (d < -524288.0) d = -524288.0;
        sum1 += d;
        sum2 += d * d;
      end
      mean = sum1 / segment;
      total += sum2 / segment - mean * mean;
    end
    return total / (length / segment);
  endfunction

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  task automatic configure(input int window_bits, input int segment_bits, input int step_log2,
                           input int pump_code);
    after_rise();
    enable       = 1'b0;
    window_log2  = window_bits;
    segment_log2 = segment_bits;
    k            = step_log2;
    pcode        = pump_code;
    after_rise();
    windows_seen = 0;
  endtask

  task automatic feed(input int count);
    for (int i = 0; i < count; i++) begin
      acc    = samples[i];
      enable = 1'b1;
      after_rise();
    end
    repeat (12) after_rise();
  endtask

  task automatic check_window(input string name, input int index, input int first, input int length,
                              input int segment, input int step_log2, input int pump_code);
    real v;
    real variance_want;
    real j_want;
    v = reference_variance(first, length, segment);
    variance_want = v / 65536.0;
    j_want = v / 16777216.0 * $pow(2.0, real'(-step_log2)) / beta(pump_code) * 256.0;
    if (j_want > 16777215.0) j_want = 16777215.0;
    check(windows_seen > index, $sformatf("%s: window %0d never completed", name, index));
    check(seen_variance[index] <= variance_want + 1e-6 && seen_variance[index] > variance_want - 1.0,
          $sformatf("%s: variance %0d expected %.3f", name, seen_variance[index], variance_want));
    check(seen_j[index] <= j_want * 1.005 + 1.0 && seen_j[index] >= j_want * 0.995 - 1.0,
          $sformatf("%s: j_code %0d expected %.1f", name, seen_j[index], j_want));
  endtask

  task automatic fill_constant(input int count, input int value);
    for (int i = 0; i < count; i++) samples[i] = value;
  endtask

  task automatic fill_alternating(input int count, input int low, input int step);
    for (int i = 0; i < count; i++) samples[i] = (i % 2) ? low + step : low;
  endtask

  task automatic fill_ramp(input int count, input int start, input int step);
    for (int i = 0; i < count; i++) samples[i] = start + i * step;
  endtask

  task automatic fill_random(input int count, input int centre, input int spread);
    for (int i = 0; i < count; i++) samples[i] = centre - spread / 2 + next_random(spread);
  endtask

  int pump_codes [0:5] = '{5, 0, 7, 3, 1, 6};
  int step_logs  [0:5] = '{-3, 2, -12, 0, -7, 1};

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(variance == 0 && j_code == 0 && !valid && done_count == 0, "reset values");
    check(known({variance, j_code, valid, done_count}), "unknown output in reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // constant reads zero
    configure(6, 6, 0, 0);
    fill_constant(64, 22'h20_0000);
    feed(64);
    check(windows_seen == 1, $sformatf("constant: %0d windows", windows_seen));
    check(seen_variance[0] == 0 && seen_j[0] == 0,
          $sformatf("constant: variance %0d j_code %0d", seen_variance[0], seen_j[0]));
    check(done_count == 1, $sformatf("done_count %0d", done_count));

    // two LSB alternation gives Var = 1 LSB^2 for any segment length, and J = 256 * 2^-k / beta
    for (int i = 0; i < 6; i++) begin
      configure(6, (i % 3) + 1, step_logs[i], pump_codes[i]);
      fill_alternating(64, 22'h20_0000, 8192);
      feed(64);
      check(windows_seen == 1 && seen_variance[0] == 24'd256,
            $sformatf("alternation k=%0d pcode=%0d: variance %0d", step_logs[i], pump_codes[i], seen_variance[0]));
      check_window("alternation", 0, 0, 64, 2 << (i % 3), step_logs[i], pump_codes[i]);
    end

    // every table entry
    for (int code = 0; code < 8; code++) begin
      configure(4, 4, -3, code);
      fill_alternating(16, 22'h18_0000, 8192);
      feed(16);
      check_window($sformatf("pcode %0d", code), 0, 0, 16, 16, -3, code);
    end

    // every step size
    for (int step_log2 = -12; step_log2 <= 2; step_log2++) begin
      configure(4, 2, step_log2, 4);
      fill_alternating(16, 22'h18_0000, 4096);
      feed(16);
      check_window($sformatf("k %0d", step_log2), 0, 0, 16, 4, step_log2, 4);
    end

    // ramp of 1/256 LSB a cycle, ramp^2/12 with one segment and near zero with short ones
    configure(11, 11, -12, 7);
    fill_ramp(2048, 22'h20_0000, 16);
    feed(2048);
    check(seen_variance[0] == 24'd1365, $sformatf("ramp, one segment: variance %0d", seen_variance[0]));
    check_window("ramp, one segment", 0, 0, 2048, 2048, -12, 7);
    configure(11, 4, -12, 7);
    feed(2048);
    check(seen_variance[0] == 24'd0, $sformatf("ramp, 16-cycle segments: variance %0d", seen_variance[0]));
    check_window("ramp, 16-cycle segments", 0, 0, 2048, 16, -12, 7);

    // pseudo-random sequences, several segmentations
    configure(8, 3, -5, 2);
    fill_random(256, 22'h20_0000, 40000);
    feed(256);
    check_window("random, 8-cycle segments", 0, 0, 256, 8, -5, 2);
    configure(8, 8, -5, 2);
    feed(256);
    check_window("random, one segment", 0, 0, 256, 256, -5, 2);
    configure(10, 6, 1, 6);
    fill_random(1024, 22'h1f_0000, 300000);
    feed(1024);
    check_window("random, 64-cycle segments", 0, 0, 1024, 64, 1, 6);

    // offsets beyond 20 bits saturate
    configure(5, 5, 0, 4);
    fill_random(32, 22'h20_0000, 3000000);
    feed(32);
    check_window("saturated offsets", 0, 0, 32, 32, 0, 4);

    // j_code saturates
    configure(4, 4, -12, 0);
    fill_alternating(16, 22'h10_0000, 524287);
    feed(16);
    check(seen_j[0] == 24'hff_ffff, $sformatf("j_code saturation: %h", seen_j[0]));
    check_window("large variance", 0, 0, 16, 16, -12, 0);

    // consecutive windows
    configure(5, 2, -3, 3);
    fill_alternating(32, 22'h20_0000, 8192);
    for (int i = 32; i < 64; i++) samples[i] = 22'h21_0000;
    for (int i = 64; i < 96; i++) samples[i] = (i % 2) ? 22'h20_1000 : 22'h20_0000;
    feed(96);
    check(windows_seen == 3, $sformatf("consecutive windows: %0d", windows_seen));
    check(seen_variance[0] == 24'd256 && seen_variance[1] == 24'd0 && seen_variance[2] == 24'd64,
          $sformatf("consecutive windows: variance %0d %0d %0d",
                    seen_variance[0], seen_variance[1], seen_variance[2]));

    // outputs hold between windows
    repeat (5) begin
      after_rise();
      check(!valid && variance == 24'd64, $sformatf("hold: valid %b variance %0d", valid, variance));
    end

    // settings changed while enabled wait for the next restart
    configure(5, 5, 0, 0);
    fill_alternating(32, 22'h20_0000, 8192);
    for (int i = 0; i < 32; i++) begin
      acc    = samples[i];
      enable = 1'b1;
      if (i == 10) begin
        window_log2  = 4'd4;
        segment_log2 = 4'd1;
        k            = -5'sd3;
        pcode        = 3'd7;
      end
      after_rise();
    end
    repeat (12) after_rise();
    check(windows_seen == 1 && seen_variance[0] == 24'd256,
          $sformatf("change while enabled: %0d windows, variance %0d", windows_seen, seen_variance[0]));
    check_window("change while enabled", 0, 0, 32, 32, 0, 0);
    enable = 1'b0;
    after_rise();
    windows_seen = 0;
    feed(16);
    check(windows_seen == 1, $sformatf("after restart: %0d windows", windows_seen));
    check_window("after restart", 0, 0, 16, 2, -3, 7);

    // enable low discards a partial window
    configure(5, 5, 0, 0);
    fill_alternating(20, 22'h20_0000, 65536);
    for (int i = 0; i < 20; i++) begin
      acc    = samples[i];
      enable = 1'b1;
      after_rise();
    end
    enable = 1'b0;
    after_rise();
    fill_constant(32, 22'h20_0000);
    feed(32);
    check(windows_seen == 1 && seen_variance[0] == 0 && seen_j[0] == 0,
          $sformatf("restart: %0d windows, variance %0d", windows_seen, seen_variance[0]));

    // done_count saturates
    configure(4, 4, 0, 0);
    fill_constant(MAX_SAMPLES, 22'h20_0000);
    feed(16 * 260);
    check(done_count == 8'hff, $sformatf("done_count %0d", done_count));

    // asynchronous reset clears the outputs
    #700 rst_n = 1'b0;
    #10;
    check(variance == 0 && j_code == 0 && !valid && done_count == 0, "async reset");
    #1000 rst_n = 1'b1;

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 40000);
    $display("timeout");
    $finish;
  end

endmodule
