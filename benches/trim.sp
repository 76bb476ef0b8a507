SANTRIMSAR comparator bank: untrimmed offset, the controller's trim search and residual offsets

.include benches/refs.inc
.include benches/controller.inc
.include cells/comparator_bank.spice
.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n

* untrimmed = 1 holds the controller in reset (codes at 128) and frees the comparator inputs from the start
.param untrimmed=0 t1=0.18
.param trst={40n + untrimmed} open={1e9*untrimmed + 1} forced={1e9*(1 - untrimmed) + 1}

vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vclk_src clk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst_n 50

* input staircase: after calibration three slow ramps, around zero and around each cycle-1 threshold
* The second run sweeps 80 mV around zero for the untrimmed offsets.
vramp_trim ramp_trim 0 pwl(0 -8m 1400n -8m 2600n 8m 2600.1n {t1 - 6m} 3200n {t1 + 6m} 3200.1n {-t1 - 6m} 3800n {-t1 + 6m})
vramp_raw ramp_raw 0 pwl(0 -40m 40n -40m 840n 40m)
bramp ramp 0 v = {1 - untrimmed} * v(ramp_trim) + {untrimmed} * v(ramp_raw)
binp inp_s 0 v = {vcm} + v(ramp) / 2
binn inn_s 0 v = {vcm} - v(ramp) / 2
rinp inp_s inp 25
rinn inn_s inn 25

* the staircase reaches the bus once calibration is done, as a DAC would through its interleave switch
rstair_ctrl cal_done stair_en {open}
rstair_force vdd stair_en {forced}
xsp inp busp stair_en vdd 0 bootstrap_switch w=7
xsn inn busn stair_en vdd 0 bootstrap_switch w=7
rshort_ctrl cal_short cal_short_bank {open}
rshort_force cal_short_bank 0 {forced}
cw_busp busp 0 30f
cw_busn busn 0 30f

xclk clk vdd 0 smpa_n smpb_n owna_n ownb_n ptra0_n ptra1_n ptra2_n ptra3_n
+ ptrb0_n ptrb1_n ptrb2_n ptrb3_n rsel1_n rsel2_n rsel3_n rsel4_n tsel_n hop_n
+ lck smpa smpb busa busb ptra0 ptra1 ptra2 ptra3 ptrb0 ptrb1 ptrb2 ptrb3
+ rsel1 rsel2 rsel3 rsel4 tsel hrst clock_phases
xref rp rn busp busn vrefp vrefn vcm vdd 0 rsel1 rsel2 rsel3 rsel4 hrst calp caln ref_cdac
xbank vdd 0 vcm busp busn rp rn busp busn lck cal_short_bank tsel nbias ncas
+ tzfb7 tzfb6 tzfb5 tzfb4 tzfb3 tzfb2 tzfb1 tzfb0 tzlo7 tzlo6 tzlo5 tzlo4 tzlo3 tzlo2 tzlo1 tzlo0
+ tzmid7 tzmid6 tzmid5 tzmid4 tzmid3 tzmid2 tzmid1 tzmid0 tzhi7 tzhi6 tzhi5 tzhi4 tzhi3 tzhi2 tzhi1 tzhi0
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

.options method=gear maxord=2 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busp) v(busn) v(rp) v(rn) v(lck) v(rsel1) v(rsel4) v(q_fb) v(q_lo) v(q_mid) v(q_hi) v(cal_done) v(cal_range)
+ v(tzfb7) v(tzfb6) v(tzfb5) v(tzfb4) v(tzfb3) v(tzfb2) v(tzfb1) v(tzfb0)
+ v(tzlo7) v(tzlo6) v(tzlo5) v(tzlo4) v(tzlo3) v(tzlo2) v(tzlo1) v(tzlo0)
+ v(tzmid7) v(tzmid6) v(tzmid5) v(tzmid4) v(tzmid3) v(tzmid2) v(tzmid1) v(tzmid0)
+ v(tzhi7) v(tzhi6) v(tzhi5) v(tzhi4) v(tzhi3) v(tzhi2) v(tzhi1) v(tzhi0)
+ v(tclo7) v(tclo6) v(tclo5) v(tclo4) v(tclo3) v(tclo2) v(tclo1) v(tclo0)
+ v(tchi7) v(tchi6) v(tchi5) v(tchi4) v(tchi3) v(tchi2) v(tchi1) v(tchi0)
tran 0.1n 3800n
wrdata trimmed.txt v(busp) v(busn) v(rp) v(rn) v(lck) v(rsel1) v(rsel4) v(q_fb) v(q_lo) v(q_mid) v(q_hi)
+ v(cal_done) v(cal_range)
+ v(tzfb7) v(tzfb6) v(tzfb5) v(tzfb4) v(tzfb3) v(tzfb2) v(tzfb1) v(tzfb0)
+ v(tzlo7) v(tzlo6) v(tzlo5) v(tzlo4) v(tzlo3) v(tzlo2) v(tzlo1) v(tzlo0)
+ v(tzmid7) v(tzmid6) v(tzmid5) v(tzmid4) v(tzmid3) v(tzmid2) v(tzmid1) v(tzmid0)
+ v(tzhi7) v(tzhi6) v(tzhi5) v(tzhi4) v(tzhi3) v(tzhi2) v(tzhi1) v(tzhi0)
+ v(tclo7) v(tclo6) v(tclo5) v(tclo4) v(tclo3) v(tclo2) v(tclo1) v(tclo0)
+ v(tchi7) v(tchi6) v(tchi5) v(tchi4) v(tchi3) v(tchi2) v(tchi1) v(tchi0)
alterparam untrimmed=1
reset
tran 0.1n 840n
wrdata untrimmed.txt v(busp) v(busn) v(rp) v(rn) v(lck) v(rsel1) v(rsel4) v(q_fb) v(q_lo) v(q_mid) v(q_hi)
.endc
.end
