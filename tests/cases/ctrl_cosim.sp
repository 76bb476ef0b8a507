SANTRIMSAR controller under d_cosim, load and toggle check

* stuck decisions: the first-bit and upper comparators always positive, the
* lower always negative, the middle one alternating
* a second reset at 2400 ns repeats the calibration with one vote everywhere
vclk clk 0 pulse(0 1.8 0 0.1n 0.1n 2.4n 5n)
* The second release falls between clock edges. Released 0.1 ns after an edge, as the first is, it was
* taken one clock early under d_cosim at this time, whatever the controller.
vrst rst_n 0 pwl(0 0 20n 0 20.1n 1.8 2400n 1.8 2400.1n 0 2422.5n 0 2422.6n 1.8)
vmode cal_fast 0 pwl(0 0 2405n 0 2405.1n 1.8)
vfb q_fb 0 1.8
vlo q_lo 0 0
vmid q_mid 0 pulse(0 1.8 3n 0.1n 0.1n 4.9n 10n)
vhi q_hi 0 1.8

abridge_in [clk rst_n q_fb q_lo q_mid q_hi cal_fast]
+ [clk_d rst_n_d q_fb_d q_lo_d q_mid_d q_hi_d cal_fast_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* element 0 of each d_cosim vector is its msb: in[6] first, out[80] first
actrl [cal_fast_d q_hi_d q_mid_d q_lo_d q_fb_d rst_n_d clk_d]
+ [tchi7_d tchi6_d tchi5_d tchi4_d tchi3_d tchi2_d tchi1_d tchi0_d tclo7_d tclo6_d tclo5_d tclo4_d
+ tclo3_d tclo2_d tclo1_d tclo0_d tzhi7_d tzhi6_d tzhi5_d tzhi4_d tzhi3_d tzhi2_d tzhi1_d tzhi0_d
+ tzmid7_d tzmid6_d tzmid5_d tzmid4_d tzmid3_d tzmid2_d tzmid1_d tzmid0_d tzlo7_d tzlo6_d tzlo5_d
+ tzlo4_d tzlo3_d tzlo2_d tzlo1_d tzlo0_d tzfb7_d tzfb6_d tzfb5_d tzfb4_d tzfb3_d tzfb2_d tzfb1_d
+ tzfb0_d caln_d calp_d cal_short_d hop_n_d tsel_n_d rsel4_n_d rsel3_n_d rsel2_n_d rsel1_n_d ptrb3_n_d
+ ptrb2_n_d ptrb1_n_d ptrb0_n_d ptra3_n_d ptra2_n_d ptra1_n_d ptra0_n_d ownb_n_d owna_n_d smpb_n_d
+ smpa_n_d cal_range_d cal_done_d dvalid_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d] santrimsar_ctrl
.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n

abridge_out
+ [tchi7_d tchi6_d tchi5_d tchi4_d tchi3_d tchi2_d tchi1_d tchi0_d tclo7_d tclo6_d tclo5_d tclo4_d
+ tclo3_d tclo2_d tclo1_d tclo0_d tzhi7_d tzhi6_d tzhi5_d tzhi4_d tzhi3_d tzhi2_d tzhi1_d tzhi0_d
+ tzmid7_d tzmid6_d tzmid5_d tzmid4_d tzmid3_d tzmid2_d tzmid1_d tzmid0_d tzlo7_d tzlo6_d tzlo5_d
+ tzlo4_d tzlo3_d tzlo2_d tzlo1_d tzlo0_d tzfb7_d tzfb6_d tzfb5_d tzfb4_d tzfb3_d tzfb2_d tzfb1_d
+ tzfb0_d caln_d calp_d cal_short_d hop_n_d tsel_n_d rsel4_n_d rsel3_n_d rsel2_n_d rsel1_n_d ptrb3_n_d
+ ptrb2_n_d ptrb1_n_d ptrb0_n_d ptra3_n_d ptra2_n_d ptra1_n_d ptra0_n_d ownb_n_d owna_n_d smpb_n_d
+ smpa_n_d cal_range_d cal_done_d dvalid_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d]
+ [tchi7 tchi6 tchi5 tchi4 tchi3 tchi2 tchi1 tchi0 tclo7 tclo6 tclo5 tclo4 tclo3 tclo2 tclo1 tclo0
+ tzhi7 tzhi6 tzhi5 tzhi4 tzhi3 tzhi2 tzhi1 tzhi0 tzmid7 tzmid6 tzmid5 tzmid4 tzmid3 tzmid2 tzmid1
+ tzmid0 tzlo7 tzlo6 tzlo5 tzlo4 tzlo3 tzlo2 tzlo1 tzlo0 tzfb7 tzfb6 tzfb5 tzfb4 tzfb3 tzfb2 tzfb1
+ tzfb0 caln calp cal_short hop_n tsel_n rsel4_n rsel3_n rsel2_n rsel1_n ptrb3_n ptrb2_n ptrb1_n
+ ptrb0_n ptra3_n ptra2_n ptra1_n ptra0_n ownb_n owna_n smpb_n smpa_n cal_range cal_done dvalid
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
.control
set num_threads=1
save clk rst_n cal_fast cal_done cal_range cal_short calp caln hop_n smpa_n dvalid tzfb7 tzfb0
+ tzlo7 tzlo0 tzhi7 tzhi0 tchi7 tchi0 tclo7 tclo0
tran 20p 2900n

meas tran t_done when v(cal_done)=0.9 rise=1
meas tran t_fast_done when v(cal_done)=0.9 rise=2
meas tran t_short_off when v(cal_short)=0.9 fall=1
meas tran t_calp when v(calp)=0.9 rise=1
meas tran t_caln when v(caln)=0.9 rise=1
meas tran t_smpa_first when v(smpa_n)=0.9 rise=1
meas tran t_smpa_next when v(smpa_n)=0.9 rise=2
meas tran t_dvalid when v(dvalid)=0.9 rise=1
meas tran v_range find v(cal_range) at=2390n
meas tran v_tzfb7 find v(tzfb7) at=2390n
meas tran v_tzfb0 find v(tzfb0) at=2390n
meas tran v_tzlo7 find v(tzlo7) at=2390n
meas tran v_tzhi0 find v(tzhi0) at=2390n
meas tran v_tchi0 find v(tchi0) at=2390n
meas tran v_tclo7 find v(tclo7) at=2390n
meas tran v_reset_tzfb0 find v(tzfb0) at=2415n
meas tran v_fast_range find v(cal_range) at=2890n
meas tran v_fast_tzfb0 find v(tzfb0) at=2890n
meas tran v_fast_tzlo7 find v(tzlo7) at=2890n
meas tran v_fast_tzhi0 find v(tzhi0) at=2890n
meas tran v_fast_tchi0 find v(tchi0) at=2890n
meas tran v_fast_tclo7 find v(tclo7) at=2890n

* clocks count from the edges at 20.05 and 2420.05 ns, the controller adds 1.5 ns and the bridge edge 0.06 ns
let done_ns = t_done * 1e9
let clocks_to_done = (done_ns - 1.56 - 20.1) / 5
let fast_done_ns = t_fast_done * 1e9
let clocks_to_fast_done = (fast_done_ns - 1.56 - 2420.1) / 5
let frame_ns = (t_smpa_next - t_smpa_first) * 1e9
let round2_ns = t_calp * 1e9
let round3_ns = t_caln * 1e9
let dvalid_ns = t_dvalid * 1e9

* The stuck decisions must give 255, 0, 255, 255 and 0 with the range flag set after both
* calibrations, and the one-vote calibration must end 362 clocks sooner after its reset, because
* the alternating middle comparator takes all 31 votes on every step of the default search.
let failures = 0
if abs(frame_ns - 40) > 0.1
  let failures = failures + 1
end
if v_range < 1.7 | v_tzfb7 < 1.7 | v_tzfb0 < 1.7 | v_tzlo7 > 0.1
  let failures = failures + 1
end
if v_tzhi0 < 1.7 | v_tchi0 < 1.7 | v_tclo7 > 0.1
  let failures = failures + 1
end
if v_reset_tzfb0 > 0.1
  let failures = failures + 1
end
if v_fast_range < 1.7 | v_fast_tzfb0 < 1.7 | v_fast_tzlo7 > 0.1
  let failures = failures + 1
end
if v_fast_tzhi0 < 1.7 | v_fast_tchi0 < 1.7 | v_fast_tclo7 > 0.1
  let failures = failures + 1
end
if abs(done_ns - 20.1 - (fast_done_ns - 2420.1) - 1810) > 0.1
  let failures = failures + 1
end
if t_dvalid < t_done | t_short_off > t_calp
  let failures = failures + 1
end

echo "cal_done_ns = $&done_ns"
echo "clocks_to_cal_done = $&clocks_to_done"
echo "one_vote_cal_done_ns = $&fast_done_ns"
echo "clocks_to_one_vote_cal_done = $&clocks_to_fast_done"
echo "round2_start_ns = $&round2_ns"
echo "round3_start_ns = $&round3_ns"
echo "frame_ns = $&frame_ns"
echo "first_dvalid_ns = $&dvalid_ns"
echo "cosim_failures = $&failures"
.endc
.end
