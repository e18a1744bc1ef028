module fb_counter #(
  parameter int WIDTH = 4
) (
  input  logic             fb,
  input  logic             reset_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] next;

  assign next = binary + 1'b1;

  // reset is released asynchronously to fb, which is harmless because the first
  // increment moves one bit only, so a late release costs at most one count
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= next;
      gray <= next ^ (next >> 1);
    end

endmodule
