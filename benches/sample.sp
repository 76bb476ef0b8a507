sampled-and-held spectrum of both sampling front ends, 16 samples near Nyquist
.include benches/refs.inc
.include cells/santrimsar_core.spice
.param fin={7/16*50e6} amp={0.4*10**(-0.5/20)}

vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2

* input, 25 ohm per side
vip sip 0 sin({vcm} {amp} {fin})
vin sin 0 sin({vcm} {-amp} {fin})
rip sip inp 25
rin sin inn 25

* clock and the controller's one-clock-early controls, 100 ps edges as from its bridges
* Frame clock 0 starts at 10 ns and every 40 ns after. A control meant for frame clocks a to b rises
* 1.51 ns after the start of clock a - 1, the controller's 1.5 ns and its bridge's 10 ps.
vclk_src clk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_s clk 50
vsmpa smpa_n 0 pulse(0 {vdd} 6.51n 100p 100p 14.9n 40n)
vsmpb smpb_n 0 pulse(0 {vdd} 26.51n 100p 100p 14.9n 40n)
vowna owna_n 0 pulse(0 {vdd} 26.51n 100p 100p 19.9n 40n)
vownb ownb_n 0 pulse(0 {vdd} 6.51n 100p 100p 19.9n 40n)
vpa0 ptra0_n 0 pulse(0 {vdd} 21.51n 100p 100p 4.9n 40n)
vpb0 ptrb0_n 0 pulse(0 {vdd} 41.51n 100p 100p 4.9n 40n)
vhop hop_n 0 pulse(0 {vdd} 6.51n 100p 100p 4.9n 20n)

* only the first bit is resolved
* The held sample and the bus common mode need only the first-bit decision and its 64-group step. The later
* cycle pointers and the reference and trim selects stay low, so their groups and flip-flops rest, while every
* edge that reaches the front end still comes from the clock block.
vpa1 ptra1_n 0 0
vpa2 ptra2_n 0 0
vpa3 ptra3_n 0 0
vpb1 ptrb1_n 0 0
vpb2 ptrb2_n 0 0
vpb3 ptrb3_n 0 0
vrs1 rsel1_n 0 0
vrs2 rsel2_n 0 0
vrs3 rsel3_n 0 0
vrs4 rsel4_n 0 0
vtsel tsel_n 0 0

xclk clk vdd 0 smpa_n smpb_n owna_n ownb_n ptra0_n ptra1_n ptra2_n ptra3_n
+ ptrb0_n ptrb1_n ptrb2_n ptrb3_n rsel1_n rsel2_n rsel3_n rsel4_n tsel_n hop_n
+ lck smpa smpb owna ownb busa busb ptra0 ptra1 ptra2 ptra3 ptrb0 ptrb1 ptrb2 ptrb3
+ rsel1 rsel2 rsel3 rsel4 tsel hrst rrst repa repb clock_phases

* both dacs as in the core, backend decisions held at one code
xfront inp inn vrefp vrefn vcm vdd 0 smpa smpb owna ownb busa busb hrst lck
+ ptra0 ptra1 ptra2 ptra3 ptrb0 ptrb1 ptrb2 ptrb3 fbp fbn busp busn
+ dfbp dfbn vdd 0 0 vdd 0 vdd santrimsar_front

* first-bit comparator as XFB of the bank, at mid trim code, with its calibration shorts open
xfb vdd 0 fbp fbn lck dfbp dfbn qfb nbias ncas finep coarsep finen coarsen comparator pair_w=16 pair_l=0.5
xtrim vdd 0 finep coarsep finen coarsen 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trim_load
xbias vdd 0 nbias ncas bias
xshpn fbp 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshpp fbp vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshnn fbn 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshnp fbn vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cqfb qfb 0 10f

* rest of the bank: three latch clocks and their wiring, three comparator inputs on the bus
clck lck 0 60f
cbusp busp 0 35f
cbusn busn 0 35f

* The held charge is set while the sampling switch turns off. At the default truncation tolerance the
* step control misplaces up to 1.7 mV of it against reltol=1e-4, and trtol=2 brings that to about 0.1 mV.
.options reltol=1e-3 trtol=2 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lck) v(vcm) v(fbp) v(fbn) v(xfront.topap) v(xfront.topan) v(xfront.topbp) v(xfront.topbn) v(busp) v(busn)
tran 0.5n 375n
wrdata held.txt v(lck) v(vcm) v(fbp) v(fbn) v(xfront.topap) v(xfront.topan) v(xfront.topbp) v(xfront.topbn) v(busp) v(busn)
.endc
.end
