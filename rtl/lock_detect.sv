`timescale 1ps/1ps

module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [7:0]        fb_count,
  input  logic              sign,
  input  logic              at_end,
  output logic              lock,
  output logic              loss,
  output logic              slip,
  output logic signed [7:0] difference
);

  logic [7:0]        previous;
  logic [7:0]        delta;
  logic              changed;
  logic signed [7:0] difference_next;
  logic signed [7:0] drift;
  logic [5:0]        window;
  logic              window_changed;
  logic [1:0]        stable;
  logic [7:0]        block;
  logic [8:0]        ones;
  logic [8:0]        ones_next;
  logic              share_ok;
  logic [5:0]        end_cycles;
  logic signed [7:0] locked_difference;
  logic              offset;
  logic [1:0]        offset_cycles;

  assign delta           = fb_count - previous;
  assign changed         = delta != 8'd1;
  assign slip            = changed;
  assign difference_next = difference + $signed(delta) - 8'sd1;
  assign drift           = difference_next - locked_difference;
  assign ones_next       = ones + 9'(sign);
  assign offset          = drift == 8'sd1 || drift == -8'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else        previous <= fb_count;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      difference        <= '0;
      window            <= '0;
      window_changed    <= 1'b0;
      stable            <= '0;
      block             <= '0;
      ones              <= '0;
      share_ok          <= 1'b0;
      end_cycles        <= '0;
      locked_difference <= '0;
      offset_cycles     <= '0;
      lock              <= 1'b0;
      loss              <= 1'b0;
    end else if (!enable) begin
      difference        <= '0;
      window            <= '0;
      window_changed    <= 1'b0;
      stable            <= '0;
      block             <= '0;
      ones              <= '0;
      share_ok          <= 1'b0;
      end_cycles        <= '0;
      locked_difference <= '0;
      offset_cycles     <= '0;
      lock              <= 1'b0;
      loss              <= 1'b0;
    end else begin
      difference <= difference_next;
      loss       <= 1'b0;

      // 64-cycle windows with no change of the difference
      window <= window + 6'd1;
      if (window == 6'd63) begin
        window_changed <= 1'b0;
        if (window_changed || changed) stable <= '0;
        else if (stable != 2'd2)       stable <= stable + 2'd1;
      end else begin
        window_changed <= window_changed || changed;
      end

      // share of positive signs over 256 cycles
      block <= block + 8'd1;
      if (block == 8'd255) begin
        share_ok <= ones_next >= 9'd64 && ones_next <= 9'd192;
        ones     <= '0;
      end else begin
        ones <= ones_next;
      end

      // 64 cycles at a DAC end
      if (!at_end)                end_cycles <= '0;
      else if (end_cycles != '1)  end_cycles <= end_cycles + 6'd1;

      // A capture error moves the difference by one for a single cycle and undoes itself, so an
      // offset of one count that holds for three cycles is a slip.
      if (!lock || !offset)           offset_cycles <= '0;
      else if (offset_cycles != 2'd3) offset_cycles <= offset_cycles + 2'd1;

      if (!lock) begin
        if (stable == 2'd2 && share_ok && !changed) begin
          lock              <= 1'b1;
          locked_difference <= difference_next;
        end
        if (at_end && end_cycles == 6'd63) loss <= 1'b1;
      end else if (drift >= 8'sd2 || drift <= -8'sd2 || (offset && offset_cycles == 2'd2)
                   || (at_end && end_cycles == 6'd63)) begin
        lock          <= 1'b0;
        loss          <= 1'b1;
        stable        <= '0;
        offset_cycles <= '0;
      end
    end
  end

endmodule
