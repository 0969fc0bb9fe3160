`timescale 1ps/1ps

module band_search #(
  parameter int BAND_BITS     = 4,
  parameter int SETTLE_CYCLES = 8,
  parameter int THRESHOLD     = 66,
  parameter int UP_THRESHOLD  = 64
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,
  input  logic                 start,
  input  logic                 walk,
  input  logic                 walk_up,
  input  logic [1:0]           lead,
  input  logic                 tag,
  input  logic [BAND_BITS-1:0] band_from,
  input  logic [7:0]           fb_count,
  output logic [BAND_BITS-1:0] band,
  output logic                 busy,
  output logic                 reload,
  output logic                 done,
  output logic                 done_tag
);

  localparam logic [BAND_BITS-1:0] SLOWEST = '1;
  localparam int BIT_WIDTH = $clog2(BAND_BITS + 1);

  typedef enum logic [1:0] {IDLE, LEAD, SETTLE, COUNT} state_t;

  state_t               state;
  logic                 walking;
  logic                 up;
  logic [BIT_WIDTH-1:0] bit_index;
  logic [BAND_BITS-1:0] result;
  logic [BAND_BITS-1:0] result_next;
  logic [1:0]           steps;
  logic [5:0]           timer;
  logic [7:0]           start_count;
  logic [7:0]           measured;
  logic                 fast;

  assign measured    = fb_count - start_count;
  assign fast        = measured >= 8'(THRESHOLD);
  assign result_next = fast ? result + (BAND_BITS'(1) << bit_index) : result;
  assign busy        = state != IDLE && enable;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      walking     <= 1'b0;
      up          <= 1'b0;
      bit_index   <= '0;
      result      <= '0;
      band        <= '0;
      timer       <= '0;
      start_count <= '0;
      steps       <= '0;
      reload      <= 1'b0;
      done        <= 1'b0;
      done_tag    <= 1'b0;
    end else begin
      done   <= 1'b0;
      reload <= 1'b0;

      // a search or walk that the sequencer has left is dropped at once
      if (!enable) begin
        state <= IDLE;
        timer <= '0;

      // binary search from the top bit, trying band result + 2^bit - 1 with the DAC at mid-code
      end else if (start) begin
        state     <= SETTLE;
        walking   <= 1'b0;
        bit_index <= BIT_WIDTH'(BAND_BITS - 1);
        result    <= '0;
        band      <= (BAND_BITS'(1) << (BAND_BITS - 1)) - BAND_BITS'(1);
        timer     <= '0;
        done_tag  <= tag;
      end else if (walk) begin
        if (lead == '0) state <= SETTLE;
        else            state <= LEAD;
        walking <= 1'b1;
        up      <= walk_up;
        steps    <= lead;
        band     <= band_from;
        timer    <= '0;
        done_tag <= tag;
      end else begin
        case (state)
          // where mid-code lies against the direction of travel, the DAC is reloaded with a band step
          // of its own, or with the second one when the code sits more than a band step from mid
          LEAD: begin
            steps <= steps - 2'd1;
            if (up && band != '0)             band <= band - 1'b1;
            else if (!up && band != SLOWEST)  band <= band + 1'b1;
            if (steps == 2'd1) begin
              reload <= 1'b1;
              state  <= SETTLE;
            end
          end

          SETTLE: begin
            timer <= timer + 6'd1;
            if (timer == 6'(SETTLE_CYCLES - 1)) begin
              state       <= COUNT;
              timer       <= '0;
              start_count <= fb_count;
            end
          end

          COUNT: begin
            timer <= timer + 6'd1;
            if (timer == 6'd63) begin
              state <= SETTLE;
              timer <= '0;
              if (!walking) begin
                result <= result_next;
                if (bit_index == '0) begin
                  band  <= result_next;
                  state <= IDLE;
                  done  <= 1'b1;
                end else begin
                  bit_index <= bit_index - 1'b1;
                  band      <= result_next + (BAND_BITS'(1) << (bit_index - 1'b1)) - BAND_BITS'(1);
                end

              // one band at a time, stopping once the count has reached the target
              end else if (up && measured < 8'(UP_THRESHOLD) && band != '0) begin
                band <= band - 1'b1;
              end else if (!up && fast && band != SLOWEST) begin
                band <= band + 1'b1;
              end else begin
                state <= IDLE;
                done  <= 1'b1;
              end
            end
          end

          default: timer <= '0;
        endcase
      end
    end
  end

endmodule
