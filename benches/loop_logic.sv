`timescale 1ps/1ps

// d_cosim maps ports in this order, first element of each bus its MSB; no port may
// be wider than 32 bits because the Icarus shim moves one 32-bit word a port
module loop_logic #(
  parameter logic [21:0]       PRESET       = 22'h20_0000,
  parameter logic signed [4:0] K            = -5'sd3,
  parameter logic [2:0]        PCODE        = 3'd0,
  parameter logic [3:0]        WINDOW_LOG2  = 4'd5,
  parameter logic [3:0]        SEGMENT_LOG2 = 4'd5,
  parameter int                HOLD_CYCLES  = 8
) (
  input  logic        clk,
  input  logic        bb,
  input  logic        rst_n,
  output logic [9:0]  code,
  output logic        pen,
  output logic        prst,
  output logic        fast,
  output logic [23:0] j_code,
  output logic [23:0] variance,
  output logic        valid,
  output logic [21:0] acc
);

  localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);

  logic [HOLD_BITS-1:0] held;
  logic                 run;

  // hold with the pump off and the bias filter bypassed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      run  <= 1'b0;
    end else if (!run) begin
      held <= held + 1'b1;
      run  <= held == HOLD_BITS'(HOLD_CYCLES - 1);
    end
  end

  assign pen  = run;
  assign prst = !run;
  assign fast = !run;

  integral integral (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (run),
    .load   (!run),
    .bb     (bb),
    .k      (K),
    .preset (PRESET),
    .acc    (acc),
    .code   (code)
  );

  jitter_meter jitter_meter (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (run),
    .acc          (acc),
    .sign         (bb),
    .k            (K),
    .pcode        (PCODE),
    .window_log2  (WINDOW_LOG2),
    .segment_log2 (SEGMENT_LOG2),
    .variance     (variance),
    .j_code       (j_code),
    .kept         (),
    .valid        (valid),
    .done_count   ()
  );

endmodule
