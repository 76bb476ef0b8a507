// d_cosim takes one input and one output vector, because vlnggen reorders
// separate ports.
module santrimsar_ctrl (
  input  logic [6:0]  in,
  output logic [80:0] out
);

  santrimsar_sequencer sequencer (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .q_fb      (in[2]),
    .q_lo      (in[3]),
    .q_mid     (in[4]),
    .q_hi      (in[5]),
    .cal_fast  (in[6]),
    .dout      (out[8:0]),
    .dvalid    (out[9]),
    .cal_done  (out[10]),
    .cal_range (out[11]),
    .smpa_n    (out[12]),
    .smpb_n    (out[13]),
    .owna_n    (out[14]),
    .ownb_n    (out[15]),
    .ptra_n    (out[19:16]),
    .ptrb_n    (out[23:20]),
    .rsel_n    (out[27:24]),
    .tsel_n    (out[28]),
    .hop_n     (out[29]),
    .cal_short (out[30]),
    .calp      (out[31]),
    .caln      (out[32]),
    .tzfb      (out[40:33]),
    .tzlo      (out[48:41]),
    .tzmid     (out[56:49]),
    .tzhi      (out[64:57]),
    .tclo      (out[72:65]),
    .tchi      (out[80:73])
  );

endmodule

module santrimsar_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q_fb,
  input  logic       q_lo,
  input  logic       q_mid,
  input  logic       q_hi,
  input  logic       cal_fast,
  output logic [8:0] dout,
  output logic       dvalid,
  output logic       cal_done,
  output logic       cal_range,
  output logic       smpa_n,
  output logic       smpb_n,
  output logic       owna_n,
  output logic       ownb_n,
  output logic [3:0] ptra_n,
  output logic [3:0] ptrb_n,
  output logic [4:1] rsel_n,
  output logic       tsel_n,
  output logic       hop_n,
  output logic       cal_short,
  output logic       calp,
  output logic       caln,
  output logic [7:0] tzfb,
  output logic [7:0] tzlo,
  output logic [7:0] tzmid,
  output logic [7:0] tzhi,
  output logic [7:0] tclo,
  output logic [7:0] tchi
);

  localparam logic [7:0] MID_CODE = 8'd128;
  localparam logic [1:0] ZERO_ROUND = 2'd1;
  localparam logic [1:0] UPPER_ROUND = 2'd2;
  localparam logic [1:0] LOWER_ROUND = 2'd3;

  // clocks between the ties closing and the first decision of a round
  localparam logic [1:0] SETTLE_CLOCKS = 2'd2;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset = !reset_sync[1];

  function automatic logic at_limit(input logic [7:0] code);
    return code == 8'd0 || code == 8'd255;
  endfunction

  // calibration rounds
  logic [3:0] wait_count;
  logic [1:0] round;
  logic       preamble;
  logic [1:0] settle;
  logic       one_vote;
  logic       start, start_zero, round_ends, finishing;
  logic       finished_fb, finished_lo, finished_mid, finished_hi;

  assign start = round != 2'd0 && preamble && settle == 2'd0 && !cal_done;
  assign start_zero = start && round == ZERO_ROUND;

  // a round ends with the last vote of its last search where that vote is sure
  // to end it, and otherwise on the clock after it
  always_comb
    case (round)
      ZERO_ROUND: round_ends = finished_fb && finished_lo && finished_mid && finished_hi;
      UPPER_ROUND: round_ends = finished_hi;
      LOWER_ROUND: round_ends = finished_lo;
      default: round_ends = 1'b0;
    endcase

  assign finishing = round == LOWER_ROUND && !preamble && round_ends && !cal_done;

  // frame schedule: phase is the clock now running, and each *_n output is
  // registered one clock ahead of the clock it is meant for
  logic [2:0] phase;
  logic [2:0] upcoming, cycle_a, cycle_b;

  assign upcoming = cal_done ? phase + 3'd2 : 3'd0;
  assign cycle_a = upcoming - 3'd3;
  assign cycle_b = upcoming + 3'd1;

  // calibration and schedule
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      wait_count <= 4'd0;
      round <= 2'd0;
      preamble <= 1'b0;
      settle <= 2'd0;
      one_vote <= 1'b0;
      cal_short <= 1'b1;
      calp <= 1'b0;
      caln <= 1'b0;
      cal_done <= 1'b0;
      phase <= 3'd0;
      {smpa_n, smpb_n, owna_n, ownb_n} <= 4'b0000;
      ptra_n <= 4'b0000;
      ptrb_n <= 4'b0000;
      rsel_n <= 4'b0000;
      tsel_n <= 1'b0;
      hop_n <= 1'b0;
    end else if (cal_done || finishing) begin

      // conversion frames
      phase <= cal_done ? phase + 3'd1 : 3'd7;
      smpa_n <= upcoming <= 3'd2;
      smpb_n <= upcoming >= 3'd4 && upcoming <= 3'd6;
      owna_n <= upcoming[2];
      ownb_n <= !upcoming[2];
      ptra_n <= cycle_a[2] ? 4'b0000 : 4'b0001 << cycle_a[1:0];
      ptrb_n <= cycle_b[2] ? 4'b0000 : 4'b0001 << cycle_b[1:0];
      rsel_n <= 4'b0001 << upcoming[1:0];
      tsel_n <= upcoming[1:0] == 2'd0;
      hop_n <= upcoming[1:0] == 2'd0;

      if (finishing) begin
        cal_short <= 1'b0;
        caln <= 1'b0;
        cal_done <= 1'b1;
      end
    end else if (round == 2'd0) begin

      // wait for the bias and the input shorts, and take the vote mode
      wait_count <= wait_count + 4'd1;
      one_vote <= cal_fast;
      if (wait_count == 4'd15) begin
        round <= ZERO_ROUND;
        preamble <= 1'b1;
        settle <= SETTLE_CLOCKS - 2'd1;
      end
    end else if (preamble) begin

      // The ties and the reference settle before bit 7. At slow_cold one clock
      // left the bus 10 mV from the reference, and a wrong bit 7 ends the search
      // at the edge of the wrong half, where the closing test cannot reach.
      hop_n <= 1'b0;
      settle <= settle - 2'd1;
      if (settle == 2'd0)
        preamble <= 1'b0;
    end else if (round_ends) begin

      // next round: bus tied to the reference at the cycle-1 threshold
      round <= round + 2'd1;
      preamble <= 1'b1;
      settle <= SETTLE_CLOCKS - 2'd1;
      cal_short <= 1'b0;
      calp <= round == ZERO_ROUND;
      caln <= round == UPPER_ROUND;
      hop_n <= 1'b1;
      rsel_n <= 4'b0001;
      tsel_n <= 1'b1;
    end

  // one search for each comparator; the outer ones search their cycle-1 code
  // in their own round
  logic       zero_lo, zero_hi;
  logic [7:0] up_fb, down_fb, up_lo, down_lo, up_mid, down_mid, up_hi, down_hi;
  logic       write_up_fb, write_down_fb, write_up_lo, write_down_lo;
  logic       write_up_mid, write_down_mid, write_up_hi, write_down_hi;
  logic       limit_up_lo, limit_down_lo;
  logic [7:0] tzfb_next, tzlo_next, tzmid_next, tzhi_next, tchi_next, tclo_next;
  logic       cal_range_next;

  assign zero_lo = round != LOWER_ROUND;
  assign zero_hi = round != UPPER_ROUND;

  // only the lower search ends calibration, so only its range flags are used
  // verilator lint_off PINCONNECTEMPTY
  santrimsar_search search_fb (
    .clk(clk), .reset(reset), .start(start_zero), .one_vote(one_vote), .decision(q_fb), .code(tzfb),
    .write_up(write_up_fb), .write_down(write_down_fb), .code_up(up_fb), .code_down(down_fb),
    .limit_up(), .limit_down(), .finished(finished_fb));
  santrimsar_search search_lo (
    .clk(clk), .reset(reset), .start(start && round != UPPER_ROUND), .one_vote(one_vote),
    .decision(q_lo), .code(zero_lo ? tzlo : tclo),
    .write_up(write_up_lo), .write_down(write_down_lo), .code_up(up_lo), .code_down(down_lo),
    .limit_up(limit_up_lo), .limit_down(limit_down_lo), .finished(finished_lo));
  santrimsar_search search_mid (
    .clk(clk), .reset(reset), .start(start_zero), .one_vote(one_vote), .decision(q_mid), .code(tzmid),
    .write_up(write_up_mid), .write_down(write_down_mid), .code_up(up_mid), .code_down(down_mid),
    .limit_up(), .limit_down(), .finished(finished_mid));
  santrimsar_search search_hi (
    .clk(clk), .reset(reset), .start(start && round != LOWER_ROUND), .one_vote(one_vote),
    .decision(q_hi), .code(zero_hi ? tzhi : tchi),
    .write_up(write_up_hi), .write_down(write_down_hi), .code_up(up_hi), .code_down(down_hi),
    .limit_up(), .limit_down(), .finished(finished_hi));

  // verilator lint_on PINCONNECTEMPTY

  santrimsar_late_select #(.WIDTH(8)) tzfb_select (
    .late({8{q_fb}}), .high(write_up_fb ? up_fb : tzfb), .low(write_down_fb ? down_fb : tzfb),
    .selected(tzfb_next));
  santrimsar_late_select #(.WIDTH(8)) tzlo_select (
    .late({8{q_lo}}), .high(zero_lo && write_up_lo ? up_lo : tzlo),
    .low(zero_lo && write_down_lo ? down_lo : tzlo), .selected(tzlo_next));
  santrimsar_late_select #(.WIDTH(8)) tclo_select (
    .late({8{q_lo}}), .high(!zero_lo && write_up_lo ? up_lo : tclo),
    .low(!zero_lo && write_down_lo ? down_lo : tclo), .selected(tclo_next));
  santrimsar_late_select #(.WIDTH(8)) tzmid_select (
    .late({8{q_mid}}), .high(write_up_mid ? up_mid : tzmid), .low(write_down_mid ? down_mid : tzmid),
    .selected(tzmid_next));
  santrimsar_late_select #(.WIDTH(8)) tzhi_select (
    .late({8{q_hi}}), .high(zero_hi && write_up_hi ? up_hi : tzhi),
    .low(zero_hi && write_down_hi ? down_hi : tzhi), .selected(tzhi_next));
  santrimsar_late_select #(.WIDTH(8)) tchi_select (
    .late({8{q_hi}}), .high(!zero_hi && write_up_hi ? up_hi : tchi),
    .low(!zero_hi && write_down_hi ? down_hi : tchi), .selected(tchi_next));

  // Calibration finishes with the last vote of tclo or on the clock after it.
  // The other codes are final by then, so their limit flags are registered.
  logic settled_at_limit;

  always_ff @(posedge clk or posedge reset)
    if (reset)
      settled_at_limit <= 1'b0;
    else
      settled_at_limit <= at_limit(tzfb) || at_limit(tzlo) || at_limit(tzmid) ||
                          at_limit(tzhi) || at_limit(tchi);

  santrimsar_late_select #(.WIDTH(1)) cal_range_select (
    .late(q_lo),
    .high(finishing ? settled_at_limit || limit_up_lo : cal_range),
    .low(finishing ? settled_at_limit || limit_down_lo : cal_range),
    .selected(cal_range_next));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {tzfb, tzlo, tzmid, tzhi, tclo, tchi} <= {6{MID_CODE}};
      cal_range <= 1'b0;
    end else begin
      {tzfb, tzlo, tzmid, tzhi, tclo, tchi} <=
        {tzfb_next, tzlo_next, tzmid_next, tzhi_next, tclo_next, tchi_next};
      cal_range <= cal_range_next;
    end

  // bit capture, one clock behind the phase of each decision
  //
  // The decisions are stored raw, each through its own late select, and
  // decoded from the registers.
  logic [8:0] word_a, word_b, word_a_next, word_b_next;
  logic       first_a, first_b, first_a_next, first_b_next;
  logic       sampled_a, sampled_b, settled;
  logic       shift_a, shift_b, start_a, start_b, capture_a, capture_b;
  logic [2:0] decisions, last_decisions, last_decisions_next;
  logic [6:0] dout_upper;

  // thermometer of three decisions: majority gives the upper bit, parity the lower
  function automatic logic [1:0] pair(input logic [2:0] thermometer);
    return {thermometer[2] & thermometer[1] | thermometer[2] & thermometer[0] |
            thermometer[1] & thermometer[0], ^thermometer};
  endfunction

  function automatic logic [6:0] decode(input logic first, input logic [8:0] word);
    return {first, pair(word[8:6]), pair(word[5:3]), pair(word[2:0])};
  endfunction

  assign decisions = {q_lo, q_mid, q_hi};
  assign start_a = cal_done && phase == 3'd3;
  assign shift_a = cal_done && phase >= 3'd4 && phase <= 3'd6;
  assign start_b = cal_done && phase == 3'd7;
  assign shift_b = cal_done && phase <= 3'd2;
  assign capture_a = start_b && sampled_a;
  assign capture_b = start_a && sampled_b;
  assign dout = {dout_upper, pair(last_decisions)};

  assign word_a_next[8:3] = shift_a ? word_a[5:0] : word_a[8:3];
  assign word_b_next[8:3] = shift_b ? word_b[5:0] : word_b[8:3];

  santrimsar_late_select #(.WIDTH(3)) word_a_select (
    .late(decisions), .high(shift_a ? 3'b111 : word_a[2:0]),
    .low(shift_a ? 3'b000 : word_a[2:0]), .selected(word_a_next[2:0]));
  santrimsar_late_select #(.WIDTH(3)) word_b_select (
    .late(decisions), .high(shift_b ? 3'b111 : word_b[2:0]),
    .low(shift_b ? 3'b000 : word_b[2:0]), .selected(word_b_next[2:0]));
  santrimsar_late_select #(.WIDTH(2)) first_select (
    .late({2{q_fb}}), .high({start_a | first_a, start_b | first_b}),
    .low({!start_a & first_a, !start_b & first_b}), .selected({first_a_next, first_b_next}));
  santrimsar_late_select #(.WIDTH(3)) last_select (
    .late(decisions), .high(capture_a || capture_b ? 3'b111 : last_decisions),
    .low(capture_a || capture_b ? 3'b000 : last_decisions), .selected(last_decisions_next));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      word_a <= 9'd0;
      word_b <= 9'd0;
      first_a <= 1'b0;
      first_b <= 1'b0;
      sampled_a <= 1'b0;
      sampled_b <= 1'b0;
      settled <= 1'b0;
      dout_upper <= 7'd0;
      last_decisions <= 3'd0;
      dvalid <= 1'b0;
    end else begin
      word_a <= word_a_next;
      word_b <= word_b_next;
      first_a <= first_a_next;
      first_b <= first_b_next;
      last_decisions <= last_decisions_next;
      dvalid <= capture_a || capture_b;
      // The first conversion of each DAC after calibration gives no code. It clears what the
      // threshold rounds left on the reference C-DAC and charges the VCM switch boosters.
      if (cal_done && phase == 3'd6)
        settled <= 1'b1;
      if (settled && phase == 3'd2)
        sampled_a <= 1'b1;
      if (settled && phase == 3'd6)
        sampled_b <= 1'b1;
      if (capture_a)
        dout_upper <= decode(first_a, word_a);
      else if (capture_b)
        dout_upper <= decode(first_b, word_b);
    end

endmodule

// One comparator's trim search. Each trim bit is set, given a clock to settle,
// and kept or cleared on a majority of the comparator's decisions. The votes
// stop once one side leads by LEAD, and at VOTES a plain majority decides, so a
// decision within the noise of its threshold takes more votes than a clear one.
// After bit 0 the closing test takes the next code up if bit 0 was kept, or the
// code itself if it was cleared, and falls back by one on a negative majority.
// One-vote mode takes a single decision everywhere.
//
// The decision arrives late in the clock. Every register that it moves has its
// next state computed for both values, and the flags that the two outcomes need
// are registered a vote ahead, so the decision only selects.
module santrimsar_search #(
  parameter int LEAD = 6,
  parameter int VOTES = 31
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       one_vote,
  input  logic       decision,
  input  logic [7:0] code,
  output logic       write_up,
  output logic       write_down,
  output logic [7:0] code_up,
  output logic [7:0] code_down,
  output logic       limit_up,
  output logic       limit_down,
  output logic       finished
);

  localparam logic signed [3:0] LEAD_LIMIT = 4'(LEAD);
  localparam logic [4:0] LAST_VOTE = 5'(VOTES - 1);

  logic              active, closing, done, last;
  logic [8:0]        trial;
  logic [4:0]        count;
  logic [7:0]        above, below;
  logic              at_limit_now, below_at_limit;
  logic signed [3:0] lead;
  logic              settling, near_top, near_bottom, ahead, ends;
  logic              voting;

  assign voting = active && !settling;

  // the two codes that this step can leave, and where each vote leads
  logic [7:0] kept_code, cleared_code;
  logic       finish_up, finish_down, kept_up, kept_down;

  assign kept_code = closing ? code : trial[0] ? above : code | trial[8:1];
  assign cleared_code = closing ? below : code & ~trial[7:0] | trial[8:1];
  assign finish_up = last || near_top;
  assign finish_down = last || near_bottom;
  assign kept_up = one_vote || !lead[3];
  assign kept_down = !one_vote && ahead;

  assign write_up = voting && finish_up;
  assign write_down = voting && finish_down;
  assign code_up = kept_up ? kept_code : cleared_code;
  assign code_down = kept_down ? kept_code : cleared_code;

  // range limit of the code after this clock, good in the closing test
  assign limit_up = write_up ? (kept_up ? at_limit_now : below_at_limit) : code == 8'd0 || code == 8'd255;
  assign limit_down = write_down ? (kept_down ? at_limit_now : below_at_limit) : code == 8'd0 || code == 8'd255;

  assign finished = done || ends;

  // next states for either vote
  logic              last_next, ends_settled;
  logic signed [3:0] lead_up, lead_down;
  logic [8:0]        vote_up, vote_down, quiet, state_next;

  assign last_next = one_vote || (voting ? count + 5'd1 : 5'd0) == LAST_VOTE;
  assign lead_up = lead + 4'sd1;
  assign lead_down = lead - 4'sd1;
  assign vote_up = {lead_up, finish_up, lead == LEAD_LIMIT - 4'sd2, 1'b0, lead >= 4'sd1,
                    closing && (finish_up || last_next)};
  assign vote_down = {lead_down, finish_down, 1'b0, lead == 4'sd2 - LEAD_LIMIT, lead >= 4'sd3,
                      closing && (finish_down || last_next)};

  // the closing vote ends the round at once where it is sure to be the last
  assign ends_settled = settling && active && !closing && trial[0] && one_vote;
  assign quiet = start ? 9'b0000_1_0000 : settling ? {4'sd0, 4'b0000, ends_settled}
                                                   : {lead, 5'b00000};

  santrimsar_late_select #(.WIDTH(9)) vote_select (
    .late({9{decision}}),
    .high(voting ? vote_up : quiet),
    .low(voting ? vote_down : quiet),
    .selected(state_next));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {lead, settling, near_top, near_bottom, ahead, ends} <= '0;
      active <= 1'b0;
      closing <= 1'b0;
      done <= 1'b0;
      last <= 1'b0;
      trial <= 9'd0;
      count <= 5'd0;
      above <= 8'd0;
      below <= 8'd0;
      at_limit_now <= 1'b0;
      below_at_limit <= 1'b0;
    end else begin
      {lead, settling, near_top, near_bottom, ahead, ends} <= state_next;
      last <= last_next;
      above <= code == 8'd255 ? code : code + 8'd1;
      below <= code == 8'd0 ? code : code - 8'd1;
      at_limit_now <= code == 8'd0 || code == 8'd255;
      below_at_limit <= code[7:1] == 7'd0;

      // bit 7 is set at reset and kept between rounds, so the first settling clock only shifts the trial bit in
      if (start) begin
        active <= 1'b1;
        closing <= 1'b0;
        done <= 1'b0;
        trial <= 9'h100;
      end else if (settling) begin
        trial <= trial >> 1;
        closing <= trial[0];
        count <= 5'd0;
        if (closing) begin
          active <= 1'b0;
          done <= 1'b1;
        end
      end else if (voting)
        count <= count + 5'd1;
    end

endmodule

// A decision that arrives late in the clock selects between two next states
// computed ahead. The module keeps its own hierarchy in synthesis, so the
// decision stays one gate level away from its register.
(* keep_hierarchy *)
module santrimsar_late_select #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] late,
  input  logic [WIDTH-1:0] high,
  input  logic [WIDTH-1:0] low,
  output logic [WIDTH-1:0] selected
);

  assign selected = late & high | ~late & low;

endmodule
