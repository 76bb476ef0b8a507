// The trim bench's controller and its input stimulus, in one d_cosim instance, because two Verilated
// libraries in one ngspice process share the symbols of their model classes. The stimulus runs
// successive-approximation searches on the bus and first-bit inputs of the comparator bank: untrimmed
// offsets while the controller is held in reset, then residual offsets and the outer comparators'
// threshold errors in every cycle after calibration. The controller runs its default calibration mode.
//
// d_cosim takes one input and one output vector, because vlnggen reorders separate ports.
module trim_bench (
  input  logic [5:0]   in,
  output logic [122:0] out
);

  logic [80:0] controls;
  logic        controller_reset_n;

  santrimsar_ctrl controller (
    .in  ({1'b0, in[5:2], controller_reset_n, in[0]}),
    .out (controls)
  );

  trim_stimulus stimulus (
    .clk           (in[0]),
    .reset_n       (in[1]),
    .q_fb          (in[2]),
    .q_lo          (in[3]),
    .q_mid         (in[4]),
    .q_hi          (in[5]),
    .cal_done      (controls[10]),
    .rsel_n        (controls[27:24]),
    .bus_code      (out[92:81]),
    .first_code    (out[104:93]),
    .drive         (out[105]),
    .bus_low_cm    (out[106]),
    .first_low_cm  (out[107]),
    .follow_upper  (out[108]),
    .follow_lower  (out[109]),
    .suppress_next (out[110]),
    .force_trim    (out[111]),
    .hop_next      (out[112]),
    .controller_reset_n (controller_reset_n),
    .bus_search    (out[117:113]),
    .first_search  (out[121:118]),
    .finished      (out[122])
  );

  assign out[80:0] = controls;

endmodule

module trim_stimulus (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        q_fb,
  input  logic        q_lo,
  input  logic        q_mid,
  input  logic        q_hi,
  input  logic        cal_done,
  input  logic [4:1]  rsel_n,
  output logic [11:0] bus_code,
  output logic [11:0] first_code,
  output logic        drive,
  output logic        bus_low_cm,
  output logic        first_low_cm,
  output logic        follow_upper,
  output logic        follow_lower,
  output logic        suppress_next,
  output logic        force_trim,
  output logic        hop_next,
  output logic        controller_reset_n,
  output logic [4:0]  bus_search,
  output logic [3:0]  first_search,
  output logic        finished
);

  // codes count 25 uV at the comparator input
  localparam logic [11:0] WIDE_STEP = 12'd1024;
  localparam logic [11:0] NARROW_STEP = 12'd128;
  localparam int WIDE_DECISIONS = 7;
  localparam int NARROW_DECISIONS = 6;
  localparam int FRAMES = 4 * NARROW_DECISIONS;
  localparam int SETTLE_CLOCKS = 4;

  // bus searches
  localparam logic [4:0] NONE = 5'd0;
  localparam logic [4:0] MID_UNTRIMMED = 5'd1, HI_UNTRIMMED = 5'd2, LO_UNTRIMMED = 5'd3;
  localparam logic [4:0] MID_FORCED = 5'd4, HI_FORCED = 5'd5, LO_FORCED = 5'd6;
  localparam logic [4:0] HI_CYCLE1 = 5'd7, LO_CYCLE1 = 5'd8, HI_CYCLE1_LOW = 5'd9, LO_CYCLE1_LOW = 5'd10;
  localparam logic [4:0] HI_CYCLE2 = 5'd11, LO_CYCLE2 = 5'd12, MID_ZERO = 5'd13, MID_ZERO_LOW = 5'd14;
  localparam logic [4:0] HI_CYCLE3 = 5'd15, LO_CYCLE3 = 5'd16, HI_ZERO = 5'd17, LO_ZERO = 5'd18;
  localparam logic [4:0] HI_CYCLE4 = 5'd19, LO_CYCLE4 = 5'd20, HI_ZERO_LOW = 5'd21, LO_ZERO_LOW = 5'd22;

  // first-bit searches
  localparam logic [3:0] FIRST_NONE = 4'd0, FIRST_UNTRIMMED = 4'd1, FIRST_FORCED = 4'd2;
  localparam logic [3:0] FIRST_ZERO = 4'd3, FIRST_ZERO_LOW = 4'd4;

  typedef enum logic [2:0] {UNTRIMMED, CALIBRATING, SETTLING, TRIMMED, FINISHED} stage_t;

  // search of each cycle's clock after calibration, four in turn, NARROW_DECISIONS frames each
  function automatic logic [4:0] trimmed_search(input int cycle, input int frame);
    if (cycle < 1 || cycle > 4)
      return NONE;
    if (frame < 0 || frame >= FRAMES)
      return NONE;
    case ({3'(cycle), 2'(frame / NARROW_DECISIONS)})
      {3'd1, 2'd0}: return HI_CYCLE1;
      {3'd1, 2'd1}: return LO_CYCLE1;
      {3'd1, 2'd2}: return HI_CYCLE1_LOW;
      {3'd1, 2'd3}: return LO_CYCLE1_LOW;
      {3'd2, 2'd0}: return HI_CYCLE2;
      {3'd2, 2'd1}: return LO_CYCLE2;
      {3'd2, 2'd2}: return MID_ZERO;
      {3'd2, 2'd3}: return MID_ZERO_LOW;
      {3'd3, 2'd0}: return HI_CYCLE3;
      {3'd3, 2'd1}: return LO_CYCLE3;
      {3'd3, 2'd2}: return HI_ZERO;
      {3'd3, 2'd3}: return LO_ZERO;
      {3'd4, 2'd0}: return HI_CYCLE4;
      {3'd4, 2'd1}: return LO_CYCLE4;
      {3'd4, 2'd2}: return HI_ZERO_LOW;
      {3'd4, 2'd3}: return LO_ZERO_LOW;
      default: return NONE;
    endcase
  endfunction

  function automatic logic decision(input logic [4:0] search);
    case (search)
      MID_UNTRIMMED, MID_FORCED, MID_ZERO, MID_ZERO_LOW: return q_mid;
      HI_UNTRIMMED, HI_FORCED, HI_CYCLE1, HI_CYCLE1_LOW, HI_CYCLE2, HI_CYCLE3, HI_CYCLE4,
      HI_ZERO, HI_ZERO_LOW: return q_hi;
      LO_UNTRIMMED, LO_FORCED, LO_CYCLE1, LO_CYCLE1_LOW, LO_CYCLE2, LO_CYCLE3, LO_CYCLE4,
      LO_ZERO, LO_ZERO_LOW: return q_lo;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic is_upper(input logic [4:0] search);
    case (search)
      HI_CYCLE1, HI_CYCLE1_LOW, HI_CYCLE2, HI_CYCLE3, HI_CYCLE4: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic is_lower(input logic [4:0] search);
    case (search)
      LO_CYCLE1, LO_CYCLE1_LOW, LO_CYCLE2, LO_CYCLE3, LO_CYCLE4: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic at_low_cm(input logic [4:0] search);
    case (search)
      HI_CYCLE1_LOW, LO_CYCLE1_LOW, HI_CYCLE2, LO_CYCLE2, HI_CYCLE3, LO_CYCLE3, HI_CYCLE4, LO_CYCLE4,
      MID_ZERO_LOW, HI_ZERO_LOW, LO_ZERO_LOW: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // the reference C-DAC must sit at VCM for a zero-offset search of an outer comparator
  function automatic logic needs_zero_reference(input logic [4:0] search);
    case (search)
      HI_ZERO, LO_ZERO, HI_ZERO_LOW, LO_ZERO_LOW: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic int cycle_of(input logic [4:1] select_n);
    for (int cycle = 1; cycle <= 4; cycle++)
      if (select_n[cycle])
        return cycle;
    return 0;
  endfunction

  function automatic logic [11:0] clipped(input logic signed [12:0] level);
    if (level > 13'sd2047)
      return 12'h7ff;
    if (level < -13'sd2048)
      return 12'h800;
    return level[11:0];
  endfunction

  stage_t     stage;
  int         clock_count;
  int         frame;
  logic [2:0] previous_cycle;
  logic [4:0] previous_bus;
  logic [3:0] previous_first;

  // one successive-approximation search for each cycle's clock (lane 0 before calibration) and one for
  // the first-bit comparator
  logic signed [12:0] bus_level [0:4];
  logic [11:0]        bus_step [0:4];
  logic signed [12:0] first_level;
  logic [11:0]        first_step;
  logic signed [12:0] untrimmed_level [0:3];

  // untrimmed stage: a settling clock, three bus searches at code 128, a settling clock for the forced
  // code and three bus searches at it; the first-bit comparator searches beside the first of each three
  localparam int UNTRIMMED_CLOCKS = 6 * WIDE_DECISIONS + 2;

  function automatic logic [4:0] untrimmed_search(input int count);
    if (count >= 1 && count <= 3 * WIDE_DECISIONS)
      return 5'((count - 1) / WIDE_DECISIONS + 1);
    if (count >= 3 * WIDE_DECISIONS + 2 && count < UNTRIMMED_CLOCKS)
      return 5'((count - 2) / WIDE_DECISIONS + 1);
    return NONE;
  endfunction

  function automatic logic [3:0] untrimmed_first(input int count);
    if (count >= 1 && count <= WIDE_DECISIONS)
      return FIRST_UNTRIMMED;
    if (count >= 3 * WIDE_DECISIONS + 2 && count < 4 * WIDE_DECISIONS + 2)
      return FIRST_FORCED;
    return FIRST_NONE;
  endfunction

  // comparator of an untrimmed or forced search: 0 first-bit, 1 middle, 2 upper, 3 lower
  function automatic int untrimmed_index(input logic [4:0] search);
    return search >= MID_FORCED ? int'(search) - 3 : int'(search);
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      stage <= UNTRIMMED;
      clock_count <= 0;
      frame <= 0;
      previous_cycle <= 3'd0;
      previous_bus <= NONE;
      previous_first <= FIRST_NONE;
      for (int lane = 0; lane <= 4; lane++) begin
        bus_level[lane] <= '0;
        bus_step[lane] <= WIDE_STEP;
      end
      first_level <= '0;
      first_step <= WIDE_STEP;
      for (int index = 0; index < 4; index++)
        untrimmed_level[index] <= '0;
      bus_code <= '0;
      first_code <= '0;
      {drive, bus_low_cm, first_low_cm, follow_upper, follow_lower} <= '0;
      {suppress_next, force_trim, hop_next} <= '0;
      controller_reset_n <= 1'b0;
      bus_search <= NONE;
      first_search <= FIRST_NONE;
      finished <= 1'b0;
    end else begin
      logic [4:0]         bus_now, bus_following;
      logic [3:0]         first_now;
      logic [2:0]         lane;
      int                 cycle, frame_now, following_cycle, following_frame;
      logic signed [12:0] level [0:4];
      logic [11:0]        step [0:4];
      logic signed [12:0] first;
      logic [11:0]        first_size;

      for (int index = 0; index <= 4; index++) begin
        level[index] = bus_level[index];
        step[index] = bus_step[index];
      end
      first = first_level;
      first_size = first_step;

      // the last latch's decisions belong to the searches that owned the last clock, and a positive
      // decision means the input was above the threshold
      if (previous_bus != NONE) begin
        level[previous_cycle] = decision(previous_bus) ? level[previous_cycle] - 13'(step[previous_cycle])
                                                       : level[previous_cycle] + 13'(step[previous_cycle]);
        step[previous_cycle] = step[previous_cycle] >> 1;
      end
      if (previous_first != FIRST_NONE) begin
        first = q_fb ? first - 13'(first_size) : first + 13'(first_size);
        first_size = first_size >> 1;
      end

      bus_now = NONE;
      bus_following = NONE;
      first_now = FIRST_NONE;
      cycle = 0;
      frame_now = frame;

      case (stage)
        UNTRIMMED: begin
          bus_now = untrimmed_search(clock_count + 1);
          first_now = untrimmed_first(clock_count + 1);

          // each finished search keeps its last level, and a forced-code search starts from it
          if (previous_bus != NONE && bus_now != previous_bus)
            untrimmed_level[untrimmed_index(previous_bus)] <= level[0];
          if (previous_first != FIRST_NONE && first_now != previous_first)
            untrimmed_level[0] <= first;
          if (bus_now != NONE && bus_now != previous_bus) begin
            level[0] = bus_now >= MID_FORCED ? untrimmed_level[untrimmed_index(bus_now)] : '0;
            step[0] = WIDE_STEP;
          end
          if (first_now != FIRST_NONE && first_now != previous_first) begin
            first = first_now == FIRST_FORCED ? untrimmed_level[0] : '0;
            first_size = WIDE_STEP;
          end

          drive <= clock_count + 1 < UNTRIMMED_CLOCKS;
          force_trim <= clock_count + 1 > 3 * WIDE_DECISIONS && clock_count + 1 < UNTRIMMED_CLOCKS;
          hop_next <= 1'b1;
          controller_reset_n <= clock_count + 1 >= UNTRIMMED_CLOCKS;
          if (clock_count + 1 >= UNTRIMMED_CLOCKS)
            stage <= CALIBRATING;
          clock_count <= clock_count + 1;
        end

        CALIBRATING: begin
          drive <= 1'b0;
          hop_next <= 1'b0;
          if (cal_done) begin
            stage <= SETTLING;
            clock_count <= 0;
          end
        end

        SETTLING: begin
          // a frame clears what the threshold rounds left on the reference C-DAC
          drive <= 1'b1;
          clock_count <= clock_count + 1;
          if (clock_count + 1 >= SETTLE_CLOCKS && cycle_of(rsel_n) == 4) begin
            stage <= TRIMMED;
            frame <= -1;
            clock_count <= 0;
            bus_following = trimmed_search(1, 0);
          end
        end

        TRIMMED: begin
          cycle = cycle_of(rsel_n);
          if (cycle == 1)
            frame_now = frame + 1;
          frame <= frame_now;
          bus_now = trimmed_search(cycle, frame_now);

          // every search of a cycle's clock starts afresh at its first frame
          if (bus_now != NONE && frame_now % NARROW_DECISIONS == 0) begin
            level[cycle] = '0;
            step[cycle] = NARROW_STEP;
          end

          first_now = clock_count < NARROW_DECISIONS ? FIRST_ZERO :
                      clock_count < 2 * NARROW_DECISIONS ? FIRST_ZERO_LOW : FIRST_NONE;
          if (clock_count % NARROW_DECISIONS == 0 && first_now != FIRST_NONE) begin
            first = '0;
            first_size = NARROW_STEP;
          end
          clock_count <= clock_count + 1;

          following_cycle = cycle == 4 ? 1 : cycle + 1;
          following_frame = following_cycle == 1 ? frame_now + 1 : frame_now;
          bus_following = trimmed_search(following_cycle, following_frame);
          if (frame_now >= FRAMES) begin
            stage <= FINISHED;
            clock_count <= 0;
          end
        end

        // the deck stops on this flag, two clocks after the last decision has been held
        default: begin
          drive <= 1'b1;
          clock_count <= clock_count + 1;
          finished <= clock_count >= 2;
        end
      endcase

      // a zero-offset search holds the reference select of its clock off, retimed like the controller's
      suppress_next <= needs_zero_reference(bus_following);

      lane = stage == TRIMMED ? 3'(cycle) : 3'd0;
      bus_code <= bus_now == NONE ? 12'd0 : clipped(level[lane]);
      first_code <= first_now == FIRST_NONE ? 12'd0 : clipped(first);
      bus_low_cm <= at_low_cm(bus_now);
      first_low_cm <= first_now == FIRST_ZERO_LOW;
      follow_upper <= is_upper(bus_now);
      follow_lower <= is_lower(bus_now);
      bus_search <= bus_now;
      first_search <= first_now;

      for (int index = 0; index <= 4; index++) begin
        bus_level[index] <= level[index];
        bus_step[index] <= step[index];
      end
      first_level <= first;
      first_step <= first_size;
      previous_bus <= bus_now;
      previous_first <= first_now;
      previous_cycle <= lane;
    end

endmodule
