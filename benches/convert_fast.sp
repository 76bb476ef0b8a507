SANTRIMSAR whole converter at 256 MHz and 64 MS/s: reset, calibration and a 16-sample low-frequency sine

.model santrimsar_ctrl d_cosim simulation="$ROOT/build/rtl/santrimsar_ctrl.so" delay=1.5n
.include benches/converter.inc

* 16 samples over one period, off zero phase so no two samples repeat
.param period=3.90625n fs={1/(4*period)} fin={fs/16} amplitude=0.755 phase=17
vinp_src inp_s 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase})
vinn_src inn_s 0 sin({vcm} {-amplitude/2} {fin} 0 0 {phase})

* calibration takes 78 clocks and two settling frames, then 16 codes follow at 15.6 ns
.tran 0.1n 632n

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
