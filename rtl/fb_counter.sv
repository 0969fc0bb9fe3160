`timescale 1ps/1ps

module fb_counter #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] captured;
  logic [WIDTH-1:0] decoded;

  // fb domain, one bit of gray changes on every edge
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // At lock the fb edge sits on the rising edge of clk, so the count is captured on the falling
  // edge, half a cycle from it. Away from lock a capture can catch an edge; the Gray code keeps
  // that to one count and the half cycle to the next flop lets it resolve.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= gray;
  end

  always_comb begin
    decoded = captured;
    for (int i = 1; i < WIDTH; i++) decoded = decoded ^ (captured >> i);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= decoded;
  end

endmodule
