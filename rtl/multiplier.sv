`timescale 1ps/1ps

module multiplier #(
  parameter int A_BITS = 39,
  parameter int B_BITS = 27,
  parameter int P_BITS = 54
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              request0,
  input  logic [A_BITS-1:0] a0,
  input  logic [B_BITS-1:0] b0,
  input  logic              request1,
  input  logic [A_BITS-1:0] a1,
  input  logic [B_BITS-1:0] b1,
  output logic              ready0,
  output logic              ready1,
  output logic [P_BITS-1:0] product
);

  localparam int DIGITS      = (B_BITS + 1) / 2;
  localparam int INDEX_BITS  = $clog2(DIGITS);

  typedef enum logic [1:0] {IDLE, RUN, DONE} state_t;

  state_t                state;
  logic                  owner;
  logic [A_BITS-1:0]     a;
  logic [2*DIGITS-1:0]   b;
  logic [INDEX_BITS-1:0] index;
  logic [2*DIGITS-1:0]   b_in;
  logic [INDEX_BITS-1:0] top;
  logic [1:0]            digit;
  logic [A_BITS+1:0]     partial;
  logic                  requested;

  // client 0 goes first; the operands are taken on the edge that accepts a request
  assign b_in      = request0 ? (2*DIGITS)'(b0) : (2*DIGITS)'(b1);
  assign requested = owner ? request1 : request0;
  assign ready0    = state == DONE && !owner;
  assign ready1    = state == DONE && owner;

  // highest nonzero digit of the multiplier, so small operands take few cycles
  always_comb begin
    top = '0;
    for (int i = 1; i < DIGITS; i++) if (b_in[2*i +: 2] != 2'd0) top = INDEX_BITS'(i);
  end

  // radix 4, most significant digit first
  assign digit   = b[2*index +: 2];
  assign partial = (digit[0] ? (A_BITS+2)'(a) : '0) + (digit[1] ? (A_BITS+2)'(a) << 1 : '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      owner   <= 1'b0;
      a       <= '0;
      b       <= '0;
      index   <= '0;
      product <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (request0 || request1) begin
            state   <= RUN;
            owner   <= !request0;
            a       <= request0 ? a0 : a1;
            b       <= b_in;
            index   <= top;
            product <= '0;
          end
        end

        // a client that drops its request abandons the product
        RUN: begin
          product <= (product << 2) + P_BITS'(partial);
          index   <= index - 1'b1;
          if (!requested)          state <= IDLE;
          else if (index == '0)    state <= DONE;
        end

        // the product holds while its client keeps the request up
        DONE: if (!requested) state <= IDLE;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
