`timescale 1ps/1ps

// d_cosim maps ports in this order, first element of each bus its MSB; no port may
// be wider than 32 bits because the Icarus shim moves one 32-bit word a port
module loop_logic #(
  parameter logic [21:0]                      PRESET          = 22'h20_0000,
  parameter logic signed [4:0]                K               = -5'sd3,
  parameter logic signed [4:0]                K_START         = K,
  parameter logic [9:0]                       FLIP            = 10'd0,
  parameter int                               FINE_BITS       = 5,
  parameter logic [FINE_BITS-1:0]             FLIP_FINE       = '0,
  parameter logic [(1 << (10-FINE_BITS))-2:0] FLIP_UNIT       = '0,
  parameter logic [9-FINE_BITS:0]             FLIP_REPLICA    = '0,
  parameter logic [2:0]                       PCODE           = 3'd0,
  parameter logic [4:0]                       WINDOW_LOG2     = 5'd5,
  parameter logic [4:0]                       SEGMENT_LOG2    = 5'd5,
  parameter int                               MIN_WINDOW_LOG2 = 4,
  parameter int                               HOLD_CYCLES     = 8,
  parameter int                               METER_AFTER     = 0
) (
  input  logic                               clk,
  input  logic                               bb,
  input  logic                               rst_n,
  output logic [9:0]                         code_out,
  output logic [FINE_BITS-1:0]               dac_fine,
  output logic [(1 << (10-FINE_BITS))-2:0]   dac_unit,
  output logic [9-FINE_BITS:0]               dac_replica,
  output logic                               pen,
  output logic                               prst_n,
  output logic                               fast,
  output logic [23:0]                        j_code,
  output logic [23:0]                        variance,
  output logic                               valid,
  output logic [21:0]                        acc
);

  localparam int HOLD_BITS = $clog2(HOLD_CYCLES + 1);
  localparam int UNITS     = (1 << (10 - FINE_BITS)) - 1;

  if (UNITS > 32) begin : port_check
    $error("loop_logic: dac_unit is wider than the 32 bits d_cosim moves a port");
  end

  logic [HOLD_BITS-1:0] held;
  logic                 due;
  logic                 run;
  logic                 bb_fall;
  logic signed [4:0]    k;
  logic                 seen;
  logic                 last;
  logic [7:0]           ran;
  logic                 metering;
  logic                 stop;
  logic [9:0]           code;
  logic                 multiply;
  logic [38:0]          multiplicand;
  logic [26:0]          multiplier_operand;
  logic                 product_ready;
  logic [53:0]          product;
  logic [9:0]           code_next;
  logic [FINE_BITS-1:0] fine;
  logic [UNITS-1:0]     unit;
  logic [9-FINE_BITS:0] replica;

  // hold with the pump off and the bias filter bypassed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      due  <= 1'b0;
    end else if (!due) begin
      held <= held + 1'b1;
      due  <= held == HOLD_BITS'(HOLD_CYCLES - 1);
    end
  end

  // The pump and the PFD are released on the falling edge, half a cycle from any edge the PFD
  // compares, so the first pair it sees is a reference edge and its own fb edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      bb_fall <= 1'b0;
    end else begin
      run     <= due;
      bb_fall <= bb;
    end
  end

  // step gearing, halved at each change of the retimed decision down to K
  // The estimator starts once K is reached, or METER_AFTER cycles into the run when that is set
  // and comes first, and the gearing stops then so that one k holds through its windows.
  assign stop = metering || k == K || (METER_AFTER > 0 && ran == 8'(METER_AFTER - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k        <= K_START;
      seen     <= 1'b0;
      last     <= 1'b0;
      ran      <= '0;
      metering <= 1'b0;
    end else if (run) begin
      seen     <= 1'b1;
      last     <= bb_fall;
      metering <= stop;
      if (ran != 8'hff) ran <= ran + 8'd1;
      if (!stop && seen && bb_fall != last) k <= k - 5'sd1;
    end
  end

  // Outputs at 0, as d_cosim holds them at the operating point, give the preset code, the pump
  // off and the PFD in reset. FLIP and the FLIP_ groups are the preset code's bits and lines,
  // inverted again in the deck.
  assign code_out    = code ^ FLIP;
  assign dac_fine    = fine ^ FLIP_FINE;
  assign dac_unit    = unit ^ FLIP_UNIT;
  assign dac_replica = replica ^ FLIP_REPLICA;
  assign pen      = run;
  assign prst_n   = run;
  assign fast     = !run;

  integral integral (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (run),
    .load      (!run),
    .bb        (bb),
    .k         (k),
    .preset    (PRESET),
    .acc       (acc),
    .code      (code),
    .code_next (code_next)
  );

  // the DAC lines move on the edge that moves code
  dac_decoder #(.CODE_BITS(10), .FINE_BITS(FINE_BITS), .RESET_CODE(PRESET[21:12])) dac_decoder (
    .clk       (clk),
    .rst_n     (rst_n),
    .code_next (code_next),
    .code      (),
    .fine      (fine),
    .unit      (unit),
    .replica   (replica)
  );

  // The settle run meters only its last 24 cycles, so the window floor is lowered to 16 cycles
  // from the product's 64.
  multiplier multiplier (
    .clk      (clk),
    .rst_n    (rst_n),
    .request0 (multiply),
    .a0       (multiplicand),
    .b0       (multiplier_operand),
    .request1 (1'b0),
    .a1       ('0),
    .b1       ('0),
    .ready0   (product_ready),
    .ready1   (),
    .product  (product)
  );

  jitter_meter #(
    .MIN_WINDOW_LOG2 (MIN_WINDOW_LOG2)
  ) jitter_meter (
    .clk           (clk),
    .rst_n         (rst_n),
    .enable        (metering),
    .acc           (acc),
    .sign          (bb_fall),
    .k             (k),
    .pcode         (PCODE),
    .window_log2   (WINDOW_LOG2),
    .segment_log2  (SEGMENT_LOG2),
    .multiply      (multiply),
    .multiplicand  (multiplicand),
    .multiplier    (multiplier_operand),
    .product_ready (product_ready),
    .product       (product),
    .variance      (variance),
    .j_code        (j_code),
    .kept          (),
    .valid         (valid),
    .done_count    ()
  );

endmodule
