`timescale 1ps/1ps

module logic_harness #(
  parameter int PERIOD     = 4000,
  parameter int PLANT_TIME = 1000,
  parameter int FB_WIDTH   = 60
) (
  input  logic        rst_n,
  input  logic [4:0]  drive,
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,
  output logic        clk,
  output logic [31:0] observed,
  output int          pump_on_while_counting,
  output int          lines_off_code
);

  logic [3:0] band;
  logic [9:0]  code;
  logic [4:0]  dac_fine;
  logic [30:0] dac_unit;
  logic [4:0]  dac_replica;
  logic [2:0] pcode;
  logic [2:0] s;
  logic       pen, prst, fast, bias_enable, lock, loss_of_lock, trim_done, trim_at_limit;
  logic       counting;

  logic fb = 1'b0;

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = !clk;

  // The plant runs in Python PLANT_TIME after each rising edge of clk and writes drive: bb, the
  // cycle's fb edges before its falling edge and those after it. bb reaches the logic directly, in
  // time for the falling edge that retimes it, and the fb edges are spread over their half-cycle
  // windows, so the falling edge captures the same count as the model's logic does.
  wire bb = drive[0];

  task automatic spread(input int count, input int span);
    int gap;
    gap = span / (count + 1) - FB_WIDTH;
    for (int i = 0; i < count; i++) begin
      #(gap) fb = 1'b1;
      #(FB_WIDTH) fb = 1'b0;
    end
  endtask

  task automatic place(input int early, input int late);
    spread(early, PERIOD / 2 - PLANT_TIME - 120);
    wait (clk == 1'b0);
    #100;
    spread(late, PERIOD / 2 + PLANT_TIME - 200);
  endtask

  always @(posedge clk) begin
    #(PLANT_TIME + 20);
    fork
      place(drive[2:1], drive[4:3]);
    join_none
  end

  // every module's register, for the comparison with model/logic.py
  `include "register_map.svh"

  assign counting = dut.band_search.busy;
  assign code     = dut.code;
  assign observed = {dut.state, counting, trim_at_limit, trim_done, loss_of_lock, lock, bias_enable, fast, prst, pen,
                     s, pcode, code, band};

  // the pump must be off in every counting window
  initial pump_on_while_counting = 0;
  always @(posedge clk) if (counting && (pen || !prst)) pump_on_while_counting++;

  // the DAC lines must carry the binary code in force, checked away from the edge
  initial lines_off_code = 0;
  always @(posedge clk) begin
    #(PLANT_TIME / 2);
    if (rst_n && !(dac_fine == code[4:0] && dac_replica == code[9:5] && dac_unit == (31'd1 << code[9:5]) - 31'd1))
      lines_off_code++;
  end

  nelqa_logic dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .fb             (fb),
    .bb             (bb),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .dac_fine       (dac_fine),
    .dac_unit       (dac_unit),
    .dac_replica    (dac_replica),
    .pcode          (pcode),
    .s              (s),
    .pen            (pen),
    .prst           (prst),
    .fast           (fast),
    .bias_enable    (bias_enable),
    .lock           (lock),
    .loss_of_lock   (loss_of_lock),
    .trim_done      (trim_done),
    .trim_at_limit  (trim_at_limit)
  );

endmodule
