module fb_sampler #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] resolved;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] previous;

  // in lock fb rises within a few hundred ps of the rising edge of clk, so the count is
  // taken on the falling edge, 4 ns clear, and given the next half cycle to resolve
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sampled <= '0;
    else sampled <= gray;

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary[i] = ^(resolved >> i);
  end

  // fb cycles in the last reference cycle, modulo 2**WIDTH
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      resolved <= '0;
      previous <= '0;
      delta <= '0;
    end else begin
      resolved <= sampled;
      previous <= binary;
      delta <= binary - previous;
    end

endmodule
