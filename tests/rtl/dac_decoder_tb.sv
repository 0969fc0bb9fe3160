`timescale 1ps/1ps

module dac_decoder_case #(
  parameter int FINE = 5,
  parameter int RESET = 512
) (
  output bit finished,
  output int checks,
  output int failures
);

  localparam int PERIOD = 4000;
  localparam int UNITS  = (1 << (10 - FINE)) - 1;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic [9:0]        code_next = 10'd0;
  logic [9:0]        code;
  logic [FINE-1:0]   fine;
  logic [UNITS-1:0]  unit;
  logic [9-FINE:0]   replica;
  logic [UNITS-1:0]  unit_before;

  int unsigned lfsr = 32'h2468_ace1;

  dac_decoder #(.FINE_BITS(FINE), .RESET_CODE(10'(RESET))) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps (%0d fine bits): %s", $time, FINE, what);
    end
  endtask

  // every line against the code it was decoded from
  task automatic check_lines(input int value, input string name);
    int ones;
    ones = 0;
    for (int j = 0; j < UNITS; j++) begin
      check(unit[j] == (value >= (j + 1) << FINE), $sformatf("%s: code %0d, unit %0d is %b", name, value, j, unit[j]));
      ones += unit[j];
    end
    check(ones == value >> FINE, $sformatf("%s: code %0d, %0d units on", name, value, ones));
    check(fine == value % (1 << FINE) && replica == value >> FINE && code == value,
          $sformatf("%s: code %0d, fine %0d, replica %0d, binary %0d", name, value, fine, replica, code));
  endtask

  task automatic step(input int value);
    @(posedge clk);
    #200 code_next = 10'(value);
    unit_before = unit;
    @(posedge clk);
    #200;
  endtask

  initial begin
    checks = 0;
    failures = 0;
    #10 rst_n = 1'b0;
    #10;
    check_lines(RESET, "reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // every code up and down, one code a cycle: at most one unit line moves
    for (int value = 0; value < 1024; value++) begin
      step(value);
      check_lines(value, "up");
      check($countones(unit ^ unit_before) <= 1, $sformatf("code %0d: %0d unit lines moved", value, $countones(unit ^ unit_before)));
    end
    for (int value = 1023; value >= 0; value--) begin
      step(value);
      check_lines(value, "down");
      check($countones(unit ^ unit_before) <= 1, $sformatf("code %0d down: units moved", value));
    end

    // random jumps
    repeat (2000) begin
      lfsr ^= lfsr << 13;
      lfsr ^= lfsr >> 17;
      lfsr ^= lfsr << 5;
      step(int'(lfsr % 1024));
      check_lines(int'(code_next), "random");
    end

    // lines change on the edge after the next code is presented, not before
    @(posedge clk);
    #200 code_next = 10'd700;
    #1000;
    check(code != 10'd700, "code moved before the edge");
    @(posedge clk);
    #1;
    check(code == 10'd700, "code not taken on the edge");

    #700 rst_n = 1'b0;
    #10;
    check_lines(RESET, "asynchronous reset");
    finished = 1'b1;
  end

endmodule

module dac_decoder_tb;

  bit finished5, finished4, finished3;
  int checks5, checks4, checks3, failures5, failures4, failures3;

  dac_decoder_case #(.FINE(5), .RESET(512)) five  (.finished(finished5), .checks(checks5), .failures(failures5));
  dac_decoder_case #(.FINE(4), .RESET(383)) four  (.finished(finished4), .checks(checks4), .failures(failures4));
  dac_decoder_case #(.FINE(3), .RESET(0))   three (.finished(finished3), .checks(checks3), .failures(failures3));

  initial begin
    wait (finished5 && finished4 && finished3);
    $display("checks %0d failures %0d", checks5 + checks4 + checks3, failures5 + failures4 + failures3);
    $finish;
  end

  initial begin
    #(4000 * 100000);
    $display("timeout");
    $finish;
  end

endmodule
