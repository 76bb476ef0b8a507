SANTRIMSAR comparator bank: preamp output noise estimate with the inputs tied for calibration, preamp gain and trim step

.include benches/refs.inc
.include cells/comparator_bank.spice

* supply
vdd_src vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2

* on-chip decoupling of the common mode, as in the core
xcdc vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* controls
* The latch clock stays low, so every clocked tail is off and the latches sit in reset.
vlck lck 0 0
vtsel tsel 0 0
vhigh high 0 {vdd}
vlow low 0 0
vshort cal_short 0 {vdd} $ shorts closed for the noise, opened below for the gain and offsets
vbit5 bit5 0 0

* one differential drive for the bus and the first-bit inputs, from vcm through 25 ohm onto a top-plate load
* No comparator sees both inputs, so each one's gain and offset is read from its own input alone. The noise
* analysis needs an input source with an ac value, and this one serves.
vdiff diff 0 dc 0 ac 1
ebusp busp_s vcm_s diff 0 0.5
ebusn busn_s vcm_s diff 0 -0.5
efbp fbp_s vcm_s diff 0 0.5
efbn fbn_s vcm_s diff 0 -0.5
rbusp busp_s busp 25 $ source resistance of the trim bench
rbusn busn_s busn 25 $ source resistance of the trim bench
rfbp fbp_s fbp 25 $ source resistance of the trim bench
rfbn fbn_s fbn 25 $ source resistance of the trim bench
ctopbp busp 0 700f $ top plate of the joined dac
ctopbn busn 0 700f $ top plate of the joined dac
ctopfp fbp 0 700f $ top plate of the tracking dac
ctopfn fbn 0 700f $ top plate of the tracking dac
cw_busp busp 0 30f $ est. bus wiring, as in the trim bench
cw_busn busn 0 30f $ est. bus wiring, as in the trim bench
cw_fbp fbp 0 8f $ est. first-bit wiring, as in the trim bench
cw_fbn fbn 0 8f $ est. first-bit wiring, as in the trim bench

* reference inputs at vcm, as in the decision bench
rrp vcm rp 25 $ holds the reference pair at vcm while the shorts are open
rrn vcm rn 25 $ holds the reference pair at vcm while the shorts are open
ctoprp rp 0 700f $ in place of the reference dac's top plate, as in the decision bench
ctoprn rn 0 700f $ in place of the reference dac's top plate, as in the decision bench

* circuit, zero codes at 128 with bit 5 on its own control
xbank vdd 0 vcm busp busn rp rn fbp fbn lck cal_short tsel nbias ncas
+ high low bit5 low low low low low high low bit5 low low low low low
+ high low bit5 low low low low low high low bit5 low low low low low
+ low low low low low low low low low low low low low low low low
+ dfbp dfbn q_fb dlop dlon q_lo dmidp dmidn q_mid dhip dhin q_hi comparator_bank
xbias vdd 0 nbias ncas bias

* decisions held low
* With both inputs low the set-reset latches hold, and the operating point would settle between their two
* states, which a nodeset does not prevent. A source holds each at its reset state instead.
vq_fb q_fb 0 0
vq_lo q_lo 0 0
vq_mid q_mid 0 0
vq_hi q_hi 0 0

* The noise analysis stops under KLU, so the sparse solver is named here in case the global options change.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply level for the forced trim bit
op
set supply = $&v(vdd_s)

* output noise, inputs tied to vcm
noise v(xbank.xfb.prep, xbank.xfb.pren) vdiff dec 20 1k 100g
setplot previous
wrdata noise_fb.txt onoise_spectrum
noise v(xbank.xmid.prep, xbank.xmid.pren) vdiff dec 20 1k 100g
setplot previous
wrdata noise_mid.txt onoise_spectrum
noise v(xbank.xlo.prep, xbank.xlo.pren) vdiff dec 20 1k 100g
setplot previous
wrdata noise_lo.txt onoise_spectrum
noise v(xbank.xhi.prep, xbank.xhi.pren) vdiff dec 20 1k 100g
setplot previous
wrdata noise_hi.txt onoise_spectrum

* gain, shorts open
alter vshort dc = 0
ac dec 1 1k 10k
let gain_fb = real(v(xbank.xfb.prep) - v(xbank.xfb.pren))
let gain_mid = real(v(xbank.xmid.prep) - v(xbank.xmid.pren))
let gain_lo = real(v(xbank.xlo.prep) - v(xbank.xlo.pren))
let gain_hi = real(v(xbank.xhi.prep) - v(xbank.xhi.pren))
wrdata gain.txt gain_fb gain_mid gain_lo gain_hi

* offset at codes 128 and 160
* Every dc point of this bank falls back to gmin stepping, about half a second each, so the sweep takes 4 mV
* steps. The outputs are linear across them, and 0.1 mV steps read the same crossings to 10 nV.
dc vdiff -32m 32m 4m
let out_fb = v(xbank.xfb.prep) - v(xbank.xfb.pren)
let out_mid = v(xbank.xmid.prep) - v(xbank.xmid.pren)
let out_lo = v(xbank.xlo.prep) - v(xbank.xlo.pren)
let out_hi = v(xbank.xhi.prep) - v(xbank.xhi.pren)
wrdata sweep_128.txt out_fb out_mid out_lo out_hi
alter vbit5 dc = $supply
dc vdiff -32m 32m 4m
let out_fb = v(xbank.xfb.prep) - v(xbank.xfb.pren)
let out_mid = v(xbank.xmid.prep) - v(xbank.xmid.pren)
let out_lo = v(xbank.xlo.prep) - v(xbank.xlo.pren)
let out_hi = v(xbank.xhi.prep) - v(xbank.xhi.pren)
wrdata sweep_160.txt out_fb out_mid out_lo out_hi
.endc
.end
