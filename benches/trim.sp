SANTRIMSAR comparator bank: untrimmed offsets, the controller's trim search, residual offsets and thresholds

.include benches/refs.inc
.include cells/comparator_bank.spice

* the lowest common mode that the held top plates reach in conversion
.param vcm_low={vcm - 0.02}
.param low_step={(vcm - vcm_low) / vdd} code_step={25u / vdd}

* supply and clock
* The clock starts high, so the comparators start in reset.
vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vclk_src clk_s 0 pulse({vdd} 0 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 50

* on-chip decoupling of the references and common mode, as in the core
xcdp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xcdn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xcdc vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* latch clock, high while the clock is low, from a buffer like the clock block's
.subckt bench_inverter in out vdd w=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends bench_inverter
xl1 clk l1 vdd bench_inverter w=1
xl2 l1 l2 vdd bench_inverter w=3
xl3 l2 lck vdd bench_inverter w=10
cw_lck lck 0 30f

* controls that the clock block makes in the core, with its timing
* The controller gives each control one clock early, so it is taken at the next rising edge. The hand-over
* pulse starts just after the edge and lasts about 0.5 ns, and the joining DAC's interleave switches close as
* it ends. The reference is reset in a window from 0.9 to 1.6 ns after the latch edge of the clock before a
* hand-over, and the replica enables of the next conversion are latched in that window. The stimulus holds
* a cycle's reference select off for a zero-offset search of an outer comparator, and forces a hand-over
* pulse on every clock before calibration.
ardy1 rsel1_n_d clk_d NULL NULL rsel1_q NULL retime
ardy2 rsel2_n_d clk_d NULL NULL rsel2_q NULL retime
ardy3 rsel3_n_d clk_d NULL NULL rsel3_q NULL retime
ardy4 rsel4_n_d clk_d NULL NULL rsel4_q NULL retime
ardyt tsel_n_d clk_d NULL NULL tsel_q NULL retime
ardys suppress_next_d clk_d NULL NULL suppress_q NULL retime
ardya owna_n_d clk_d NULL NULL owna_q NULL retime
ardyb ownb_n_d clk_d NULL NULL ownb_q NULL retime
.model retime d_dff clk_delay=250p rise_delay=10p fall_delay=10p ic=0
aor_hop [hop_n_d hop_next_d] hop_any d_hop_any
.model d_hop_any d_or rise_delay=10p fall_delay=10p
alat hop_any clk_low NULL NULL hop_held NULL hold_low
.model hold_low d_dlatch data_delay=10p enable_delay=10p rise_delay=10p fall_delay=10p ic=0
ainv_clk clk_d clk_low invert
.model invert d_inverter rise_delay=10p fall_delay=10p
adel_clk clk_d clk_late late
.model late d_buffer rise_delay=500p fall_delay=500p
ahrst [hop_held clk_d ~clk_late] hrst_d pulse_gate
.model pulse_gate d_and rise_delay=300p fall_delay=300p
asel1 [rsel1_q ~suppress_q] rsel1_e select
asel2 [rsel2_q ~suppress_q] rsel2_e select
asel3 [rsel3_q ~suppress_q] rsel3_e select
asel4 [rsel4_q ~suppress_q] rsel4_e select
.model select d_and rise_delay=10p fall_delay=10p
adel_owna owna_q owna_late own_late
adel_ownb ownb_q ownb_late own_late
.model own_late d_buffer rise_delay=200p fall_delay=200p
ajoin [owna_late ~hrst_d] busa_d select
ajoinb [ownb_late ~hrst_d] busb_d select
aopen clk_low window_open window_start
.model window_start d_buffer rise_delay=900p fall_delay=900p
aclose clk_low window_close window_end
.model window_end d_buffer rise_delay=1600p fall_delay=1600p
awin [hop_held window_open ~window_close] window_d select
arepa owna_n_d window_d NULL NULL repa_d NULL hold_high
arepb ownb_n_d window_d NULL NULL repb_d NULL hold_high
.model hold_high d_dlatch data_delay=10p enable_delay=10p rise_delay=10p fall_delay=10p ic=0
abridge_retimed [rsel1_e rsel2_e rsel3_e rsel4_e tsel_q hrst_d window_d repa_d repb_d busa_d busb_d]
+ [rsel1 rsel2 rsel3 rsel4 tsel hrst_raw rrst_raw repa repb busa busb] retimed_edges
.model retimed_edges dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
xh1 hrst_raw hrst_b vdd bench_inverter w=1
xh2 hrst_b hrst vdd bench_inverter w=4
xr1 rrst_raw rrst_b vdd bench_inverter w=1
xr2 rrst_b rrst vdd bench_inverter w=4

* controller and stimulus
* The controller's outputs change 1.5 ns after the clock edge, as at the flow's slow corner, and so do the
* stimulus's. Element 0 of each d_cosim vector is its msb, so the lists run from in[5] and out[122] down.
vstimulus_reset stimulus_reset 0 pwl(0 0 10n 0 10.1n {vdd})
abridge_in [clk stimulus_reset q_fb q_lo q_mid q_hi] [clk_d stimulus_reset_d q_fb_d q_lo_d q_mid_d q_hi_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_bench d_cosim simulation="$ROOT/build/trim/trim_stimulus.so" delay=1.5n
abench [q_hi_d q_mid_d q_lo_d q_fb_d stimulus_reset_d clk_d]
+ [finished_d first_search3_d first_search2_d first_search1_d first_search0_d bus_search4_d bus_search3_d bus_search2_d
+ bus_search1_d bus_search0_d hop_next_d force_trim_d suppress_next_d follow_lower_d follow_upper_d first_low_d
+ bus_low_d drive_d first11_d first10_d first9_d first8_d first7_d first6_d first5_d first4_d first3_d
+ first2_d first1_d first0_d bus11_d bus10_d bus9_d bus8_d bus7_d bus6_d bus5_d bus4_d bus3_d bus2_d bus1_d
+ bus0_d
+ tchi7_d tchi6_d tchi5_d tchi4_d tchi3_d tchi2_d tchi1_d tchi0_d tclo7_d tclo6_d tclo5_d tclo4_d
+ tclo3_d tclo2_d tclo1_d tclo0_d tzhi7_d tzhi6_d tzhi5_d tzhi4_d tzhi3_d tzhi2_d tzhi1_d tzhi0_d
+ tzmid7_d tzmid6_d tzmid5_d tzmid4_d tzmid3_d tzmid2_d tzmid1_d tzmid0_d tzlo7_d tzlo6_d tzlo5_d
+ tzlo4_d tzlo3_d tzlo2_d tzlo1_d tzlo0_d tzfb7_d tzfb6_d tzfb5_d tzfb4_d tzfb3_d tzfb2_d tzfb1_d
+ tzfb0_d caln_d calp_d cal_short_d hop_n_d tsel_n_d rsel4_n_d rsel3_n_d rsel2_n_d rsel1_n_d ptrb3_n_d
+ ptrb2_n_d ptrb1_n_d ptrb0_n_d ptra3_n_d ptra2_n_d ptra1_n_d ptra0_n_d ownb_n_d owna_n_d smpb_n_d
+ smpa_n_d cal_range_d cal_done_d dvalid_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d] trim_bench
abridge_out
+ [tchi7_d tchi6_d tchi5_d tchi4_d tchi3_d tchi2_d tchi1_d tchi0_d tclo7_d tclo6_d tclo5_d tclo4_d
+ tclo3_d tclo2_d tclo1_d tclo0_d tzhi7_d tzhi6_d tzhi5_d tzhi4_d tzhi3_d tzhi2_d tzhi1_d tzhi0_d
+ tzmid7_d tzmid6_d tzmid5_d tzmid4_d tzmid3_d tzmid2_d tzmid1_d tzmid0_d tzlo7_d tzlo6_d tzlo5_d
+ tzlo4_d tzlo3_d tzlo2_d tzlo1_d tzlo0_d tzfb7_d tzfb6_d tzfb5_d tzfb4_d tzfb3_d tzfb2_d tzfb1_d
+ tzfb0_d caln_d calp_d cal_short_d cal_range_d cal_done_d
+ force_trim_d follow_lower_d follow_upper_d first_low_d bus_low_d drive_d
+ first11_d first10_d first9_d first8_d first7_d first6_d first5_d first4_d first3_d first2_d first1_d first0_d
+ bus11_d bus10_d bus9_d bus8_d bus7_d bus6_d bus5_d bus4_d bus3_d bus2_d bus1_d bus0_d
+ first_search3_d first_search2_d first_search1_d first_search0_d
+ bus_search4_d bus_search3_d bus_search2_d bus_search1_d bus_search0_d finished_d]
+ [tchi7 tchi6 tchi5 tchi4 tchi3 tchi2 tchi1 tchi0 tclo7 tclo6 tclo5 tclo4 tclo3 tclo2 tclo1 tclo0
+ tzhi7 tzhi6 tzhi5 tzhi4 tzhi3 tzhi2 tzhi1 tzhi0 tzmid7 tzmid6 tzmid5 tzmid4 tzmid3 tzmid2 tzmid1
+ tzmid0 tzlo7 tzlo6 tzlo5 tzlo4 tzlo3 tzlo2 tzlo1 tzlo0 tzfb7 tzfb6 tzfb5 tzfb4 tzfb3 tzfb2 tzfb1
+ tzfb0 caln calp cal_short cal_range cal_done
+ force_trim follow_lower follow_upper first_low bus_low drive
+ fc11 fc10 fc9 fc8 fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0 bc11 bc10 bc9 bc8 bc7 bc6 bc5 bc4 bc3 bc2 bc1 bc0
+ fs3 fs2 fs1 fs0 bs4 bs3 bs2 bs1 bs0 finished] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* bus and first-bit inputs, in steps of 25 uV, each through a switch onto a top-plate load
b_bus bus 0 v = {code_step} * (v(bc0) + 2 * v(bc1) + 4 * v(bc2) + 8 * v(bc3) + 16 * v(bc4) + 32 * v(bc5)
+ + 64 * v(bc6) + 128 * v(bc7) + 256 * v(bc8) + 512 * v(bc9) + 1024 * v(bc10) - 2048 * v(bc11))
+ + (v(follow_upper) - v(follow_lower)) * (v(rp) - v(rn)) / {vdd}
b_first first 0 v = {code_step} * (v(fc0) + 2 * v(fc1) + 4 * v(fc2) + 8 * v(fc3) + 16 * v(fc4) + 32 * v(fc5)
+ + 64 * v(fc6) + 128 * v(fc7) + 256 * v(fc8) + 512 * v(fc9) + 1024 * v(fc10) - 2048 * v(fc11))
b_inp inp_s 0 v = {vcm} + v(bus) / 2 - {low_step} * v(bus_low)
b_inn inn_s 0 v = {vcm} - v(bus) / 2 - {low_step} * v(bus_low)
b_fbp fbp_s 0 v = {vcm} + v(first) / 2 - {low_step} * v(first_low)
b_fbn fbn_s 0 v = {vcm} - v(first) / 2 - {low_step} * v(first_low)

* After calibration the bus takes the input through a copy of each DAC's top plate and interleave switches,
* joined at its own hand-over and reset by the hand-over pulse as in the core. Each copy's switches must stay
* off between their conversions, as in the core, for their boosters to recharge. Before calibration ends the
* stimulus drives the first copy.
rinap inp_s topap 25
rinan inn_s topan 25
rinbp inp_s topbp 25
rinbn inn_s topbn 25
ctopap topap 0 700f
ctopan topan 0 700f
ctopbp topbp 0 700f
ctopbn topbn 0 700f
b_join_a join_a 0 v = max(v(drive) * (1 - v(cal_done) / {vdd}), v(busa))
xsap busp topap join_a vdd 0 bootstrap_switch w=7
xsan busn topan join_a vdd 0 bootstrap_switch w=7
xsbp busp topbp busb vdd 0 bootstrap_switch w=7
xsbn busn topbn busb vdd 0 bootstrap_switch w=7
xbrp busp hrst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrn busn hrst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbin hrstb hrst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbip hrstb hrst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrq busp hrstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrr busn hrstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
rinfp fbp_s topfp 25
rinfn fbn_s topfn 25
ctopfp topfp 0 700f
ctopfn topfn 0 700f
xsfp topfp fbp drive vdd 0 bootstrap_switch w=7
xsfn topfn fbn drive vdd 0 bootstrap_switch w=7
cw_busp busp 0 30f
cw_busn busn 0 30f
cw_fbp fbp 0 8f
cw_fbn fbn 0 8f

* the stimulus takes the inputs from the shorts, and forces trim bit 5 for the step
b_short cal_short_b 0 v = v(cal_short) * (1 - v(drive) / {vdd})
b_tzfb5 tzfb5_b 0 v = max(v(tzfb5), v(force_trim))
b_tzlo5 tzlo5_b 0 v = max(v(tzlo5), v(force_trim))
b_tzmid5 tzmid5_b 0 v = max(v(tzmid5), v(force_trim))
b_tzhi5 tzhi5_b 0 v = max(v(tzhi5), v(force_trim))

* circuit
xref rp rn busp busn vrefp vrefn vcm vdd 0 rsel1 rsel2 rsel3 rsel4 hrst rrst calp caln nbias repa repb ref_cdac
xbank vdd 0 vcm busp busn rp rn fbp fbn lck cal_short_b tsel nbias ncas
+ tzfb7 tzfb6 tzfb5_b tzfb4 tzfb3 tzfb2 tzfb1 tzfb0 tzlo7 tzlo6 tzlo5_b tzlo4 tzlo3 tzlo2 tzlo1 tzlo0
+ tzmid7 tzmid6 tzmid5_b tzmid4 tzmid3 tzmid2 tzmid1 tzmid0 tzhi7 tzhi6 tzhi5_b tzhi4 tzhi3 tzhi2 tzhi1 tzhi0
+ tclo7 tclo6 tclo5 tclo4 tclo3 tclo2 tclo1 tclo0 tchi7 tchi6 tchi5 tchi4 tchi3 tchi2 tchi1 tchi0
+ dfbp dfbn q_fb dlop dlon q_lo dmidp dmidn q_mid dhip dhin q_hi comparator_bank
xbias vdd 0 nbias ncas bias

* the two dac logics that the decisions drive in the converter
cl_d1 dfbp 0 20f
cl_d2 dfbn 0 20f
cl_d3 dlop 0 20f
cl_d4 dlon 0 20f
cl_d5 dmidp 0 20f
cl_d6 dmidn 0 20f
cl_d7 dhip 0 20f
cl_d8 dhin 0 20f

* defined start for the floating top plates and every latch
.ic v(busp)={vcm} v(busn)={vcm} v(rp)={vcm} v(rn)={vcm} v(fbp)={vcm} v(fbn)={vcm}
.ic v(q_fb)=0 v(xbank.xfb.qb)={vdd} v(q_lo)=0 v(xbank.xlo.qb)={vdd}
.ic v(q_mid)=0 v(xbank.xmid.qb)={vdd} v(q_hi)=0 v(xbank.xhi.qb)={vdd}

* xtrtol=4 rather than the analog default of 7, because at 7 the lower comparator's decisions on one mismatch
* sample at slow_cold followed the time step by up to 1.8 mV (see the failure note on the residual offsets)
.options method=trap klu xtrtol=4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lck) v(busp) v(busn) v(rp) v(rn) v(fbp) v(fbn) v(q_fb) v(q_lo) v(q_mid) v(q_hi) v(vcm)
+ v(bs4) v(bs3) v(bs2) v(bs1) v(bs0) v(fs3) v(fs2) v(fs1) v(fs0) v(bus_low) v(first_low) v(force_trim)
+ v(cal_done) v(cal_range) v(finished)
+ v(tzfb7) v(tzfb6) v(tzfb5) v(tzfb4) v(tzfb3) v(tzfb2) v(tzfb1) v(tzfb0)
+ v(tzlo7) v(tzlo6) v(tzlo5) v(tzlo4) v(tzlo3) v(tzlo2) v(tzlo1) v(tzlo0)
+ v(tzmid7) v(tzmid6) v(tzmid5) v(tzmid4) v(tzmid3) v(tzmid2) v(tzmid1) v(tzmid0)
+ v(tzhi7) v(tzhi6) v(tzhi5) v(tzhi4) v(tzhi3) v(tzhi2) v(tzhi1) v(tzhi0)
+ v(tclo7) v(tclo6) v(tclo5) v(tclo4) v(tclo3) v(tclo2) v(tclo1) v(tclo0)
+ v(tchi7) v(tchi6) v(tchi5) v(tchi4) v(tchi3) v(tchi2) v(tchi1) v(tchi0)

* The calibration's length follows the comparators' decisions, which repeat near a threshold only as far as
* each latch's memory lets them, so the run stops when the stimulus has taken its last decision.
stop when v(finished) > 0.8
tran 2n 3200n

wrdata trim.txt v(lck) v(busp) v(busn) v(rp) v(rn) v(fbp) v(fbn) v(q_fb) v(q_lo) v(q_mid) v(q_hi) v(vcm)
+ v(bs4) v(bs3) v(bs2) v(bs1) v(bs0) v(fs3) v(fs2) v(fs1) v(fs0) v(bus_low) v(first_low) v(force_trim)
+ v(cal_done) v(tzmid6) v(tchi6) v(tclo6)
wrdata codes.txt v(cal_done) v(cal_range)
+ v(tzfb7) v(tzfb6) v(tzfb5) v(tzfb4) v(tzfb3) v(tzfb2) v(tzfb1) v(tzfb0)
+ v(tzlo7) v(tzlo6) v(tzlo5) v(tzlo4) v(tzlo3) v(tzlo2) v(tzlo1) v(tzlo0)
+ v(tzmid7) v(tzmid6) v(tzmid5) v(tzmid4) v(tzmid3) v(tzmid2) v(tzmid1) v(tzmid0)
+ v(tzhi7) v(tzhi6) v(tzhi5) v(tzhi4) v(tzhi3) v(tzhi2) v(tzhi1) v(tzhi0)
+ v(tclo7) v(tclo6) v(tclo5) v(tclo4) v(tclo3) v(tclo2) v(tclo1) v(tclo0)
+ v(tchi7) v(tchi6) v(tchi5) v(tchi4) v(tchi3) v(tchi2) v(tchi1) v(tchi0)
.endc
.end
