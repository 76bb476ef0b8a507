SANTRIMSAR whole converter: reset, calibration and a 128-sample full-scale ramp

.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n
.include benches/converter.inc

* the ramp runs 2% beyond full scale at both ends, about 4 LSB a sample
.param period=5n samples=128 span=1.632 start=460n stop={start + samples*4*period}
vinp_src inp_s 0 pwl(0 {vcm - span/4} {start} {vcm - span/4} {stop} {vcm + span/4})
vinn_src inn_s 0 pwl(0 {vcm + span/4} {start} {vcm + span/4} {stop} {vcm - span/4})

.tran 0.1n 3045n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_s) v(inn_s) v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(xcore.fbp) v(xcore.fbn) v(xcore.xfront.topap) v(xcore.xfront.topan)
+ v(xcore.xfront.topbp) v(xcore.xfront.topbn) v(cal_done) v(cal_range) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(vdd) v(refp_s) v(refn_s) v(vcm_s)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
run
wrdata convert.txt v(inp_s) v(inn_s) v(inp) v(inn) v(xcore.smpa) v(xcore.smpb) v(xcore.lck) v(xcore.busp) v(xcore.busn)
+ v(xcore.rp) v(xcore.rn) v(xcore.fbp) v(xcore.fbn) v(xcore.xfront.topap) v(xcore.xfront.topan)
+ v(xcore.xfront.topbp) v(xcore.xfront.topbn) v(cal_done) v(cal_range) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(vdd) v(refp_s) v(refn_s) v(vcm_s)
+ i(vdd_src) i(vrefp_src) i(vrefn_src) i(vcm_src)
.endc
.end
