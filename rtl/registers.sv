`timescale 1ps/1ps

module registers #(
  parameter int BAND_BITS = 4
) (
  input  logic                 clk,
  input  logic                 rst_n,

  // port
  input  logic                 write,
  input  logic [4:0]           address,
  input  logic [7:0]           write_data,
  output logic [7:0]           read_data,

  // controls
  output logic                 run,
  output logic                 trim_enable,
  output logic                 background_enable,
  output logic [4:0]           ratio,
  output logic                 ratio_changed,
  output logic                 ratio_up,
  output logic                 band_released,
  output logic                 override_band,
  output logic                 override_code,
  output logic                 override_pcode,
  output logic                 override_k,
  output logic [BAND_BITS-1:0] band_value,
  output logic [9:0]           code_value,
  output logic [2:0]           pcode_value,
  output logic signed [4:0]    k_value,

  // status
  input  logic                 lock,
  input  logic                 loss,
  input  logic                 expired,
  input  logic                 trim_done,
  input  logic                 trim_at_limit,
  input  logic [2:0]           state,
  input  logic [BAND_BITS-1:0] band_now,
  input  logic [9:0]           code_now,
  input  logic [2:0]           pcode_now,
  input  logic signed [4:0]    k_now,
  input  logic [19:0]          sigma,
  output logic                 loss_of_lock,
  output logic                 ratio_error,
  output logic                 k_error,
  output logic                 value_error
);

  localparam logic [4:0] CONTROL    = 5'h00;
  localparam logic [4:0] RATIO      = 5'h01;
  localparam logic [4:0] OVERRIDE   = 5'h02;
  localparam logic [4:0] BAND       = 5'h03;
  localparam logic [4:0] CODE_LOW   = 5'h04;
  localparam logic [4:0] CODE_HIGH  = 5'h05;
  localparam logic [4:0] PCODE      = 5'h06;
  localparam logic [4:0] K          = 5'h07;
  localparam logic [4:0] STATUS     = 5'h08;
  localparam logic [4:0] STATE      = 5'h09;
  localparam logic [4:0] BAND_NOW   = 5'h0a;
  localparam logic [4:0] CODE_NOW_L = 5'h0b;
  localparam logic [4:0] CODE_NOW_H = 5'h0c;
  localparam logic [4:0] PCODE_NOW  = 5'h0d;
  localparam logic [4:0] K_NOW      = 5'h0e;
  localparam logic [4:0] SIGMA_L    = 5'h0f;
  localparam logic [4:0] SIGMA_M    = 5'h10;
  localparam logic [4:0] SIGMA_H    = 5'h11;

  logic [7:0] code_low;
  logic       lost;
  logic       ratio_legal;
  logic       k_legal;
  logic       band_legal;

  assign ratio_legal = write_data >= 8'd12 && write_data <= 8'd16;
  assign k_legal     = $signed(write_data) >= -8'sd12 && $signed(write_data) <= 8'sd2;
  assign band_legal  = (write_data >> BAND_BITS) == 8'd0;
  assign lost        = loss || expired;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run               <= 1'b1;
      trim_enable       <= 1'b1;
      background_enable <= 1'b1;
      ratio             <= 5'd16;
      ratio_changed     <= 1'b0;
      ratio_up          <= 1'b0;
      band_released     <= 1'b0;
      override_band     <= 1'b0;
      override_code     <= 1'b0;
      override_pcode    <= 1'b0;
      override_k        <= 1'b0;
      band_value        <= '0;
      code_value        <= 10'd512;
      code_low          <= 8'd0;
      pcode_value       <= '0;
      k_value           <= -5'sd5;
      loss_of_lock      <= 1'b0;
      ratio_error       <= 1'b0;
      k_error           <= 1'b0;
      value_error       <= 1'b0;
    end else begin
      ratio_changed <= 1'b0;
      band_released <= 1'b0;
      if (lost) loss_of_lock <= 1'b1;

      // an illegal value is refused and flagged, and the setting in force stays
      if (write) begin
        case (address)
          CONTROL: begin
            if (write_data[7:3] != '0) value_error <= 1'b1;
            else {background_enable, trim_enable, run} <= write_data[2:0];
          end
          RATIO: begin
            if (!ratio_legal) begin
              ratio_error <= 1'b1;
            end else if (write_data[4:0] != ratio) begin
              ratio         <= write_data[4:0];
              ratio_changed <= 1'b1;
              ratio_up      <= write_data[4:0] > ratio;
            end
          end
          OVERRIDE: begin
            if (write_data[7:4] != '0) value_error <= 1'b1;
            else begin
              {override_k, override_pcode, override_code, override_band} <= write_data[3:0];
              band_released <= override_band && !write_data[0];
            end
          end
          BAND: begin
            if (!band_legal) value_error <= 1'b1;
            else band_value <= write_data[BAND_BITS-1:0];
          end
          // the low byte waits for the high one, so the override moves in one step
          CODE_LOW: code_low <= write_data;
          CODE_HIGH: begin
            if (write_data[7:2] != '0) value_error <= 1'b1;
            else code_value <= {write_data[1:0], code_low};
          end
          PCODE: begin
            if (write_data[7:3] != '0) value_error <= 1'b1;
            else pcode_value <= write_data[2:0];
          end
          K: begin
            if (!k_legal) k_error <= 1'b1;
            else k_value <= write_data[4:0];
          end
          STATUS: begin
            if (write_data[1]) loss_of_lock <= lost;
            if (write_data[4]) ratio_error  <= 1'b0;
            if (write_data[5]) k_error      <= 1'b0;
            if (write_data[6]) value_error  <= 1'b0;
          end
          default: value_error <= 1'b1;
        endcase
      end
    end
  end

  // always @* because Icarus warns on part selects inside always_comb
  always @* begin
    case (address)
      CONTROL:    read_data = {5'd0, background_enable, trim_enable, run};
      RATIO:      read_data = {3'd0, ratio};
      OVERRIDE:   read_data = {4'd0, override_k, override_pcode, override_code, override_band};
      BAND:       read_data = 8'(band_value);
      CODE_LOW:   read_data = code_low;
      CODE_HIGH:  read_data = {6'd0, code_value[9:8]};
      PCODE:      read_data = {5'd0, pcode_value};
      K:          read_data = 8'(k_value);
      STATUS:     read_data = {1'b0, value_error, k_error, ratio_error, trim_at_limit, trim_done, loss_of_lock, lock};
      STATE:      read_data = {5'd0, state};
      BAND_NOW:   read_data = 8'(band_now);
      CODE_NOW_L: read_data = code_now[7:0];
      CODE_NOW_H: read_data = {6'd0, code_now[9:8]};
      PCODE_NOW:  read_data = {5'd0, pcode_now};
      K_NOW:      read_data = 8'(k_now);
      SIGMA_L:    read_data = sigma[7:0];
      SIGMA_M:    read_data = sigma[15:8];
      SIGMA_H:    read_data = {4'd0, sigma[19:16]};
      default:    read_data = 8'd0;
    endcase
  end

endmodule
