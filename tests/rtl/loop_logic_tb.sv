`timescale 1ps/1ps

module loop_logic_tb;

  localparam int          PERIOD = 4000;
  localparam logic [21:0] PRESET = 22'h1f_4a00;
  localparam logic [9:0]  FLIP   = PRESET[21:12];
  localparam int          HOLD   = 8;
  localparam int          GEAR_HOLD = 2;
  localparam logic [4:0]  FLIP_FINE    = FLIP[4:0];
  localparam logic [30:0] FLIP_UNIT    = (31'd1 << FLIP[9:5]) - 31'd1;
  localparam logic [4:0]  FLIP_REPLICA = FLIP[9:5];

  logic        clk = 1'b0;
  logic        bb = 1'b1;
  logic        rst_n = 1'b1;

  // plain: fixed k = -3, no code flip, the estimator's known windows
  logic [9:0]  code_out;
  logic [4:0]  dac_fine;
  logic [30:0] dac_unit;
  logic [4:0]  dac_replica;
  logic        pen;
  logic        prst_n;
  logic        fast;
  logic [23:0] j_code;
  logic [23:0] variance;
  logic        valid;
  logic [21:0] acc;

  // geared: k from +2 down to -1, preset code flipped at the outputs
  logic [9:0]  gear_code_out;
  logic [4:0]  gear_fine;
  logic [30:0] gear_unit;
  logic [4:0]  gear_replica;
  logic        gear_pen;
  logic        gear_prst_n;
  logic        gear_fast;
  logic [23:0] gear_j_code;
  logic [23:0] gear_variance;
  logic        gear_valid;
  logic [21:0] gear_acc;

  // early: k from +2 toward -5, estimator and gearing stop six cycles into the run
  logic [9:0]  early_code_out;
  logic        early_valid;
  logic [21:0] early_acc;

  int checks = 0;
  int failures = 0;

  loop_logic #(
    .PRESET       (PRESET),
    .K            (-5'sd3),
    .PCODE        (3'd2),
    .WINDOW_LOG2  (4'd5),
    .SEGMENT_LOG2 (4'd5),
    .HOLD_CYCLES  (HOLD)
  ) plain (.*);

  loop_logic #(
    .PRESET       (PRESET),
    .K            (-5'sd1),
    .K_START      (5'sd2),
    .FLIP         (FLIP),
    .FLIP_FINE    (FLIP_FINE),
    .FLIP_UNIT    (FLIP_UNIT),
    .FLIP_REPLICA (FLIP_REPLICA),
    .WINDOW_LOG2  (4'd4),
    .SEGMENT_LOG2 (4'd4),
    .HOLD_CYCLES  (GEAR_HOLD)
  ) geared (
    .clk         (clk),
    .bb          (bb),
    .rst_n       (rst_n),
    .code_out    (gear_code_out),
    .dac_fine    (gear_fine),
    .dac_unit    (gear_unit),
    .dac_replica (gear_replica),
    .pen         (gear_pen),
    .prst_n      (gear_prst_n),
    .fast        (gear_fast),
    .j_code      (gear_j_code),
    .variance    (gear_variance),
    .valid       (gear_valid),
    .acc         (gear_acc)
  );

  loop_logic #(
    .PRESET       (PRESET),
    .K            (-5'sd5),
    .K_START      (5'sd2),
    .WINDOW_LOG2  (4'd4),
    .SEGMENT_LOG2 (4'd4),
    .HOLD_CYCLES  (GEAR_HOLD),
    .METER_AFTER  (6)
  ) early (
    .clk         (clk),
    .bb          (bb),
    .rst_n       (rst_n),
    .code_out    (early_code_out),
    .dac_fine    (),
    .dac_unit    (),
    .dac_replica (),
    .pen         (),
    .prst_n      (),
    .fast        (),
    .j_code      (),
    .variance    (),
    .valid       (early_valid),
    .acc         (early_acc)
  );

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
  function automatic bit known(input logic [84:0] value);
    return (^value) !== 1'bx;
  endfunction

  // the lines carry the binary code, flipped where the parameters say, from the same edge
  function automatic bit lines_match(input logic [9:0] value, input logic [4:0] fine, input logic [30:0] unit,
                                     input logic [4:0] replica);
    return fine == value[4:0] && replica == value[9:5] && unit == (31'd1 << value[9:5]) - 31'd1;
  endfunction

  always @(posedge clk) begin
    #150;
    check(lines_match(code_out, dac_fine, dac_unit, dac_replica), $sformatf("plain: lines against code %0d", code_out));
    check(lines_match(gear_code_out ^ FLIP, gear_fine ^ FLIP_FINE, gear_unit ^ FLIP_UNIT, gear_replica ^ FLIP_REPLICA),
          $sformatf("geared: flipped lines against code %0d", gear_code_out ^ FLIP));
    check(known({code_out, pen, prst_n, fast, j_code, variance, valid, acc}), "plain: unknown output");
    check(known({gear_code_out, gear_pen, gear_prst_n, gear_fast, gear_j_code, gear_variance, gear_valid,
                 gear_acc}), "geared: unknown output");
  end

  // expected accumulators, advanced at each rising edge by the decision of the falling edge before it
  int          edges = 0;
  logic [21:0] plain_want;
  logic [21:0] gear_want;
  logic [21:0] early_want;
  int          gear_k;
  int          early_k;
  int          early_ran;
  bit          gear_seen;
  bit          last_bb;
  bit          fall_bb;
  bit          plain_run;
  bit          gear_run;
  int          ks [$];

  function automatic logic [21:0] raw_step(input int k);
    return k >= 0 ? 22'(4096 << k) : 22'(4096 >> -k);
  endfunction

  always @(negedge clk) begin
    fall_bb   = bb;
    plain_run = edges >= HOLD;
    gear_run  = edges >= GEAR_HOLD;
  end

  always @(posedge clk) begin
    if (rst_n) begin
      if (plain_run) plain_want = fall_bb ? plain_want + 22'd512 : plain_want - 22'd512;
      if (gear_run) begin
        gear_want = fall_bb ? gear_want + raw_step(gear_k) : gear_want - raw_step(gear_k);
        if (gear_seen && fall_bb != last_bb && gear_k > -1) gear_k--;
        early_want = fall_bb ? early_want + raw_step(early_k) : early_want - raw_step(early_k);
        if (early_ran < 5 && gear_seen && fall_bb != last_bb && early_k > -5) early_k--;
        early_ran++;
        gear_seen = 1'b1;
        last_bb   = fall_bb;
      end
      edges++;
    end
  end

  // code against the accumulator, and the flip undone
  longint code_sum = 0;
  longint acc_sum = 0;
  int     sums = 0;

  always @(posedge clk) begin
    #100;
    if (gear_run && sums < 40) begin
      code_sum += gear_code_out ^ FLIP;
      acc_sum  += gear_acc;
      sums++;
    end
  end

  int          windows = 0;
  logic [23:0] window_variance [0:3];
  logic [23:0] window_j [0:3];
  int          gear_windows = 0;
  int          early_windows = 0;
  real         j_want;
  real         variance_want;
  logic [21:0] plain_trace [0:63];

  // variance about the least-squares line of samples first to first + 31, in LSB^2/256
  function automatic real line_variance(input int first);
    real mean, slope, residual, sum_xy;
    mean = 0.0;
    for (int i = 0; i < 32; i++) mean += plain_trace[first + i];
    mean /= 32.0;
    sum_xy = 0.0;
    for (int i = 0; i < 32; i++) sum_xy += (i - 15.5) * (plain_trace[first + i] - mean);
    slope = sum_xy / (32.0 * (32.0 * 32.0 - 1.0) / 12.0);
    line_variance = 0.0;
    for (int i = 0; i < 32; i++) begin
      residual = plain_trace[first + i] - mean - slope * (i - 15.5);
      line_variance += residual * residual;
    end
    line_variance /= 32.0 * 65536.0;
  endfunction

  always @(posedge clk) begin
    #1;
    if (valid && windows < 4) begin
      window_variance[windows] = variance;
      window_j[windows]        = j_code;
    end
    if (valid) windows++;
    if (gear_valid) gear_windows++;
    if (early_valid) early_windows++;
  end

  initial begin
    // reset
    #10 rst_n = 1'b0;
    #10;
    check(!pen && !prst_n && fast, "reset: pump off, pfd held, bias filter bypassed");
    check(acc == PRESET && code_out == PRESET[21:12], $sformatf("reset: acc=%h code_out=%h", acc, code_out));
    check(gear_code_out == 10'd0, $sformatf("reset: flipped code_out %h, expected 0", gear_code_out));
    check(gear_fine == 0 && gear_unit == 0 && gear_replica == 0, "reset: flipped lines not at 0");
    check(!valid && variance == 0 && j_code == 0, "reset: estimator outputs");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    plain_want = PRESET;
    gear_want  = PRESET;
    early_want = PRESET;
    gear_k     = 2;
    early_k    = 2;
    early_ran  = 0;
    gear_seen  = 1'b0;

    // hold, released on the falling edge after the last held rising edge
    for (int edge_count = 1; edge_count <= HOLD; edge_count++) begin
      @(posedge clk);
      #100;
      check(!pen && !prst_n && fast, $sformatf("hold edge %0d: pen=%b prst_n=%b fast=%b", edge_count, pen, prst_n,
                                                 fast));
      check(acc == PRESET, $sformatf("hold edge %0d: acc=%h", edge_count, acc));
      check(code_out == PRESET[21:12] || code_out == PRESET[21:12] + 1, $sformatf("hold edge %0d: code=%0d",
                                                                                  edge_count, code_out));
      // decisions that change while the plain instance still holds, to gear the others
      bb = (edge_count >= GEAR_HOLD && edge_count < HOLD - 1) ? edge_count % 2 : 1'b1;
      if (edge_count == GEAR_HOLD) begin
        check(!gear_pen && !gear_prst_n, "geared: still held after its last held rising edge");
        @(negedge clk);
        #100;
        check(gear_pen && gear_prst_n && !gear_fast, "geared: released on the falling edge");
      end
    end
    @(negedge clk);
    #100;
    check(pen && prst_n && !fast, $sformatf("release: pen=%b prst_n=%b fast=%b", pen, prst_n, fast));

    // bb high through the first window, then eight cycles low and eight high
    for (int step = 0; step < 64; step++) begin
      @(posedge clk);
      #100;
      check(acc == plain_want, $sformatf("plain step %0d: acc=%h expected %h", step, acc, plain_want));
      plain_trace[step] = plain_want;
      check(gear_acc == gear_want, $sformatf("geared step %0d: acc=%h expected %h", step, gear_acc, gear_want));
      check(early_acc == early_want, $sformatf("early step %0d: acc=%h expected %h", step, early_acc, early_want));
      ks.push_back(gear_k);
      if (step >= 32) bb = (step / 8) % 2 == 1;
    end
    check(ks[$] == -1, $sformatf("gearing ends at %0d", ks[$]));
    check((code_sum * 4096 - acc_sum) < 4096 && (acc_sum - code_sum * 4096) < 4096,
          $sformatf("running sums: 4096*sum(code)=%0d sum(acc)=%0d", code_sum * 4096, acc_sum));
    check(gear_windows > 0, "geared: the estimator ran once k reached its end");
    check(early_k > -5 && early_k < 2 && early_windows > 0, $sformatf("early: estimator ran with k held at %0d", early_k));
    // 16-cycle windows pass the lowered floor, where 64-cycle ones would not have ended yet
    check(early_windows >= 1, $sformatf("early: %0d windows of 16 cycles", early_windows));

    // the ramp's signs are all high, so its segment is dropped and the window reads 0; the square
    // wave's segment is kept and reads its variance about the line, normalised by k = -3 and pcode 2;
    // the window's arithmetic runs a bit a cycle after its last sample
    repeat (150) @(posedge clk);
    #100;
    check(windows >= 2, $sformatf("%0d windows completed", windows));
    check(window_variance[0] == 24'd0 && window_j[0] == 24'd0,
          $sformatf("ramp window: variance %0d j_code %0d", window_variance[0], window_j[0]));
    variance_want = line_variance(32);
    check(window_variance[1] <= variance_want && window_variance[1] > variance_want - 1.0,
          $sformatf("square window: variance %0d expected %.3f", window_variance[1], variance_want));
    j_want = variance_want * 8.0 / (0.233 * 1.0545 * 1.0545);
    check(window_j[1] > j_want * 0.995 && window_j[1] < j_want * 1.005,
          $sformatf("square window: j_code %0d expected %.1f", window_j[1], j_want));

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 1000);
    $display("timeout");
    $finish;
  end

endmodule
