`timescale 1ps/1ps

module nelqa_logic #(
  parameter int  BAND_BITS   = 4,
  parameter int  FINE_BITS   = 5,
  parameter int  BIAS_CYCLES = 64,
  localparam int UNITS       = (1 << (10 - FINE_BITS)) - 1,
  localparam int UPPER_BITS  = 10 - FINE_BITS
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 fb,
  input  logic                 bb,
  input  logic                 reg_write,
  input  logic [4:0]           reg_address,
  input  logic [7:0]           reg_write_data,
  output logic [7:0]           reg_read_data,
  output logic [BAND_BITS-1:0] band,
  output logic [FINE_BITS-1:0]  dac_fine,
  output logic [UNITS-1:0]      dac_unit,
  output logic [UPPER_BITS-1:0] dac_replica,
  output logic [2:0]           pcode,
  output logic [2:0]           s,
  output logic                 pen,
  output logic                 prst,
  output logic                 fast,
  output logic                 bias_enable,
  output logic                 lock,
  output logic                 loss_of_lock,
  output logic                 trim_done,
  output logic                 trim_at_limit
);

  localparam logic [21:0] MID_CODE = 22'h20_0000;

  logic                 bb_late;
  logic [7:0]           fb_count;

  logic                 run;
  logic                 trim_enable;
  logic                 background_enable;
  logic [4:0]           ratio;
  logic                 ratio_changed;
  logic                 ratio_up;
  logic                 band_released;
  logic                 override_band;
  logic                 override_code;
  logic                 override_pcode;
  logic                 override_k;
  logic [BAND_BITS-1:0] band_value;
  logic [9:0]           code_value;
  logic [2:0]           pcode_value;
  logic signed [4:0]    k_value;
  logic                 ratio_error;
  logic                 k_error;
  logic                 value_error;

  logic [2:0]           state;
  logic                 start_search;
  logic                 start_walk;
  logic                 search_enable;
  logic                 search_tag;
  logic                 expired;
  logic                 walk_up;
  logic [1:0]           lead;
  logic                 reload;
  logic                 integral_enable;
  logic                 integral_load;
  logic                 lock_enable;
  logic                 trim_active;
  logic signed [4:0]    k_acquire;

  logic [BAND_BITS-1:0] band_found;
  logic                 search_busy;
  logic                 search_done;
  logic                 done_tag;

  logic                 loss;
  logic                 slip;
  logic signed [7:0]    difference;

  logic [21:0]          acc;
  logic [9:0]           code_integral_next;
  logic [9:0]           code;
  logic                 at_end;

  logic                 meter_enable;
  logic [4:0]           window_log2;
  logic [4:0]           segment_log2;
  logic [23:0]          variance;
  logic [23:0]          j_code;
  logic [12:0]          kept;
  logic                 meter_valid;

  logic                 meter_multiply;
  logic [38:0]          meter_multiplicand;
  logic [26:0]          meter_multiplier;
  logic                 meter_ready;
  logic                 trim_multiply;
  logic [38:0]          trim_multiplicand;
  logic [26:0]          trim_multiplier;
  logic                 trim_ready;
  logic [53:0]          product;

  logic signed [4:0]    k_trim;
  logic [2:0]           pcode_trim;
  logic [19:0]          sigma;

  logic signed [4:0]    k;
  logic [2:0]           pcode_now;

  // bb settles late in the cycle and is taken on the falling edge, as in integral
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bb_late <= 1'b0;
    else        bb_late <= bb;
  end

  // settings in force
  assign k         = override_k ? k_value : (state == 3'd4 ? k_trim : k_acquire);
  assign pcode_now = override_pcode ? pcode_value : pcode_trim;
  assign at_end    = acc[21:12] == 10'd0 || acc[21:12] == 10'd1023;

  // every output to the analog blocks comes from a flip-flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band  <= '0;
      pcode <= '0;
      s     <= 3'd4;
    end else begin
      band  <= override_band ? band_value : band_found;
      pcode <= pcode_now;
      s     <= 3'(ratio - 5'd12);
    end
  end

  // the code lines take the integral path's next code on the edge that the accumulator moves,
  // so the path keeps its one cycle of delay
  dac_decoder #(.CODE_BITS(10), .FINE_BITS(FINE_BITS), .RESET_CODE(MID_CODE[21:12])) dac_decoder (
    .clk       (clk),
    .rst_n     (rst_n),
    .code_next (override_code ? code_value : code_integral_next),
    .code      (code),
    .fine      (dac_fine),
    .unit      (dac_unit),
    .replica   (dac_replica)
  );

  fb_counter fb_counter (
    .clk   (clk),
    .rst_n (rst_n),
    .fb    (fb),
    .count (fb_count)
  );

  registers #(.BAND_BITS(BAND_BITS)) registers (
    .clk               (clk),
    .rst_n             (rst_n),
    .write             (reg_write),
    .address           (reg_address),
    .write_data        (reg_write_data),
    .read_data         (reg_read_data),
    .run               (run),
    .trim_enable       (trim_enable),
    .background_enable (background_enable),
    .ratio             (ratio),
    .ratio_changed     (ratio_changed),
    .ratio_up          (ratio_up),
    .band_released     (band_released),
    .override_band     (override_band),
    .override_code     (override_code),
    .override_pcode    (override_pcode),
    .override_k        (override_k),
    .band_value        (band_value),
    .code_value        (code_value),
    .pcode_value       (pcode_value),
    .k_value           (k_value),
    .lock              (lock),
    .loss              (loss),
    .expired           (expired),
    .trim_done         (trim_done),
    .trim_at_limit     (trim_at_limit),
    .state             (state),
    .band_now          (band),
    .code_now          (code),
    .pcode_now         (pcode),
    .k_now             (k),
    .sigma             (sigma),
    .loss_of_lock      (loss_of_lock),
    .ratio_error       (ratio_error),
    .k_error           (k_error),
    .value_error       (value_error)
  );

  sequencer #(.BIAS_CYCLES(BIAS_CYCLES)) sequencer (
    .clk             (clk),
    .rst_n           (rst_n),
    .run             (run),
    .ratio_changed   (ratio_changed),
    .ratio_up        (ratio_up),
    .override_band   (override_band),
    .band_released   (band_released),
    .sign            (bb_late),
    .slip            (slip),
    .code            (acc[21:12]),
    .search_done     (search_done),
    .done_tag        (done_tag),
    .reload          (reload),
    .lock            (lock),
    .loss            (loss),
    .state           (state),
    .pen             (pen),
    .prst            (prst),
    .fast            (fast),
    .bias_enable     (bias_enable),
    .start_search    (start_search),
    .start_walk      (start_walk),
    .search_enable   (search_enable),
    .search_tag      (search_tag),
    .walk_up         (walk_up),
    .lead            (lead),
    .integral_enable (integral_enable),
    .integral_load   (integral_load),
    .lock_enable     (lock_enable),
    .trim_active     (trim_active),
    .expired         (expired),
    .k               (k_acquire)
  );

  // a walk starts from the search's own band, never from an override
  band_search #(.BAND_BITS(BAND_BITS)) band_search (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (search_enable),
    .start     (start_search),
    .walk      (start_walk),
    .walk_up   (walk_up),
    .lead      (lead),
    .tag       (search_tag),
    .band_from (band_found),
    .fb_count  (fb_count),
    .band      (band_found),
    .busy      (search_busy),
    .reload    (reload),
    .done      (search_done),
    .done_tag  (done_tag)
  );

  lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (lock_enable),
    .fb_count   (fb_count),
    .sign       (bb_late),
    .at_end     (at_end),
    .lock       (lock),
    .loss       (loss),
    .slip       (slip),
    .difference (difference)
  );

  integral integral (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (integral_enable),
    .load      (integral_load),
    .bb        (bb),
    .k         (k),
    .preset    (MID_CODE),
    .acc       (acc),
    .code      (),
    .code_next (code_integral_next)
  );

  // one sequential multiplier for the meter's segment and window products and the trim's
  multiplier multiplier (
    .clk      (clk),
    .rst_n    (rst_n),
    .request0 (meter_multiply),
    .a0       (meter_multiplicand),
    .b0       (meter_multiplier),
    .request1 (trim_multiply),
    .a1       (trim_multiplicand),
    .b1       (trim_multiplier),
    .ready0   (meter_ready),
    .ready1   (trim_ready),
    .product  (product)
  );

  jitter_meter jitter_meter (
    .clk           (clk),
    .rst_n         (rst_n),
    .enable        (meter_enable),
    .acc           (acc),
    .sign          (bb_late),
    .k             (k),
    .pcode         (pcode_now),
    .window_log2   (window_log2),
    .segment_log2  (segment_log2),
    .multiply      (meter_multiply),
    .multiplicand  (meter_multiplicand),
    .multiplier    (meter_multiplier),
    .product_ready (meter_ready),
    .product       (product),
    .variance      (variance),
    .j_code        (j_code),
    .kept          (kept),
    .valid         (meter_valid),
    .done_count    ()
  );

  trim trim (
    .clk           (clk),
    .rst_n         (rst_n),
    .active        (trim_active && trim_enable),
    .background    (background_enable),
    .j_code        (j_code),
    .kept          (kept),
    .meter_valid   (meter_valid),
    .meter_pcode   (pcode_now),
    .multiply      (trim_multiply),
    .multiplicand  (trim_multiplicand),
    .multiplier    (trim_multiplier),
    .product_ready (trim_ready),
    .product       (product),
    .meter_enable  (meter_enable),
    .window_log2   (window_log2),
    .segment_log2  (segment_log2),
    .k             (k_trim),
    .pcode         (pcode_trim),
    .done          (trim_done),
    .at_limit      (trim_at_limit),
    .sigma         (sigma)
  );

endmodule
