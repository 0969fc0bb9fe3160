`timescale 1ps/1ps

module logic_harness #(
  parameter int PERIOD = 4000
) (
  input  logic        rst_n,
  input  logic [14:0] drive,
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [7:0]  reg_write_data,
  output logic [7:0]  reg_read_data,
  output logic        clk,
  output logic [31:0] observed,
  output int          pump_on_while_counting
);

  logic [3:0] band;
  logic [9:0] code;
  logic [2:0] pcode;
  logic [2:0] s;
  logic       pen, prst, fast, bias_enable, lock, loss_of_lock, trim_done, trim_at_limit;
  logic       counting;

  logic bb = 1'b0;
  logic fb = 1'b0;

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = !clk;

  // The plant runs in Python at each falling edge of clk. Its decision enters the logic at the
  // next rising edge and its fb edges are placed around that edge. drive packs bb, the edge count
  // and the delay of a single edge after the falling edge in ps, so a cycle costs one write.
  always @(posedge clk) bb <= drive[14];

  task automatic edges(input int count, input int delay);
    if (count == 1) begin
      #(delay) fb = 1'b1;
      #(PERIOD / 8) fb = 1'b0;
    end else begin
      for (int i = 0; i < count; i++) begin
        #(PERIOD / (count + 1)) fb = 1'b1;
        #(PERIOD / 8) fb = 1'b0;
      end
    end
  endtask

  always @(negedge clk) begin
    #1;
    fork
      edges(drive[13:12], drive[11:0] - 1);
    join_none
  end

  assign counting = dut.band_search.busy;
  assign observed = {dut.state, counting, trim_at_limit, trim_done, loss_of_lock, lock, bias_enable, fast, prst, pen,
                     s, pcode, code, band};

  // the pump must be off in every counting window
  initial pump_on_while_counting = 0;
  always @(posedge clk) if (counting && (pen || !prst)) pump_on_while_counting++;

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
    .code           (code),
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
