`timescale 1ps/1ps

module integral_tb;

  localparam int PERIOD = 4000;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic              load = 1'b0;
  logic              bb = 1'b0;
  logic signed [4:0] k = 5'sd0;
  logic [21:0]       preset = 22'h20_0800;
  logic [21:0]       acc;
  logic [9:0]        code;
  logic [9:0]        code_next;

  int checks = 0;
  int failures = 0;

  integral dut (.*);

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
  function automatic bit known(input logic [31:0] value);
    return (^value) !== 1'bx;
  endfunction

  // no unknown output once reset has been applied, and code_next is the code of the next edge
  logic [9:0] code_before;

  always @(posedge clk) begin
    code_before = code_next;
    #150;
    check(known({acc, code, code_next}), $sformatf("unknown output acc=%h code=%h", acc, code));
    if (rst_n) check(code == code_before, $sformatf("code %0d after an edge, code_next %0d before it", code, code_before));
  end

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  task automatic load_preset(input logic signed [4:0] step_log2, input logic [21:0] start);
    after_rise();
    enable = 1'b0;
    load   = 1'b1;
    k      = step_log2;
    preset = start;
    after_rise();
    load = 1'b0;
    check(acc == start, $sformatf("load: acc=%h expected %h", acc, start));
  endtask

  // the first listed sign and value are the most significant part of each vector
  task automatic run_case(input string name, input logic signed [4:0] step_log2,
                          input logic [21:0] start, input int steps,
                          input logic [11:0] signs, input logic [12*22-1:0] expected);
    logic [21:0] want;
    load_preset(step_log2, start);
    enable = 1'b1;
    bb     = signs[steps - 1];
    for (int i = 0; i < steps; i++) begin
      after_rise();
      want = expected[(steps - 1 - i) * 22 +: 22];
      check(acc == want, $sformatf("%s step %0d: acc=%h expected %h", name, i, acc, want));
      if (i + 1 < steps) bb = signs[steps - 2 - i];
    end
    enable = 1'b0;
    repeat (3) begin
      after_rise();
      check(acc == want, $sformatf("%s hold: acc=%h expected %h", name, acc, want));
    end
  endtask

  // mean of code over 4096 cycles with acc held
  task automatic sigma_delta_mean(input logic [21:0] value);
    longint sum;
    longint target;
    load_preset(5'sd0, value);
    sum = 0;
    for (int i = 0; i < 4096; i++) begin
      after_rise();
      sum += code;
    end
    target = longint'(value);
    check(sum - target <= 1 && target - sum <= 1,
          $sformatf("code mean at acc=%h: 4096*mean=%0d expected %0d", value, sum, target));
  endtask

  logic [21:0] previous;
  logic [21:0] mark;
  longint      code_sum;
  longint      acc_sum;

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(acc == preset && code == preset[21:12],
          $sformatf("in reset: acc=%h code=%h", acc, code));
    check(known({acc, code}), "unknown output in reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // sign sequences, expected values from a Python model of the step and saturation rules
    run_case("k=+2", 5'sd2, 22'h20_0800, 12, 12'b1101_0001_1101,
             {22'h204800, 22'h208800, 22'h204800, 22'h208800, 22'h204800, 22'h200800,
              22'h1fc800, 22'h200800, 22'h204800, 22'h208800, 22'h204800, 22'h208800});
    run_case("k=0", 5'sd0, 22'h20_0800, 12, 12'b1101_0001_1101,
             {22'h201800, 22'h202800, 22'h201800, 22'h202800, 22'h201800, 22'h200800,
              22'h1ff800, 22'h200800, 22'h201800, 22'h202800, 22'h201800, 22'h202800});
    run_case("k=-3", -5'sd3, 22'h20_0800, 12, 12'b1101_0001_1101,
             {22'h200a00, 22'h200c00, 22'h200a00, 22'h200c00, 22'h200a00, 22'h200800,
              22'h200600, 22'h200800, 22'h200a00, 22'h200c00, 22'h200a00, 22'h200c00});
    run_case("k=-12", -5'sd12, 22'h20_0800, 12, 12'b1101_0001_1101,
             {22'h200801, 22'h200802, 22'h200801, 22'h200802, 22'h200801, 22'h200800,
              22'h2007ff, 22'h200800, 22'h200801, 22'h200802, 22'h200801, 22'h200802});

    // saturation at both ends
    run_case("top, k=+2", 5'sd2, 22'h3f_b000, 6, 12'b11_1001,
             {22'h3ff000, 22'h3fffff, 22'h3fffff, 22'h3fbfff, 22'h3f7fff, 22'h3fbfff});
    run_case("bottom, k=+2", 5'sd2, 22'h00_6000, 6, 12'b00_0110,
             {22'h002000, 22'h000000, 22'h000000, 22'h004000, 22'h008000, 22'h004000});
    run_case("top, k=-12", -5'sd12, 22'h3f_fffe, 6, 12'b11_1001,
             {22'h3fffff, 22'h3fffff, 22'h3fffff, 22'h3ffffe, 22'h3ffffd, 22'h3ffffe});
    run_case("bottom, k=-12", -5'sd12, 22'h00_0001, 6, 12'b00_0110,
             {22'h000000, 22'h000000, 22'h000000, 22'h000001, 22'h000002, 22'h000001});

    // load wins over enable
    load_preset(5'sd0, 22'h15_5555);
    enable = 1'b1;
    bb     = 1'b1;
    repeat (3) after_rise();
    check(acc == 22'h15_8555, $sformatf("before load: acc=%h", acc));
    load   = 1'b1;
    preset = 22'h0a_aaaa;
    after_rise();
    check(acc == 22'h0a_aaaa, $sformatf("load while enabled: acc=%h", acc));
    load = 1'b0;
    after_rise();
    check(acc == 22'h0a_baaa, $sformatf("step after load: acc=%h", acc));
    enable = 1'b0;

    // bb changed just after a rising edge acts at the following rising edge
    load_preset(5'sd0, 22'h20_0000);
    enable = 1'b1;
    bb     = 1'b0;
    repeat (3) after_rise();
    previous = acc;
    @(posedge clk);
    #50 bb = 1'b1;
    mark = acc;
    check(mark == previous - 22'h1000, $sformatf("edge test, old sign: acc=%h", mark));
    after_rise();
    check(acc == mark + 22'h1000, $sformatf("bb after rise must act at next rise: acc=%h", acc));

    // bb changed just after a falling edge waits one more cycle
    mark = acc;
    @(negedge clk);
    #50 bb = 1'b0;
    after_rise();
    check(acc == mark + 22'h1000, $sformatf("bb after fall must not act yet: acc=%h", acc));
    after_rise();
    check(acc == mark, $sformatf("bb after fall acts one cycle later: acc=%h", acc));

    // bb changed just before a falling edge acts at the next rise
    mark = acc;
    #(PERIOD / 2 - 150) bb = 1'b1;
    after_rise();
    check(acc == mark + 22'h1000, $sformatf("bb before fall acts at next rise: acc=%h", acc));
    after_rise();
    check(acc == mark + 22'h2000, $sformatf("bb before fall, second step: acc=%h", acc));
    enable = 1'b0;

    // sigma-delta mean
    sigma_delta_mean(22'h2b_c001);
    sigma_delta_mean(22'h2b_c800);
    sigma_delta_mean(22'h2b_cabc);
    sigma_delta_mean(22'h2b_cfff);
    sigma_delta_mean(22'h00_0001);

    // code tracks a moving accumulator, sum of code against sum of acc
    load_preset(-5'sd5, 22'h10_0000);
    enable   = 1'b1;
    code_sum = 0;
    acc_sum  = 0;
    for (int i = 0; i < 1000; i++) begin
      bb = (i % 7) < 4;
      after_rise();
      acc_sum += acc;
      code_sum += code;
    end
    check((code_sum * 4096 - acc_sum) < 4096 && (acc_sum - code_sum * 4096) < 4096,
          $sformatf("running sums: 4096*sum(code)=%0d sum(acc)=%0d", code_sum * 4096, acc_sum));
    enable = 1'b0;

    // code saturates at the top instead of wrapping
    load_preset(5'sd0, 22'h3f_ffff);
    for (int i = 0; i < 64; i++) begin
      after_rise();
      check(code == 10'd1023, $sformatf("code at full scale: %0d", code));
    end

    // asynchronous reset in mid cycle
    load_preset(5'sd2, 22'h12_3456);
    enable = 1'b1;
    repeat (3) after_rise();
    preset = 22'h01_2345;
    #700 rst_n = 1'b0;
    #10;
    check(acc == 22'h01_2345 && code == 10'h012, $sformatf("async reset: acc=%h code=%h", acc, code));
    #1000 rst_n = 1'b1;
    enable = 1'b0;
    after_rise();
    check(acc == 22'h01_2345, $sformatf("after reset: acc=%h", acc));

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 40000);
    $display("timeout");
    $finish;
  end

endmodule
