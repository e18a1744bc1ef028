module band_search #(
  parameter int DELTA_WIDTH = 4,
  parameter int SETTLE_CYCLES = 32,
  parameter int COUNT_CYCLES = 256,
  parameter int TOLERANCE = 3,
  parameter logic [3:0] START_CODE = 4'd8
) (
  input  logic                   clk,
  input  logic                   reset_n,
  input  logic                   enable,
  input  logic [DELTA_WIDTH-1:0] delta,
  output logic [3:0]             code,
  output logic                   done,
  output logic                   fail,
  output logic [11:0]            count,
  output logic                   counted
);

  localparam int STEP_CYCLES = SETTLE_CYCLES + COUNT_CYCLES;
  localparam logic [11:0] TARGET = 12'(COUNT_CYCLES);

  logic [8:0]  timer;
  logic [2:0]  step;
  logic        second_pass;
  logic [3:0]  base;
  logic [11:0] base_count;
  logic [11:0] last_count;
  logic [11:0] total;
  logic [11:0] count_accumulator;

  function automatic logic [11:0] distance(input logic [11:0] value);
    return value > TARGET ? value - TARGET : TARGET - value;
  endfunction

  // decision at the end of each count
  logic        faster;
  logic [3:0]  next_base;
  logic [11:0] next_base_count;
  logic        slower_kept;
  logic [3:0]  kept;
  logic [11:0] kept_count;
  logic        pass_over;
  logic        pass_good;

  assign total = count_accumulator + 12'(delta);
  assign faster = total > TARGET;
  assign next_base = faster ? code : base;
  assign next_base_count = faster ? total : base_count;

  // a tie keeps the slower code, because a count reads up to one cycle short
  always_comb begin
    slower_kept = 1'b0;
    kept = next_base;
    kept_count = next_base_count;
    pass_over = 1'b0;
    if (step == 3'd3 && next_base == 4'd15) begin
      pass_over = 1'b1;
    end else if (step == 3'd4) begin
      pass_over = 1'b1;
      if (base == 4'd0) begin
        slower_kept = distance(last_count) <= distance(total);
        kept = slower_kept ? 4'd1 : 4'd0;
        kept_count = slower_kept ? last_count : total;
      end else begin
        slower_kept = distance(total) <= distance(base_count);
        kept = slower_kept ? base + 4'd1 : base;
        kept_count = slower_kept ? total : base_count;
      end
    end
  end

  // an end band may read far off and still reach the target, and the retries in
  // acquisition catch one that cannot, so only inner bands are held to the tolerance
  assign pass_good = kept == 4'd0 || kept == 4'd15 || distance(kept_count) <= 12'(TOLERANCE);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      timer <= '0;
      step <= '0;
      second_pass <= 1'b0;
      base <= '0;
      base_count <= '0;
      last_count <= '0;
      count_accumulator <= '0;
      code <= START_CODE;
      done <= 1'b0;
      fail <= 1'b0;
      count <= '0;
      counted <= 1'b0;
    end else if (!enable) begin
      timer <= '0;
      step <= '0;
      second_pass <= 1'b0;
      base <= '0;
      base_count <= '0;
      last_count <= '0;
      count_accumulator <= '0;
      code <= START_CODE;
      done <= 1'b0;
      fail <= 1'b0;
      counted <= 1'b0;
    end else if (!done) begin
      counted <= 1'b0;
      if (timer >= 9'(SETTLE_CYCLES))
        count_accumulator <= total;

      if (timer != 9'(STEP_CYCLES - 1)) begin
        timer <= timer + 9'd1;
      end else begin
        timer <= '0;
        count_accumulator <= '0;
        count <= total;
        counted <= 1'b1;
        base <= next_base;
        base_count <= next_base_count;
        last_count <= total;

        if (!pass_over) begin
          step <= step + 3'd1;
          if (step != 3'd3)
            code <= next_base | (START_CODE >> (step + 3'd1));
          else if (next_base == 4'd0)
            code <= 4'd0;
          else
            code <= next_base + 4'd1;
        end else if (pass_good || second_pass) begin
          code <= kept;
          done <= 1'b1;
          fail <= !pass_good;
        end else begin
          step <= '0;
          second_pass <= 1'b1;
          base <= '0;
          base_count <= '0;
          code <= START_CODE;
        end
      end
    end else begin
      counted <= 1'b0;
    end

endmodule
