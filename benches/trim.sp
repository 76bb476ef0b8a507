SANTRIMSAR comparator bank: untrimmed offset and trim step, the controller's trim search and residual offsets

.include benches/refs.inc
.include benches/controller.inc
.include cells/comparator_bank.spice
.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n

* the controller holds code 128 until calibration starts at 370 ns, so the untrimmed offsets are taken
* in its wait, at code 128 up to 185 ns and at code 159 from 185 to 350 ns for the trim step
* The conversion frames after CAL_DONE (1346.6 ns) place cycle 1 at 1370 ns + k 20 ns. The upper
* comparator's cycle-1 threshold is taken in the six frames before 1480 ns, the lower one's in six after.
.param t_split=185n t_free=350n t_half=1480n

vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vclk_src clk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_s rst_n 50

* controller outputs through unity buffers
* An XSPICE bridge output that drives gates directly costs about two and a half times the Newton
* iterations a time point, so every output the circuit uses is buffered.
e_smpa_n smpa_n_b 0 smpa_n 0 1
e_smpb_n smpb_n_b 0 smpb_n 0 1
e_owna_n owna_n_b 0 owna_n 0 1
e_ownb_n ownb_n_b 0 ownb_n 0 1
e_ptra0_n ptra0_n_b 0 ptra0_n 0 1
e_ptra1_n ptra1_n_b 0 ptra1_n 0 1
e_ptra2_n ptra2_n_b 0 ptra2_n 0 1
e_ptra3_n ptra3_n_b 0 ptra3_n 0 1
e_ptrb0_n ptrb0_n_b 0 ptrb0_n 0 1
e_ptrb1_n ptrb1_n_b 0 ptrb1_n 0 1
e_ptrb2_n ptrb2_n_b 0 ptrb2_n 0 1
e_ptrb3_n ptrb3_n_b 0 ptrb3_n 0 1
e_rsel1_n rsel1_n_b 0 rsel1_n 0 1
e_rsel2_n rsel2_n_b 0 rsel2_n 0 1
e_rsel3_n rsel3_n_b 0 rsel3_n 0 1
e_rsel4_n rsel4_n_b 0 rsel4_n 0 1
e_tsel_n tsel_n_b 0 tsel_n 0 1
e_hop_n hop_n_b 0 hop_n 0 1
e_calp calp_b 0 calp 0 1
e_caln caln_b 0 caln 0 1
e_tchi7 tchi7_b 0 tchi7 0 1
e_tchi6 tchi6_b 0 tchi6 0 1
e_tchi5 tchi5_b 0 tchi5 0 1
e_tchi4 tchi4_b 0 tchi4 0 1
e_tchi3 tchi3_b 0 tchi3 0 1
e_tchi2 tchi2_b 0 tchi2 0 1
e_tchi1 tchi1_b 0 tchi1 0 1
e_tchi0 tchi0_b 0 tchi0 0 1
e_tclo7 tclo7_b 0 tclo7 0 1
e_tclo6 tclo6_b 0 tclo6 0 1
e_tclo5 tclo5_b 0 tclo5 0 1
e_tclo4 tclo4_b 0 tclo4 0 1
e_tclo3 tclo3_b 0 tclo3 0 1
e_tclo2 tclo2_b 0 tclo2 0 1
e_tclo1 tclo1_b 0 tclo1 0 1
e_tclo0 tclo0_b 0 tclo0 0 1

* zero codes, with code 159 forced on them in the step window
b_tzfb7 tzfb7_b 0 v = max(v(tzfb7), {vdd} * v(step_window))
e_tzfb6 tzfb6_b 0 tzfb6 0 1
e_tzfb5 tzfb5_b 0 tzfb5 0 1
b_tzfb4 tzfb4_b 0 v = max(v(tzfb4), {vdd} * v(step_window))
b_tzfb3 tzfb3_b 0 v = max(v(tzfb3), {vdd} * v(step_window))
b_tzfb2 tzfb2_b 0 v = max(v(tzfb2), {vdd} * v(step_window))
b_tzfb1 tzfb1_b 0 v = max(v(tzfb1), {vdd} * v(step_window))
b_tzfb0 tzfb0_b 0 v = max(v(tzfb0), {vdd} * v(step_window))
b_tzlo7 tzlo7_b 0 v = max(v(tzlo7), {vdd} * v(step_window))
e_tzlo6 tzlo6_b 0 tzlo6 0 1
e_tzlo5 tzlo5_b 0 tzlo5 0 1
b_tzlo4 tzlo4_b 0 v = max(v(tzlo4), {vdd} * v(step_window))
b_tzlo3 tzlo3_b 0 v = max(v(tzlo3), {vdd} * v(step_window))
b_tzlo2 tzlo2_b 0 v = max(v(tzlo2), {vdd} * v(step_window))
b_tzlo1 tzlo1_b 0 v = max(v(tzlo1), {vdd} * v(step_window))
b_tzlo0 tzlo0_b 0 v = max(v(tzlo0), {vdd} * v(step_window))
b_tzmid7 tzmid7_b 0 v = max(v(tzmid7), {vdd} * v(step_window))
e_tzmid6 tzmid6_b 0 tzmid6 0 1
e_tzmid5 tzmid5_b 0 tzmid5 0 1
b_tzmid4 tzmid4_b 0 v = max(v(tzmid4), {vdd} * v(step_window))
b_tzmid3 tzmid3_b 0 v = max(v(tzmid3), {vdd} * v(step_window))
b_tzmid2 tzmid2_b 0 v = max(v(tzmid2), {vdd} * v(step_window))
b_tzmid1 tzmid1_b 0 v = max(v(tzmid1), {vdd} * v(step_window))
b_tzmid0 tzmid0_b 0 v = max(v(tzmid0), {vdd} * v(step_window))
b_tzhi7 tzhi7_b 0 v = max(v(tzhi7), {vdd} * v(step_window))
e_tzhi6 tzhi6_b 0 tzhi6 0 1
e_tzhi5 tzhi5_b 0 tzhi5 0 1
b_tzhi4 tzhi4_b 0 v = max(v(tzhi4), {vdd} * v(step_window))
b_tzhi3 tzhi3_b 0 v = max(v(tzhi3), {vdd} * v(step_window))
b_tzhi2 tzhi2_b 0 v = max(v(tzhi2), {vdd} * v(step_window))
b_tzhi1 tzhi1_b 0 v = max(v(tzhi1), {vdd} * v(step_window))
b_tzhi0 tzhi0_b 0 v = max(v(tzhi0), {vdd} * v(step_window))

* measurement windows
vwin_raw raw_window 0 pwl(0 0 4.9n 0 5n 1 {t_split - 0.1n} 1 {t_split} 0)
vwin_step step_window 0 pwl(0 0 {t_split - 0.1n} 0 {t_split} 1 {t_free - 0.1n} 1 {t_free} 0)
vwin_half upper_half 0 pwl(0 1 {t_half} 1 {t_half + 0.1n} 0)
b_done done 0 v = v(cal_done) / {vdd}
b_free free 0 v = min(v(raw_window) + v(step_window), 1)

* the inputs reach the bank through interleave switches, open during the search
b_enable input_enable 0 v = {vdd} * min(v(free) + v(done), 1)
b_short cal_short_b 0 v = v(cal_short) * (1 - v(free))

* offset servos
* Each takes one comparator's decision after the latch it owns and steps its own input towards that
* comparator's threshold, with a step that halves at every update, so the decisions gather at the
* threshold within a few frames. The post reads the threshold from the bus and the decisions alone.
vupdate update 0 pulse(0 1 4.1n 0.1n 0.1n 0.6n 5n)
vown_mid own_mid 0 pulse(0 1 0 0.1n 0.1n 4.8n 15n)
vown_hi own_hi 0 pulse(0 1 5n 0.1n 0.1n 4.8n 15n)
vown_lo own_lo 0 pulse(0 1 10n 0.1n 0.1n 4.8n 15n)
b_cycle1 cycle1 0 v = v(rsel1) / {vdd}
b_cycle23 cycle23 0 v = (v(rsel2) + v(rsel3)) / {vdd}
b_cycle4 cycle4 0 v = v(rsel4) / {vdd}

.subckt trim_servo x q own update vdd start=0 first=28m halving=15n
c_servo x 0 1p
r_servo x 0 1e12
b_servo 0 x i = -1p / 0.7n * first * pow(2, -max(time - start, 0) / halving) * v(own) * v(update)
+ * (2 * v(q) / v(vdd) - 1) * (time > start)
.ends trim_servo

x_raw_fb raw_fb q_fb raw_window update vdd trim_servo start=5n halving=5n
x_raw_mid raw_mid q_mid raw_mid_own update vdd trim_servo start=5n
x_raw_hi raw_hi q_hi raw_hi_own update vdd trim_servo start=5n
x_raw_lo raw_lo q_lo raw_lo_own update vdd trim_servo start=5n
b_raw_mid_own raw_mid_own 0 v = v(own_mid) * v(raw_window)
b_raw_hi_own raw_hi_own 0 v = v(own_hi) * v(raw_window)
b_raw_lo_own raw_lo_own 0 v = v(own_lo) * v(raw_window)

x_step_fb step_fb q_fb step_window update vdd trim_servo start={t_split} halving=5n
x_step_mid step_mid q_mid step_mid_own update vdd trim_servo start={t_split}
x_step_hi step_hi q_hi step_hi_own update vdd trim_servo start={t_split}
x_step_lo step_lo q_lo step_lo_own update vdd trim_servo start={t_split}
b_step_mid_own step_mid_own 0 v = v(own_mid) * v(step_window)
b_step_hi_own step_hi_own 0 v = v(own_hi) * v(step_window)
b_step_lo_own step_lo_own 0 v = v(own_lo) * v(step_window)

x_zero_fb zero_fb q_fb done update vdd trim_servo start=1345n first=4m halving=5n
x_zero_mid zero_mid q_mid zero_mid_own update vdd trim_servo start=1350n first=2m halving=20n
x_zero_hi zero_hi q_hi zero_hi_own update vdd trim_servo start=1385n first=2m halving=20n
x_zero_lo zero_lo q_lo zero_lo_own update vdd trim_servo start={t_half + 5n} first=2m halving=20n
x_cycle1_hi cycle1_hi q_hi cycle1_hi_own update vdd trim_servo start=1370n first=2m halving=20n
x_cycle1_lo cycle1_lo q_lo cycle1_lo_own update vdd trim_servo start={t_half + 10n} first=2m halving=20n
b_zero_mid_own zero_mid_own 0 v = v(cycle23) * v(done)
b_zero_hi_own zero_hi_own 0 v = v(cycle4) * v(upper_half) * v(done)
b_zero_lo_own zero_lo_own 0 v = v(cycle4) * (1 - v(upper_half)) * v(done)
b_cycle1_hi_own cycle1_hi_own 0 v = v(cycle1) * v(upper_half) * v(done)
b_cycle1_lo_own cycle1_lo_own 0 v = v(cycle1) * (1 - v(upper_half)) * v(done)

* bus and first-bit inputs from the servos
* The upper comparator's input follows the reference C-DAC and the lower one's its inverse, so each
* servo sees only its own comparator's threshold error.
b_ref ref 0 v = v(rp) - v(rn)
b_bus bus 0 v = v(raw_window) * (v(own_mid) * v(raw_mid) + v(own_hi) * (v(ref) + v(raw_hi)) + v(own_lo) * (v(raw_lo) - v(ref)))
+ + v(step_window) * (v(own_mid) * v(step_mid) + v(own_hi) * (v(ref) + v(step_hi)) + v(own_lo) * (v(step_lo) - v(ref)))
+ + v(zero_mid_own) * v(zero_mid) + v(zero_hi_own) * (v(ref) + v(zero_hi)) + v(zero_lo_own) * (v(zero_lo) - v(ref))
+ + v(cycle1_hi_own) * (v(ref) + v(cycle1_hi)) + v(cycle1_lo_own) * (v(cycle1_lo) - v(ref))
b_first first 0 v = v(raw_window) * v(raw_fb) + v(step_window) * v(step_fb) + v(done) * v(zero_fb)
b_inp inp_s 0 v = {vcm} + v(bus) / 2
b_inn inn_s 0 v = {vcm} - v(bus) / 2
b_fbp fbp_s 0 v = {vcm} + v(first) / 2
b_fbn fbn_s 0 v = {vcm} - v(first) / 2
rinp inp_s inp 25
rinn inn_s inn 25
rfbp fbp_s fbp_in 25
rfbn fbn_s fbn_in 25
xsp inp busp input_enable vdd 0 bootstrap_switch w=7
xsn inn busn input_enable vdd 0 bootstrap_switch w=7
xsfp fbp_in fbp input_enable vdd 0 bootstrap_switch w=7
xsfn fbn_in fbn input_enable vdd 0 bootstrap_switch w=7
cw_busp busp 0 30f
cw_busn busn 0 30f
cw_fbp fbp 0 30f
cw_fbn fbn 0 30f

* circuit
xclk clk vdd 0 smpa_n_b smpb_n_b owna_n_b ownb_n_b ptra0_n_b ptra1_n_b ptra2_n_b ptra3_n_b
+ ptrb0_n_b ptrb1_n_b ptrb2_n_b ptrb3_n_b rsel1_n_b rsel2_n_b rsel3_n_b rsel4_n_b tsel_n_b hop_n_b
+ lck smpa smpb busa busb ptra0 ptra1 ptra2 ptra3 ptrb0 ptrb1 ptrb2 ptrb3
+ rsel1 rsel2 rsel3 rsel4 tsel hrst clock_phases
xref rp rn busp busn vrefp vrefn vcm vdd 0 rsel1 rsel2 rsel3 rsel4 hrst calp_b caln_b ref_cdac
xbank vdd 0 vcm busp busn rp rn fbp fbn lck cal_short_b tsel nbias ncas
+ tzfb7_b tzfb6_b tzfb5_b tzfb4_b tzfb3_b tzfb2_b tzfb1_b tzfb0_b tzlo7_b tzlo6_b tzlo5_b tzlo4_b tzlo3_b tzlo2_b tzlo1_b tzlo0_b
+ tzmid7_b tzmid6_b tzmid5_b tzmid4_b tzmid3_b tzmid2_b tzmid1_b tzmid0_b tzhi7_b tzhi6_b tzhi5_b tzhi4_b tzhi3_b tzhi2_b tzhi1_b tzhi0_b
+ tclo7_b tclo6_b tclo5_b tclo4_b tclo3_b tclo2_b tclo1_b tclo0_b tchi7_b tchi6_b tchi5_b tchi4_b tchi3_b tchi2_b tchi1_b tchi0_b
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

* defined start for the floating top plates and the decision latches
.ic v(busp)={vcm} v(busn)={vcm} v(rp)={vcm} v(rn)={vcm} v(fbp)={vcm} v(fbn)={vcm}
.ic v(q_fb)=0 v(xbank.xfb.qb)={vdd} v(q_lo)=0 v(xbank.xlo.qb)={vdd}
.ic v(q_mid)=0 v(xbank.xmid.qb)={vdd} v(q_hi)=0 v(xbank.xhi.qb)={vdd}

.options method=trap klu gminsteps=0

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(lck) v(busp) v(busn) v(rp) v(rn) v(fbp) v(fbn) v(tsel) v(q_fb) v(q_lo) v(q_mid) v(q_hi)
+ v(cal_done) v(cal_range) v(raw_window) v(step_window)
+ v(tzfb7_b) v(tzfb6_b) v(tzfb5_b) v(tzfb4_b) v(tzfb3_b) v(tzfb2_b) v(tzfb1_b) v(tzfb0_b)
+ v(tzlo7_b) v(tzlo6_b) v(tzlo5_b) v(tzlo4_b) v(tzlo3_b) v(tzlo2_b) v(tzlo1_b) v(tzlo0_b)
+ v(tzmid7_b) v(tzmid6_b) v(tzmid5_b) v(tzmid4_b) v(tzmid3_b) v(tzmid2_b) v(tzmid1_b) v(tzmid0_b)
+ v(tzhi7_b) v(tzhi6_b) v(tzhi5_b) v(tzhi4_b) v(tzhi3_b) v(tzhi2_b) v(tzhi1_b) v(tzhi0_b)
+ v(tclo7_b) v(tclo6_b) v(tclo5_b) v(tclo4_b) v(tclo3_b) v(tclo2_b) v(tclo1_b) v(tclo0_b)
+ v(tchi7_b) v(tchi6_b) v(tchi5_b) v(tchi4_b) v(tchi3_b) v(tchi2_b) v(tchi1_b) v(tchi0_b)
tran 0.5n 1610n
wrdata trim.txt v(lck) v(busp) v(busn) v(rp) v(rn) v(fbp) v(fbn) v(tsel) v(q_fb) v(q_lo) v(q_mid) v(q_hi)
+ v(cal_done) v(cal_range) v(raw_window) v(step_window)
+ v(tzfb7_b) v(tzfb6_b) v(tzfb5_b) v(tzfb4_b) v(tzfb3_b) v(tzfb2_b) v(tzfb1_b) v(tzfb0_b)
+ v(tzlo7_b) v(tzlo6_b) v(tzlo5_b) v(tzlo4_b) v(tzlo3_b) v(tzlo2_b) v(tzlo1_b) v(tzlo0_b)
+ v(tzmid7_b) v(tzmid6_b) v(tzmid5_b) v(tzmid4_b) v(tzmid3_b) v(tzmid2_b) v(tzmid1_b) v(tzmid0_b)
+ v(tzhi7_b) v(tzhi6_b) v(tzhi5_b) v(tzhi4_b) v(tzhi3_b) v(tzhi2_b) v(tzhi1_b) v(tzhi0_b)
+ v(tclo7_b) v(tclo6_b) v(tclo5_b) v(tclo4_b) v(tclo3_b) v(tclo2_b) v(tclo1_b) v(tclo0_b)
+ v(tchi7_b) v(tchi6_b) v(tchi5_b) v(tchi4_b) v(tchi3_b) v(tchi2_b) v(tchi1_b) v(tchi0_b)
.endc
.end
