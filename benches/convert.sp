SANTRIMSAR whole converter: reset, calibration, a 16-sample low-frequency sine and samples beside the transitions

.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n
.include benches/converter.inc

* 16 samples over one period, off zero phase so no two samples repeat
.param period=5n fs={1/(4*period)} fin={fs/16} amplitude=0.755 phase=17
vsine_p sine_p 0 sin(0 {amplitude} {fin} 0 0 {phase})

* then 12 samples half an LSB beside the MSB and cycle-1 transitions, DAC A and B in turn
* The first code after calibration is sampled at 470 ns and every 20 ns after it, DAC A first. The sine's last
* sample is taken at 770 ns, and each level below is held for the 20 ns that end 2 ns after its sampling instant.
* A and B take both sides of the MSB transition, and opposite sides of the four outer ones (+600 and -200 mV for
* the upper comparator, +200 and -600 mV for the lower one).
.param half=1.5625m t0=772n
vlevel level 0 pwl(0 {-half} {t0} {-half} {t0+20n} {-half} {t0+21n} {-half} {t0+40n} {-half}
+ {t0+41n} {half} {t0+60n} {half} {t0+61n} {half} {t0+80n} {half} {t0+81n} {0.6-half} {t0+100n} {0.6-half}
+ {t0+101n} {0.6+half} {t0+120n} {0.6+half} {t0+121n} {0.2+half} {t0+140n} {0.2+half}
+ {t0+141n} {0.2-half} {t0+160n} {0.2-half} {t0+161n} {-0.2-half} {t0+180n} {-0.2-half}
+ {t0+181n} {-0.2+half} {t0+200n} {-0.2+half} {t0+201n} {-0.6+half} {t0+220n} {-0.6+half}
+ {t0+221n} {-0.6-half} {t0+240n} {-0.6-half})
vlevel_on level_on 0 pwl(0 0 {t0} 0 {t0+1n} 1)
b_inp inp_s 0 v = {vcm} + (v(sine_p) * (1 - v(level_on)) + v(level) * v(level_on)) / 2
b_inn inn_s 0 v = {vcm} - (v(sine_p) * (1 - v(level_on)) + v(level) * v(level_on)) / 2

.tran 0.1n 1042n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_s) v(inn_s) v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(xcore.fbp) v(xcore.fbn) v(xcore.xfront.topap) v(xcore.xfront.topan)
+ v(xcore.xfront.topbp) v(xcore.xfront.topbn) v(cal_done) v(cal_range) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(vdd) v(refp_s) v(refn_s) v(vcm_s) i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
run
wrdata convert.txt v(inp_s) v(inn_s) v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(xcore.fbp) v(xcore.fbn) v(xcore.xfront.topap) v(xcore.xfront.topan)
+ v(xcore.xfront.topbp) v(xcore.xfront.topbn) v(cal_done) v(cal_range) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(vdd) v(refp_s) v(refn_s) v(vcm_s) i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
.endc
.end
