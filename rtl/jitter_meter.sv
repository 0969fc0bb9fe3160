`timescale 1ps/1ps

module jitter_meter #(
  parameter int MIN_WINDOW_LOG2 = 6
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [21:0]       acc,
  input  logic              sign,
  input  logic signed [4:0] k,
  input  logic [2:0]        pcode,
  input  logic [4:0]        window_log2,
  input  logic [4:0]        segment_log2,
  output logic [23:0]       variance,
  output logic [23:0]       j_code,
  output logic [12:0]       kept,
  output logic              valid,
  output logic [7:0]        done_count
);

  localparam int OFFSET_BITS   = 20;
  localparam int QUOTIENT_BITS = 39;
  localparam logic [4:0] MIN_LOG2 = 5'(MIN_WINDOW_LOG2);

  // a window floor below the segment floor would cut segments under 16 cycles
  if (MIN_WINDOW_LOG2 < 4 || MIN_WINDOW_LOG2 > 16) begin : floor_check
    $error("jitter_meter: MIN_WINDOW_LOG2 must lie in 4 to 16");
  end

  typedef struct packed {
    logic seg_first;
    logic seg_last;
    logic win_last;
  } tag_t;

  logic                          started;
  logic [4:0]                    win_bits;
  logic [4:0]                    seg_bits;
  logic signed [4:0]             k_held;
  logic [2:0]                    pcode_held;
  logic [4:0]                    win_limited;
  logic [4:0]                    seg_limited;
  logic [15:0]                   win_mask;
  logic [13:0]                   seg_mask;
  logic [15:0]                   count;
  logic [15:0]                   position;
  logic [13:0]                   index_now;
  tag_t                          tag_now;

  logic [21:0]                   base;
  logic signed [22:0]            offset;
  logic signed [OFFSET_BITS-1:0] offset_sat;

  logic                          live0, live1, live2, live3, live4, live5, live6;
  tag_t                          tag0, tag1;
  logic                          sign0, sign1;
  logic [13:0]                   index0;
  logic signed [OFFSET_BITS-1:0] d0, d1;
  logic [38:0]                   square1;
  logic signed [34:0]            cross1;
  logic                          seg_last2, win_last2, win_last3, win_last4, win_last5;
  logic signed [34:0]            sum1;
  logic [52:0]                   sum2;
  logic signed [48:0]            sum_xy;
  logic [14:0]                   ones;
  logic [14:0]                   ones_next;
  logic [33:0]                   magnitude;
  logic signed [50:0]            trend;
  logic [66:0]                   scaled2;
  logic [66:0]                   mean_square;
  logic [49:0]                   trend_magnitude;
  logic [5:0]                    trend_shift;
  logic [23:0]                   trend_short;
  logic [49:0]                   trend_square;
  logic                          keep3, keep4, keep5;
  logic [67:0]                   partial4;
  logic [101:0]                  trend_square4;
  logic [101:0]                  slope;
  logic [67:0]                   segment_value;
  logic [67:0]                   window_sum;
  logic [67:0]                   total;
  logic [12:0]                   kept_count;
  logic [12:0]                   kept_total;
  logic [12:0]                   all_segments;

  logic                          dividing;
  logic [5:0]                    divide_step;
  logic [13:0]                   remainder;
  logic [QUOTIENT_BITS-1:0]      dividend;
  logic [QUOTIENT_BITS-1:0]      quotient;
  logic [14:0]                   trial;
  logic [67:0]                   shifted_total;

  logic                          live6_done, live7;
  logic [12:0]                   kept7;
  logic [38:0]                   fine;
  logic [23:0]                   variance_next;
  logic [53:0]                   product;
  logic [12:0]                   kept6;
  logic [5:0]                    j_shift;
  logic [53:0]                   j_full;
  logic [14:0]                   inverse_beta;

  // settings are taken while enable is low and held while it is high, so a change in
  // mid-window can neither leave a segment short nor mix two normalisations
  assign win_limited = (window_log2 < MIN_LOG2) ? MIN_LOG2 : (window_log2 > 5'd16) ? 5'd16 : window_log2;
  assign seg_limited = (segment_log2 < 5'd4) ? 5'd4 : (segment_log2 > 5'd14) ? 5'd14 : segment_log2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started    <= 1'b0;
      win_bits   <= MIN_LOG2;
      seg_bits   <= 5'd4;
      k_held     <= '0;
      pcode_held <= '0;
    end else if (!enable || !started) begin
      started    <= 1'b1;
      win_bits   <= win_limited;
      seg_bits   <= (seg_limited > win_limited) ? win_limited : seg_limited;
      k_held     <= k;
      pcode_held <= pcode;
    end
  end

  assign win_mask     = 16'((17'd1 << win_bits) - 17'd1);
  assign seg_mask     = 14'((15'd1 << seg_bits) - 15'd1);
  assign all_segments = 13'(17'd1 << (win_bits - seg_bits));

  assign position          = count & win_mask;
  assign index_now         = position[13:0] & seg_mask;
  assign tag_now.seg_first = index_now == 14'd0;
  assign tag_now.seg_last  = index_now == seg_mask;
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
      count  <= '0;
      base   <= '0;
      live0  <= 1'b0;
      tag0   <= '0;
      sign0  <= 1'b0;
      index0 <= '0;
      d0     <= '0;
    end else if (!enable) begin
      count <= '0;
      live0 <= 1'b0;
    end else begin
      count  <= tag_now.win_last ? 16'd0 : position + 16'd1;
      live0  <= 1'b1;
      tag0   <= tag_now;
      sign0  <= sign;
      index0 <= index_now;
      if (tag_now.seg_first) begin
        base <= acc;
        d0   <= '0;
      end else begin
        d0   <= offset_sat;
      end
    end
  end

  // square and index product
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live1   <= 1'b0;
      tag1    <= '0;
      sign1   <= 1'b0;
      d1      <= '0;
      square1 <= '0;
      cross1  <= '0;
    end else begin
      live1 <= live0 && enable;
      if (live0) begin
        tag1    <= tag0;
        sign1   <= sign0;
        d1      <= d0;
        square1 <= 39'(d0 * d0);
        cross1  <= 35'($signed({1'b0, index0}) * d0);
      end
    end
  end

  // segment sums S1, S2, Sxy and the count of positive signs
  assign ones_next = (tag1.seg_first ? 15'd0 : ones) + 15'(sign1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live2     <= 1'b0;
      seg_last2 <= 1'b0;
      win_last2 <= 1'b0;
      sum1      <= '0;
      sum2      <= '0;
      sum_xy    <= '0;
      ones      <= '0;
    end else if (!enable) begin
      live2  <= 1'b0;
      sum1   <= '0;
      sum2   <= '0;
      sum_xy <= '0;
      ones   <= '0;
    end else begin
      live2     <= live1;
      seg_last2 <= tag1.seg_last;
      win_last2 <= tag1.win_last;
      if (live1) begin
        sum1   <= (tag1.seg_first ? 35'sd0 : sum1) + 35'(d1);
        sum2   <= (tag1.seg_first ? 53'd0 : sum2) + 53'(square1);
        sum_xy <= (tag1.seg_first ? 49'sd0 : sum_xy) + 49'(cross1);
        ones   <= ones_next;
      end
    end
  end

  // L*S2, S1^2 and the trend term C = 2*Sxy - (L-1)*S1 of a finished segment, and its sign share
  assign magnitude = sum1[34] ? 34'(-sum1) : sum1[33:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live3       <= 1'b0;
      win_last3   <= 1'b0;
      keep3       <= 1'b0;
      scaled2     <= '0;
      mean_square <= '0;
      trend       <= '0;
    end else begin
      live3 <= live2 && seg_last2 && enable;
      if (live2 && seg_last2) begin
        win_last3   <= win_last2;
        keep3       <= (17'(ones) << 2) >= (17'd1 << seg_bits) && (17'(ones) << 2) <= 17'(3) * (17'd1 << seg_bits);
        scaled2     <= 67'(sum2) << seg_bits;
        mean_square <= 67'(magnitude) * 67'(magnitude);
        trend       <= (51'(sum_xy) <<< 1) - 51'(sum1) * $signed({1'b0, seg_mask});
      end
    end
  end

  assign trend_magnitude = trend[50] ? 50'(-trend) : trend[49:0];

  // C is squared on its leading 24 bits, a relative error of 2^-23 at most
  always_comb begin
    trend_shift = '0;
    for (int i = 24; i < 50; i++)
      if (trend_magnitude[i]) trend_shift = 6'(i - 23);
  end

  assign trend_short  = 24'(trend_magnitude >> trend_shift);
  assign trend_square = 50'(trend_short) * 50'(trend_short);

  // 3*C^2 and the variance about the mean
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live4         <= 1'b0;
      win_last4     <= 1'b0;
      keep4         <= 1'b0;
      partial4      <= '0;
      trend_square4 <= '0;
    end else begin
      live4 <= live3 && enable;
      if (live3) begin
        win_last4     <= win_last3;
        keep4         <= keep3;
        partial4      <= 68'(scaled2) - 68'(mean_square);
        trend_square4 <= ((102'(trend_square) << 1) + 102'(trend_square)) << (2 * trend_shift);
      end
    end
  end

  // slope term 3*C^2/(L^2 - 1), expanded as a series in L^-2
  assign slope = (trend_square4 >> (2 * seg_bits)) + (trend_square4 >> (4 * seg_bits))
               + (trend_square4 >> (6 * seg_bits));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live5         <= 1'b0;
      win_last5     <= 1'b0;
      keep5         <= 1'b0;
      segment_value <= '0;
    end else begin
      live5 <= live4 && enable;
      if (live4) begin
        win_last5     <= win_last4;
        keep5         <= keep4;
        segment_value <= (102'(partial4) > slope) ? 68'(102'(partial4) - slope) : 68'd0;
      end
    end
  end

  // sum of L^2 times the kept segments' variances over the window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live6      <= 1'b0;
      window_sum <= '0;
      kept_count <= '0;
      total      <= '0;
      kept_total <= '0;
    end else if (!enable) begin
      live6      <= 1'b0;
      window_sum <= '0;
      kept_count <= '0;
    end else begin
      live6 <= live5 && win_last5;
      if (live5) begin
        window_sum <= win_last5 ? 68'd0 : window_sum + (keep5 ? segment_value : 68'd0);
        kept_count <= win_last5 ? 13'd0 : kept_count + 13'(keep5);
        if (win_last5) begin
          total      <= window_sum + (keep5 ? segment_value : 68'd0);
          kept_total <= kept_count + 13'(keep5);
        end
      end
    end
  end

  // mean variance over the kept segments, total / (kept * L^2): a shift when every segment
  // is kept, otherwise a bit-serial division that ends long before the next window
  assign shifted_total = total >> (2 * seg_bits);
  assign trial         = {remainder, dividend[QUOTIENT_BITS-1]} - {2'b0, kept_total};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividing    <= 1'b0;
      divide_step <= '0;
      remainder   <= '0;
      dividend    <= '0;
      quotient    <= '0;
      fine        <= '0;
      kept6       <= '0;
      live6_done  <= 1'b0;
    end else if (!enable) begin
      dividing   <= 1'b0;
      live6_done <= 1'b0;
    end else begin
      live6_done <= 1'b0;
      if (live6) begin
        kept6 <= kept_total;
        if (kept_total == 13'd0) begin
          fine       <= '0;
          live6_done <= 1'b1;
        end else if (kept_total == all_segments) begin
          fine       <= 39'(total >> (win_bits + seg_bits));
          live6_done <= 1'b1;
        end else if ((shifted_total >> QUOTIENT_BITS) >= 68'(kept_total)) begin
          fine       <= '1;
          live6_done <= 1'b1;
        end else begin
          dividing    <= 1'b1;
          divide_step <= '0;
          remainder   <= 14'(shifted_total >> QUOTIENT_BITS);
          dividend    <= shifted_total[QUOTIENT_BITS-1:0];
          quotient    <= '0;
        end
      end else if (dividing) begin
        if (trial[14]) begin
          remainder <= {remainder[12:0], dividend[QUOTIENT_BITS-1]};
          quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
        end else begin
          remainder <= trial[13:0];
          quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
        end
        dividend    <= {dividend[QUOTIENT_BITS-2:0], 1'b0};
        divide_step <= divide_step + 6'd1;
        if (divide_step == 6'(QUOTIENT_BITS - 1)) begin
          dividing   <= 1'b0;
          fine       <= trial[14] ? {quotient[QUOTIENT_BITS-2:0], 1'b0} : {quotient[QUOTIENT_BITS-2:0], 1'b1};
          live6_done <= 1'b1;
        end
      end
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
      live7         <= 1'b0;
      kept7         <= '0;
      variance_next <= '0;
      product       <= '0;
    end else begin
      live7 <= live6_done && enable;
      if (live6_done) begin
        kept7         <= kept6;
        variance_next <= 24'(fine >> 16);
        product       <= 54'(fine) * 54'(inverse_beta);
      end
    end
  end

  assign j_full = product >> j_shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      variance   <= '0;
      j_code     <= '0;
      kept       <= '0;
      valid      <= 1'b0;
      done_count <= '0;
    end else begin
      valid <= live7 && enable;
      if (live7 && enable) begin
        variance <= variance_next;
        j_code   <= (j_full > 54'hff_ffff) ? 24'hff_ffff : j_full[23:0];
        kept     <= kept7;
        if (done_count != 8'hff) done_count <= done_count + 8'd1;
      end
    end
  end

endmodule
