SANTRIMSAR whole converter: reset, calibration and a 32-sample low-frequency sine

.include benches/refs.inc
.include benches/controller.inc
.include cells/comparator_bank.spice
.include cells/santrimsar_core.spice
.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n

* the sine has 32 samples over one period, off zero phase so no two samples repeat
.param fs=50e6 fin={fs/32} amplitude=0.755 phase=17

* supply, clock and reset through their board impedances
vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vclk_src clk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_s rst_n 50

* differential input from 25 ohm per side
vinp_src inp_s 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase})
vinn_src inn_s 0 sin({vcm} {-amplitude/2} {fin} 0 0 {phase})
rinp inp_s inp 25
rinn inn_s inn 25

xcore inp inn vrefp vrefn vcm clk vdd 0
+ q_fb q_lo q_mid q_hi
+ smpa_n smpb_n owna_n ownb_n ptra0_n ptra1_n ptra2_n ptra3_n ptrb0_n ptrb1_n ptrb2_n ptrb3_n
+ rsel1_n rsel2_n rsel3_n rsel4_n tsel_n hop_n cal_short calp caln
+ tzfb7 tzfb6 tzfb5 tzfb4 tzfb3 tzfb2 tzfb1 tzfb0 tzlo7 tzlo6 tzlo5 tzlo4 tzlo3 tzlo2 tzlo1 tzlo0
+ tzmid7 tzmid6 tzmid5 tzmid4 tzmid3 tzmid2 tzmid1 tzmid0 tzhi7 tzhi6 tzhi5 tzhi4 tzhi3 tzhi2 tzhi1 tzhi0
+ tclo7 tclo6 tclo5 tclo4 tclo3 tclo2 tclo1 tclo0 tchi7 tchi6 tchi5 tchi4 tchi3 tchi2 tchi1 tchi0
+ santrimsar_core

* calibration takes 261 clocks, then 32 codes follow at 20 ns with 27 ns of latency
.tran 0.1n 2080n
.options method=gear maxord=2 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(cal_done) v(cal_range) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(vdd) v(refp_s) v(refn_s) v(vcm_s)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
run
wrdata convert.txt v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(cal_done) v(cal_range) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(vdd) v(refp_s) v(refn_s) v(vcm_s)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
meas tran cal_done_ns when v(cal_done)=0.9 rise=1
meas tran cal_range_end find v(cal_range) at=2070n
echo "cal_range = $&cal_range_end"
.endc
.end
