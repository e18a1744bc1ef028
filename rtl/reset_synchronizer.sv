module reset_synchronizer (
  input  logic clk,
  input  logic reset_n_in,
  output logic reset_n
);

  logic first;

  always_ff @(posedge clk or negedge reset_n_in)
    if (!reset_n_in) begin
      first <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      first <= 1'b1;
      reset_n <= first;
    end

endmodule
