`timescale 1ps/1ps

module loop_logic_tb;

  localparam int          PERIOD = 4000;
  localparam logic [21:0] PRESET = 22'h1f_4a00;
  localparam int          HOLD   = 8;
  localparam int          STEP   = 512;

  logic        clk = 1'b0;
  logic        bb = 1'b1;
  logic        rst_n = 1'b1;
  logic [9:0]  code;
  logic        pen;
  logic        prst;
  logic        fast;
  logic [23:0] j_code;
  logic [23:0] variance;
  logic        valid;
  logic [21:0] acc;

  int checks = 0;
  int failures = 0;

  loop_logic #(
    .PRESET       (PRESET),
    .K            (-5'sd3),
    .PCODE        (3'd2),
    .WINDOW_LOG2  (4'd5),
    .SEGMENT_LOG2 (4'd5),
    .HOLD_CYCLES  (HOLD)
  ) dut (.*);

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

  always @(posedge clk) begin
    #150;
    check(known({code, pen, prst, fast, j_code, variance, valid, acc}), "unknown output");
  end

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  int          edges;
  int          windows;
  logic [23:0] window_variance [0:3];
  logic [23:0] window_j [0:3];
  logic [21:0] want;
  logic [21:0] acc_before;
  longint      code_sum;
  longint      acc_sum;
  real         j_want;

  always @(posedge clk) begin
    #1;
    if (valid && windows < 4) begin
      window_variance[windows] = variance;
      window_j[windows]        = j_code;
    end
    if (valid) windows++;
  end

  initial begin
    windows = 0;

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(!pen && prst && fast, "reset: pump off, pfd held, bias filter bypassed");
    check(acc == PRESET && code == PRESET[21:12], $sformatf("reset: acc=%h code=%h", acc, code));
    check(!valid && variance == 0 && j_code == 0, "reset: estimator outputs");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // hold for HOLD cycles at the preset
    for (edges = 1; edges < HOLD; edges++) begin
      after_rise();
      check(!pen && prst && fast, $sformatf("hold edge %0d: pen=%b prst=%b fast=%b", edges, pen, prst, fast));
      check(acc == PRESET, $sformatf("hold edge %0d: acc=%h", edges, acc));
      check(code == PRESET[21:12] || code == PRESET[21:12] + 1, $sformatf("hold edge %0d: code=%0d", edges, code));
    end
    after_rise();
    check(pen && !prst && !fast, $sformatf("release at edge %0d: pen=%b prst=%b fast=%b", HOLD, pen, prst, fast));
    check(acc == PRESET, $sformatf("release edge: acc=%h", acc));

    // steps of 2^-3 LSB for bb high, then alternating signs
    code_sum = 0;
    acc_sum  = 0;
    for (int step = 0; step < 64; step++) begin
      if (step >= 31) bb = (step % 2) == 1;
      acc_before = acc;
      acc_sum   += acc;
      after_rise();
      code_sum += code;
      want = bb_step(acc_before, step);
      check(acc == want, $sformatf("step %0d: acc=%h expected %h", step, acc, want));
    end
    check((code_sum * 4096 - acc_sum) < 4096 && (acc_sum - code_sum * 4096) < 4096,
          $sformatf("running sums: 4096*sum(code)=%0d sum(acc)=%0d", code_sum * 4096, acc_sum));

    // the meter's shortest window is 64 cycles: the first 32-cycle segment, all signs high,
    // is dropped, and the alternation of 512 in the second reads just under 1/256 LSB^2
    repeat (60) after_rise();
    check(windows == 1, $sformatf("%0d windows completed", windows));
    check(window_variance[0] == 24'd0, $sformatf("window: variance %0d", window_variance[0]));
    j_want = 65536.0 / 16777216.0 * 8.0 / (0.233 * 1.0545 * 1.0545) * 256.0;
    check(window_j[0] > j_want * 0.95 && window_j[0] <= j_want,
          $sformatf("window: j_code %0d expected just under %.1f", window_j[0], j_want));

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  // acc after a step, bb high through step 31 and then on odd steps
  function automatic logic [21:0] bb_step(input logic [21:0] value, input int step);
    if (step <= 31 || step % 2 == 1) return value + STEP;
    return value - STEP;
  endfunction

  initial begin
    #(PERIOD * 1000);
    $display("timeout");
    $finish;
  end

endmodule
