`timescale 1ps/1ps

module logic_reset_tb;

  localparam int  PERIOD = 4000;
  localparam real TREF = 4.0e-9;
  localparam logic [2:0] IDLE = 0, BIAS = 1, SEARCH = 2, ACQUIRE = 3, LOCKED = 4, WALK = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       bb = 1'b0;
  logic       reg_write = 1'b0;
  logic [4:0] reg_address = '0;
  logic [7:0] reg_write_data = '0;
  logic [7:0] reg_read_data;
  logic [3:0]  band;
  logic [4:0]  dac_fine;
  logic [30:0] dac_unit;
  logic [4:0]  dac_replica;
  logic [9:0]  code;
  logic [2:0]  pcode;
  logic [2:0] s;
  logic       pen, prst, fast, bias_enable, lock, loss_of_lock, trim_done, trim_at_limit;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;
  int seed = 7;

  nelqa_logic dut (.*);

  // the code the DAC lines carry
  assign code = {dac_replica, dac_fine};

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // plant: ring frequency per band and code, proportional kick, white period jitter
  real error = 0.0;

  function automatic real frequency(input int b, input int c);
    return 5.6e9 / $pow(1.07, b) * $pow(1.0 + (c - 512) / 2200.0, 0.6);
  endfunction

  task automatic fb_edges(input int count, input real delay);
    if (count == 1) begin
      #(delay * 1e12) fb = 1'b1;
      #500 fb = 1'b0;
    end else begin
      for (int i = 0; i < count; i++) begin
        #(PERIOD / (count + 1)) fb = 1'b1;
        #300 fb = 1'b0;
      end
    end
  endtask

  real gp;
  int  edges;
  int  ratio;

  always @(posedge clk) begin
    gp = 0.6 * 0.233 * $pow(1.0545, pcode);
    edges = 1;
    ratio = 12 + s;
    if (rst_n && band !== 'x && code !== 'x) begin
      error = error + ratio / frequency(band, code) - TREF + $dist_normal(seed, 0, 1500) * 1e-15;
      if (pen) error = error - gp * error;
      if (error > TREF / 2) begin
        edges = 0;
        error = error - TREF;
      end else if (error <= -TREF / 2) begin
        edges = 2;
        error = error + TREF;
      end
      bb <= error > 0.0;
      fork
        fb_edges(edges, TREF + error);
      join_none
    end
  end

  // every output is known once reset has been applied, whatever the register address
  function automatic int unknown_bits;
    logic [66:0] outputs;
    outputs = {reg_read_data, band, dac_fine, dac_unit, dac_replica, pcode, s, pen, prst, fast, bias_enable, lock,
               loss_of_lock, trim_done, trim_at_limit};
    unknown_bits = 0;
    for (int i = 0; i < 67; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  always @(posedge clk) begin
    #150;
    if (watching) begin
      reg_address = reg_address + 5'd1;
      #10;
      checks++;
      if (unknown_bits() != 0) begin
        unknown_outputs += unknown_bits();
        $display("FAIL at %0t ps: %0d unknown output bits", $time, unknown_bits());
      end
    end
  end

  task automatic cycles(input int count);
    repeat (count) begin
      @(posedge clk);
      #300;
    end
  endtask

  task automatic register_write(input logic [4:0] where, input logic [7:0] value);
    logic [4:0] address_before;
    address_before = reg_address;
    @(negedge clk);
    reg_address = where;
    reg_write_data = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    reg_address = address_before;
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit);
    for (int i = 0; i < limit && dut.state != target; i++) cycles(1);
    check(dut.state == target, $sformatf("state %0d reached, in %0d", target, dut.state));
  endtask

  task automatic apply_reset(input string name, input int phase);
    #(phase) rst_n = 1'b0;
    #10;
    check(unknown_bits() == 0 && !pen && prst && !fast && !bias_enable && !lock && !trim_done && !trim_at_limit &&
          code == 10'd512 && band == 0 && pcode == 0 && s == 3'd4,
          $sformatf("%s: outputs in reset", name));
    error = 0.0;
    cycles(3);
    check(unknown_bits() == 0 && dut.state == IDLE, $sformatf("%s: held in reset", name));
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  int state_count [0:5];

  always @(posedge clk) if (rst_n && dut.state <= WALK) state_count[dut.state]++;

  initial begin
    foreach (state_count[i]) state_count[i] = 0;

    // power-on reset
    #10 rst_n = 1'b0;
    #10;
    check(unknown_bits() == 0, "outputs known in the first reset");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    watching = 1'b1;

    // one full start-up, to lock and the first trim
    wait_state(LOCKED, 3000);
    check(lock, "lock flag up in state LOCKED");
    for (int i = 0; i < 3000 && !trim_done; i++) cycles(1);
    check(trim_done, "first trim done");
    $display("first lock at band %0d, code %0d; trimmed to pcode %0d, k %0d, sigma %0d fs, limit %b",
             band, code, pcode, dut.k, dut.sigma, trim_at_limit);

    // reset asserted in every state of the sequencer, at several phases of the clock
    apply_reset("IDLE", 700);
    register_write(5'h00, 8'h00);
    cycles(5);
    check(dut.state == IDLE, "held idle with run low");
    apply_reset("IDLE, run low", 1900);
    cycles(1);
    wait_state(BIAS, 10);
    cycles(20);
    apply_reset("BIAS", 2100);
    wait_state(SEARCH, 100);
    cycles(100);
    apply_reset("SEARCH", 3300);
    wait_state(ACQUIRE, 500);
    cycles(3);
    apply_reset("ACQUIRE", 100);
    wait_state(LOCKED, 3000);
    cycles(500);
    apply_reset("LOCKED, first window", 2500);
    wait_state(LOCKED, 3000);
    for (int i = 0; i < 3000 && !trim_done; i++) cycles(1);
    apply_reset("LOCKED, trimmed", 3999);
    wait_state(LOCKED, 3000);
    register_write(5'h01, 8'd12);
    wait_state(WALK, 5);
    cycles(30);
    apply_reset("WALK", 1200);

    // reset in the middle of a register write
    wait_state(LOCKED, 3000);
    @(negedge clk);
    reg_address = 5'h07;
    reg_write_data = 8'hf6;
    reg_write = 1'b1;
    #1000 rst_n = 1'b0;
    #10 reg_write = 1'b0;
    check(dut.registers.k_value == -5 && !dut.override_k, "write cut by reset leaves the defaults");
    cycles(2);
    @(negedge clk) rst_n = 1'b1;
    wait_state(LOCKED, 3000);
    cycles(200);

    foreach (state_count[i]) check(state_count[i] > 0, $sformatf("state %0d never visited", i));
    check(unknown_outputs == 0, "no unknown output");
    $display("unknown_outputs %0d", unknown_outputs);
    $display("checks %0d failures %0d", checks, failures + unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 200000);
    $display("timeout");
    $finish;
  end

endmodule
