`timescale 1ps/1ps

module trim_tb;

  localparam int  PERIOD = 4000;
  localparam real TREF = 4.0e-9;
  localparam real GAMMA = 0.61746;
  localparam real CEQ = 2269.49;
  localparam real PI = 3.141592653589793;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              active = 1'b0;
  logic              background = 1'b1;
  logic [23:0]       j_code = '0;
  logic [12:0]       kept = '0;
  logic              meter_valid = 1'b0;
  logic [2:0]        meter_pcode;
  logic              meter_enable;
  logic [4:0]        window_log2;
  logic [4:0]        segment_log2;
  logic signed [4:0] k;
  logic [2:0]        pcode;
  logic              done;
  logic              at_limit;
  logic [19:0]       sigma;
  logic              multiply;
  logic [38:0]       multiplicand;
  logic [26:0]       multiplier;
  logic              product_ready;
  logic [53:0]       product;

  int checks = 0;
  int failures = 0;
  int enable_low_cycles = 0;

  assign meter_pcode = pcode;

  trim dut (.*);

  // the trim's products run on the multiplier it shares with jitter_meter, here alone
  multiplier shared (
    .clk      (clk),
    .rst_n    (rst_n),
    .request0 (1'b0),
    .a0       ('0),
    .b0       ('0),
    .request1 (multiply),
    .a1       (multiplicand),
    .b1       (multiplier),
    .ready0   (),
    .ready1   (product_ready),
    .product  (product)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  always @(posedge clk) begin
    #150;
    check((^{meter_enable, window_log2, segment_log2, k, pcode, done, at_limit, sigma}) !== 1'bx, "unknown output");
    if (active && !meter_enable) enable_low_cycles++;
  end

  // the pump's beta by code at tt (model/corners/tt.json), and the design beta that jitter_meter.sv
  // divides by when it forms J
  real beta_pump [0:7] = '{0.281246, 0.293255, 0.306545, 0.319549, 0.339343, 0.352855, 0.365956, 0.378814};

  function automatic real beta_design(input int code);
    return 0.233 * $pow(1.0545, code);
  endfunction

  // loop equations, independent of the generated tables
  function automatic real gain(input int code);
    return GAMMA * beta_pump[code];
  endfunction

  // tau_c of each pump code as tools/trim_tables.py measures it on the loop equations, in the first
  // window and at the trimmed setting; the generator's own tests check those values, this testbench
  // the decisions made from them
  real tau_first [0:7]   = '{7.445, 7.134, 6.814, 6.519, 6.109, 5.846, 5.639, 5.446};
  real tau_trimmed [0:7] = '{7.320, 7.049, 6.723, 6.432, 6.082, 5.881, 5.626, 5.439};

  // sigma_e over the period jitter at each code, in the first window and trimmed, from the same runs
  real gain_first [0:7]   = '{1.9215, 1.8820, 1.8393, 1.8018, 1.7504, 1.7168, 1.6870, 1.6593};
  real gain_trimmed [0:7] = '{1.7940, 1.7603, 1.7256, 1.6938, 1.6490, 1.6207, 1.5949, 1.5712};

  function automatic real tracking(input real gp);
    return 1.0 / (gp * (2.0 - gp));
  endfunction

  function automatic real detector_noise;
    real middle;
    middle = GAMMA * $sqrt(beta_pump[3] * beta_pump[4]);
    return $sqrt(1.64e-24) / $sqrt(middle / (2.0 - middle));
  endfunction

  // sigma_e at the preset code where codes c and c + 1 give equal output jitter
  function automatic real code_limit(input int c);
    real low, high;
    low = gain(c);
    high = gain(c + 1);
    return detector_noise() * $sqrt((high / (2.0 - high) - low / (2.0 - low)) / (tracking(low) - tracking(high)))
           * gain_first[0];
  endfunction

  // 2^k allowed at code c for sigma_e at the preset code
  function automatic real step_allowed(input int c, input real sigma_preset);
    real beta, sigma_code;
    beta = beta_pump[c];
    sigma_code = sigma_preset * gain_trimmed[c] / gain_first[0];
    return GAMMA * beta * beta * CEQ * sigma_code / (16.0 * $sqrt(2.0 / PI) * TREF);
  endfunction

  function automatic int j_for(input real sigma_preset, input int c, input bit trimmed);
    real sigma_code;
    sigma_code = sigma_preset * (trimmed ? gain_trimmed[c] : gain_first[c]) / gain_first[0];
    return int'(sigma_code * (trimmed ? tau_trimmed[c] : tau_first[c]) * CEQ * 256.0 * beta_pump[c] / beta_design(c)
                / (2.0 * $sqrt(2.0 / PI) * TREF));
  endfunction

  int  want_code;
  int  want_k;
  bit  want_limit;

  task automatic predict(input real sigma_preset);
    real allowed;
    if (sigma_preset == 0.0) begin
      want_code = 7;
      want_k = -10;
      want_limit = 1'b1;
      return;
    end
    want_code = 0;
    for (int c = 0; c < 7; c++) begin
      check($abs(sigma_preset / code_limit(c) - 1.0) > 0.01, $sformatf("stimulus %.3g s near a code limit", sigma_preset));
      if (sigma_preset > code_limit(c)) want_code = c + 1;
    end
    for (int c = want_code; c < 8; c++) begin
      allowed = step_allowed(c, sigma_preset);
      want_k = $floor($ln(allowed) / $ln(2.0));
      check($abs($ln(allowed) / $ln(2.0) - $floor($ln(allowed) / $ln(2.0) + 0.5)) > 0.02,
            $sformatf("stimulus %.3g s near a k boundary", sigma_preset));
      want_code = c;
      if (want_k >= -10) break;
    end
    want_limit = want_k < -10 || want_k > 2;
    if (want_k < -10) want_k = -10;
    if (want_k > 2) want_k = 2;
  endtask

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  task automatic window(input int value, input int segments);
    after_rise();
    j_code = value;
    kept = segments;
    meter_valid = 1'b1;
    after_rise();
    meter_valid = 1'b0;
    // the products take their turns on the shared multiplier, up to eight codes in the search
    repeat (200) after_rise();
  endtask

  task automatic first_trim(input string name, input real sigma_preset, input int value);
    after_rise();
    active = 1'b0;
    after_rise();
    active = 1'b1;
    repeat (3) after_rise();
    check(meter_enable && window_log2 == 11 && segment_log2 == 11 && k == -5 && pcode == 0 && !done,
          $sformatf("%s: presets during the first window", name));
    enable_low_cycles = 0;
    predict(sigma_preset);
    window(value, 1);
    check(done, $sformatf("%s: done", name));
    check(pcode == want_code && k == want_k && at_limit == want_limit,
          $sformatf("%s: pcode %0d k %0d limit %b, expected %0d %0d %b", name, pcode, k, at_limit,
                    want_code, want_k, want_limit));
    check(window_log2 == 16 && segment_log2 == 14 && (meter_enable || !background),
          $sformatf("%s: background window", name));
  endtask

  // codes 0 to 7, and beyond the table's range on either side, where the end code is taken
  real levels [0:10] = '{1.375e-12, 1.465e-12, 1.537e-12, 1.62e-12, 1.715e-12, 1.80e-12, 1.88e-12, 2.25e-12,
                         1.61e-12, 1.20e-12, 3.0e-12};

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(k == -5 && pcode == 0 && !done && !at_limit && !meter_enable && sigma == 0, "reset values");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (3) after_rise();
    check(!meter_enable && k == -5 && pcode == 0, "idle while inactive");

    // normal noise levels
    foreach (levels[i]) begin
      first_trim($sformatf("sigma %.2f ps", levels[i] * 1e12), levels[i], j_for(levels[i], 0, 0));
      check(!at_limit, "normal level leaves trim_at_limit clear");
      check(sigma > levels[i] * 1e15 * 0.98 && sigma < levels[i] * 1e15 * 1.02,
            $sformatf("sigma %0d fs for %.0f fs", sigma, levels[i] * 1e15));
    end

    // a window with no kept segment is ignored
    after_rise();
    active = 1'b0;
    after_rise();
    active = 1'b1;
    window(j_for(1.63e-12, 0, 0), 0);
    check(!done && meter_enable && k == -5, "empty window ignored");
    window(j_for(1.63e-12, 0, 0), 1);
    check(done, "next window used");

    // calibration that cannot succeed: too little noise for the floor at the top code
    first_trim("sigma 0.25 ps", 0.25e-12, j_for(0.25e-12, 0, 0));
    check(at_limit && k == -10 && pcode == 7, "low noise: floor and top code, trim_at_limit set");
    first_trim("no noise", 0.0, 0);
    check(at_limit && k == -10 && pcode == 7, "no noise: floor and top code, trim_at_limit set");

    // high noise takes the top code with zeta >= 2
    first_trim("sigma 6 ps", 6.0e-12, j_for(6.0e-12, 0, 0));
    check(!at_limit && pcode == 7, "high noise: top code, trim_at_limit clear");
    first_trim("sigma 60 ps", 60.0e-12, j_for(60.0e-12, 0, 0));

    // the background follows a change over 25% and ignores one under it
    first_trim("before background", 1.537e-12, j_for(1.537e-12, 0, 0));
    enable_low_cycles = 0;
    window(j_for(1.537e-12 * 1.2, pcode, 1), 4);
    check(enable_low_cycles == 0 && k == want_k && pcode == want_code, "20% up: setting kept, meter running");
    window(j_for(1.537e-12 * 0.81, pcode, 1), 4);
    check(enable_low_cycles == 0 && k == want_k && pcode == want_code, "19% down: setting kept");
    predict(1.537e-12 * 1.28);
    window(j_for(1.537e-12 * 1.28, pcode, 1), 4);
    check(enable_low_cycles == 1, $sformatf("28%% up: meter restarted (%0d cycles low)", enable_low_cycles));
    check(pcode == want_code && k == want_k && !at_limit,
          $sformatf("28%% up: pcode %0d k %0d limit %b, expected %0d %0d", pcode, k, at_limit, want_code, want_k));
    enable_low_cycles = 0;
    predict(1.05e-12);
    window(j_for(1.05e-12, pcode, 1), 4);
    check(enable_low_cycles == 1 && pcode == want_code && k == want_k && !at_limit,
          $sformatf("down to 1.05 ps: pcode %0d k %0d limit %b", pcode, k, at_limit));

    // no background: the meter stops after the first trim
    background = 1'b0;
    first_trim("no background", 1.63e-12, j_for(1.63e-12, 0, 0));
    check(!meter_enable, "background off: meter stopped");
    background = 1'b1;
    after_rise();
    check(meter_enable && window_log2 == 16, "background on again");

    // inactive returns to the presets
    active = 1'b0;
    after_rise();
    check(k == -5 && pcode == 0 && !done && !at_limit && !meter_enable, "inactive: presets");

    // asynchronous reset
    active = 1'b1;
    repeat (5) after_rise();
    #700 rst_n = 1'b0;
    #10;
    check(k == -5 && pcode == 0 && !done && !at_limit && !meter_enable, "async reset");
    #1000 rst_n = 1'b1;

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 100000);
    $display("timeout");
    $finish;
  end

endmodule
