`timescale 1ps/1ps

module sequencer #(
  parameter int                BIAS_CYCLES    = 64,
  parameter int                ACQUIRE_CYCLES = 2048,
  parameter logic signed [4:0] K_START        = 5'sd2,
  parameter logic signed [4:0] K_PRESET       = -5'sd5,
  parameter int                STEP_CODES     = 256
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              ratio_changed,
  input  logic              ratio_up,
  input  logic              override_band,
  input  logic              band_released,
  input  logic              sign,
  input  logic              slip,
  input  logic [9:0]        code,
  input  logic              search_done,
  input  logic              done_tag,
  input  logic              reload,
  input  logic              lock,
  input  logic              loss,
  output logic [2:0]        state,
  output logic              pen,
  output logic              prst,
  output logic              fast,
  output logic              bias_enable,
  output logic              start_search,
  output logic              start_walk,
  output logic              search_enable,
  output logic              search_tag,
  output logic              walk_up,
  output logic [1:0]        lead,
  output logic              integral_enable,
  output logic              integral_load,
  output logic              lock_enable,
  output logic              trim_active,
  output logic              expired,
  output logic signed [4:0] k
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] LOCKED  = 3'd4;
  localparam logic [2:0] WALK    = 3'd5;

  localparam int TIMER_BITS = $clog2(ACQUIRE_CYCLES > BIAS_CYCLES ? ACQUIRE_CYCLES : BIAS_CYCLES);

  logic [2:0]            state_next;
  logic [TIMER_BITS-1:0] timer;
  logic                  sign_before;
  logic                  walk_end;
  logic                  walk_start;
  logic                  search_start;
  logic                  acquire_start;
  logic                  relaunch;
  logic                  restart;
  logic                  timed_out;
  logic                  found;
  logic                  toward;
  logic                  far;
  logic [2:0]            search_or_acquire;

  // mid-code is loaded on entering a walk only where that already moves toward the new target
  assign toward = ratio_up ? code <= 10'd512 : code >= 10'd512;
  assign far    = ratio_up ? code > 10'(512 + STEP_CODES) : code < 10'(512 - STEP_CODES);

  // A count taken on an overridden band means nothing, so with the override set a search or walk
  // gives way to acquisition on that band, and clearing the override starts a search.
  assign search_or_acquire = override_band ? ACQUIRE : SEARCH;
  assign found     = search_done && done_tag == search_tag;
  assign timed_out = state == ACQUIRE && timer == TIMER_BITS'(ACQUIRE_CYCLES - 1);
  assign restart   = (state == ACQUIRE || state == LOCKED) && override_band && ratio_changed;

  always_comb begin
    state_next = state;
    if (!run) state_next = IDLE;
    else begin
      case (state)
        IDLE:    state_next = BIAS;
        BIAS:    if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) state_next = search_or_acquire;
        SEARCH:  if (override_band) state_next = ACQUIRE;
                 else if (found && !ratio_changed) state_next = ACQUIRE;
        ACQUIRE: if (loss || timed_out) state_next = search_or_acquire;
                 else if (band_released) state_next = SEARCH;
                 else if (ratio_changed) state_next = override_band ? ACQUIRE : WALK;
                 else if (lock) state_next = LOCKED;
        LOCKED:  if (loss) state_next = search_or_acquire;
                 else if (band_released) state_next = SEARCH;
                 else if (ratio_changed) state_next = override_band ? ACQUIRE : WALK;
        WALK:    if (override_band) state_next = ACQUIRE;
                 else if (walk_end && !ratio_changed) state_next = ACQUIRE;
        default: state_next = IDLE;
      endcase
    end
  end

  assign walk_start    = state_next == WALK && (state != WALK || ratio_changed);
  assign search_start  = state_next == SEARCH && (state != SEARCH || ratio_changed);
  assign acquire_start = state_next == ACQUIRE && (state != ACQUIRE || timed_out || loss || restart);

  // an acquisition started again from acquisition or lock clears lock_detect for a cycle
  assign relaunch = acquire_start && (state == ACQUIRE || state == LOCKED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      timer           <= '0;
      sign_before     <= 1'b0;
      walk_end        <= 1'b0;
      pen             <= 1'b0;
      prst            <= 1'b1;
      fast            <= 1'b0;
      bias_enable     <= 1'b0;
      start_search    <= 1'b0;
      start_walk      <= 1'b0;
      search_enable   <= 1'b0;
      search_tag      <= 1'b0;
      walk_up         <= 1'b0;
      lead            <= '0;
      integral_enable <= 1'b0;
      integral_load   <= 1'b1;
      lock_enable     <= 1'b0;
      trim_active     <= 1'b0;
      expired         <= 1'b0;
      k               <= K_START;
    end else begin
      state       <= state_next;
      sign_before <= sign;

      // one timer for the bias wait and the acquisition time-out, cleared on every entry
      if (state_next == state && (state == BIAS || state == ACQUIRE) && !acquire_start) timer <= timer + 1'b1;
      else timer <= '0;
      expired <= timed_out && run;

      // pump off and PFD held through the bias wait, every count and the walk
      pen             <= state_next == ACQUIRE || state_next == LOCKED;
      prst            <= !(state_next == ACQUIRE || state_next == LOCKED);
      fast            <= state_next == BIAS;
      bias_enable     <= state_next != IDLE;
      lock_enable     <= (state_next == ACQUIRE || state_next == LOCKED) && !relaunch;
      trim_active     <= state_next == LOCKED;
      integral_enable <= state_next == ACQUIRE || state_next == LOCKED;

      // band_search drops a search or walk as soon as the sequencer leaves it, and the tag of
      // each new one keeps the done of an older one from being taken
      start_search  <= search_start;
      start_walk    <= walk_start;
      search_enable <= state_next == SEARCH || state_next == WALK;
      if (search_start || walk_start) search_tag <= !search_tag;
      if (walk_start) begin
        walk_up <= ratio_up;
        lead    <= toward ? 2'd0 : far ? 2'd2 : 2'd1;
      end

      walk_end <= state == WALK && found && !ratio_changed;
      case (state_next)
        IDLE, BIAS, SEARCH: integral_load <= 1'b1;
        WALK:               integral_load <= (walk_start && toward) || reload;
        default:            integral_load <= 1'b0;
      endcase

      // step gearing, halved at each sign change down to the preset
      // a cycle slip doubles the step again, because a slipping loop changes sign at every wrap
      // of the phase and would otherwise gear down before the frequency is reached
      if (acquire_start)                             k <= K_START;
      else if (state_next == LOCKED)                 k <= K_PRESET;
      else if (state == ACQUIRE && slip)             k <= k < K_START ? k + 5'sd1 : K_START;
      else if (state == ACQUIRE && sign != sign_before && k > K_PRESET) k <= k - 5'sd1;
    end
  end

endmodule
