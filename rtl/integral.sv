`timescale 1ps/1ps

module integral (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic              bb,
  input  logic signed [4:0] k,
  input  logic [21:0]       preset,
  output logic [21:0]       acc,
  output logic [9:0]        code,
  output logic [9:0]        code_next
);

  logic        bb_late;
  logic        started;
  logic [21:0] acc_reg;
  logic [9:0]  code_reg;
  logic [11:0] residue;

  logic [3:0]  shift;
  logic [21:0] step;
  logic [22:0] raised;
  logic [21:0] next_acc;
  logic [12:0] residue_sum;
  logic [10:0] code_sum;

  // bb settles late in the reference cycle, so it is taken on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bb_late <= 1'b0;
    else        bb_late <= bb;
  end

  // acc reads preset until the first edge after reset, which keeps every flop on a
  // constant asynchronous reset while the accumulator still starts from preset
  assign acc  = started ? acc_reg  : preset;
  assign code = started ? code_reg : preset[21:12];

  // step of 2^k integer LSBs
  always_comb begin
    if (k < -5'sd12)     shift = 4'd0;
    else if (k > 5'sd2)  shift = 4'd14;
    else                 shift = 4'(k + 5'sd12);
    step = 22'd1 << shift;
  end

  // saturating update
  always_comb begin
    raised = {1'b0, acc} + {1'b0, step};
    if (load)
      next_acc = preset;
    else if (!enable)
      next_acc = acc;
    else if (bb_late)
      next_acc = (raised > 23'h3f_ffff) ? 22'h3f_ffff : 22'(raised);
    else
      next_acc = (acc < step) ? 22'd0 : acc - step;
  end

  // first-order sigma-delta on the fractional bits
  // It takes the accumulator's next value, so a decision reaches the DAC at the rising edge after
  // its retiming and the integral path keeps one cycle of loop delay.
  assign residue_sum = {1'b0, residue} + {1'b0, next_acc[11:0]};
  assign code_sum    = {1'b0, next_acc[21:12]} + 11'(residue_sum[12]);
  assign code_next   = code_sum[10] ? 10'd1023 : code_sum[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started  <= 1'b0;
      acc_reg  <= '0;
      residue  <= '0;
      code_reg <= '0;
    end else begin
      started  <= 1'b1;
      acc_reg  <= next_acc;
      residue  <= residue_sum[11:0];
      code_reg <= code_next;
    end
  end

endmodule
