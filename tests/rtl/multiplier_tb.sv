`timescale 1ps/1ps

module multiplier_tb;

  localparam int PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        request0 = 1'b0;
  logic [38:0] a0 = '0;
  logic [26:0] b0 = '0;
  logic        request1 = 1'b0;
  logic [38:0] a1 = '0;
  logic [26:0] b1 = '0;
  logic        ready0;
  logic        ready1;
  logic [53:0] product;

  int checks = 0;
  int failures = 0;
  int unsigned lfsr = 32'h1357_9bdf;

  multiplier dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic longint unsigned next_random;
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return lfsr;
  endfunction

  task automatic after_rise;
    @(posedge clk);
    #100;
  endtask

  // cycles from the edge that raises the request to the one on which the product is ready
  task automatic multiply0(input logic [38:0] a, input logic [26:0] b, output int taken);
    a0 = a;
    b0 = b;
    request0 = 1'b1;
    taken = 0;
    while (!ready0 && taken < 40) begin
      after_rise();
      taken++;
    end
    check(ready0 && product == 54'(a) * 54'(b), $sformatf("%0d * %0d gave %0d", a, b, product));
    after_rise();
    check(ready0 && !ready1, "product not held while asked for");
    request0 = 1'b0;
    after_rise();
  endtask

  int taken;
  int bits;

  initial begin
    #10 rst_n = 1'b0;
    #10;
    check(!ready0 && !ready1 && product == 0, "reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // random operands of every length; radix 4 from the top digit
    for (int i = 0; i < 2000; i++) begin
      logic [26:0] b;
      b = 27'(next_random() & ((64'd1 << (i % 28)) - 1));
      bits = 0;
      for (int j = 0; j < 27; j++) if (b[j]) bits = j + 1;
      multiply0(39'(next_random() << 7 ^ next_random()), b, taken);
      check(taken == ((bits < 2) ? 1 : (bits + 1) / 2) + 1,
            $sformatf("%0d-bit multiplier took %0d cycles", bits, taken));
    end
    multiply0(39'h7f_ffff_ffff, 27'h7ff_ffff, taken);
    multiply0(39'd0, 27'h555_5555, taken);

    // both clients at once: client 0 first, client 1 after it
    a0 = 39'd1234567;
    b0 = 27'd7654321;
    a1 = 39'd99;
    b1 = 27'd3;
    request0 = 1'b1;
    request1 = 1'b1;
    while (!ready0 && !ready1) after_rise();
    check(ready0 && !ready1 && product == 54'd1234567 * 54'd7654321, "client 0 not served first");
    request0 = 1'b0;
    while (!ready1) after_rise();
    check(product == 54'd297, $sformatf("client 1 after client 0: %0d", product));
    request1 = 1'b0;
    after_rise();
    after_rise();

    // a request dropped while running is abandoned, and the next one starts afresh
    a1 = 39'd5;
    b1 = 27'h7ff_ffff;
    request1 = 1'b1;
    repeat (4) after_rise();
    request1 = 1'b0;
    after_rise();
    check(!ready1, "dropped request still served");
    multiply0(39'd3, 27'd5, taken);

    #700 rst_n = 1'b0;
    #10;
    check(!ready0 && !ready1 && product == 0, "asynchronous reset");
    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #(PERIOD * 200000);
    $display("timeout");
    $finish;
  end

endmodule
