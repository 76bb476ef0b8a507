`timescale 1ns / 1ps

// levels in mV, differential and input-referred
module converter_model #(
  parameter real OFFSET_FB_MV = 0.0,
  parameter real OFFSET_LO_MV = 0.0,
  parameter real OFFSET_MID_MV = 0.0,
  parameter real OFFSET_HI_MV = 0.0,
  parameter real CYCLE1_LO_MV = 0.0,
  parameter real CYCLE1_HI_MV = 0.0,
  parameter real TRIM_STEP_MV = 0.5,
  parameter real TRIM_STEP_FB_MV = TRIM_STEP_MV,
  parameter real TRIM_STEP_LO_MV = TRIM_STEP_MV,
  parameter real TRIM_STEP_MID_MV = TRIM_STEP_MV,
  parameter real TRIM_STEP_HI_MV = TRIM_STEP_MV,
  parameter real NOISE_MV = 0.1,
  parameter real NOISE_FB_MV = NOISE_MV,
  parameter real NOISE_LO_MV = NOISE_MV,
  parameter real NOISE_MID_MV = NOISE_MV,
  parameter real NOISE_HI_MV = NOISE_MV,
  parameter real OFFSET_SIGMA_MV = 0.0,
  parameter int  WRONG_FB_CODE = -1,
  parameter int  WRONG_MID_CODE = -1,
  parameter int  SEED = 1
) (
  input  logic       clk,
  input  logic       smpa_n,
  input  logic       smpb_n,
  input  logic       owna_n,
  input  logic       ownb_n,
  input  logic [3:0] ptra_n,
  input  logic [3:0] ptrb_n,
  input  logic [4:1] rsel_n,
  input  logic       tsel_n,
  input  logic       hop_n,
  input  logic       cal_short,
  input  logic       calp,
  input  logic       caln,
  input  logic [7:0] tzfb,
  input  logic [7:0] tzlo,
  input  logic [7:0] tzmid,
  input  logic [7:0] tzhi,
  input  logic [7:0] tclo,
  input  logic [7:0] tchi,
  output logic       q_fb,
  output logic       q_lo,
  output logic       q_mid,
  output logic       q_hi
);

  localparam real LSB_MV = 3.125;
  localparam real RETIME_NS = 0.2;
  localparam real DECISION_NS = 0.8;
  localparam real TRIM_SETTLE_NS = 2.0;

  real vin_mv;

  // offsets, with a random part drawn once from the seed
  int  seed = SEED;
  real offset_fb_mv, offset_lo_mv, offset_mid_mv, offset_hi_mv, cycle1_lo_mv, cycle1_hi_mv;

  function automatic real drawn_mv();
    return OFFSET_SIGMA_MV * real'($dist_normal(seed, 0, 1000)) / 1000.0;
  endfunction

  initial begin
    offset_fb_mv = OFFSET_FB_MV + drawn_mv();
    offset_lo_mv = OFFSET_LO_MV + drawn_mv();
    offset_mid_mv = OFFSET_MID_MV + drawn_mv();
    offset_hi_mv = OFFSET_HI_MV + drawn_mv();
    cycle1_lo_mv = CYCLE1_LO_MV + drawn_mv();
    cycle1_hi_mv = CYCLE1_HI_MV + drawn_mv();
  end

  // clock block retiming
  logic       smpa, smpb, owna, ownb, tsel, hop;
  logic [3:0] ptra, ptrb;
  logic [4:1] rsel;

  initial begin
    {smpa, smpb, owna, ownb, tsel, hop} = '0;
    {ptra, ptrb, rsel} = '0;
    {q_fb, q_lo, q_mid, q_hi} = '0;
    vin_mv = 0.0;
  end

  always @(posedge clk) begin
    #(RETIME_NS);
    {smpa, smpb, owna, ownb, tsel, hop} <= {smpa_n, smpb_n, owna_n, ownb_n, tsel_n, hop_n};
    {ptra, ptrb, rsel} <= {ptra_n, ptrb_n, rsel_n};
  end

  // sampling and group latches
  real held_a, held_b, steps_a, steps_b;

  initial begin
    held_a = 0.0;
    held_b = 0.0;
    steps_a = 0.0;
    steps_b = 0.0;
  end

  always @(negedge smpa) held_a = vin_mv;
  always @(negedge smpb) held_b = vin_mv;

  function automatic real top_plate_a();
    return smpa ? vin_mv : held_a - steps_a;
  endfunction

  function automatic real top_plate_b();
    return smpb ? vin_mv : held_b - steps_b;
  endfunction

  // reference C-DAC: 200, 50, 12.5 and 3.125 mV
  function automatic real reference_mv();
    case (rsel)
      4'b0001: return 64.0 * LSB_MV;
      4'b0010: return 16.0 * LSB_MV;
      4'b0100: return 4.0 * LSB_MV;
      4'b1000: return LSB_MV;
      default: return 0.0;
    endcase
  endfunction

  // comparator thresholds: a higher trim code raises the threshold
  function automatic real trim_mv(input logic [7:0] code, input real step_mv);
    return (real'(code) - 128.0) * step_mv;
  endfunction

  function automatic real threshold_fb();
    return offset_fb_mv + trim_mv(tzfb, TRIM_STEP_FB_MV);
  endfunction

  function automatic real threshold_mid();
    return offset_mid_mv + trim_mv(tzmid, TRIM_STEP_MID_MV);
  endfunction

  // the outer pairs have another offset when their reference input sits at 200 mV
  function automatic real threshold_lo(input real reference);
    return offset_lo_mv + (reference > 100.0 ? cycle1_lo_mv : 0.0) +
           trim_mv(tsel ? tclo : tzlo, TRIM_STEP_LO_MV);
  endfunction

  function automatic real threshold_hi(input real reference);
    return offset_hi_mv + (reference > 100.0 ? cycle1_hi_mv : 0.0) +
           trim_mv(tsel ? tchi : tzhi, TRIM_STEP_HI_MV);
  endfunction

  // threshold of each search at a trim code, in the order tzfb, tzlo, tzmid, tzhi, tclo, tchi
  function automatic real search_mv(input int index, input logic [7:0] code);
    case (index)
      0: return offset_fb_mv + trim_mv(code, TRIM_STEP_FB_MV);
      1: return offset_lo_mv + trim_mv(code, TRIM_STEP_LO_MV);
      2: return offset_mid_mv + trim_mv(code, TRIM_STEP_MID_MV);
      3: return offset_hi_mv + trim_mv(code, TRIM_STEP_HI_MV);
      4: return offset_lo_mv + cycle1_lo_mv + trim_mv(code, TRIM_STEP_LO_MV);
      default: return offset_hi_mv + cycle1_hi_mv + trim_mv(code, TRIM_STEP_HI_MV);
    endcase
  endfunction

  // residual thresholds after calibration, at zero and at the cycle-1 threshold
  function automatic real residual_mv(input int index);
    case (index)
      0: return search_mv(0, tzfb);
      1: return search_mv(1, tzlo);
      2: return search_mv(2, tzmid);
      3: return search_mv(3, tzhi);
      4: return search_mv(4, tclo);
      default: return search_mv(5, tchi);
    endcase
  endfunction

  // trim settling: a decision within 2 ns of a code change is a coin toss
  real changed_fb, changed_lo, changed_mid, changed_hi;

  initial begin
    changed_fb = -100.0;
    changed_lo = -100.0;
    changed_mid = -100.0;
    changed_hi = -100.0;
  end

  // every decision on the first visit to a wrong code is inverted, as noise
  // can do next to a threshold
  int wrong_fb_visits = 0;
  int wrong_mid_visits = 0;

  always @(tzfb) if (tzfb == WRONG_FB_CODE) wrong_fb_visits++;
  always @(tzmid) if (tzmid == WRONG_MID_CODE) wrong_mid_visits++;

  always @(tzfb) changed_fb = $realtime;
  always @(tzlo, tclo, tsel) changed_lo = $realtime;
  always @(tzmid) changed_mid = $realtime;
  always @(tzhi, tchi, tsel) changed_hi = $realtime;

  function automatic logic decide(input real level_mv, input real threshold, input real changed,
                                  input real noise_mv);
    real noise;
    noise = noise_mv * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    if ($realtime - changed < TRIM_SETTLE_NS)
      return $dist_uniform(seed, 0, 1) == 1;
    return level_mv + noise > threshold;
  endfunction

  // every comparator fires at the falling edge
  real bus_mv, first_bit_mv, reference;
  logic fb, lo, mid, hi;
  logic [1:0] pair;

  always @(negedge clk) begin
    reference = reference_mv();
    if (cal_short) begin
      first_bit_mv = 0.0;
      bus_mv = 0.0;
      reference = 0.0;
    end else begin
      first_bit_mv = owna == ownb ? 0.0 : ownb ? top_plate_a() : top_plate_b();
      bus_mv = calp ? reference : caln ? -reference :
               owna == ownb ? 0.0 : owna ? top_plate_a() : top_plate_b();
    end

    fb = decide(first_bit_mv, threshold_fb(), changed_fb, NOISE_FB_MV);
    lo = decide(bus_mv + reference, threshold_lo(reference), changed_lo, NOISE_LO_MV);
    mid = decide(bus_mv, threshold_mid(), changed_mid, NOISE_MID_MV);
    hi = decide(bus_mv - reference, threshold_hi(reference), changed_hi, NOISE_HI_MV);
    if (wrong_fb_visits == 1 && tzfb == WRONG_FB_CODE && cal_short)
      fb = !fb;
    if (wrong_mid_visits == 1 && tzmid == WRONG_MID_CODE && cal_short)
      mid = !mid;
    q_fb <= #(DECISION_NS) fb;
    q_lo <= #(DECISION_NS) lo;
    q_mid <= #(DECISION_NS) mid;
    q_hi <= #(DECISION_NS) hi;

    // decoded groups: positive moves the residue down by the group's weight
    pair = {lo & mid | lo & hi | mid & hi, lo ^ mid ^ hi};
    steps_a = steps_a + group_steps(ptra, fb, pair);
    steps_b = steps_b + group_steps(ptrb, fb, pair);
  end

  always @(posedge smpa) steps_a = 0.0;
  always @(posedge smpb) steps_b = 0.0;

  function automatic real group_steps(input logic [3:0] pointer, input logic first_bit,
                                      input logic [1:0] pair);
    real weight;
    case (pointer)
      4'b0001: return (first_bit ? 128.0 : -128.0) * LSB_MV;
      4'b0010: weight = 32.0;
      4'b0100: weight = 8.0;
      4'b1000: weight = 2.0;
      default: return 0.0;
    endcase
    return ((pair[1] ? 2.0 : -2.0) + (pair[0] ? 1.0 : -1.0)) * weight * LSB_MV;
  endfunction

endmodule
