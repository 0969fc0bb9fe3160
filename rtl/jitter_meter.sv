`timescale 1ps/1ps

module jitter_meter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [21:0]       acc,
  input  logic signed [4:0] k,
  input  logic [2:0]        pcode,
  input  logic [3:0]        window_log2,
  input  logic [3:0]        segment_log2,
  output logic [23:0]       variance,
  output logic [23:0]       j_code,
  output logic              valid,
  output logic [7:0]        done_count
);

  localparam int OFFSET_BITS = 20;

  // tags carried down the pipeline
  typedef struct packed {
    logic seg_first;
    logic seg_last;
    logic win_last;
  } tag_t;

  logic                          started;
  logic [3:0]                    win_bits;
  logic [3:0]                    seg_bits;
  logic signed [4:0]             k_held;
  logic [2:0]                    pcode_held;
  logic [3:0]                    win_limited;
  logic [13:0]                   win_mask;
  logic [13:0]                   seg_mask;
  logic [13:0]                   count;
  logic [13:0]                   position;
  tag_t                          tag_now;

  logic [21:0]                   base;
  logic signed [22:0]            offset;
  logic signed [OFFSET_BITS-1:0] offset_sat;

  logic                          live0, live1, live2, live3, live4, live5, live6;
  tag_t                          tag0, tag1;
  logic                          seg_last2, win_last2, win_last3;
  logic signed [OFFSET_BITS-1:0] d0, d1;
  logic [38:0]                   square1;
  logic signed [34:0]            sum1;
  logic [52:0]                   sum2;
  logic [66:0]                   scaled2;
  logic [66:0]                   mean_square;
  logic [67:0]                   window_sum;
  logic [67:0]                   window_next;
  logic [67:0]                   total;
  logic [38:0]                   fine;
  logic [23:0]                   variance_next;
  logic [53:0]                   product;
  logic [5:0]                    j_shift;
  logic [53:0]                   j_full;
  logic [33:0]                   magnitude;
  logic [14:0]                   inverse_beta;

  // settings are taken while enable is low and held while it is high, so a change in
  // mid-window can neither leave a segment short nor mix two normalisations
  assign win_limited = (window_log2 < 4'd4) ? 4'd4 : (window_log2 > 4'd14) ? 4'd14 : window_log2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started    <= 1'b0;
      win_bits   <= 4'd4;
      seg_bits   <= 4'd4;
      k_held     <= '0;
      pcode_held <= '0;
    end else if (!enable || !started) begin
      started    <= 1'b1;
      win_bits   <= win_limited;
      seg_bits   <= (segment_log2 > win_limited) ? win_limited : segment_log2;
      k_held     <= k;
      pcode_held <= pcode;
    end
  end

  assign win_mask = 14'((15'd1 << win_bits) - 15'd1);
  assign seg_mask = 14'((15'd1 << seg_bits) - 15'd1);

  assign position          = count & win_mask;
  assign tag_now.seg_first = (position & seg_mask) == 14'd0;
  assign tag_now.seg_last  = (position & seg_mask) == seg_mask;
  assign tag_now.win_last  = position == win_mask;

  // offset from the segment's first sample, saturated to 20 bits
  assign offset     = $signed({1'b0, acc}) - $signed({1'b0, base});
  assign offset_sat = (offset > 23'sd524287)  ? 20'sh7ffff :
                      (offset < -23'sd524288) ? 20'sh80000 : offset[OFFSET_BITS-1:0];

  // 1/beta in Q3.12, beta = 0.233 * 1.0545^pcode
  always_comb begin
    case (pcode_held)
      3'd0:    inverse_beta = 15'd17579;
      3'd1:    inverse_beta = 15'd16671;
      3'd2:    inverse_beta = 15'd15809;
      3'd3:    inverse_beta = 15'd14992;
      3'd4:    inverse_beta = 15'd14217;
      3'd5:    inverse_beta = 15'd13483;
      3'd6:    inverse_beta = 15'd12786;
      default: inverse_beta = 15'd12125;
    endcase
  end

  // sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      base  <= '0;
      live0 <= 1'b0;
      tag0  <= '0;
      d0    <= '0;
    end else if (!enable) begin
      count <= '0;
      live0 <= 1'b0;
    end else begin
      count <= tag_now.win_last ? 14'd0 : position + 14'd1;
      live0 <= 1'b1;
      tag0  <= tag_now;
      if (tag_now.seg_first) begin
        base <= acc;
        d0   <= '0;
      end else begin
        d0   <= offset_sat;
      end
    end
  end

  // square
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live1   <= 1'b0;
      tag1    <= '0;
      d1      <= '0;
      square1 <= '0;
    end else begin
      live1   <= live0 && enable;
      tag1    <= tag0;
      d1      <= d0;
      square1 <= 39'(d0 * d0);
    end
  end

  // segment sums S1 and S2
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live2     <= 1'b0;
      seg_last2 <= 1'b0;
      win_last2 <= 1'b0;
      sum1      <= '0;
      sum2  <= '0;
    end else if (!enable) begin
      live2 <= 1'b0;
      sum1  <= '0;
      sum2  <= '0;
    end else begin
      live2     <= live1;
      seg_last2 <= tag1.seg_last;
      win_last2 <= tag1.win_last;
      if (live1) begin
        sum1 <= (tag1.seg_first ? 35'sd0 : sum1) + 35'(d1);
        sum2 <= (tag1.seg_first ? 53'd0 : sum2) + 53'(square1);
      end
    end
  end

  // L*S2 and S1^2 of a finished segment
  assign magnitude = sum1[34] ? 34'(-sum1) : sum1[33:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live3       <= 1'b0;
      win_last3   <= 1'b0;
      scaled2     <= '0;
      mean_square <= '0;
    end else begin
      live3       <= live2 && seg_last2 && enable;
      win_last3   <= win_last2;
      scaled2     <= 67'(sum2) << seg_bits;
      mean_square <= 67'(magnitude) * 67'(magnitude);
    end
  end

  // sum of L^2 times the segment variances over the window
  assign window_next = window_sum + 68'(scaled2 - mean_square);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live4      <= 1'b0;
      window_sum <= '0;
      total      <= '0;
    end else if (!enable) begin
      live4      <= 1'b0;
      window_sum <= '0;
    end else begin
      live4 <= live3 && win_last3;
      if (live3) begin
        window_sum <= win_last3 ? 68'd0 : window_next;
        if (win_last3) total <= window_next;
      end
    end
  end

  // variance in raw units squared, divided by L^2 and the segment count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live5 <= 1'b0;
      fine  <= '0;
    end else begin
      live5 <= live4 && enable;
      fine  <= 39'(total >> (5'(win_bits) + 5'(seg_bits)));
    end
  end

  // scale to outputs, variance stays below 2^22 because d is limited to 20 bits
  always_comb begin
    if (k_held < -5'sd12)    j_shift = 6'd16;
    else if (k_held > 5'sd2) j_shift = 6'd30;
    else                     j_shift = 6'(7'(k_held) + 7'sd28);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live6         <= 1'b0;
      variance_next <= '0;
      product       <= '0;
    end else begin
      live6         <= live5 && enable;
      variance_next <= 24'(fine >> 16);
      product       <= 54'(fine) * 54'(inverse_beta);
    end
  end

  assign j_full = product >> j_shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      variance   <= '0;
      j_code     <= '0;
      valid      <= 1'b0;
      done_count <= '0;
    end else begin
      valid <= live6 && enable;
      if (live6 && enable) begin
        variance <= variance_next;
        j_code   <= (j_full > 54'hff_ffff) ? 24'hff_ffff : j_full[23:0];
        if (done_count != 8'hff) done_count <= done_count + 8'd1;
      end
    end
  end

endmodule
