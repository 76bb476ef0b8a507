`timescale 1ns / 1ps

// noise and steps in mV, input-referred; reals come in through iverilog -P
module search_noise #(
  parameter int  DRAWS = 100,
  parameter int  SEED = 1,
  parameter real OFFSET_SIGMA_MV = 5.0,
  parameter real NOISE_FB_MV = 0.81,
  parameter real NOISE_LO_MV = 1.32,
  parameter real NOISE_MID_MV = 0.78,
  parameter real NOISE_HI_MV = 1.32,
  parameter real TRIM_STEP_FB_MV = 0.45,
  parameter real TRIM_STEP_LO_MV = 0.40,
  parameter real TRIM_STEP_MID_MV = 0.40,
  parameter real TRIM_STEP_HI_MV = 0.40,
  parameter real LIMIT_MV = 1.5,
  parameter int  LIMIT_CLOCKS = 2000
);

  localparam real PERIOD_NS = 5.0;
  localparam real OUTPUT_DELAY_NS = 1.5;
  localparam int  ZERO_CODES = 4;
  localparam int  CODES = 6;

  logic clk = 1'b0;
  logic rst_n;

  always #(PERIOD_NS / 2) clk = !clk;

  // reset, released just after the tenth clock
  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #0.1 rst_n = 1'b1;
  end

  // one controller in the default vote mode around each drawn converter
  logic [DRAWS-1:0] done;
  real              residuals[DRAWS][CODES];
  logic [7:0]       codes[DRAWS][CODES];

  for (genvar index = 0; index < DRAWS; index++) begin : draw
    logic [80:0] out_now, out;
    logic [3:0]  q;

    santrimsar_ctrl controller (.in({1'b0, q, rst_n, clk}), .out(out_now));

    assign #(OUTPUT_DELAY_NS) out = out_now;
    assign done[index] = out[10];

    converter_model #(
      .OFFSET_SIGMA_MV(OFFSET_SIGMA_MV),
      .NOISE_FB_MV(NOISE_FB_MV), .NOISE_LO_MV(NOISE_LO_MV),
      .NOISE_MID_MV(NOISE_MID_MV), .NOISE_HI_MV(NOISE_HI_MV),
      .TRIM_STEP_FB_MV(TRIM_STEP_FB_MV), .TRIM_STEP_LO_MV(TRIM_STEP_LO_MV),
      .TRIM_STEP_MID_MV(TRIM_STEP_MID_MV), .TRIM_STEP_HI_MV(TRIM_STEP_HI_MV),
      .SEED(SEED + index)
    ) model (
      .clk(clk),
      .smpa_n(out[12]), .smpb_n(out[13]), .owna_n(out[14]), .ownb_n(out[15]),
      .ptra_n(out[19:16]), .ptrb_n(out[23:20]), .rsel_n(out[27:24]),
      .tsel_n(out[28]), .hop_n(out[29]),
      .cal_short(out[30]), .calp(out[31]), .caln(out[32]),
      .tzfb(out[40:33]), .tzlo(out[48:41]), .tzmid(out[56:49]), .tzhi(out[64:57]),
      .tclo(out[72:65]), .tchi(out[80:73]),
      .q_fb(q[0]), .q_lo(q[1]), .q_mid(q[2]), .q_hi(q[3])
    );

    // The last code loads on the edge that raises CAL_DONE, so the residuals
    // are read at every falling edge after it, not on the rising one.
    always @(negedge clk)
      if (out[10])
        for (int k = 0; k < CODES; k++) begin
          residuals[index][k] = model.residual_mv(k);
          codes[index][k] = out[33 + 8 * k +: 8];
        end
  end

  // calibration clocks after reset release, cal_done seen a clock after its edge
  int clocks_after_reset = 0;
  int cal_clocks[DRAWS];

  initial
    for (int i = 0; i < DRAWS; i++)
      cal_clocks[i] = 0;

  always @(posedge clk) begin
    if (rst_n === 1'b1)
      clocks_after_reset++;
    for (int i = 0; i < DRAWS; i++)
      if (done[i] && cal_clocks[i] == 0)
        cal_clocks[i] = clocks_after_reset - 1;
  end

  initial begin
    wait (rst_n === 1'b1);
    while (!(&done) && clocks_after_reset < LIMIT_CLOCKS)
      @(posedge clk);
    repeat (2) @(posedge clk);
    report();
  end

  // A run with an unfinished controller prints no residual and no clock
  // figure, so that nothing reads a zero from it.
  task automatic report();
    string names[CODES] = '{"tzfb", "tzlo", "tzmid", "tzhi", "tclo", "tchi"};
    real   worst[CODES];
    real   level, clocks_sum;
    int    unfinished, beyond, clocks_max;
    logic  outside;

    unfinished = 0;
    for (int i = 0; i < DRAWS; i++)
      if (!done[i]) begin
        unfinished++;
        $display("unfinished: draw %0d (seed %0d)", i, SEED + i);
      end
    $display("draws = %0d", DRAWS);
    $display("unfinished = %0d", unfinished);
    if (unfinished > 0)
      $finish;

    for (int k = 0; k < CODES; k++)
      worst[k] = 0.0;
    beyond = 0;
    clocks_sum = 0.0;
    clocks_max = 0;
    for (int i = 0; i < DRAWS; i++) begin
      outside = 1'b0;
      for (int k = 0; k < CODES; k++) begin
        level = residuals[i][k] < 0.0 ? -residuals[i][k] : residuals[i][k];
        if (level > worst[k])
          worst[k] = level;
        if (k < ZERO_CODES && level > LIMIT_MV) begin
          outside = 1'b1;
          $display("beyond: draw %0d (seed %0d) %s code %0d, %.3f mV", i, SEED + i, names[k],
                   codes[i][k], residuals[i][k]);
        end
      end
      if (outside)
        beyond++;
      clocks_sum += cal_clocks[i];
      if (cal_clocks[i] > clocks_max)
        clocks_max = cal_clocks[i];
    end

    $display("offset_fb_mv = %.3f", worst[0]);
    $display("offset_lo_mv = %.3f", worst[1]);
    $display("offset_mid_mv = %.3f", worst[2]);
    $display("offset_hi_mv = %.3f", worst[3]);
    $display("offset_searched_mv = %.3f", max_of(worst[0], worst[1], worst[2], worst[3]));
    $display("cycle1_searched_mv = %.3f", max_of(worst[4], worst[5], 0.0, 0.0));
    $display("draws_beyond = %0d", beyond);
    $display("cal_clocks_mean = %.1f", clocks_sum / DRAWS);
    $display("cal_clocks_max = %0d", clocks_max);
    $finish;
  endtask

  function automatic real max_of(input real a, input real b, input real c, input real d);
    real found;
    found = a > b ? a : b;
    found = c > found ? c : found;
    return d > found ? d : found;
  endfunction

endmodule
