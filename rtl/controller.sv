module controller (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       reset_n,
  input  logic       bias_ok,
  input  logic       tune_low,
  input  logic       tune_high,
  input  logic       write,
  input  logic       read,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic       bias_enable,
  output logic       vco_enable,
  output logic       hold,
  output logic [3:0] band,
  output logic [2:0] p,
  output logic [2:0] s,
  output logic [1:0] icp,
  output logic       locked,
  output logic       clk_valid,
  output logic       clk_en
);

  localparam int DELTA_WIDTH = 4;
  localparam logic [3:0] MIDDLE_BAND = 4'd8;

  logic reset_sync_n;

  reset_synchronizer reset_sync (
    .clk(ref_clk),
    .reset_n_in(reset_n),
    .reset_n(reset_sync_n)
  );

  // analog inputs
  logic bias_ok_sync;
  logic tune_low_sync;
  logic tune_high_sync;

  synchronizer #(.WIDTH(3)) analog_sync (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .in({bias_ok, tune_low, tune_high}),
    .out({bias_ok_sync, tune_low_sync, tune_high_sync})
  );

  // fb cycle count
  logic [DELTA_WIDTH-1:0] gray;
  logic [DELTA_WIDTH-1:0] delta;

  fb_counter #(.WIDTH(DELTA_WIDTH)) counter (
    .fb(fb),
    .reset_n(reset_n),
    .gray(gray)
  );

  fb_sampler #(.WIDTH(DELTA_WIDTH)) sampler (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .gray(gray),
    .delta(delta)
  );

  // registers
  logic       start;
  logic       recalibrate;
  logic       hold_on_loss;
  logic [5:0] n;
  logic       override;
  logic [3:0] override_code;
  logic [1:0] icp_code;
  logic       lost_lock_event;
  logic       cal_done;
  logic       cal_fail;
  logic       sequence_locked;

  registers registers (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .write(write),
    .read(read),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .locked(locked),
    .lost_lock_event(lost_lock_event),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .band(band),
    .start(start),
    .recalibrate(recalibrate),
    .hold_on_loss(hold_on_loss),
    .n(n),
    .override(override),
    .override_code(override_code),
    .icp(icp_code)
  );

  // band search and lock detection
  logic       search_enable;
  logic       search_done;
  logic       search_fail;
  logic [3:0] search_code;
  logic [11:0] search_count;
  logic       search_counted;
  logic       detect_enable;
  logic       qualified;
  logic       slipped;
  logic       outside_loss;
  logic       outside_retry;
  logic       timed_out;

  band_search #(.DELTA_WIDTH(DELTA_WIDTH), .START_CODE(MIDDLE_BAND)) search (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .enable(search_enable),
    .delta(delta),
    .code(search_code),
    .done(search_done),
    .fail(search_fail),
    .count(search_count),
    .counted(search_counted)
  );

  lock_detector #(.DELTA_WIDTH(DELTA_WIDTH)) detector (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .enable(detect_enable),
    .delta(delta),
    .tune_low(tune_low_sync),
    .tune_high(tune_high_sync),
    .qualified(qualified),
    .slipped(slipped),
    .outside_loss(outside_loss),
    .outside_retry(outside_retry),
    .timed_out(timed_out)
  );

  // sequencer
  logic       next_vco_enable;
  logic       next_hold;
  logic [3:0] next_band;

  sequencer #(.RESET_CODE(MIDDLE_BAND)) sequencer (
    .clk(ref_clk),
    .reset_n(reset_sync_n),
    .bias_ok(bias_ok_sync),
    .start(start),
    .recalibrate(recalibrate),
    .hold_on_loss(hold_on_loss),
    .override(override),
    .override_code(override_code),
    .search_done(search_done),
    .search_fail(search_fail),
    .search_code(search_code),
    .qualified(qualified),
    .slipped(slipped),
    .outside_loss(outside_loss),
    .outside_retry(outside_retry),
    .timed_out(timed_out),
    .tune_low(tune_low_sync),
    .tune_high(tune_high_sync),
    .vco_enable(next_vco_enable),
    .hold(next_hold),
    .band(next_band),
    .search_enable(search_enable),
    .detect_enable(detect_enable),
    .locked(sequence_locked),
    .lost_lock(lost_lock_event),
    .cal_done(cal_done),
    .cal_fail(cal_fail)
  );

  // the analog controls come straight from flip-flops, so they never glitch
  always_ff @(posedge ref_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      bias_enable <= 1'b0;
      vco_enable <= 1'b0;
      hold <= 1'b1;
      band <= MIDDLE_BAND;
      s <= 3'd4;
      icp <= 2'd1;
      locked <= 1'b0;
    end else begin
      bias_enable <= 1'b1;
      vco_enable <= next_vco_enable;
      hold <= next_hold;
      band <= next_band;
      s <= 3'(n - 6'd28);
      icp <= icp_code;
      locked <= sequence_locked;
    end

  assign p = 3'd7;
  assign clk_valid = locked;
  assign clk_en = locked;

endmodule
