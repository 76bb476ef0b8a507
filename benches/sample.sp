sampled-and-held spectrum of both sampling front ends, 64 samples near Nyquist
.include benches/refs.inc
.param fin={31/64*50e6} amp={0.4*10**(-0.5/20)}

vsup VDD 0 {vdd}

* on-chip decoupling of the references and common mode, as in the core
xcdp VREFP 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xcdn VREFN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xcdc VCM 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* input, 25 ohm per side
vip SIP 0 sin({vcm} {amp} {fin})
vin SIN 0 sin({vcm} {-amp} {fin})
rip SIP INP 25
rin SIN INN 25

* controls for one 40 ns frame: A tracks 0 to 15 ns, B 20 to 35 ns
.subckt bench_buffer IN OUT VDD
xm1p MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1n MID IN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2n OUT MID 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_buffer
vsa PSA 0 pulse(0 {vdd} 0.15n 50p 50p 14.8n 40n)
vsb PSB 0 pulse(0 {vdd} 20.15n 50p 50p 14.8n 40n)
vfa PFA 0 pulse(0 {vdd} 0.15n 50p 50p 17.3n 40n)
vfb PFB 0 pulse(0 {vdd} 20.15n 50p 50p 17.3n 40n)
xbsa PSA SMPA VDD bench_buffer
xbsb PSB SMPB VDD bench_buffer
xbfa PFA FBA VDD bench_buffer
xbfb PFB FBB VDD bench_buffer

* every group set for the first 2 ns so that the vcm boosters charge, then all at VCM
vgr PGR 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbgr PGR GRP VDD bench_buffer

* dac a
xsap INP TAP SMPA VDD 0 bootstrap_switch w=36
xsan INN TAN SMPA VDD 0 bootstrap_switch w=36
xfap TAP FBP FBA VDD 0 bootstrap_switch w=7
xfan TAN FBN FBA VDD 0 bootstrap_switch w=7
xiap TAP BUSP 0 VDD 0 bootstrap_switch w=7
xian TAN BUSN 0 VDD 0 bootstrap_switch w=7
xdaca TAP TAN VREFP VREFN VCM VDD 0 GRP 0 0 0 0 0 0 0 GRP GRP GRP GRP GRP GRP cdac

* dac b
xsbp INP TBP SMPB VDD 0 bootstrap_switch w=36
xsbn INN TBN SMPB VDD 0 bootstrap_switch w=36
xfbp TBP FBP FBB VDD 0 bootstrap_switch w=7
xfbn TBN FBN FBB VDD 0 bootstrap_switch w=7
xibp TBP BUSP 0 VDD 0 bootstrap_switch w=7
xibn TBN BUSN 0 VDD 0 bootstrap_switch w=7
xdacb TBP TBN VREFP VREFN VCM VDD 0 GRP 0 0 0 0 0 0 0 GRP GRP GRP GRP GRP GRP cdac

* first-bit comparator input, and the backend bus behind the open interleave switches
cfbp FBP 0 20f
cfbn FBN 0 20f
rbusp BUSP VCM 1k
rbusn BUSN VCM 1k
cbusp BUSP 0 65f
cbusn BUSN 0 65f

.options reltol=2e-4 klu
.control
set num_threads=1
save v(TAP) v(TAN) v(TBP) v(TBN)
tran 0.5n 1321n
let held_a = v(TAP)-v(TAN)
let held_b = v(TBP)-v(TBN)
linearize held_a held_b
wrdata held.txt held_a held_b
.endc
.end
