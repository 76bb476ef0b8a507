`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS = 5.0;
  localparam int  CLOCKS = 420;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_fast;
  logic [3:0]  decisions;
  logic [80:0] out;
  int          seed = 5;
  int          unknowns = 0;
  int          samples = 0;

  always #(PERIOD_NS / 2) clk = !clk;

  santrimsar_ctrl controller (.in({cal_fast, decisions, rst_n, clk}), .out(out));

  // decisions unknown in reset, random after
  always @(posedge clk)
    decisions <= #1 rst_n === 1'b1 ? 4'($dist_uniform(seed, 0, 15)) : 4'bxxxx;

  // every output bit in the middle of every clock
  always @(negedge clk) begin
    samples++;
    for (int i = 0; i < 81; i++)
      if ($isunknown(out[i])) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown out[%0d] at %0.1f ns", i, $realtime);
      end
  end

  // the vote mode is unknown until a clock before each release, low for the
  // first and high for the second
  initial begin
    rst_n = 1'bx;
    cal_fast = 1'bx;
    decisions = 4'bxxxx;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    cal_fast = 1'b0;
    @(posedge clk);
    #1.3 rst_n = 1'b1;
    repeat (CLOCKS - 80) @(posedge clk);

    // second reset in the middle of a frame
    #2 rst_n = 1'b0;
    cal_fast = 1'bx;
    repeat (2) @(posedge clk);
    cal_fast = 1'b1;
    @(posedge clk);
    #0.7 rst_n = 1'b1;
    repeat (70) @(posedge clk);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
