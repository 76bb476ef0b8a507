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

  // a bit is kept on one positive decision, or on four of seven
  function automatic logic kept(input logic       single,
                               input logic [2:0] votes,
                               input logic       positive);
    return single ? positive : votes[2] | (&votes[1:0] & positive);
  endfunction

  // After bit 0 the closing test takes the next code up if bit 0 was kept, or
  // the code itself if it was cleared, and falls back by one on a negative
  // majority. The tested code stops at 255 and the result at 0. Both
  // neighbours come from a register loaded in the settling clock, so no carry
  // reaches a late select.
  function automatic logic [7:0] neighbour_of(input logic [7:0] code, input logic testing);
    if (testing)
      return code == 8'd0 ? code : code - 8'd1;
    return code == 8'd255 ? code : code + 8'd1;
  endfunction

  // The trial bit takes the decision and the next one down is set. After bit
  // 0 the neighbour is tested, and then either kept or replaced by it.
  function automatic logic [7:0] next_code(input logic [7:0] code,
                                           input logic       load,
                                           input logic [7:0] trial,
                                           input logic       testing,
                                           input logic       single,
                                           input logic [2:0] votes,
                                           input logic [7:0] neighbour,
                                           input logic       positive);
    logic [7:0] if_kept, if_cleared;
    if_kept = testing ? code : trial[0] ? neighbour : code | trial >> 1;
    if_cleared = testing ? neighbour : code & ~trial | trial >> 1;
    return !load ? code : kept(single, votes, positive) ? if_kept : if_cleared;
  endfunction

  function automatic logic [2:0] next_votes(input logic [2:0] votes,
                                            input logic       clear,
                                            input logic       count,
                                            input logic       positive);
    return clear ? 3'd0 : votes + {2'b00, count & positive};
  endfunction

  function automatic logic at_limit(input logic [7:0] code);
    return code == 8'd0 || code == 8'd255;
  endfunction

  // calibration state
  logic [3:0] wait_count;
  logic [1:0] round;
  logic       preamble;
  logic [1:0] settle;
  logic [7:0] trial;
  logic [2:0] step;
  logic       one_vote, single, closing;
  logic [2:0] votes_fb, votes_lo, votes_mid, votes_hi;
  logic       final_test, last_step, finishing, counting, deciding, stepping, ending;

  // a single decision comes on the clock after the settling one, a majority
  // on the seventh after it
  assign last_step = single ? step == 3'd1 : step == 3'd7;
  assign final_test = closing && round == LOWER_ROUND;

  // what the next clock does with the decisions, registered a clock ahead
  // from the stepping branch below, the only one that leads to a vote
  assign stepping = !(cal_done || finishing) && round != 2'd0 && !preamble && !last_step;
  assign ending = single ? step == 3'd0 : step == 3'd6;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      counting <= 1'b0;
      deciding <= 1'b0;
      finishing <= 1'b0;
    end else begin
      counting <= stepping && !single && step <= 3'd5;
      deciding <= stepping && ending && !final_test;
      finishing <= stepping && ending && final_test;
    end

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
      trial <= 8'h00;
      step <= 3'd0;
      one_vote <= 1'b0;
      single <= 1'b0;
      closing <= 1'b0;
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
      if (settle == 2'd0) begin
        preamble <= 1'b0;
        trial <= 8'h80;
        step <= 3'd0;
        single <= 1'b1;
        closing <= 1'b0;
      end
    end else if (!last_step) begin

      // the first clock after a code change only settles the trim
      step <= step + 3'd1;
    end else if (!closing) begin

      // decide the bit and try the next one, or the neighbouring code after bit 0
      step <= 3'd0;
      trial <= trial >> 1;
      single <= one_vote || |trial[7:4];
      closing <= trial[0];
    end else begin

      // next round: bus tied to the reference at the cycle-1 threshold
      step <= 3'd0;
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

  // decision-fed calibration registers
  //
  // A decision arrives late in the clock, so every register it feeds has its
  // next state computed for both values, and the decision only selects.
  logic       load_tz, load_tchi, load_tclo;
  logic [2:0] votes_fb_next, votes_lo_next, votes_mid_next, votes_hi_next;
  logic [7:0] tzfb_next, tzlo_next, tzmid_next, tzhi_next, tchi_next, tclo_next;
  logic [7:0] neighbour_fb, neighbour_lo, neighbour_mid, neighbour_hi;
  logic       cal_range_next;

  assign load_tz = deciding && round == ZERO_ROUND;
  assign load_tchi = deciding && round == UPPER_ROUND;
  assign load_tclo = deciding && round == LOWER_ROUND || finishing;

  // neighbouring codes
  always_ff @(posedge clk or posedge reset)
    if (reset)
      {neighbour_fb, neighbour_lo, neighbour_mid, neighbour_hi} <= '0;
    else begin
      neighbour_fb <= neighbour_of(tzfb, closing);
      neighbour_lo <= neighbour_of(round == LOWER_ROUND ? tclo : tzlo, closing);
      neighbour_mid <= neighbour_of(tzmid, closing);
      neighbour_hi <= neighbour_of(round == UPPER_ROUND ? tchi : tzhi, closing);
    end

  santrimsar_late_select #(.WIDTH(3)) votes_fb_select (
    .late({3{q_fb}}), .high(next_votes(votes_fb, deciding, counting, 1'b1)),
    .low(next_votes(votes_fb, deciding, counting, 1'b0)), .selected(votes_fb_next));
  santrimsar_late_select #(.WIDTH(3)) votes_lo_select (
    .late({3{q_lo}}), .high(next_votes(votes_lo, deciding, counting, 1'b1)),
    .low(next_votes(votes_lo, deciding, counting, 1'b0)), .selected(votes_lo_next));
  santrimsar_late_select #(.WIDTH(3)) votes_mid_select (
    .late({3{q_mid}}), .high(next_votes(votes_mid, deciding, counting, 1'b1)),
    .low(next_votes(votes_mid, deciding, counting, 1'b0)), .selected(votes_mid_next));
  santrimsar_late_select #(.WIDTH(3)) votes_hi_select (
    .late({3{q_hi}}), .high(next_votes(votes_hi, deciding, counting, 1'b1)),
    .low(next_votes(votes_hi, deciding, counting, 1'b0)), .selected(votes_hi_next));

  santrimsar_late_select #(.WIDTH(8)) tzfb_select (
    .late({8{q_fb}}),
    .high(next_code(tzfb, load_tz, trial, closing, single, votes_fb, neighbour_fb, 1'b1)),
    .low(next_code(tzfb, load_tz, trial, closing, single, votes_fb, neighbour_fb, 1'b0)),
    .selected(tzfb_next));
  santrimsar_late_select #(.WIDTH(8)) tzlo_select (
    .late({8{q_lo}}),
    .high(next_code(tzlo, load_tz, trial, closing, single, votes_lo, neighbour_lo, 1'b1)),
    .low(next_code(tzlo, load_tz, trial, closing, single, votes_lo, neighbour_lo, 1'b0)),
    .selected(tzlo_next));
  santrimsar_late_select #(.WIDTH(8)) tzmid_select (
    .late({8{q_mid}}),
    .high(next_code(tzmid, load_tz, trial, closing, single, votes_mid, neighbour_mid, 1'b1)),
    .low(next_code(tzmid, load_tz, trial, closing, single, votes_mid, neighbour_mid, 1'b0)),
    .selected(tzmid_next));
  santrimsar_late_select #(.WIDTH(8)) tzhi_select (
    .late({8{q_hi}}),
    .high(next_code(tzhi, load_tz, trial, closing, single, votes_hi, neighbour_hi, 1'b1)),
    .low(next_code(tzhi, load_tz, trial, closing, single, votes_hi, neighbour_hi, 1'b0)),
    .selected(tzhi_next));
  santrimsar_late_select #(.WIDTH(8)) tchi_select (
    .late({8{q_hi}}),
    .high(next_code(tchi, load_tchi, trial, closing, single, votes_hi, neighbour_hi, 1'b1)),
    .low(next_code(tchi, load_tchi, trial, closing, single, votes_hi, neighbour_hi, 1'b0)),
    .selected(tchi_next));
  santrimsar_late_select #(.WIDTH(8)) tclo_select (
    .late({8{q_lo}}),
    .high(next_code(tclo, load_tclo, trial, closing, single, votes_lo, neighbour_lo, 1'b1)),
    .low(next_code(tclo, load_tclo, trial, closing, single, votes_lo, neighbour_lo, 1'b0)),
    .selected(tclo_next));

  // Calibration finishes on the closing test of tclo. The limit flags are
  // registered in its settling clock, when every other code is final.
  logic settled_at_limit, tested_at_limit, below_at_limit;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      settled_at_limit <= 1'b0;
      tested_at_limit <= 1'b0;
      below_at_limit <= 1'b0;
    end else begin
      settled_at_limit <= at_limit(tzfb) || at_limit(tzlo) || at_limit(tzmid) ||
                          at_limit(tzhi) || at_limit(tchi);
      tested_at_limit <= at_limit(tclo);
      below_at_limit <= at_limit(neighbour_of(tclo, 1'b1));
    end

  santrimsar_late_select #(.WIDTH(1)) cal_range_select (
    .late(q_lo),
    .high(finishing ? settled_at_limit ||
                      (kept(single, votes_lo, 1'b1) ? tested_at_limit : below_at_limit)
                    : cal_range),
    .low(finishing ? settled_at_limit ||
                     (kept(single, votes_lo, 1'b0) ? tested_at_limit : below_at_limit)
                   : cal_range),
    .selected(cal_range_next));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      {votes_fb, votes_lo, votes_mid, votes_hi} <= '0;
      {tzfb, tzlo, tzmid, tzhi, tclo, tchi} <= {6{MID_CODE}};
      cal_range <= 1'b0;
    end else begin
      {votes_fb, votes_lo, votes_mid, votes_hi} <=
        {votes_fb_next, votes_lo_next, votes_mid_next, votes_hi_next};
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
