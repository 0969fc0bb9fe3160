`timescale 1ps/1ps

module trim #(
  parameter logic signed [4:0] K_PRESET                = -5'sd5,
  parameter logic signed [4:0] K_FLOOR                 = -5'sd10,
  parameter logic signed [4:0] K_TOP                   = 5'sd2,
  parameter logic [4:0]        FIRST_WINDOW_LOG2       = 5'd11,
  parameter logic [4:0]        FIRST_SEGMENT_LOG2      = 5'd11,
  parameter logic [4:0]        BACKGROUND_WINDOW_LOG2  = 5'd16,
  parameter logic [4:0]        BACKGROUND_SEGMENT_LOG2 = 5'd14
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              active,
  input  logic              background,
  input  logic [23:0]       j_code,
  input  logic [12:0]       kept,
  input  logic              meter_valid,
  input  logic [2:0]        meter_pcode,
  output logic              multiply,
  output logic [38:0]       multiplicand,
  output logic [26:0]       multiplier,
  input  logic              product_ready,
  input  logic [53:0]       product,
  output logic              meter_enable,
  output logic [4:0]        window_log2,
  output logic [4:0]        segment_log2,
  output logic signed [4:0] k,
  output logic [2:0]        pcode,
  output logic              done,
  output logic              at_limit,
  output logic [19:0]       sigma
);

  `include "trim_tables.svh"

  typedef enum logic [2:0] {IDLE, FIRST, SCALE, REFER, SELECT, SEARCH, RESTART, FOLLOW} state_t;

  state_t            state;
  logic              first_done;
  logic [19:0]       sigma_preset;
  logic [19:0]       sigma_set;
  logic [2:0]        code_try;
  logic [17:0]       scale;
  logic [15:0]       refer;
  logic signed [6:0] k_raw;
  logic [2:0]        best;
  logic [20:0]       difference;
  logic [21:0]       deviation;
  logic              moved;

  assign scale = first_done ? trimmed_scale(meter_pcode) : sigma_scale(meter_pcode);
  assign refer = first_done ? trimmed_refer(meter_pcode) : refer_scale(meter_pcode);

  // the products go through the multiplier that jitter_meter shares
  always_comb begin
    case (state)
      SCALE:   {multiplicand, multiplier} = {39'(j_code), 27'(scale)};
      REFER:   {multiplicand, multiplier} = {39'(sigma), 27'(refer)};
      default: {multiplicand, multiplier} = {39'(sigma_preset), 27'(k_gain(code_try))};
    endcase
  end

  // leading one by halves
  function automatic logic [5:0] leading_one(input logic [63:0] value);
    logic [63:0] part;
    logic [5:0]  index;
    part = value;
    for (int level = 5; level >= 0; level--) begin
      index[level] = (part >> (1 << level)) != '0;
      if (index[level]) part = part >> (1 << level);
    end
    return index;
  endfunction

  // k from the leading one of sigma * gain, which is 2^(k + 32)
  assign k_raw = product[39:0] == '0 ? -7'sd64 : 7'(leading_one(64'(product[39:0]))) - 7'sd32;

  // best code from the table, the count of code limits below sigma
  always_comb begin
    best = '0;
    for (int c = 0; c < 7; c++)
      if (sigma_preset > code_limit(3'(c))) best = 3'(c + 1);
  end

  // more than 25% from the setting in force
  assign difference = {1'b0, sigma_preset} - {1'b0, sigma_set};
  assign deviation  = 22'(difference[20] ? -difference : difference);
  assign moved      = (deviation << 2) > 22'(sigma_set);

  assign window_log2  = first_done ? BACKGROUND_WINDOW_LOG2 : FIRST_WINDOW_LOG2;
  assign segment_log2 = first_done ? BACKGROUND_SEGMENT_LOG2 : FIRST_SEGMENT_LOG2;
  assign meter_enable = state == FIRST || (state != IDLE && state != RESTART && first_done && background);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      first_done   <= 1'b0;
      k            <= K_PRESET;
      pcode        <= '0;
      done         <= 1'b0;
      at_limit     <= 1'b0;
      sigma        <= '0;
      sigma_preset <= '0;
      sigma_set    <= '0;
      code_try     <= '0;
      multiply     <= 1'b0;
    end else if (!active) begin
      state      <= IDLE;
      multiply   <= 1'b0;
      first_done <= 1'b0;
      k          <= K_PRESET;
      pcode      <= '0;
      done       <= 1'b0;
      at_limit   <= 1'b0;
    end else begin
      case (state)
        IDLE: state <= FIRST;

        // presets hold through the first window
        FIRST:  if (meter_valid && kept != '0) state <= SCALE;
        FOLLOW: if (meter_valid && kept != '0) state <= SCALE;

        // sigma_e in fs at the setting in force, then referred to the preset code
        // Each product is asked for by raising multiply and taken once it is ready; multiply then
        // falls for a cycle, so that the multiplier goes idle before the next request.
        SCALE: begin
          if (!multiply) multiply <= 1'b1;
          else if (product_ready) begin
            sigma    <= (product[41:16] > 26'hf_ffff) ? 20'hf_ffff : product[35:16];
            multiply <= 1'b0;
            state    <= REFER;
          end
        end

        REFER: begin
          if (!multiply) multiply <= 1'b1;
          else if (product_ready) begin
            sigma_preset <= (product[35:14] > 22'hf_ffff) ? 20'hf_ffff : product[33:14];
            multiply     <= 1'b0;
            state        <= SELECT;
          end
        end

        SELECT: begin
          if (first_done && !moved) begin
            state <= FOLLOW;
          end else begin
            code_try <= best;
            state    <= SEARCH;
          end
        end

        // largest k with zeta >= 2; below the floor the pump code rises until the floor will do.
        // A best code beyond the table is clamped to the end code, the setting nearest the optimum,
        // and only a k that cannot give zeta >= 2 sets at_limit.
        SEARCH: begin
          if (!multiply) multiply <= 1'b1;
          else if (product_ready) begin
            multiply <= 1'b0;
            if (k_raw >= 7'(K_FLOOR)) begin
              k          <= (k_raw > 7'(K_TOP)) ? K_TOP : 5'(k_raw);
              at_limit   <= k_raw > 7'(K_TOP);
              pcode      <= code_try;
              first_done <= 1'b1;
              state      <= RESTART;
            end else if (code_try != 3'd7) begin
              code_try <= code_try + 3'd1;
            end else begin
              k          <= K_FLOOR;
              at_limit   <= 1'b1;
              pcode      <= 3'd7;
              first_done <= 1'b1;
              state      <= RESTART;
            end
          end
        end

        // the meter takes the new setting while its enable is low
        RESTART: begin
          done      <= 1'b1;
          sigma_set <= sigma_preset;
          state     <= FOLLOW;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
