`timescale 1ps/1ps

module dac_decoder #(
  parameter int   CODE_BITS  = 10,
  parameter int   FINE_BITS  = 5,
  parameter logic [CODE_BITS-1:0] RESET_CODE = CODE_BITS'(1 << (CODE_BITS - 1)),
  localparam int  UNITS      = (1 << (CODE_BITS - FINE_BITS)) - 1,
  localparam int  UPPER_BITS = CODE_BITS - FINE_BITS
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [CODE_BITS-1:0]  code_next,
  output logic [CODE_BITS-1:0]  code,
  output logic [FINE_BITS-1:0]  fine,
  output logic [UNITS-1:0]      unit,
  output logic [UPPER_BITS-1:0] replica
);

  if (FINE_BITS < 1 || FINE_BITS >= CODE_BITS) begin : split_check
    $error("dac_decoder: FINE_BITS must lie in 1 to CODE_BITS - 1");
  end

  // unit k carries 2^FINE_BITS codes and is on from code 2^FINE_BITS * (k + 1)
  function automatic logic [UNITS-1:0] thermometer(input logic [CODE_BITS-1:0] value);
    logic [UNITS-1:0] lines;
    for (int k = 0; k < UNITS; k++) lines[k] = value[CODE_BITS-1:FINE_BITS] > UPPER_BITS'(k);
    return lines;
  endfunction

  // Each line has a flip-flop of its own and takes the next code on the same edge as the binary
  // register, so a one-code change moves one unit line at most and no binary word can skew.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= RESET_CODE;
      fine    <= RESET_CODE[FINE_BITS-1:0];
      unit    <= thermometer(RESET_CODE);
      replica <= RESET_CODE[CODE_BITS-1:FINE_BITS];
    end else begin
      code    <= code_next;
      fine    <= code_next[FINE_BITS-1:0];
      unit    <= thermometer(code_next);
      replica <= code_next[CODE_BITS-1:FINE_BITS];
    end
  end

endmodule
