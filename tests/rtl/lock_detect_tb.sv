`timescale 1ps/1ps

module lock_detect_tb;

  localparam int PERIOD = 4000;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              fb = 1'b0;
  logic              enable = 1'b0;
  logic              sign = 1'b0;
  logic              at_end = 1'b0;
  logic [7:0]        fb_count;
  logic              lock;
  logic              loss;
  logic              slip;
  logic signed [7:0] difference;

  int checks = 0;
  int failures = 0;

  // fb edges in the coming cycle and their delay after the rising edge of clk
  int edges_per_cycle = 1;
  int edge_delay = 100;
  int losses = 0;
  int slips = 0;

  fb_counter counter (.clk(clk), .rst_n(rst_n), .fb(fb), .count(fb_count));
  lock_detect dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic bit known(input logic [17:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic pulse_train(input int count, input int delay);
    #(delay);
    for (int i = 0; i < count; i++) begin
      fb = 1'b1;
      #300 fb = 1'b0;
      #900;
    end
  endtask

  always @(posedge clk) fork
    pulse_train(edges_per_cycle, edge_delay);
  join_none

  always @(posedge clk) begin
    #150;
    if (rst_n) check(known({fb_count, lock, loss, difference}), "unknown output");
    if (loss) losses++;
    if (rst_n && slip) slips++;
  end

  task automatic after_rise;
    @(posedge clk);
    #200;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) after_rise();
  endtask

  task automatic restart;
    after_rise();
    enable = 1'b0;
    edges_per_cycle = 1;
    edge_delay = 100;
    at_end = 1'b0;
    after_rise();
    losses = 0;
    enable = 1'b1;
  endtask

  // alternating signs
  always @(posedge clk) #10 sign <= !sign;

  int first_lock;
  logic [7:0] start_count;

  initial begin

    // reset
    #10 rst_n = 1'b0;
    #10;
    check(known({fb_count, lock, loss, difference}) && fb_count == 0 && !lock && !loss && difference == 0,
          "reset values");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // count: an edge just ahead of the falling edge is seen at the next rise, just after it one later
    run(4);
    start_count = fb_count;
    run(10);
    check(fb_count == start_count + 8'd10, $sformatf("count of 10 cycles: %0d", fb_count - start_count));
    edge_delay = PERIOD / 2 - 20;
    run(3);
    start_count = fb_count;
    run(1);
    check(fb_count == start_count + 8'd1, "edge ahead of the falling edge");
    edge_delay = PERIOD / 2 + 20;
    run(1);
    check(fb_count == start_count + 8'd2, "edge scheduled ahead of the change");
    run(1);
    check(fb_count == start_count + 8'd2, "edge after the falling edge, first cycle");
    run(1);
    check(fb_count == start_count + 8'd3, "edge after the falling edge, second cycle");
    edge_delay = 100;
    edges_per_cycle = 2;
    run(3);
    start_count = fb_count;
    run(5);
    check(fb_count == start_count + 8'd10, $sformatf("two edges a cycle: %0d", fb_count - start_count));
    edges_per_cycle = 0;
    run(3);
    start_count = fb_count;
    run(5);
    check(fb_count == start_count, "no edges");
    edges_per_cycle = 1;
    run(300);
    check(!lock && difference == 0, "disabled: no lock");

    // lock after two quiet windows and a full sign block
    restart();
    first_lock = -1;
    for (int i = 1; i <= 600; i++) begin
      after_rise();
      if (lock && first_lock < 0) first_lock = i;
      check(!loss, "no loss while locking");
    end
    check(first_lock >= 256 && first_lock <= 260, $sformatf("lock after %0d cycles", first_lock));

    // a capture error moves the difference for one cycle and undoes itself: lock holds
    slips = 0;
    edges_per_cycle = 2;
    after_rise();
    edges_per_cycle = 0;
    after_rise();
    edges_per_cycle = 1;
    run(20);
    edges_per_cycle = 0;
    after_rise();
    edges_per_cycle = 2;
    after_rise();
    edges_per_cycle = 1;
    run(20);
    check(lock && losses == 0, "capture errors dropped lock");
    check(slips == 4, $sformatf("capture errors seen in %0d cycles", slips));
    check(difference == 8'sd0, $sformatf("difference after capture errors: %0d", difference));

    // a slip of one count that holds for three cycles drops lock
    edges_per_cycle = 0;
    after_rise();
    edges_per_cycle = 1;
    run(3);
    check(lock && losses == 0 && difference == -8'sd1, $sformatf("one-count slip: lock %b, %0d losses, difference %0d", lock, losses, difference));
    after_rise();
    check(!lock && losses == 1, $sformatf("one-count slip held three cycles: lock %b, %0d losses", lock, losses));

    // a slip of two counts drops it at once
    restart();
    run(300);
    check(lock, "relocked after the one-count slip");
    edges_per_cycle = 0;
    after_rise();
    after_rise();
    edges_per_cycle = 1;
    run(2);
    check(!lock && losses == 1, $sformatf("two-count slip: lock %b, %0d losses", lock, losses));

    // extra edges drop lock the same way
    restart();
    run(300);
    check(lock, "relocked");
    edges_per_cycle = 2;
    run(2);
    edges_per_cycle = 1;
    run(3);
    check(!lock && losses == 1, $sformatf("fast fb: lock %b, %0d losses", lock, losses));

    // 63 cycles at a DAC end hold lock, 64 drop it
    restart();
    run(300);
    check(lock, "locked ahead of the DAC end");
    at_end = 1'b1;
    run(63);
    at_end = 1'b0;
    run(5);
    check(lock && losses == 0, "63 cycles at an end");
    at_end = 1'b1;
    run(64);
    at_end = 1'b0;
    run(2);
    check(!lock && losses == 1, $sformatf("64 cycles at an end: lock %b, %0d losses", lock, losses));

    // a DAC end start_count lock is a loss too
    restart();
    at_end = 1'b1;
    run(70);
    check(!lock && losses >= 1, "DAC end during acquisition");
    at_end = 1'b0;

    // edges moving across most of the cycle keep lock
    restart();
    run(300);
    for (int i = 0; i < 2000; i++) begin
      edge_delay = 100 + (i * 37) % 1800;
      after_rise();
      check(lock && !loss, "lock with fb edges moving");
    end
    edge_delay = 100;

    // lopsided signs never lock
    restart();
    force sign = 1'b1;
    run(1000);
    check(!lock, "all signs positive: no lock");
    restart();
    force sign = 1'b0;
    run(1000);
    check(!lock, "all signs negative: no lock");
    release sign;

    // a missing edge every 100 cycles leaves no two quiet windows in a row
    restart();
    for (int i = 0; i < 1000; i++) begin
      edges_per_cycle = (i % 100 == 99) ? 0 : 1;
      after_rise();
      check(!lock, "slipping fb: no lock");
    end
    edges_per_cycle = 1;

    // enable low clears lock
    restart();
    run(300);
    check(lock, "locked ahead of disable");
    enable = 1'b0;
    run(2);
    check(!lock && !loss && difference == 0, "disabled");

    // asynchronous reset
    enable = 1'b1;
    run(300);
    #700 rst_n = 1'b0;
    #10;
    check(!lock && !loss && difference == 0 && fb_count == 0, "async reset");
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
