* bias start-up with the comparator bank as its load, 10 us and 100 ns supply ramps

.include cells/comparator_bank.spice

* slow supply ramp
vrampslow supslow 0 pwl(0 0 0.1u 0 10.1u {vdd})
rsupslow supslow vddslow 5
vmeterslow vddslow bankslow 0
ecmslow cmsrcslow 0 vddslow 0 0.5
rcmslow cmsrcslow vcmslow 5
rbuspslow vcmslow buspslow 25
rbusnslow vcmslow busnslow 25
rrpslow vcmslow rpslow 25
rrnslow vcmslow rnslow 25
rfbpslow vcmslow fbpslow 25
rfbnslow vcmslow fbnslow 25
cbuspslow buspslow 0 700f
cbusnslow busnslow 0 700f
crpslow rpslow 0 700f
crnslow rnslow 0 700f
cfbpslow fbpslow 0 700f
cfbnslow fbnslow 0 700f
xbiasslow vddslow 0 nbiasslow ncasslow bias
xbankslow bankslow 0 vcmslow buspslow busnslow rpslow rnslow fbpslow fbnslow low low low nbiasslow ncasslow low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low dfbpslow dfbnslow qfbslow dlopslow dlonslow qloslow dmidpslow dmidnslow qmidslow dhipslow dhinslow qhislow comparator_bank

* fast supply ramp
vrampfast supfast 0 pwl(0 0 0.1u 0 0.2u {vdd})
rsupfast supfast vddfast 5
vmeterfast vddfast bankfast 0
ecmfast cmsrcfast 0 vddfast 0 0.5
rcmfast cmsrcfast vcmfast 5
rbuspfast vcmfast buspfast 25
rbusnfast vcmfast busnfast 25
rrpfast vcmfast rpfast 25
rrnfast vcmfast rnfast 25
rfbpfast vcmfast fbpfast 25
rfbnfast vcmfast fbnfast 25
cbuspfast buspfast 0 700f
cbusnfast busnfast 0 700f
crpfast rpfast 0 700f
crnfast rnfast 0 700f
cfbpfast fbpfast 0 700f
cfbnfast fbnfast 0 700f
xbiasfast vddfast 0 nbiasfast ncasfast bias
xbankfast bankfast 0 vcmfast buspfast busnfast rpfast rnfast fbpfast fbnfast low low low nbiasfast ncasfast low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low dfbpfast dfbnfast qfbfast dlopfast dlonfast qlofast dmidpfast dmidnfast qmidfast dhipfast dhinfast qhifast comparator_bank

* latch clock and controls held low
vlow low 0 0

* next-stage loads
cdfbpslow dfbpslow 0 20f
cdfbnslow dfbnslow 0 20f
cdlopslow dlopslow 0 20f
cdlonslow dlonslow 0 20f
cdmidpslow dmidpslow 0 20f
cdmidnslow dmidnslow 0 20f
cdhipslow dhipslow 0 20f
cdhinslow dhinslow 0 20f
cqfbslow qfbslow 0 10f
cqloslow qloslow 0 10f
cqmidslow qmidslow 0 10f
cqhislow qhislow 0 10f
cdfbpfast dfbpfast 0 20f
cdfbnfast dfbnfast 0 20f
cdlopfast dlopfast 0 20f
cdlonfast dlonfast 0 20f
cdmidpfast dmidpfast 0 20f
cdmidnfast dmidnfast 0 20f
cdhipfast dhipfast 0 20f
cdhinfast dhinfast 0 20f
cqfbfast qfbfast 0 10f
cqlofast qlofast 0 10f
cqmidfast qmidfast 0 10f
cqhifast qhifast 0 10f

.control
set num_threads=1
tran 5n 12.6u 0 20n

* the bank draws only its twelve tails while the latches rest, so its supply current stands for the tails
* settling is the last instant outside 1 % of the final current, counted from the end of each ramp
let islow = i(vmeterslow)
let ifast = i(vmeterfast)
let nlast = length(time) - 1
let fslow = islow[nlast]
let ffast = ifast[nlast]
let outslow = time * (abs(islow - fslow) gt 0.01*abs(fslow))
let outfast = time * (abs(ifast - ffast) gt 0.01*abs(ffast))
let sslow = max(vecmax(outslow) - 10.1e-6, 0) * 1e6
let sfast = max(vecmax(outfast) - 0.2e-6, 0) * 1e6

* a bias left in its zero-current state also holds a steady current, so a bank below half of its
* twelve 115 uA tails counts as never settled and takes the whole record
let tend = time[nlast] * 1e6
let sslow = abs(fslow) lt 0.7e-3 ? tend : sslow
let sfast = abs(ffast) lt 0.7e-3 ? tend : sfast
let worst = max(sslow, sfast)
let ma = fslow * 1000
echo "bank_current_ma = $&ma"
echo "settle_slow_us = $&sslow"
echo "settle_fast_us = $&sfast"
echo "settle_us = $&worst"
.endc
.end
