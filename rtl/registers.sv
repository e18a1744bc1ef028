module registers (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       write,
  input  logic       read,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  input  logic       locked,
  input  logic       lost_lock_event,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic [3:0] band,
  output logic       start,
  output logic       recalibrate,
  output logic       hold_on_loss,
  output logic [5:0] n,
  output logic       override,
  output logic [3:0] override_code,
  output logic [1:0] icp
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] DIVIDE = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] PUMP = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] BAND_STATUS = 3'd5;

  logic lost_lock;
  logic err_n;

  logic write_ctrl;
  logic write_divide;
  logic write_band;
  logic legal_n;
  logic read_status;

  assign write_ctrl = write && address == CTRL;
  assign write_divide = write && address == DIVIDE;
  assign write_band = write && address == BAND;
  assign legal_n = write_data == 8'd31 || write_data == 8'd32;
  assign read_status = read && address == STATUS;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_on_loss <= 1'b0;
      n <= 6'd32;
      override <= 1'b0;
      override_code <= '0;
      icp <= 2'd1;
      start <= 1'b0;
      recalibrate <= 1'b0;
    end else begin
      start <= write_ctrl && write_data[0];

      // only an accepted write that changes n or the band register restarts the sequence
      recalibrate <= (write_ctrl && write_data[1])
                     || (write_divide && legal_n && write_data[5:0] != n)
                     || (write_band && write_data[4:0] != {override, override_code});

      if (write_ctrl)
        hold_on_loss <= write_data[2];
      if (write_divide && legal_n)
        n <= write_data[5:0];
      if (write_band) begin
        override <= write_data[4];
        override_code <= write_data[3:0];
      end
      if (write && address == PUMP)
        icp <= write_data[1:0];
    end

  // sticky bits clear on a status read, and an event in the same cycle wins
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lost_lock <= 1'b0;
      err_n <= 1'b0;
    end else begin
      lost_lock <= lost_lock_event || (lost_lock && !read_status);
      err_n <= (write_divide && !legal_n) || (err_n && !read_status);
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      read_data <= '0;
    else if (read)
      case (address)
        CTRL: read_data <= {5'd0, hold_on_loss, 2'd0};
        DIVIDE: read_data <= {2'd0, n};
        BAND: read_data <= {3'd0, override, override_code};
        PUMP: read_data <= {6'd0, icp};
        STATUS: read_data <= {3'd0, err_n, cal_fail, cal_done, lost_lock, locked};
        BAND_STATUS: read_data <= {4'd0, band};
        default: read_data <= '0;
      endcase

endmodule
