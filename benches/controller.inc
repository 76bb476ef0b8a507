* controller under d_cosim, with its bridges
* Element 0 of each d_cosim vector is its msb, so the lists run from in[6] and out[80] down.
* The deck gives the d_cosim model santrimsar_ctrl, because only the deck sees the project root.
* The deck also drives cal_fast (CAL_FAST), high for one decision at every step of the trim search
* and low for the majority votes of the default calibration.
abridge_in [clk rst_n q_fb q_lo q_mid q_hi cal_fast]
+ [clk_d rst_n_d q_fb_d q_lo_d q_mid_d q_hi_d cal_fast_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

actrl [cal_fast_d q_hi_d q_mid_d q_lo_d q_fb_d rst_n_d clk_d]
+ [tchi7_d tchi6_d tchi5_d tchi4_d tchi3_d tchi2_d tchi1_d tchi0_d tclo7_d tclo6_d tclo5_d tclo4_d
+ tclo3_d tclo2_d tclo1_d tclo0_d tzhi7_d tzhi6_d tzhi5_d tzhi4_d tzhi3_d tzhi2_d tzhi1_d tzhi0_d
+ tzmid7_d tzmid6_d tzmid5_d tzmid4_d tzmid3_d tzmid2_d tzmid1_d tzmid0_d tzlo7_d tzlo6_d tzlo5_d
+ tzlo4_d tzlo3_d tzlo2_d tzlo1_d tzlo0_d tzfb7_d tzfb6_d tzfb5_d tzfb4_d tzfb3_d tzfb2_d tzfb1_d
+ tzfb0_d caln_d calp_d cal_short_d hop_n_d tsel_n_d rsel4_n_d rsel3_n_d rsel2_n_d rsel1_n_d ptrb3_n_d
+ ptrb2_n_d ptrb1_n_d ptrb0_n_d ptra3_n_d ptra2_n_d ptra1_n_d ptra0_n_d ownb_n_d owna_n_d smpb_n_d
+ smpa_n_d cal_range_d cal_done_d dvalid_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d] santrimsar_ctrl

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
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
