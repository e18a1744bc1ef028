module lock_detector #(
  parameter int DELTA_WIDTH = 4,
  parameter int LOCK_CYCLES = 256,
  parameter int LOSS_CYCLES = 64,
  parameter int RETRY_CYCLES = 512,
  parameter int TIMEOUT_CYCLES = 2048
) (
  input  logic                   clk,
  input  logic                   reset_n,
  input  logic                   enable,
  input  logic [DELTA_WIDTH-1:0] delta,
  input  logic                   tune_low,
  input  logic                   tune_high,
  output logic                   qualified,
  output logic                   slipped,
  output logic                   outside_loss,
  output logic                   outside_retry,
  output logic                   timed_out
);

  // fb minus ref cycles since the last reference point, which is hold release or the
  // last cycle that left the band of plus or minus one
  logic signed [5:0]  drift;
  logic signed [5:0]  next_drift;
  logic               steady;
  logic               in_window;
  logic [8:0]         stable;
  logic [9:0]         outside;
  logic [11:0]        since_release;

  assign next_drift = drift + $signed({2'b00, delta}) - 6'sd1;
  assign steady = next_drift >= -6'sd1 && next_drift <= 6'sd1;
  assign in_window = !tune_low && !tune_high;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      drift <= '0;
      stable <= '0;
      outside <= '0;
      since_release <= '0;
      qualified <= 1'b0;
      slipped <= 1'b0;
      outside_loss <= 1'b0;
      outside_retry <= 1'b0;
      timed_out <= 1'b0;
    end else if (!enable) begin
      drift <= '0;
      stable <= '0;
      outside <= '0;
      since_release <= '0;
      qualified <= 1'b0;
      slipped <= 1'b0;
      outside_loss <= 1'b0;
      outside_retry <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      drift <= steady ? next_drift : 6'sd0;
      slipped <= !steady;

      if (!(steady && in_window))
        stable <= '0;
      else if (stable != 9'(LOCK_CYCLES))
        stable <= stable + 9'd1;
      qualified <= steady && in_window && stable >= 9'(LOCK_CYCLES - 1);

      if (in_window)
        outside <= '0;
      else if (outside != 10'(RETRY_CYCLES))
        outside <= outside + 10'd1;
      outside_loss <= !in_window && outside >= 10'(LOSS_CYCLES - 1);
      outside_retry <= !in_window && outside >= 10'(RETRY_CYCLES - 1);

      if (since_release != 12'(TIMEOUT_CYCLES))
        since_release <= since_release + 12'd1;
      timed_out <= since_release >= 12'(TIMEOUT_CYCLES - 1);
    end

endmodule
