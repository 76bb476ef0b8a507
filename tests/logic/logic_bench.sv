`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD_NS = 5.0;
  localparam real OUTPUT_DELAY_NS = 1.5;
  localparam real TRIM_STEP_MV = 0.5;
  localparam real TIMEOUT_NS = 10000.0;
  localparam int  NOISY_RUNS = 6;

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

  // reset, released just after the tenth clock
  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (10) @(posedge clk);
    #0.1 rst_n = 1'b1;
  end

  // a converter in each vote mode through calibration and conversion, offsets
  // well inside the trim range
  //
  // Every offset is a whole number of trim steps, so one trial code of each
  // search sits on the threshold and its decisions split at random.
  converter_run #(
    .ONE_VOTE(1'b0), .CONVERT(1'b1),
    .OFFSET_FB_MV(4.5), .OFFSET_LO_MV(-7.0), .OFFSET_MID_MV(2.0), .OFFSET_HI_MV(11.5),
    .CYCLE1_LO_MV(-5.0), .CYCLE1_HI_MV(3.5), .NOISE_MV(0.1), .SEED(7)
  ) standard (.clk(clk), .rst_n(rst_n));

  converter_run #(
    .ONE_VOTE(1'b1), .CONVERT(1'b1),
    .OFFSET_FB_MV(-3.0), .OFFSET_LO_MV(9.5), .OFFSET_MID_MV(-12.0), .OFFSET_HI_MV(6.5),
    .CYCLE1_LO_MV(4.0), .CYCLE1_HI_MV(-8.5), .NOISE_MV(0.1), .SEED(8)
  ) one_vote (.clk(clk), .rst_n(rst_n));

  // searches with 0.5 mV of noise against the 0.5 mV trim step, on random
  // offsets, of which only the default mode is held to one code
  for (genvar index = 0; index < 2 * NOISY_RUNS; index++) begin : noisy
    converter_run #(
      .ONE_VOTE(index % 2 == 1), .JUDGE_SEARCH(index % 2 == 0),
      .NOISE_MV(0.5), .OFFSET_SIGMA_MV(10.0), .SEED(101 + index)
    ) run (.clk(clk), .rst_n(rst_n));
  end

  // one wrong decision on bit 4 in each direction, 0.6 trim steps from its
  // threshold, which leaves the search one code off until the closing test
  for (genvar index = 0; index < 2; index++) begin : wrong
    converter_run #(
      .ONE_VOTE(index == 1), .OFFSET_FB_MV(8.3), .OFFSET_MID_MV(-8.3),
      .WRONG_FB_CODE(112), .WRONG_MID_CODE(144), .NOISE_MV(0.0), .SEED(31 + index)
    ) run (.clk(clk), .rst_n(rst_n));

    always @(posedge run.cal_done)
      check(run.model.wrong_fb_visits == 2 && run.model.wrong_mid_visits == 2 &&
            run.out[40:33] == 8'd111 && run.out[56:49] == 8'd144,
            $sformatf("searches after a wrong bit-4 decision, mode %0d: codes %0d and %0d",
                      index, run.out[40:33], run.out[56:49]));
  end

  // converters with one threshold beyond the trim range
  logic [80:0] limit_now[0:11], limit_out[0:11];
  logic [3:0]  limit_q[0:11];

  for (genvar index = 0; index < 12; index++) begin : limit
    localparam int        SEARCH = index % 6;
    localparam real       BEYOND_MV = SEARCH % 2 == 0 ? 80.0 : -80.0;
    localparam logic [7:0] LIMIT_CODE = SEARCH % 2 == 0 ? 8'd0 : 8'd255;
    localparam logic      FAST = index >= 6;

    santrimsar_ctrl controller (.in({FAST, limit_q[index], rst_n, clk}), .out(limit_now[index]));

    assign #(OUTPUT_DELAY_NS) limit_out[index] = limit_now[index];

    converter_model #(
      .OFFSET_FB_MV(SEARCH == 0 ? BEYOND_MV : 0.0), .OFFSET_LO_MV(SEARCH == 1 ? BEYOND_MV : 0.0),
      .OFFSET_MID_MV(SEARCH == 2 ? BEYOND_MV : 0.0), .OFFSET_HI_MV(SEARCH == 3 ? BEYOND_MV : 0.0),
      .CYCLE1_LO_MV(SEARCH == 4 ? BEYOND_MV : 0.0), .CYCLE1_HI_MV(SEARCH == 5 ? BEYOND_MV : 0.0),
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
      check(limit_out[index][11] === 1'b1 && limit_out[index][33 + 8 * SEARCH +: 8] == LIMIT_CODE,
            $sformatf("search %0d beyond the trim range, mode %0d: code %0d, range flag %b",
                      SEARCH, FAST, limit_out[index][33 + 8 * SEARCH +: 8], limit_out[index][11]));
  end

  // Controllers on a fixed vote pattern, so a search that counts the settling
  // clock, stops short of a lead of six, misses the plain majority at 31 votes,
  // skips the closing test or moves on at the wrong clock ends elsewhere. The
  // decisions of each step are straight, mixed or alternating to the last vote
  // in turn. In the first pattern bits 7 to 0 give 205 and the closing test
  // moves it to 206. In the second every bit is kept, the closing test repeats
  // 255 and falls back to 254, which is no range limit.
  localparam int PATTERNS = 2;
  localparam int SETTLE_CLOCKS = 2;
  localparam int LEAD = 6;
  localparam int VOTES = 31;
  localparam logic [15:0] PATTERN_KEPT = {8'd255, 8'd205};
  localparam logic [1:0]  PATTERN_CLOSING = 2'b01;
  localparam logic [15:0] PATTERN_CODE = {8'd254, 8'd206};
  localparam int PATTERN_START = 19 + SETTLE_CLOCKS;

  logic [80:0] pattern_now[0:3], pattern_out[0:3];
  logic [3:0]  pattern_q = 4'b0000;
  int          pattern_edges = 0;
  logic        pattern_votes[0:3][0:1023];
  int          pattern_length[0:3] = '{0, 0, 0, 0};
  int          pattern_done_edge[0:3];

  // decisions from the settling clock of the first bit on: the settling clock
  // takes the opposite of the first vote, and a round that ended on a lead
  // waits one clock more before its two settling clocks
  task automatic push_vote(input int run, input logic vote);
    pattern_votes[run][pattern_length[run]] = vote;
    pattern_length[run]++;
  endtask

  task automatic add_votes(input int run, input logic kept, input int kind, input logic one_vote,
                           output logic by_lead);
    push_vote(run, !kept);
    by_lead = !one_vote && kind != 2;
    if (one_vote)
      push_vote(run, kept);
    else if (kind == 0)
      repeat (LEAD) push_vote(run, kept);
    else if (kind == 1) begin
      repeat (3) begin
        push_vote(run, kept);
        push_vote(run, !kept);
      end
      repeat (LEAD) push_vote(run, kept);
    end else begin
      repeat ((VOTES - 1) / 2) begin
        push_vote(run, !kept);
        push_vote(run, kept);
      end
      push_vote(run, kept);
    end
  endtask

  initial
    for (int run = 0; run < 2 * PATTERNS; run++) begin
      logic by_lead;
      for (int round = 1; round <= 3; round++) begin
        for (int index = 7; index >= -1; index--)
          add_votes(run, index < 0 ? PATTERN_CLOSING[run / 2] : PATTERN_KEPT[8 * (run / 2) + index],
                    (index + run / 2 + round + 3) % 3, run % 2 == 1, by_lead);
        pattern_done_edge[run] = PATTERN_START + pattern_length[run] - (by_lead ? 0 : 1);
        repeat ((by_lead ? 1 : 0) + SETTLE_CLOCKS)
          push_vote(run, 1'b0);
      end
    end

  function automatic logic vote_pattern(input int edge_number, input int run);
    int position;
    position = edge_number - PATTERN_START;
    return position >= 0 && position < pattern_length[run] ? pattern_votes[run][position] : 1'b0;
  endfunction

  // runs 0 and 1 take the first pattern, 2 and 3 the second, odd runs on one vote
  for (genvar run = 0; run < 2 * PATTERNS; run++) begin : vote_run
    localparam logic FAST = run % 2 == 1;
    localparam int   PATTERN = run / 2;

    santrimsar_ctrl controller (
      .in({FAST, {4{pattern_q[run]}}, rst_n, clk}), .out(pattern_now[run])
    );

    assign #(OUTPUT_DELAY_NS) pattern_out[run] = pattern_now[run];

    always @(posedge pattern_out[run][10]) begin
      check(pattern_out[run][80:33] == {6{PATTERN_CODE[8 * PATTERN +: 8]}} && !pattern_out[run][11],
            $sformatf("vote pattern %0d in mode %0d gave codes %h and range flag %b", PATTERN,
                      FAST, pattern_out[run][80:33], pattern_out[run][11]));
      check(pattern_edges == pattern_done_edge[run],
            $sformatf("vote pattern %0d in mode %0d ended calibration at clock %0d, not %0d", PATTERN,
                      FAST, pattern_edges, pattern_done_edge[run]));
    end
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1)
      pattern_edges++;
    for (int run = 0; run < 2 * PATTERNS; run++)
      pattern_q[run] <= #1 vote_pattern(pattern_edges + 1, run);
  end

  // finish once every stimulus has come back as a code
  initial begin
    wait (standard.finished && one_vote.finished);
    repeat (8) @(posedge clk);
    report();
  end

  initial begin
    #(TIMEOUT_NS);
    check(1'b0, $sformatf("timeout with %0d and %0d codes", standard.codes_checked,
                          one_vote.codes_checked));
    report();
  end

  // searches judged against their noiseless result, the closing tests that
  // moved their code, and the worst distance in judged and in noisy one-vote runs
  int calibrated_runs = 0;
  int searches_judged = 0;
  int closing_moves = 0;
  int search_worst_codes = 0;
  int one_vote_noisy_worst_codes = 0;

  task automatic report();
    check(calibrated_runs == 4 + 2 * NOISY_RUNS,
          $sformatf("%0d converter runs finished calibration", calibrated_runs));
    for (int index = 0; index < 2 * PATTERNS; index++)
      check(pattern_out[index][10], $sformatf("vote pattern run %0d never finished", index));
    for (int index = 0; index < 12; index++)
      check(limit_out[index][10], $sformatf("limit run %0d never finished", index));
    $display("checks = %0d", checks);
    $display("codes_checked = %0d", standard.codes_checked + one_vote.codes_checked);
    check(wrong[0].run.cal_clocks == wrong[0].run.CAL_CLOCKS,
          $sformatf("noiseless calibration took %0d clocks", wrong[0].run.cal_clocks));
    $display("cal_clocks = %0d", wrong[0].run.cal_clocks);
    $display("cal_clocks_noisy = %0d", standard.cal_clocks);
    $display("cal_clocks_one_vote = %0d", one_vote.cal_clocks);
    $display("first_dvalid_clocks = %0d", wrong[0].run.first_dvalid_clocks);
    $display("first_dvalid_clocks_one_vote = %0d", one_vote.first_dvalid_clocks);
    $display("latency_clocks = %0d", standard.latency_clocks);
    $display("searches_judged = %0d", searches_judged);
    $display("closing_moves = %0d", closing_moves);
    $display("search_worst_codes = %0d", search_worst_codes);
    $display("one_vote_noisy_worst_codes = %0d", one_vote_noisy_worst_codes);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule

// one controller and its converter model, checked against a reference search
// on the decisions that the controller received
module converter_run #(
  parameter logic ONE_VOTE = 1'b0,
  parameter logic CONVERT = 1'b0,
  parameter logic JUDGE_SEARCH = 1'b1,
  parameter real  OFFSET_FB_MV = 0.0,
  parameter real  OFFSET_LO_MV = 0.0,
  parameter real  OFFSET_MID_MV = 0.0,
  parameter real  OFFSET_HI_MV = 0.0,
  parameter real  CYCLE1_LO_MV = 0.0,
  parameter real  CYCLE1_HI_MV = 0.0,
  parameter real  NOISE_MV = 0.1,
  parameter real  OFFSET_SIGMA_MV = 0.0,
  parameter int   WRONG_FB_CODE = -1,
  parameter int   WRONG_MID_CODE = -1,
  parameter int   SEED = 1
) (
  input logic clk,
  input logic rst_n
);

  localparam real PERIOD_NS = 5.0;
  localparam real OUTPUT_DELAY_NS = 1.5;
  localparam real LSB_MV = 3.125;
  localparam real TRIM_STEP_MV = 0.5;
  localparam int  SETTLE_CLOCKS = 2;
  localparam int  LEAD = 6;
  localparam int  VOTES = 31;

  // calibration clocks with every step decided by its first votes
  localparam int  CAL_CLOCKS = 18 + 3 * (SETTLE_CLOCKS + 9 * (ONE_VOTE ? 2 : LEAD + 1) + (ONE_VOTE ? 0 : 1));
  localparam int  LATENCY_CLOCKS = 5;
  localparam int  RANDOM_CODES = 100;

  function automatic int ideal_code(input real level_mv);
    real code;
    code = $floor(level_mv / LSB_MV + 256.0);
    return code < 0.0 ? 0 : code > 511.0 ? 511 : int'(code);
  endfunction

  function automatic logic one_hot_or_none(input logic [3:0] bits);
    return (bits & (bits - 4'd1)) == 4'd0;
  endfunction

  logic [80:0] out_now, out;
  logic        q_fb, q_lo, q_mid, q_hi;

  santrimsar_ctrl controller (
    .in({ONE_VOTE, q_hi, q_mid, q_lo, q_fb, rst_n, clk}), .out(out_now)
  );

  assign #(OUTPUT_DELAY_NS) out = out_now;

  wire [8:0] dout = out[8:0];
  wire       dvalid = out[9];
  wire       cal_done = out[10];
  wire       cal_range = out[11];
  wire       cal_short = out[30];
  wire       calp = out[31];
  wire       caln = out[32];

  converter_model #(
    .OFFSET_FB_MV(OFFSET_FB_MV), .OFFSET_LO_MV(OFFSET_LO_MV), .OFFSET_MID_MV(OFFSET_MID_MV),
    .OFFSET_HI_MV(OFFSET_HI_MV), .CYCLE1_LO_MV(CYCLE1_LO_MV), .CYCLE1_HI_MV(CYCLE1_HI_MV),
    .TRIM_STEP_MV(TRIM_STEP_MV), .NOISE_MV(NOISE_MV), .OFFSET_SIGMA_MV(OFFSET_SIGMA_MV),
    .WRONG_FB_CODE(WRONG_FB_CODE), .WRONG_MID_CODE(WRONG_MID_CODE), .SEED(SEED)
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

  // outputs in reset
  initial begin
    model.vin_mv = 0.0;
    wait (rst_n === 1'b0);
    repeat (10) @(posedge clk);
    logic_bench.check(!dvalid && !cal_done && cal_short && out[80:33] == {6{8'd128}},
                      "outputs in reset");
  end

  // Reference search: each comparator searches on its own, and a step ends
  // when one side leads by LEAD votes, at VOTES on a plain majority, or at
  // once on one vote. A round moves on with the last vote of its slowest
  // search, or on the clock after it where that search ended on a lead.
  logic [7:0] reference_codes[0:5];
  realtime    expected_done = 0.0;

  function automatic logic [7:0] reference_step(input logic [7:0] code, input int index,
                                                input logic kept);
    if (index < 0)
      return kept || code == 8'd0 ? code : code - 8'd1;
    code[index] = kept;
    if (index > 0)
      code[index - 1] = 1'b1;
    else if (kept && code != 8'd255)
      code = code + 8'd1;
    return code;
  endfunction

  // a closing test that moves the code away from the one after bit 0 counts in
  // the judged runs
  logic [7:0] searched_codes[0:5];

  task automatic reference_update(input int search, input int index, input logic kept);
    if (index == 0)
      searched_codes[search] = kept ? reference_codes[search] : reference_codes[search] & 8'hfe;
    reference_codes[search] = reference_step(reference_codes[search], index, kept);
    if (index < 0 && JUDGE_SEARCH && reference_codes[search] != searched_codes[search])
      logic_bench.closing_moves++;
  endtask

  // decisions in the order fb, lo, mid, hi, lo, hi of the searches
  function automatic logic decision_of(input int search);
    case (search)
      0: return q_fb;
      1, 4: return q_lo;
      2: return q_mid;
      default: return q_hi;
    endcase
  endfunction

  task automatic reference_search(input int search, input int round, output realtime ended,
                                  output logic by_lead);
    int   lead, count;
    logic decision;

    // index -1 is the closing test
    for (int index = 7; index >= -1; index--) begin
      @(posedge clk);
      lead = 0;
      count = 0;
      do begin
        @(posedge clk);
        decision = decision_of(search);
        count++;
        lead += decision ? 1 : -1;
      end while (!ONE_VOTE && lead != LEAD && lead != -LEAD && count != VOTES);
      ended = $realtime;
      by_lead = !ONE_VOTE && count != VOTES;
      reference_update(search, index, ONE_VOTE ? decision : lead > 0);

      @(negedge clk);
      logic_bench.check(out[33 + 8 * search +: 8] == reference_codes[search],
                        $sformatf("trim code %0d is %0d, not %0d as in the reference search, round %0d, step %0d",
                                  search, out[33 + 8 * search +: 8], reference_codes[search], round, index));
    end
  endtask

  initial begin : reference_searches
    realtime   ended[0:3], last;
    logic      by_lead[0:3], extra;
    for (int i = 0; i < 6; i++)
      reference_codes[i] = 8'd128;
    wait (rst_n === 1'b1);

    // two synchroniser clocks and the 16-clock wait
    repeat (18) @(posedge clk);
    for (int round = 1; round <= 3; round++) begin
      repeat (SETTLE_CLOCKS) @(posedge clk);
      if (round == 1)
        fork
          reference_search(0, round, ended[0], by_lead[0]);
          reference_search(1, round, ended[1], by_lead[1]);
          reference_search(2, round, ended[2], by_lead[2]);
          reference_search(3, round, ended[3], by_lead[3]);
        join
      else begin
        reference_search(round == 2 ? 5 : 4, round, ended[0], by_lead[0]);
        for (int i = 1; i < 4; i++) begin
          ended[i] = 0.0;
          by_lead[i] = 1'b0;
        end
      end

      last = 0.0;
      for (int i = 0; i < 4; i++)
        if (ended[i] > last)
          last = ended[i];
      extra = 1'b0;
      for (int i = 0; i < 4; i++)
        extra |= ended[i] == last && by_lead[i];
      if (extra)
        @(posedge clk);
      expected_done = last + (extra ? PERIOD_NS : 0.0);
    end
  end

  // stimulus: bin centres at the decision boundaries, random codes, over-range
  real stimulus[$];
  int  stimulus_seed = 3;
  int  boundary_codes[] = '{0, 1, 2, 63, 64, 65, 126, 127, 128, 129, 191, 192, 193, 240, 241,
                            254, 255, 256, 257, 270, 271, 318, 319, 320, 321, 383, 384, 385,
                            447, 448, 449, 509, 510, 511};

  initial
    if (CONVERT) begin
      foreach (boundary_codes[i])
        stimulus.push_back((boundary_codes[i] - 255.5) * LSB_MV);
      repeat (RANDOM_CODES)
        stimulus.push_back(($dist_uniform(stimulus_seed, 0, 511) - 255.5) * LSB_MV);
      stimulus.push_back(900.0);
      stimulus.push_back(-900.0);
      stimulus.push_back(801.0);
      stimulus.push_back(-801.0);
    end

  // end of calibration
  int   clocks_after_reset = 0;
  int   cal_clocks = 0;
  int   first_dvalid_clocks = 0;
  int   calibration_hops = 0;
  logic calibrated = 1'b0;

  // the noiseless search ends on the highest code whose threshold lies below zero
  function automatic int best_code(input int index);
    int code;
    code = 0;
    for (int trial = 1; trial < 256; trial++)
      if (model.search_mv(index, 8'(trial)) < 0.0)
        code = trial;
    return code;
  endfunction

  always @(posedge clk) begin
    int distance;

    if (rst_n === 1'b1 && first_dvalid_clocks == 0)
      clocks_after_reset++;
    if (dvalid && first_dvalid_clocks == 0)
      first_dvalid_clocks = clocks_after_reset - 1;
    if (cal_done && !calibrated) begin
      calibrated = 1'b1;
      logic_bench.calibrated_runs++;
      if (CONVERT)
        model.vin_mv = stimulus[0];

      // cal_done is seen one clock after the edge that set it
      cal_clocks = clocks_after_reset - 1;
      logic_bench.check($realtime - PERIOD_NS == expected_done,
                        $sformatf("calibration ended at %.1f ns, the reference search at %.1f ns",
                                  $realtime - PERIOD_NS, expected_done));
      if (ONE_VOTE)
        logic_bench.check(cal_clocks == CAL_CLOCKS, $sformatf("calibration took %0d clocks", cal_clocks));
      logic_bench.check(!cal_range, "range flag with offsets inside the trim range");
      logic_bench.check(calibration_hops == 2,
                        $sformatf("%0d HOP pulses in calibration", calibration_hops));
      for (int i = 0; i < 6; i++) begin
        distance = int'(out[33 + 8 * i +: 8]) - best_code(i);
        distance = distance < 0 ? -distance : distance;
        if (JUDGE_SEARCH) begin
          logic_bench.searches_judged++;
          if (distance > logic_bench.search_worst_codes)
            logic_bench.search_worst_codes = distance;
          logic_bench.check(distance <= 1,
                            $sformatf("search %0d ended on %0d, %0d codes from %0d (seed %0d)",
                                      i, out[33 + 8 * i +: 8], distance, best_code(i), SEED));
        end else if (distance > logic_bench.one_vote_noisy_worst_codes)
          logic_bench.one_vote_noisy_worst_codes = distance;
      end
    end
  end

  // schedule, checked in the middle of each clock on the retimed controls
  logic after_hop = 1'b0;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && !cal_done) begin
      if (model.hop) begin
        calibration_hops++;
        logic_bench.check(calp ^ caln, "HOP outside the threshold rounds");
      end
      after_hop = (calp || caln) && (after_hop || model.hop);
      if (after_hop && !model.hop)
        logic_bench.check(model.tsel && model.rsel == 4'b0001,
                          "threshold round without TSEL and RSEL1");
      logic_bench.check({model.smpa, model.smpb, model.owna, model.ownb, model.ptra,
                         model.ptrb} == '0, "switches or pointers active during calibration");
      logic_bench.check(!(calp && caln), "both calibration ties on");
    end
    if (calibrated) begin
      logic_bench.check(model.owna ^ model.ownb, "bus owned by both or neither DAC");
      logic_bench.check(!(model.smpa && model.owna) && !(model.smpb && model.ownb),
                        "tracking DAC on the bus");
      logic_bench.check(one_hot_or_none(model.ptra) && one_hot_or_none(model.ptrb),
                        "pointer not one-hot");
      logic_bench.check(model.rsel != 4'd0 && one_hot_or_none(model.rsel),
                        "reference select not one-hot");
      logic_bench.check(model.tsel == model.rsel[1] && model.hop == model.rsel[1],
                        "TSEL or HOP off cycle 1");
      logic_bench.check(!cal_short && !calp && !caln, "calibration ties on during conversion");
    end
  end

  // each sampling instant takes the next stimulus and expects its code
  real expected[$];
  real sampled_at[$];
  int  taken = 0;

  // the first sample of each DAC after calibration gives no code
  int  settling_samples = 2;

  always @(negedge model.smpa or negedge model.smpb)
    if (CONVERT) begin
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

  // output codes
  int   codes_checked = 0;
  int   latency_clocks = 0;
  int   last_code_clock = 0;
  int   clock_count = 0;
  logic dvalid_before = 1'b0;
  logic finished = !CONVERT;

  always @(posedge clk) begin
    real level;

    clock_count++;
    if (!calibrated && clock_count > 1)
      logic_bench.check(!dvalid, "DVALID before calibration ended");
    logic_bench.check(!(dvalid && dvalid_before), "DVALID longer than one clock");
    dvalid_before = dvalid;

    if (dvalid && CONVERT) begin
      logic_bench.check(expected.size() > 0, "DVALID without a sampled input");
      if (codes_checked > 0)
        logic_bench.check(clock_count - last_code_clock == 4, "codes not one frame apart");
      last_code_clock = clock_count;
      if (expected.size() > 0) begin
        level = expected.pop_front();
        latency_clocks = int'(($realtime - PERIOD_NS - sampled_at.pop_front()) / PERIOD_NS);
        logic_bench.check(latency_clocks == LATENCY_CLOCKS,
                          $sformatf("latency %0d clocks", latency_clocks));
        logic_bench.check(dout == ideal_code(level),
                          $sformatf("code %0d for %.3f mV, expected %0d", dout, level,
                                    ideal_code(level)));
        codes_checked++;
      end
      if (codes_checked >= stimulus.size())
        finished = 1'b1;
    end
  end

endmodule
