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

  localparam logic [4:0] MIN_LOG2 = 5'(MIN_WINDOW_LOG2);

  // a window floor below the segment floor would cut segments under 16 cycles
  if (MIN_WINDOW_LOG2 < 4 || MIN_WINDOW_LOG2 > 16) begin : floor_check
    $error("jitter_meter: MIN_WINDOW_LOG2 must lie in 4 to 16");
  end

  typedef enum logic [3:0] {IDLE, TREND, TREND_AGAIN, WAIT_SQUARE, CROSS, SUM, BOOK, DIVIDE, SCALE, JPASS, RESULT} state_t;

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

  // samples
  logic [15:0]              count;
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

  // u and u^2 in steps of 2^k, then a cycle later S1 = sum u, S2 = sum u^2 and W, the sum of
  // the running S1
  logic signed [14:0]       u;
  logic signed [14:0]       u_next;
  logic [27:0]              square;
  logic [27:0]              square_step;
  logic [14:0]              ones;
  logic [14:0]              ones_next;
  logic                     regular_so_far;
  logic                     regular_next;
  logic                     share_ok;
  logic [2:0]               share_top;
  logic                     first_late;
  logic                     last_late;
  logic                     keep_late;
  logic                     win_first_late;
  logic                     win_last_late;
  logic signed [27:0]       sum1;
  logic signed [27:0]       sum1_next;
  logic [41:0]              sum2;
  logic [41:0]              sum2_next;
  logic signed [40:0]       running;
  logic signed [40:0]       running_next;

  // one segment waiting for the arithmetic, S1 as magnitude and sign
  logic                     job_full;
  logic [26:0]              job_sum1;
  logic                     job_negative;
  logic [41:0]              job_sum2;
  logic signed [40:0]       job_running;
  logic                     job_keep;
  logic                     job_first;
  logic                     job_last;
  logic                     job_whole;
  logic                     window_whole;
  logic                     window_whole_next;
  logic                     accepted;

  // segment and window arithmetic, a bit a cycle
  state_t                   state;
  logic [6:0]               position;
  logic [6:0]               offset;
  logic                     square_pending;
  logic [1:0]               trend_borrow;
  logic                     trend_seen;
  logic                     trend_negative;
  logic [5:0]               top_plus;
  logic [5:0]               top_minus;
  logic [4:0]               trend_shift;
  logic [23:0]              short_plus;
  logic [23:0]              short_minus;
  logic [53:0]              mean_square;
  logic signed [2:0]        carry;
  logic [67:0]              window_sum;
  logic                     window_empty;
  logic [12:0]              kept_count;
  logic [13:0]              remainder;
  logic [38:0]              quotient;
  logic                     saturated;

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

  assign index_now = count[13:0] & seg_mask;
  assign seg_first = index_now == 14'd0;
  assign seg_last  = (count[13:0] | ~seg_mask) == '1;
  assign win_first = (count & ~{2'b00, seg_mask}) == 16'd0;
  assign win_last  = count == win_mask;

  // The integral path moves the accumulator by exactly 0 or +-2^k a cycle, so the square and the
  // sums follow by adding. Any other move (a saturated accumulator, k changed in mid-segment) or
  // an offset beyond 2^19 raw LSB from the segment's first sample drops the segment.
  assign delta     = {1'b0, acc} - {1'b0, acc_before};
  assign step_up   = delta == {1'b0, step};
  assign step_down = delta == -{1'b0, step};
  assign regular   = step_up || step_down || delta == '0;

  assign u_next      = seg_first ? 15'sd0 : step_up ? u + 15'sd1 : step_down ? u - 15'sd1 : u;
  assign square_step = step_up ? 28'($signed({u, 1'b1})) : ~28'($signed({u_next, 1'b1}));
  assign ones_next   = (seg_first ? 15'd0 : ones) + 15'(sign);

  assign range_mask   = ~16'((17'd1 << (5'd19 - 5'(shift))) - 17'd1);
  assign high_bits    = 16'(u_next) & range_mask;
  assign in_range     = shift < 4'd4 || high_bits == 16'd0 || high_bits == range_mask;
  assign regular_next = seg_first || (regular_so_far && regular && in_range);
  // 25 to 75% positive signs, from the three bits of the count at L/4 and up
  assign share_top    = 3'(ones_next >> (seg_bits - 5'd2));
  assign share_ok     = share_top != 3'd0 && (share_top < 3'd3 || (share_top == 3'd3 && (ones_next & (seg_mask >> 2)) == '0));

  // the sums take each sample a cycle after u and u^2 do
  assign sum1_next    = (first_late ? 28'sd0 : sum1) + 28'(u);
  assign sum2_next    = (first_late ? 42'd0 : sum2) + 42'(square);
  assign running_next = first_late ? 41'sd0 : running + 41'(sum1);

  // a segment that ends while the one before still waits is lost, and its window gives no result
  assign accepted          = !job_full;
  assign window_whole_next = (win_first_late ? 1'b1 : window_whole) && accepted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count          <= '0;
      acc_before     <= '0;
      u              <= '0;
      square         <= '0;
      ones           <= '0;
      regular_so_far <= 1'b0;
      first_late     <= 1'b0;
      last_late      <= 1'b0;
      keep_late      <= 1'b0;
      win_first_late <= 1'b0;
      win_last_late  <= 1'b0;
      sum1           <= '0;
      sum2           <= '0;
      running        <= '0;
      window_whole   <= 1'b0;
    end else if (!enable) begin
      count     <= '0;
      last_late <= 1'b0;
    end else begin
      count          <= win_last ? 16'd0 : count + 16'd1;
      acc_before     <= acc;
      u              <= u_next;
      ones           <= ones_next;
      regular_so_far <= regular_next;
      if (seg_first)                 square <= '0;
      else if (step_up || step_down) square <= square + square_step + 28'(step_down);
      first_late     <= seg_first;
      last_late      <= seg_last;
      if (seg_last) begin
        keep_late      <= share_ok && regular_next;
        win_first_late <= win_first;
        win_last_late  <= win_last;
      end
      sum1    <= sum1_next;
      sum2    <= sum2_next;
      running <= running_next;
      if (last_late) window_whole <= window_whole_next;
    end
  end

  // bit of a register at a signed position, zero outside it
  function automatic logic pick(input logic [127:0] value, input logic signed [8:0] index);
    return index < 0 || index > 9'sd127 ? 1'b0 : value[index[6:0]];
  endfunction

  // serial arithmetic
  logic        [6:0]        trend_bits;
  logic        [5:0]        plus_top_now;
  logic        [5:0]        minus_top_now;
  logic        [5:0]        trend_top;
  logic        [6:0]        sum_bits;
  logic        [6:0]        mean_shift;
  logic        [6:0]        j_bits;
  logic signed [8:0]        cross_at;
  logic                     trend_hi;
  logic                     trend_lo;
  logic                     trend_w;
  logic signed [2:0]        trend_total;
  logic                     trend_bit;
  logic                     trend_abs;
  logic [23:0]              short;
  logic [25:0]              short_triple;
  logic                     ws_bit;
  logic signed [3:0]        sum_total;
  logic                     sum_bit;
  logic [12:0]              kept_next;
  logic                     window_end;
  logic [14:0]              remainder_twice;
  logic [14:0]              remainder_less;
  logic                     remainder_fits;
  logic [6:0]               slot;
  logic                     slot_valid;
  logic                     quotient_write;
  logic                     quotient_bit;
  logic                     quotient_clear;
  logic signed [8:0]        product_at;
  logic                     product_bit;

  // The passes stop where no bit can be set. |C| stays below L^3. A segment adds less than
  // L^4 * 4^s and less than L^2 * 2^38 to the window's sum, because offsets within 2^19 raw LSB keep
  // its variance below 2^38, and the mean by 1/beta stays below 2^(sum_bits - 2*seg_bits + 15).
  assign trend_bits = 7'(3 * seg_bits);
  assign sum_bits   = 7'(win_bits) + 7'(3 * seg_bits) + 7'(2 * shift) < 7'(win_bits) + 7'(seg_bits) + 7'd38
                    ? 7'(win_bits) + 7'(3 * seg_bits) + 7'(2 * shift) : 7'(win_bits) + 7'(seg_bits) + 7'd38;
  assign mean_shift = 7'(win_bits) + 7'(seg_bits);
  assign j_bits     = sum_bits - 7'(2 * seg_bits) + 7'd15 < 7'd54 ? sum_bits - 7'(2 * seg_bits) + 7'd15 : 7'd54;

  // C = (L - 1)*S1 - 2*W, equal to 2*Sxy - (L - 1)*S1, a bit a cycle with a borrow of 0 to 2
  assign trend_hi    = pick(128'(job_sum1), 9'(position) - 9'(seg_bits));
  assign trend_lo    = pick(128'(job_sum1), 9'(position));
  assign trend_w     = pick(128'($signed(job_running)), 9'(position) - 9'sd1);
  assign trend_total = (job_negative ? 3'(trend_lo) - 3'(trend_hi) : 3'(trend_hi) - 3'(trend_lo))
                     - 3'(trend_w) - 3'(trend_borrow);
  assign trend_bit   = trend_total[0];
  assign trend_abs   = trend_bit ^ trend_seen;
  assign plus_top_now  = trend_bit ? position[5:0] : top_plus;
  assign minus_top_now = trend_abs ? position[5:0] : top_minus;
  assign trend_top     = trend_bit ? minus_top_now : plus_top_now;
  assign short       = trend_negative ? short_minus : short_plus;
  assign short_triple = {short, 1'b0} + 26'(short);

  // The window's sum takes 4^s*L*S2 - 4^s*S1^2 - T1 - T2 - T3 in raw units, s the step's exponent.
  // Term m is X = 3*short^2 times 4^(s + d - m*seg_bits), floored, d the bits short dropped from
  // |C|, so each term is X read further up or down and no value is shifted.
  assign cross_at  = 9'(position) - 9'(2 * shift) - 9'(2 * trend_shift) + 9'(2 * seg_bits);
  assign ws_bit    = !(job_first || window_empty) && pick(128'(window_sum), 9'(position));
  assign sum_total = 4'(ws_bit) + 4'(pick(128'(job_sum2), 9'(position) - 9'(seg_bits) - 9'(2 * shift)))
                   - 4'(pick(128'(mean_square), 9'(position) - 9'(2 * shift)))
                   - 4'(product_bit)
                   - 4'(pick(128'(product), cross_at + 9'(2 * seg_bits)))
                   - 4'(pick(128'(product), cross_at + 9'(4 * seg_bits)))
                   + 4'(carry);
  assign sum_bit   = sum_total[0];

  // one write port into short_plus, short_minus and quotient, at the position less the phase's offset
  assign slot        = position - offset;
  assign slot_valid  = position >= offset;
  assign product_at  = state == JPASS ? 9'(position) : cross_at;
  assign product_bit = pick(128'(product), product_at);

  assign quotient_clear = (state == CROSS && job_last) || (state == SCALE && product_ready)
                        || (state == BOOK && window_end && kept_next != '0 && kept_next != all_segments);

  always_comb begin
    case (state)
      SUM:     {quotient_write, quotient_bit} = {job_last && slot_valid && slot < 7'd39, sum_bit};
      DIVIDE:  {quotient_write, quotient_bit} = {slot < 7'd39, remainder_fits};
      JPASS:   {quotient_write, quotient_bit} = {slot < 7'd24, product_bit};
      default: {quotient_write, quotient_bit} = 2'b00;
    endcase
  end

  assign kept_next       = (job_first ? 13'd0 : kept_count) + 13'(job_keep);
  assign window_end      = job_last && job_whole;
  assign remainder_twice = {remainder, pick(128'(window_sum), 9'(position))};
  assign remainder_less  = remainder_twice - 15'(kept_count);
  assign remainder_fits  = !remainder_less[14];

  // operands: S1^2 while it is pending, then 3*short * short, then the mean by 1/beta
  always_comb begin
    if (square_pending) begin
      multiplicand = 39'(job_sum1);
      multiplier   = 27'(job_sum1);
    end else if (state == SCALE || state == JPASS) begin
      multiplicand = quotient;
      multiplier   = 27'(inverse_beta);
    end else begin
      multiplicand = 39'(short_triple);
      multiplier   = 27'(short);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      multiply       <= 1'b0;
      position       <= '0;
      offset         <= '0;
      square_pending <= 1'b0;
      trend_borrow   <= '0;
      trend_seen     <= 1'b0;
      trend_negative <= 1'b0;
      top_plus       <= '0;
      top_minus      <= '0;
      trend_shift    <= '0;
      short_plus     <= '0;
      short_minus    <= '0;
      mean_square    <= '0;
      carry          <= '0;
      job_full       <= 1'b0;
      job_sum1       <= '0;
      job_negative   <= 1'b0;
      job_sum2       <= '0;
      job_running    <= '0;
      job_keep       <= 1'b0;
      job_first      <= 1'b0;
      job_last       <= 1'b0;
      job_whole      <= 1'b0;
      window_sum     <= '0;
      window_empty   <= 1'b1;
      kept_count     <= '0;
      remainder      <= '0;
      quotient       <= '0;
      saturated      <= 1'b0;
      variance       <= '0;
      j_code         <= '0;
      kept           <= '0;
      valid          <= 1'b0;
      done_count     <= '0;
    end else if (!enable) begin
      state          <= IDLE;
      multiply       <= 1'b0;
      square_pending <= 1'b0;
      job_full       <= 1'b0;
      valid          <= 1'b0;
    end else begin
      valid    <= 1'b0;
      position <= position + 7'd1;

      // a finished segment waits here for the arithmetic
      if (last_late && accepted) begin
        job_full     <= 1'b1;
        job_sum1     <= 27'(sum1_next < 0 ? -sum1_next : sum1_next);
        job_negative <= sum1_next < 0;
        job_sum2     <= sum2_next;
        job_running  <= running_next;
        job_keep     <= keep_late;
        job_first    <= win_first_late;
        job_last     <= win_last_late;
        job_whole    <= window_whole_next;
      end

      // S1^2 runs beside the trend and waits in mean_square
      if (square_pending && product_ready) begin
        mean_square    <= product;
        multiply       <= 1'b0;
        square_pending <= 1'b0;
      end

      case (state)
        // a dropped segment needs no arithmetic
        IDLE: begin
          position     <= '0;
          offset       <= '0;
          trend_borrow <= '0;
          trend_seen   <= 1'b0;
          top_plus     <= '0;
          top_minus    <= '0;
          trend_shift  <= '0;
          if (job_full && job_keep) begin
            multiply       <= 1'b1;
            square_pending <= 1'b1;
            state          <= TREND;
          end else if (job_full) begin
            state <= BOOK;
          end
        end

        // C and |C| a bit a cycle; |C| below 2^24 is taken whole on the way
        TREND: begin
          trend_borrow <= 2'(-(trend_total >>> 1));
          trend_seen   <= trend_seen || trend_bit;
          top_plus     <= plus_top_now;
          top_minus    <= minus_top_now;
          if (position == trend_bits) begin
            position       <= '0;
            trend_borrow   <= '0;
            trend_seen     <= 1'b0;
            trend_negative <= trend_bit;
            if (trend_top > 6'd23) begin
              trend_shift <= 5'(trend_top - 6'd23);
              offset      <= 7'(trend_top - 6'd23);
              state       <= TREND_AGAIN;
            end else begin
              state <= WAIT_SQUARE;
            end
          end
        end

        // |C| of 2^24 or more, again from the bottom, its leading 24 bits taken
        TREND_AGAIN: begin
          trend_borrow <= 2'(-(trend_total >>> 1));
          trend_seen   <= trend_seen || trend_bit;
          if (position == 7'(trend_shift) + 7'd23) state <= WAIT_SQUARE;
        end

        WAIT_SQUARE: begin
          if (!square_pending) begin
            multiply <= 1'b1;
            state    <= CROSS;
          end
        end

        CROSS: begin
          position <= '0;
          offset   <= 7'(win_bits) + 7'(seg_bits);
          carry    <= '0;
          if (product_ready) state <= SUM;
        end

        // the sum is written back in place; in a window's last segment its mean is taken on the way
        SUM: begin
          carry <= sum_total[3:1];
          window_sum[position] <= sum_bit;
          if (position == sum_bits - 7'd1) begin
            multiply <= 1'b0;
            state    <= BOOK;
          end
        end

        BOOK: begin
          kept_count   <= kept_next;
          window_empty <= (job_first || window_empty) && !job_keep;
          job_full     <= 1'b0;
          position     <= sum_bits - 7'd1;
          offset       <= 7'(2 * seg_bits);
          remainder    <= '0;
          if (!window_end) begin
            state <= IDLE;
          end else if (kept_next == '0) begin
            variance <= '0;
            j_code   <= '0;
            kept     <= '0;
            valid    <= 1'b1;
            if (done_count != 8'hff) done_count <= done_count + 8'd1;
            state    <= IDLE;
          end else if (kept_next == all_segments) begin
            multiply <= 1'b1;
            state    <= SCALE;
          end else begin
            state <= DIVIDE;
          end
        end

        // restoring division by the kept segments, from the top bit down to L^2
        DIVIDE: begin
          position <= position - 7'd1;
          remainder <= remainder_fits ? remainder_less[13:0] : remainder_twice[13:0];
          if (position == offset) state <= SCALE;
        end

        // J = Var / (2^k * beta) in 1/256 LSB, read from the product a bit a cycle and saturated
        SCALE: begin
          multiply  <= 1'b1;
          variance  <= 24'(quotient >> 16);
          position  <= 7'(shift) + 7'd16;
          offset    <= 7'(shift) + 7'd16;
          saturated <= 1'b0;
          if (product_ready) state <= JPASS;
        end

        JPASS: begin
          if (slot >= 7'd24 && product_bit) saturated <= 1'b1;
          if (position + 7'd1 >= j_bits) begin
            multiply <= 1'b0;
            state    <= RESULT;
          end
        end

        RESULT: begin
          j_code <= saturated ? 24'hff_ffff : quotient[23:0];
          kept   <= kept_count;
          valid  <= 1'b1;
          if (done_count != 8'hff) done_count <= done_count + 8'd1;
          state  <= IDLE;
        end

        default: state <= IDLE;
      endcase

      // one clear and one write port each
      if (state == IDLE) begin
        short_plus  <= '0;
        short_minus <= '0;
      end else if ((state == TREND || state == TREND_AGAIN) && slot_valid && slot < 7'd24) begin
        short_plus[slot[4:0]]  <= trend_bit;
        short_minus[slot[4:0]] <= trend_abs;
      end
      if (quotient_clear)      quotient <= '0;
      else if (quotient_write) quotient[slot[5:0]] <= quotient_bit;
    end
  end

endmodule
