`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk;
  logic       fb;
  logic       reset_n;
  logic       bias_ok;
  logic       tune_low;
  logic       tune_high;
  logic       write;
  logic       read;
  logic [2:0] address;
  logic [7:0] write_data;

  logic [7:0] read_data;
  logic       bias_enable;
  logic       vco_enable;
  logic       hold;
  logic [3:0] band;
  logic [2:0] p;
  logic [2:0] s;
  logic [1:0] icp;
  logic       locked;
  logic       clk_valid;
  logic       clk_en;

  controller dut (.*);

  localparam int OUTPUT_BITS = 26;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown;
  int                     checks;

  assign outputs = {read_data, bias_enable, vco_enable, hold, band, p, s, icp, locked, clk_valid, clk_en};

  task automatic look();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        ever_unknown[i] = 1'b1;
    checks++;
  endtask

  initial begin
    ever_unknown = '0;
    checks = 0;

    // every input unknown until reset
    {ref_clk, fb, reset_n, bias_ok, tune_low, tune_high, write, read} = 'x;
    address = 'x;
    write_data = 'x;
    #50;

    // reset with every other input still unknown
    reset_n = 1'b0;
    #1;
    look();
    #49;
    look();

    // clocks and known inputs under reset, then release
    {fb, bias_ok, tune_low, tune_high, write, read} = '0;
    address = '0;
    write_data = '0;
    ref_clk = 1'b0;
    #100;
    reset_n = 1'b1;
    #30000;

    $display("reset checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

  // 125 MHz reference and an fb near it once the clocks start
  always #4 if (ref_clk !== 1'bx) ref_clk = !ref_clk;
  always #3.98 if (ref_clk !== 1'bx) fb = !fb;

  initial begin
    wait (reset_n === 1'b1);
    #2000 bias_ok = 1'b1;
  end

  always @(negedge ref_clk) if (reset_n === 1'b0 || reset_n === 1'b1) look();

endmodule
