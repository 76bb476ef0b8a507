* whole converter on its board: supply, clock and reset, and 25 ohm per input side
* The deck sets period and drives inp_s and inn_s.
.include benches/refs.inc
.include benches/controller.inc
.include cells/comparator_bank.spice
.include cells/santrimsar_core.spice

vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
vclk_src clk_s 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_s rst_n 50

* one decision at every step of the trim search, because a transient repeats each decision exactly
vcal_fast cal_fast 0 {vdd}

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

* XSPICE lowers trtol to 1 for the whole circuit. At the analog default of 7 the held top plates
* after the MSB step moved by up to 11 mV (3.8 mV rms) against trtol=2 on the same mismatch draw,
* most of it while the first-bit switch opens, so the decks run at 2 (see the failure note on the
* step control of the converter decks).
.options klu xtrtol=2
