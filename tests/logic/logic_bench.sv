`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD_NS = 5.0;
  localparam real OUTPUT_DELAY_NS = 1.5;
  localparam real LSB_MV = 3.125;
  localparam real TRIM_STEP_MV = 0.5;
  localparam real NOISE_MV = 0.1;
  localparam int  CAL_CLOCKS = 261;
  localparam int  LATENCY_CLOCKS = 5;
  localparam int  RANDOM_CODES = 100;
  localparam real TIMEOUT_NS = 10000.0;

  logic clk = 1'b0;
  logic rst_n;

  always #(PERIOD_NS / 2) clk = !clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  function automatic int ideal_code(input real level_mv);
    real code;
    code = $floor(level_mv / LSB_MV + 256.0);
    return code < 0.0 ? 0 : code > 511.0 ? 511 : int'(code);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic one_hot_or_none(input logic [3:0] bits);
    return (bits & (bits - 4'd1)) == 4'd0;
  endfunction

  // controller and converter, offsets well inside the trim range
  logic [80:0] out_now, out;
  logic        q_fb, q_lo, q_mid, q_hi;

  santrimsar_ctrl controller (.in({q_hi, q_mid, q_lo, q_fb, rst_n, clk}), .out(out_now));

  assign #(OUTPUT_DELAY_NS) out = out_now;

  wire [8:0] dout = out[8:0];
  wire       dvalid = out[9];
  wire       cal_done = out[10];
  wire       cal_range = out[11];
  wire       cal_short = out[30];
  wire       calp = out[31];
  wire       caln = out[32];
  wire [7:0] tzfb = out[40:33];
  wire [7:0] tchi = out[80:73];

  // every offset is a whole number of trim steps, so one trial code of each
  // search sits on the threshold and its seven decisions split at random
  converter_model #(
    .OFFSET_FB_MV(4.5), .OFFSET_LO_MV(-7.0), .OFFSET_MID_MV(2.0), .OFFSET_HI_MV(11.5),
    .CYCLE1_LO_MV(-5.0), .CYCLE1_HI_MV(3.5),
    .TRIM_STEP_MV(TRIM_STEP_MV), .NOISE_MV(NOISE_MV), .SEED(7)
  ) model (
    .clk(clk),
    .smpa_n(out[12]), .smpb_n(out[13]), .owna_n(out[14]), .ownb_n(out[15]),
    .ptra_n(out[19:16]), .ptrb_n(out[23:20]), .rsel_n(out[27:24]),
    .tsel_n(out[28]), .hop_n(out[29]),
    .cal_short(cal_short), .calp(calp), .caln(caln),
    .tzfb(out[40:33]), .tzlo(out[48:41]), .tzmid(out[56:49]), .tzhi(out[64:57]),
    .tclo(out[72:65]), .tchi(out[80:73]),
    .q_fb(q_fb), .q_lo(q_lo), .q_mid(q_mid), .q_hi(q_hi)
  );

  // six more converters, each with one threshold beyond the trim range
  logic [80:0] limit_now[0:5], limit_out[0:5];
  logic [3:0]  limit_q[0:5];

  for (genvar index = 0; index < 6; index++) begin : limit
    localparam real BEYOND_MV = index % 2 == 0 ? 80.0 : -80.0;
    localparam logic [7:0] LIMIT_CODE = index % 2 == 0 ? 8'd0 : 8'd255;

    santrimsar_ctrl controller (.in({limit_q[index], rst_n, clk}), .out(limit_now[index]));

    assign #(OUTPUT_DELAY_NS) limit_out[index] = limit_now[index];

    converter_model #(
      .OFFSET_FB_MV(index == 0 ? BEYOND_MV : 0.0), .OFFSET_LO_MV(index == 1 ? BEYOND_MV : 0.0),
      .OFFSET_MID_MV(index == 2 ? BEYOND_MV : 0.0), .OFFSET_HI_MV(index == 3 ? BEYOND_MV : 0.0),
      .CYCLE1_LO_MV(index == 4 ? BEYOND_MV : 0.0), .CYCLE1_HI_MV(index == 5 ? BEYOND_MV : 0.0),
      .TRIM_STEP_MV(TRIM_STEP_MV), .SEED(11 + index)
    ) model (
      .clk(clk),
      .smpa_n(limit_out[index][12]), .smpb_n(limit_out[index][13]),
      .owna_n(limit_out[index][14]), .ownb_n(limit_out[index][15]),
      .ptra_n(limit_out[index][19:16]), .ptrb_n(limit_out[index][23:20]),
      .rsel_n(limit_out[index][27:24]), .tsel_n(limit_out[index][28]),
      .hop_n(limit_out[index][29]), .cal_short(limit_out[index][30]),
      .calp(limit_out[index][31]), .caln(limit_out[index][32]),
      .tzfb(limit_out[index][40:33]), .tzlo(limit_out[index][48:41]),
      .tzmid(limit_out[index][56:49]), .tzhi(limit_out[index][64:57]),
      .tclo(limit_out[index][72:65]), .tchi(limit_out[index][80:73]),
      .q_fb(limit_q[index][0]), .q_lo(limit_q[index][1]),
      .q_mid(limit_q[index][2]), .q_hi(limit_q[index][3])
    );

    always @(posedge limit_out[index][10])
      check(limit_out[index][11] === 1'b1 && limit_out[index][33 + 8 * index +: 8] == LIMIT_CODE,
            $sformatf("search %0d beyond the trim range: code %0d, range flag %b", index,
                      limit_out[index][33 + 8 * index +: 8], limit_out[index][11]));
  end

  // a third controller gets a fixed vote pattern, so a search that counts the
  // settling clock, shifts its window or moves the majority ends away from 200
  logic [80:0] pattern_now, pattern_out;
  logic        pattern_q = 1'b0;
  int          pattern_edges = 0;

  santrimsar_ctrl pattern_controller (
    .in({{4{pattern_q}}, rst_n, clk}), .out(pattern_now)
  );

  assign #(OUTPUT_DELAY_NS) pattern_out = pattern_now;

  // decision before capture edge n after reset: bits 7, 6 and 3 get four
  // positive votes of seven, the others three plus a positive settling clock
  function automatic logic vote_pattern(input int edge_number);
    int offset, index, slot;
    logic kept;
    offset = edge_number - 68;
    if (offset < 0 || offset >= 3 * 65 || offset % 65 == 64)
      return 1'b0;
    index = 7 - offset % 65 / 8;
    slot = offset % 65 % 8;
    kept = index == 7 || index == 6 || index == 3;
    return kept ? slot >= 1 && slot <= 4 : slot <= 3;
  endfunction

  always @(posedge clk) begin
    if (rst_n === 1'b1)
      pattern_edges++;
    pattern_q <= #1 vote_pattern(pattern_edges + 1);
  end

  always @(posedge pattern_out[10])
    check(pattern_out[80:33] == {6{8'd200}} && !pattern_out[11],
          $sformatf("vote pattern gave codes %h", pattern_out[80:33]));

  // stimulus: bin centres at the decision boundaries, random codes, over-range
  real stimulus[$];
  int  stimulus_seed = 3;
  int  boundary_codes[] = '{0, 1, 2, 63, 64, 65, 126, 127, 128, 129, 191, 192, 193, 240, 241,
                            254, 255, 256, 257, 270, 271, 318, 319, 320, 321, 383, 384, 385,
                            447, 448, 449, 509, 510, 511};

  initial begin
    foreach (boundary_codes[i])
      stimulus.push_back((boundary_codes[i] - 255.5) * LSB_MV);
    repeat (RANDOM_CODES)
      stimulus.push_back(($dist_uniform(stimulus_seed, 0, 511) - 255.5) * LSB_MV);
    stimulus.push_back(900.0);
    stimulus.push_back(-900.0);
    stimulus.push_back(801.0);
    stimulus.push_back(-801.0);
  end

  // each sampling instant takes the next stimulus and expects its code
  real expected[$];
  real sampled_at[$];
  int  taken = 0;

  // the first sample of each DAC after calibration gives no code
  int  settling_samples = 2;

  always @(negedge model.smpa or negedge model.smpb) begin
    if (settling_samples > 0)
      settling_samples--;
    else begin
      expected.push_back(model.vin_mv);
      sampled_at.push_back($realtime);
      #1;
      taken++;
      model.vin_mv = taken < stimulus.size() ? stimulus[taken] : 0.5 * LSB_MV;
    end
  end

  // reset and calibration
  int   calibration_hops = 0;
  logic after_hop = 1'b0;
  int   clocks_after_reset = 0;
  int   cal_clocks = 0;
  logic calibrated = 1'b0;

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    model.vin_mv = 0.0;
    repeat (10) @(posedge clk);
    check(!dvalid && !cal_done && cal_short && tzfb == 8'd128 && tchi == 8'd128,
          "outputs in reset");
    #0.1 rst_n = 1'b1;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && !calibrated)
      clocks_after_reset++;
    if (cal_done && !calibrated) begin
      calibrated = 1'b1;
      model.vin_mv = stimulus[0];

      // cal_done is seen one clock after the edge that set it
      cal_clocks = clocks_after_reset - 1;
      check(cal_clocks == CAL_CLOCKS, $sformatf("calibration took %0d clocks", cal_clocks));
      check(!cal_range, "range flag with offsets inside the trim range");
      check(calibration_hops == 2, $sformatf("%0d HOP pulses in calibration", calibration_hops));
      for (int i = 0; i < 6; i++)
        check(magnitude(model.residual_mv(i)) <= TRIM_STEP_MV + 3.0 * NOISE_MV,
              $sformatf("residual threshold %0d is %.2f mV", i, model.residual_mv(i)));
    end
  end

  // reference search on the decisions that the controller received
  logic [7:0] reference_codes[0:5];
  int         votes[0:3];

  function automatic logic [7:0] settle_bit(input logic [7:0] code, input int index,
                                            input int positive);
    code[index] = positive >= 4;
    if (index > 0)
      code[index - 1] = 1'b1;
    return code;
  endfunction

  initial begin : reference_search
    for (int i = 0; i < 6; i++)
      reference_codes[i] = 8'd128;
    wait (rst_n === 1'b1);

    // two synchroniser clocks and the 64-clock wait
    repeat (66) @(posedge clk);
    for (int round = 1; round <= 3; round++) begin
      @(posedge clk);
      for (int index = 7; index >= 0; index--) begin
        @(posedge clk);
        for (int i = 0; i < 4; i++)
          votes[i] = 0;
        repeat (7) begin
          @(posedge clk);
          votes[0] += q_fb;
          votes[1] += q_lo;
          votes[2] += q_mid;
          votes[3] += q_hi;
        end
        if (round == 1)
          for (int i = 0; i < 4; i++)
            reference_codes[i] = settle_bit(reference_codes[i], index, votes[i]);
        else if (round == 2)
          reference_codes[5] = settle_bit(reference_codes[5], index, votes[3]);
        else
          reference_codes[4] = settle_bit(reference_codes[4], index, votes[1]);

        @(negedge clk);
        check({out[40:33], out[48:41], out[56:49], out[64:57], out[72:65], out[80:73]} ==
              {reference_codes[0], reference_codes[1], reference_codes[2], reference_codes[3],
               reference_codes[4], reference_codes[5]},
              $sformatf("trim codes differ from the reference search in round %0d, bit %0d",
                        round, index));
      end
    end
  end

  // schedule, checked in the middle of each clock on the retimed controls
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !cal_done) begin
      if (model.hop) begin
        calibration_hops++;
        check(calp ^ caln, "HOP outside the threshold rounds");
      end
      after_hop = (calp || caln) && (after_hop || model.hop);
      if (after_hop && !model.hop)
        check(model.tsel && model.rsel == 4'b0001, "threshold round without TSEL and RSEL1");
      check({model.smpa, model.smpb, model.owna, model.ownb, model.ptra, model.ptrb} == '0,
            "switches or pointers active during calibration");
      check(!(calp && caln), "both calibration ties on");
    end
    if (calibrated) begin
      check(model.owna ^ model.ownb, "bus owned by both or neither DAC");
      check(!(model.smpa && model.owna) && !(model.smpb && model.ownb), "tracking DAC on the bus");
      check(one_hot_or_none(model.ptra) && one_hot_or_none(model.ptrb), "pointer not one-hot");
      check(model.rsel != 4'd0 && one_hot_or_none(model.rsel), "reference select not one-hot");
      check(model.tsel == model.rsel[1] && model.hop == model.rsel[1], "TSEL or HOP off cycle 1");
      check(!cal_short && !calp && !caln, "calibration ties on during conversion");
    end
  end

  // output codes
  int   codes_checked = 0;
  int   latency_clocks = 0;
  int   last_code_clock = 0;
  int   clock_count = 0;
  logic dvalid_before = 1'b0;

  always @(posedge clk) begin
    real level;

    clock_count++;
    if (!calibrated && clock_count > 1)
      check(!dvalid, "DVALID before calibration ended");
    check(!(dvalid && dvalid_before), "DVALID longer than one clock");
    dvalid_before = dvalid;

    if (dvalid) begin
      check(expected.size() > 0, "DVALID without a sampled input");
      if (codes_checked > 0)
        check(clock_count - last_code_clock == 4, "codes not one frame apart");
      last_code_clock = clock_count;
      if (expected.size() > 0) begin
        level = expected.pop_front();
        latency_clocks = int'(($realtime - PERIOD_NS - sampled_at.pop_front()) / PERIOD_NS);
        check(latency_clocks == LATENCY_CLOCKS, $sformatf("latency %0d clocks", latency_clocks));
        check(dout == ideal_code(level),
              $sformatf("code %0d for %.3f mV, expected %0d", dout, level, ideal_code(level)));
        codes_checked++;
      end
    end
  end

  // finish once every stimulus has come back as a code
  initial begin
    wait (codes_checked >= stimulus.size() && stimulus.size() > 0);
    repeat (8) @(posedge clk);
    report();
  end

  initial begin
    #(TIMEOUT_NS);
    check(1'b0, $sformatf("timeout with %0d of %0d codes", codes_checked, stimulus.size()));
    report();
  end

  task automatic report();
    check(cal_done && pattern_out[10], "a controller never finished calibration");
    for (int index = 0; index < 6; index++)
      check(limit_out[index][10], $sformatf("search %0d never finished", index));
    $display("checks = %0d", checks);
    $display("codes_checked = %0d", codes_checked);
    $display("cal_clocks = %0d", cal_clocks);
    $display("latency_clocks = %0d", latency_clocks);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
