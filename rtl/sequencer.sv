module sequencer #(
  parameter int PARK_CYCLES = 32,
  parameter int REPARK_CYCLES = 512,
  parameter int RETRIES = 2,
  parameter logic [3:0] RESET_CODE = 4'd8
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       bias_ok,
  input  logic       start,
  input  logic       recalibrate,
  input  logic       hold_on_loss,
  input  logic       override,
  input  logic [3:0] override_code,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_code,
  input  logic       qualified,
  input  logic       slipped,
  input  logic       outside_loss,
  input  logic       outside_retry,
  input  logic       timed_out,
  input  logic       tune_low,
  input  logic       tune_high,
  output logic       vco_enable,
  output logic       hold,
  output logic [3:0] band,
  output logic       search_enable,
  output logic       detect_enable,
  output logic       locked,
  output logic       lost_lock,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [2:0] {
    BIAS,
    START,
    SEARCH,
    PARK,
    ACQUIRE,
    LOCKED,
    HELD,
    FAILED
  } state_t;

  state_t     state;
  logic [3:0] code;
  logic [1:0] retries;
  logic [8:0] park_timer;
  logic       repark;

  // band step for a retry: below the window the loop wants a slower band, so the code rises
  logic       step_up;
  logic       step_down;
  logic       retry_blocked;

  assign step_up = tune_low && !tune_high;
  assign step_down = tune_high && !tune_low;
  assign retry_blocked = override || retries == 2'(RETRIES)
                         || (step_up && code == 4'd15) || (step_down && code == 4'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= BIAS;
      code <= RESET_CODE;
      retries <= '0;
      park_timer <= '0;
      repark <= 1'b0;
      lost_lock <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      lost_lock <= 1'b0;

      if (!bias_ok || start) begin
        lost_lock <= state == LOCKED && !bias_ok;
        state <= BIAS;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else if (recalibrate) begin
        state <= START;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          BIAS:
            state <= START;

          START: begin
            if (override) begin
              state <= PARK;
              cal_done <= 1'b1;
            end else begin
              state <= SEARCH;
            end
            code <= override_code;
            retries <= '0;
            park_timer <= '0;
            repark <= 1'b0;
          end

          SEARCH:
            if (search_done) begin
              code <= search_code;
              if (search_fail) begin
                state <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state <= PARK;
                park_timer <= '0;
                repark <= 1'b0;
                cal_done <= 1'b1;
              end
            end

          // after a retry vtune comes back from a rail, and C1 charges through the
          // zero resistor and the hold divider, about 0.56 us, so the park is longer
          PARK:
            if (park_timer == 9'(repark ? REPARK_CYCLES - 1 : PARK_CYCLES - 1))
              state <= ACQUIRE;
            else
              park_timer <= park_timer + 9'd1;

          ACQUIRE:
            if (qualified) begin
              state <= LOCKED;
            end else if (outside_retry || timed_out) begin
              if (retry_blocked) begin
                state <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state <= PARK;
                park_timer <= '0;
                repark <= 1'b1;
                retries <= retries + 2'd1;
                if (step_up)
                  code <= code + 4'd1;
                else if (step_down)
                  code <= code - 4'd1;
              end
            end

          LOCKED:
            if (slipped || outside_loss) begin
              lost_lock <= 1'b1;
              if (hold_on_loss) begin
                state <= HELD;
              end else begin
                state <= START;
                cal_done <= 1'b0;
              end
            end

          default: ;
        endcase
      end
    end

  assign vco_enable = state != BIAS;
  assign hold = !(state == ACQUIRE || state == LOCKED);
  assign band = state == SEARCH ? search_code : code;
  assign search_enable = state == SEARCH;
  assign detect_enable = state == ACQUIRE || state == LOCKED;
  assign locked = state == LOCKED;

endmodule
