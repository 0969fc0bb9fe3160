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
  output logic              multiply,
  output logic [38:0]       multiplicand,
  output logic [26:0]       multiplier,
  input  logic              product_ready,
  input  logic [53:0]       product,
  output logic [23:0]       variance,
  output logic [23:0]       j_code,
  output logic [12:0]       kept,
  output logic              valid,
  output logic [7:0]        done_count
);

  localparam int QUOTIENT_BITS = 39;
  localparam logic [4:0] MIN_LOG2 = 5'(MIN_WINDOW_LOG2);

  // a window floor below the segment floor would cut segments under 16 cycles
  if (MIN_WINDOW_LOG2 < 4 || MIN_WINDOW_LOG2 > 16) begin : floor_check
    $error("jitter_meter: MIN_WINDOW_LOG2 must lie in 4 to 16");
  end

  typedef enum logic [3:0] {IDLE, SQUARE, TREND, SLOPE2, SLOPE3, VALUE, FINE, DIVIDE, SCALE} state_t;

  // settings, taken while enable is low
  logic                     started;
  logic [4:0]               win_bits;
  logic [4:0]               seg_bits;
  logic signed [4:0]        k_held;
  logic [2:0]               pcode_held;
  logic [4:0]               win_limited;
  logic [4:0]               seg_limited;
  logic [3:0]               shift;
  logic [21:0]              step;
  logic [15:0]              win_mask;
  logic [13:0]              seg_mask;
  logic [12:0]              all_segments;
  logic [14:0]              inverse_beta;
  logic [5:0]               j_shift;

  // samples
  logic [15:0]              count;
  logic [15:0]              position;
  logic [13:0]              index_now;
  logic                     seg_first;
  logic                     seg_last;
  logic                     win_first;
  logic                     win_last;
  logic [21:0]              acc_before;
  logic [22:0]              delta;
  logic                     step_up;
  logic                     step_down;
  logic                     regular;
  logic                     in_range;
  logic [15:0]              range_mask;
  logic [15:0]              high_bits;

  // segment sums in steps of 2^k: u, u^2, S1, S2 and W, the sum of the running S1
  logic signed [14:0]       u;
  logic signed [14:0]       u_next;
  logic [27:0]              square;
  logic [27:0]              square_next;
  logic signed [27:0]       sum1;
  logic signed [27:0]       sum1_next;
  logic [41:0]              sum2;
  logic [41:0]              sum2_next;
  logic signed [40:0]       running;
  logic signed [40:0]       running_next;
  logic                     regular_so_far;
  logic                     regular_next;
  logic [14:0]              ones;
  logic [14:0]              ones_next;
  logic                     share_ok;
  logic signed [42:0]       trend_next;

  // one segment waiting for the arithmetic
  logic                     job_full;
  logic [26:0]              job_sum1;
  logic [41:0]              job_sum2;
  logic [41:0]              job_trend;
  logic                     job_keep;
  logic                     job_first;
  logic                     job_last;
  logic                     job_whole;
  logic                     window_whole;
  logic                     window_whole_next;
  logic                     accepted;

  // segment arithmetic
  state_t                   state;
  logic [5:0]               trend_top;
  logic [5:0]               raw_top;
  logic [4:0]               raw_shift;
  logic [4:0]               short_shift;
  logic [4:0]               exponent;
  logic [23:0]              trend_short;
  logic [55:0]              scaled2;
  logic [67:0]              partial;
  logic signed [6:0]        term_half;
  logic [49:0]              trend_square;
  logic                     term_over;
  logic [67:0]              term_left;
  logic [67:0]              shift_in;
  logic [6:0]               shift_amount;
  logic [67:0]              shifted;
  logic [1:0]               term;
  logic [67:0]              term_value;
  logic signed [69:0]       value;
  logic [67:0]              window_sum;
  logic [12:0]              kept_count;

  // division and scale
  logic [5:0]               divide_step;
  logic [13:0]              remainder;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [14:0]              trial;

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

  assign shift        = (k_held < -5'sd12) ? 4'd0 : (k_held > 5'sd2) ? 4'd14 : 4'(k_held + 5'sd12);
  assign step         = 22'd1 << shift;
  assign win_mask     = 16'((17'd1 << win_bits) - 17'd1);
  assign seg_mask     = 14'((15'd1 << seg_bits) - 15'd1);
  assign all_segments = 13'(17'd1 << (win_bits - seg_bits));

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

  always_comb begin
    if (k_held < -5'sd12)    j_shift = 6'd16;
    else if (k_held > 5'sd2) j_shift = 6'd30;
    else                     j_shift = 6'(7'(k_held) + 7'sd28);
  end

  assign position  = count & win_mask;
  assign index_now = position[13:0] & seg_mask;
  assign seg_first = index_now == 14'd0;
  assign seg_last  = index_now == seg_mask;
  assign win_first = (position >> seg_bits) == 16'd0;
  assign win_last  = position == win_mask;

  // The integral path moves the accumulator by exactly 0 or +-2^k a cycle, so the square and the
  // sums follow by adding. Any other move (a saturated accumulator, k changed in mid-segment) or
  // an offset beyond 2^19 raw LSB from the segment's first sample drops the segment.
  assign delta     = {1'b0, acc} - {1'b0, acc_before};
  assign step_up   = delta == {1'b0, step};
  assign step_down = delta == -{1'b0, step};
  assign regular   = step_up || step_down || delta == '0;

  assign u_next       = seg_first ? 15'sd0 : u + (step_up ? 15'sd1 : step_down ? -15'sd1 : 15'sd0);
  assign square_next  = seg_first ? 28'd0
                      : step_up   ? square + 28'($signed({u, 1'b1}))
                      : step_down ? square - 28'($signed({u, 1'b0})) + 28'd1 : square;
  assign sum1_next    = seg_first ? 28'sd0 : sum1 + 28'(u_next);
  assign sum2_next    = seg_first ? 42'd0 : sum2 + 42'(square_next);
  assign running_next = seg_first ? 41'sd0 : running + 41'(sum1);
  assign ones_next    = (seg_first ? 15'd0 : ones) + 15'(sign);

  assign range_mask   = ~16'((17'd1 << (5'd19 - 5'(shift))) - 17'd1);
  assign high_bits    = 16'(u_next) & range_mask;
  assign in_range     = shift < 4'd4 || high_bits == 16'd0 || high_bits == range_mask;
  assign regular_next = seg_first || (regular_so_far && regular && in_range);

  // C = (L - 1)*S1 - 2*W, equal to 2*Sxy - (L - 1)*S1
  assign trend_next = (43'(sum1_next) <<< seg_bits) - 43'(sum1_next) - (43'(running_next) <<< 1);
  assign share_ok   = (17'(ones_next) << 2) >= (17'd1 << seg_bits) && (17'(ones_next) << 2) <= 17'(3) * (17'd1 << seg_bits);

  // a segment that ends while the one before still waits is lost, and its window gives no result
  assign accepted          = !job_full;
  assign window_whole_next = (win_first ? 1'b1 : window_whole) && accepted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count          <= '0;
      acc_before     <= '0;
      u              <= '0;
      square         <= '0;
      sum1           <= '0;
      sum2           <= '0;
      running        <= '0;
      ones           <= '0;
      regular_so_far <= 1'b0;
      window_whole   <= 1'b0;
    end else if (!enable) begin
      count <= '0;
    end else begin
      count          <= win_last ? 16'd0 : position + 16'd1;
      acc_before     <= acc;
      u              <= u_next;
      square         <= square_next;
      sum1           <= sum1_next;
      sum2           <= sum2_next;
      running        <= running_next;
      ones           <= ones_next;
      regular_so_far <= regular_next;
      if (seg_last) window_whole <= window_whole_next;
    end
  end

  // leading one by halves, 0 for 0 and 1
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

  // raw C has its leading one s bits above that of C in steps, and it is squared on 24 bits
  assign trend_top = leading_one(64'(job_trend));
  assign raw_top     = trend_top == '0 ? 6'd0 : trend_top + 6'(shift);
  assign raw_shift   = raw_top > 6'd23 ? 5'(raw_top - 6'd23) : 5'd0;
  assign short_shift = raw_shift > 5'(shift) ? raw_shift - 5'(shift) : 5'd0;
  assign exponent    = raw_shift > 5'(shift) ? raw_shift : 5'(shift);
  assign trend_short = 24'(job_trend >> short_shift);

  // raw L*S2 - S1^2 is 4^s times its value in steps
  assign scaled2 = 56'(job_sum2) << seg_bits;

  // Slope term m of 3*C^2/(L^2 - 1) is 3*short^2 * 4^(exponent - m*L bits). A term at or above
  // 2^68 exceeds every segment's L*S2 - S1^2 and is saturated there.
  assign term_half = $signed({2'd0, exponent}) - $signed({5'd0, term}) * $signed({2'd0, seg_bits});

  assign trend_square = product[49:0];
  assign term_over    = shifted != '0;
  assign term_left    = term_over ? {68{1'b1}} : 68'(trend_square) << (2 * term_half[4:0]);
  assign term_value   = term_half < 0 ? shifted : term_left;

  // one right shifter for the slope terms, the window's mean and J; a term shifted left is tested
  // for saturation through it
  always_comb begin
    case (state)
      TREND, SLOPE2, SLOPE3: begin
        shift_in     = 68'(trend_square);
        shift_amount = term_half < 0 ? 7'(-2 * term_half) : 7'(68 - 2 * term_half);
      end
      FINE: begin
        shift_in     = window_sum;
        shift_amount = kept_count == all_segments ? 7'(win_bits + seg_bits) : 7'(2 * seg_bits);
      end
      default: begin
        shift_in     = 68'(product);
        shift_amount = 7'(j_shift);
      end
    endcase
  end

  assign shifted = shift_in >> shift_amount;

  // the shared multiplier
  always_comb begin
    case (state)
      SQUARE:                {multiplicand, multiplier} = {39'(job_sum1), job_sum1};
      TREND, SLOPE2, SLOPE3: {multiplicand, multiplier} = {39'({trend_short, 1'b0}) + 39'(trend_short), 27'(trend_short)};
      default:               {multiplicand, multiplier} = {quotient, 27'(inverse_beta)};
    endcase
  end

  assign trial = {remainder, quotient[QUOTIENT_BITS-1]} - {2'b0, kept_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      multiply    <= 1'b0;
      job_full    <= 1'b0;
      job_sum1    <= '0;
      job_sum2    <= '0;
      job_trend   <= '0;
      job_keep    <= 1'b0;
      job_first   <= 1'b0;
      job_last    <= 1'b0;
      job_whole   <= 1'b0;
      term        <= '0;
      value       <= '0;
      window_sum  <= '0;
      kept_count  <= '0;
      divide_step <= '0;
      remainder   <= '0;
      quotient    <= '0;
      variance    <= '0;
      j_code      <= '0;
      kept        <= '0;
      valid       <= 1'b0;
      done_count  <= '0;
    end else if (!enable) begin
      state    <= IDLE;
      multiply <= 1'b0;
      job_full <= 1'b0;
      valid    <= 1'b0;
    end else begin
      valid <= 1'b0;

      // a finished segment waits here for the arithmetic
      if (seg_last && accepted) begin
        job_full  <= 1'b1;
        job_sum1  <= 27'(sum1_next < 0 ? -sum1_next : sum1_next);
        job_sum2  <= sum2_next;
        job_trend <= 42'(trend_next < 0 ? -trend_next : trend_next);
        job_keep  <= share_ok && regular_next;
        job_first <= win_first;
        job_last  <= win_last;
        job_whole <= window_whole_next;
      end

      // Each product is asked for by raising multiply and held until it has been used; multiply
      // then falls for a cycle, so that the multiplier goes idle before the next request.
      case (state)
        // a dropped segment needs no arithmetic
        IDLE: begin
          if (job_full && job_keep) begin
            multiply <= 1'b1;
            state    <= SQUARE;
          end else if (job_full) begin
            state <= VALUE;
          end
        end

        SQUARE: begin
          if (product_ready) begin
            value    <= 70'((68'(scaled2 - 56'(product)) << (2 * shift)));
            term     <= 2'd1;
            multiply <= 1'b0;
            state    <= TREND;
          end
        end

        TREND, SLOPE2: begin
          if (!multiply) multiply <= 1'b1;
          else if (product_ready) begin
            value <= value - 70'(term_value);
            term  <= term + 2'd1;
            if (state == TREND) state <= SLOPE2;
            else                state <= SLOPE3;
          end
        end

        SLOPE3: begin
          value    <= value - 70'(term_value);
          multiply <= 1'b0;
          state    <= VALUE;
        end

        // the sum of L^2 times the kept segments' variances over the window
        VALUE: begin
          window_sum <= (job_first ? 68'd0 : window_sum) + (job_keep && !value[69] ? value[67:0] : 68'd0);
          kept_count <= (job_first ? 13'd0 : kept_count) + 13'(job_keep);
          job_full   <= 1'b0;
          if (job_last && job_whole) state <= FINE;
          else                       state <= IDLE;
        end

        // mean variance over the kept segments, a shift when every segment is kept and
        // otherwise a bit-serial division
        FINE: begin
          state    <= SCALE;
          multiply <= 1'b1;
          if (kept_count == 13'd0) begin
            quotient <= '0;
          end else if (kept_count == all_segments) begin
            quotient <= QUOTIENT_BITS'(shifted);
          end else if ((shifted >> QUOTIENT_BITS) >= 68'(kept_count)) begin
            quotient <= '1;
          end else begin
            remainder   <= 14'(shifted >> QUOTIENT_BITS);
            quotient    <= shifted[QUOTIENT_BITS-1:0];
            divide_step <= '0;
            multiply    <= 1'b0;
            state       <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (trial[14]) begin
            remainder <= {remainder[12:0], quotient[QUOTIENT_BITS-1]};
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
          end else begin
            remainder <= trial[13:0];
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
          end
          divide_step <= divide_step + 6'd1;
          if (divide_step == 6'(QUOTIENT_BITS - 1)) begin
            multiply <= 1'b1;
            state    <= SCALE;
          end
        end

        // J = Var / (2^k * beta) in 1/256 LSB; the variance stays below 2^22 because the offsets
        // stay within 20 bits
        SCALE: begin
          if (product_ready) begin
            variance <= 24'(quotient >> 16);
            j_code   <= (shifted > 68'hff_ffff) ? 24'hff_ffff : shifted[23:0];
            kept     <= kept_count;
            valid    <= 1'b1;
            if (done_count != 8'hff) done_count <= done_count + 8'd1;
            multiply <= 1'b0;
            state    <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
