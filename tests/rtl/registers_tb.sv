`timescale 1ps/1ps

module registers_tb;

  localparam int PERIOD = 4000;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              write = 1'b0;
  logic [4:0]        address = '0;
  logic [7:0]        write_data = '0;
  logic [7:0]        read_data;
  logic              run, trim_enable, background_enable;
  logic [4:0]        ratio;
  logic              ratio_changed, ratio_up, band_released;
  logic              override_band, override_code, override_pcode, override_k;
  logic [3:0]        band_value;
  logic [9:0]        code_value;
  logic [2:0]        pcode_value;
  logic signed [4:0] k_value;
  logic              lock = 1'b0;
  logic              loss = 1'b0;
  logic              expired = 1'b0;
  logic              trim_done = 1'b0;
  logic              trim_at_limit = 1'b0;
  logic [2:0]        state = 3'd4;
  logic [3:0]        band_now = 4'd9;
  logic [9:0]        code_now = 10'd700;
  logic [2:0]        pcode_now = 3'd5;
  logic signed [4:0] k_now = -5'sd9;
  logic [19:0]       sigma = 20'h5_4321;
  logic              loss_of_lock, ratio_error, k_error, value_error;

  int checks = 0;
  int failures = 0;
  int changes = 0;
  int released = 0;

  logic [7:0] bad_ratios [0:4] = '{8'd0, 8'd11, 8'd17, 8'd28, 8'd255};
  logic [7:0] bad_steps [0:4]  = '{8'd3, 8'd15, 8'h80, 8'hf3, 8'hf0};

  registers dut (.*);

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
    check((^{read_data, run, trim_enable, background_enable, ratio, ratio_changed, ratio_up, override_band,
             override_code, override_pcode, override_k, band_value, code_value, pcode_value, k_value,
             loss_of_lock, ratio_error, k_error, value_error}) !== 1'bx, "unknown output");
    if (ratio_changed) changes++;
    if (band_released) released++;
  end

  task automatic put(input logic [4:0] where, input logic [7:0] value);
    @(posedge clk);
    #100;
    address = where;
    write_data = value;
    write = 1'b1;
    @(posedge clk);
    #100 write = 1'b0;
    @(posedge clk);
    #100;
  endtask

  logic [7:0] seen [0:31];

  // every address read once, after the port has settled
  task automatic snapshot;
    for (int where = 0; where < 32; where++) begin
      address = where;
      #1 seen[where] = read_data;
    end
  endtask

  task automatic clear_errors;
    put(5'h08, 8'h70);
    check(!ratio_error && !k_error && !value_error, "errors cleared");
  endtask

  initial begin

    // reset values
    #10 rst_n = 1'b0;
    #10;
    check(run && trim_enable && background_enable && ratio == 16 && !ratio_changed, "reset controls");
    check(!override_band && !override_code && !override_pcode && !override_k, "reset overrides");
    check(code_value == 512 && k_value == -5 && pcode_value == 0 && band_value == 0, "reset values");
    check(!loss_of_lock && !ratio_error && !k_error && !value_error, "reset flags");
    snapshot();
    check(seen[5'h00] == 8'h07 && seen[5'h01] == 8'd16 && seen[5'h07] == 8'hfb, "reset reads");
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // legal writes read back
    put(5'h00, 8'h05);
    snapshot();
    check(run && !trim_enable && background_enable && seen[5'h00] == 8'h05, "control");
    put(5'h02, 8'h0f);
    snapshot();
    check(override_band && override_code && override_pcode && override_k && seen[5'h02] == 8'h0f, "overrides");
    put(5'h03, 8'd13);
    snapshot();
    check(band_value == 13 && seen[5'h03] == 8'd13, "band");
    // the low byte of the code waits for the high byte, in either order of writes
    put(5'h04, 8'h2c);
    check(code_value == 10'd512, $sformatf("code low alone moved the code to %0d", code_value));
    put(5'h05, 8'h03);
    snapshot();
    check(code_value == 10'h32c && seen[5'h04] == 8'h2c && seen[5'h05] == 8'h03, "code");
    put(5'h05, 8'h01);
    check(code_value == 10'h12c, $sformatf("code high alone with the low byte staged: %h", code_value));
    put(5'h04, 8'hff);
    check(code_value == 10'h12c, "code low alone changed the code");
    put(5'h05, 8'h02);
    check(code_value == 10'h2ff, $sformatf("code %h across the byte boundary", code_value));
    put(5'h04, 8'h2c);
    put(5'h05, 8'h03);
    put(5'h06, 8'd6);
    snapshot();
    check(pcode_value == 6 && seen[5'h06] == 8'd6, "pcode");
    for (int value = -12; value <= 2; value++) begin
      put(5'h07, 8'(value));
      snapshot();
      check(k_value == value && $signed(seen[5'h07]) == value, $sformatf("k %0d", value));
    end
    check(!ratio_error && !k_error && !value_error, "no error after legal writes");

    // every ratio from 12 to 16, with a change pulse and its direction
    changes = 0;
    for (int value = 12; value <= 16; value++) begin
      put(5'h01, 8'(value));
      snapshot();
      check(ratio == value && seen[5'h01] == value, $sformatf("ratio %0d", value));
      check(ratio_up == (value > 12), $sformatf("ratio %0d direction", value));
    end
    check(changes == 5, $sformatf("%0d change pulses for 5 changes", changes));
    put(5'h01, 8'd16);
    check(changes == 5, "rewriting the ratio in force is no change");
    put(5'h01, 8'd13);
    check(changes == 6 && !ratio_up, "ratio down");

    // illegal values refused and flagged, setting kept
    foreach (bad_ratios[i]) begin
      put(5'h01, bad_ratios[i]);
      check(ratio == 13 && ratio_error && !k_error && !value_error, $sformatf("ratio %0d refused", bad_ratios[i]));
      clear_errors();
    end
    check(changes == 6, "refused ratios give no change pulse");
    foreach (bad_steps[i]) begin
      put(5'h07, bad_steps[i]);
      check(k_value == 2 && k_error && !ratio_error && !value_error, $sformatf("k %0d refused", $signed(bad_steps[i])));
      clear_errors();
    end
    put(5'h03, 8'd16);
    check(band_value == 13 && value_error, "band beyond four bits refused");
    clear_errors();
    put(5'h05, 8'd4);
    check(code_value == 10'h32c && value_error, "code high bits refused");
    clear_errors();
    put(5'h06, 8'd8);
    check(pcode_value == 6 && value_error, "pcode 8 refused");
    clear_errors();
    put(5'h00, 8'h0f);
    check(run && !trim_enable && value_error, "control bit 3 refused");
    clear_errors();
    put(5'h02, 8'h10);
    check(override_band && value_error, "override bit 4 refused");
    clear_errors();

    // clearing the band override pulses band_released once, setting or keeping it does not
    released = 0;
    put(5'h02, 8'h0e);
    check(!override_band && released == 1, $sformatf("band override cleared: %0d release pulses", released));
    put(5'h02, 8'h0e);
    put(5'h02, 8'h0f);
    put(5'h02, 8'h0f);
    check(released == 1, $sformatf("%0d release pulses without a clear", released));
    put(5'h0a, 8'd1);
    check(value_error, "write to a read-only register");
    clear_errors();
    put(5'h1f, 8'd1);
    check(value_error, "write to an unused address");
    clear_errors();

    // errors are sticky until cleared one by one
    put(5'h01, 8'd20);
    put(5'h07, 8'd20);
    put(5'h1f, 8'd0);
    snapshot();
    check(ratio_error && k_error && value_error && seen[5'h08] == 8'h70, "three errors");
    put(5'h08, 8'h10);
    check(!ratio_error && k_error && value_error, "ratio error cleared alone");
    put(5'h08, 8'h60);
    check(!k_error && !value_error, "the others cleared");

    // status and readback
    lock = 1'b1;
    trim_done = 1'b1;
    trim_at_limit = 1'b1;
    #1;
    snapshot();
    check(seen[5'h08] == 8'h0d, $sformatf("status %h", seen[5'h08]));
    @(posedge clk);
    #100 loss = 1'b1;
    lock = 1'b0;
    @(posedge clk);
    #100 loss = 1'b0;
    repeat (3) @(posedge clk);
    #100;
    snapshot();
    check(loss_of_lock && seen[5'h08] == 8'h0e, "loss of lock is sticky");
    put(5'h08, 8'h02);
    check(!loss_of_lock, "loss of lock cleared");

    // the acquisition time-out sets the flag as a loss does
    @(posedge clk);
    #100 expired = 1'b1;
    @(posedge clk);
    #100 expired = 1'b0;
    check(loss_of_lock, "time-out does not set loss of lock");
    put(5'h08, 8'h02);
    check(!loss_of_lock, "loss of lock after a time-out cleared");
    snapshot();
    check(seen[5'h09] == 8'd4 && seen[5'h0a] == 8'd9, "state and band");
    snapshot();
    check(seen[5'h0b] == 8'hbc && seen[5'h0c] == 8'h02, "code in force");
    snapshot();
    check(seen[5'h0d] == 8'd5 && $signed(seen[5'h0e]) == -9, "pcode and k in force");
    snapshot();
    check(seen[5'h0f] == 8'h21 && seen[5'h10] == 8'h43 && seen[5'h11] == 8'h05, "sigma");
    snapshot();
    check(seen[5'h1f] == 8'h00, "unused address reads zero");

    // asynchronous reset restores the defaults
    #700 rst_n = 1'b0;
    #10;
    check(run && ratio == 16 && !override_k && k_value == -5 && code_value == 512 && !loss_of_lock, "async reset");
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
