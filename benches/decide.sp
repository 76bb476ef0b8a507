* comparator decision time at 1 mV, single and dual comparator, latch clock from an inverter buffer

.subckt clock_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clock_buffer

* supplies and references, 5 ohm sources
vdd vdd 0 {vdd}
vcmsrc vcmi 0 0.9
rcm vcmi vcm 5

* differential input of 1 mV from 25 ohm sources onto the top-plate load
* the sign swaps every cycle so that every decision flips the held output, and the fifth cycle takes 300 mV
* so that the sixth shows the recovery from overdrive
vdif dif 0 pwl(0 0.5m 3.75n 0.5m 3.8n -0.5m 8.75n -0.5m 8.8n 0.5m 13.75n 0.5m 13.8n -0.5m 18.75n -0.5m 18.8n 150m
+ 23.75n 150m 23.8n -0.5m)
einp srcp vcmi dif 0 1
einn srcn vcmi dif 0 -1
rinp srcp inp 25
rinn srcn inn 25
ctopp inp 0 700f
ctopn inn 0 700f
rrp vcm rp 25
rrn vcm rn 25
ctoprp rp 0 700f
ctoprn rn 0 700f

* latch clock, high while the converter clock is low
vclk clkb 0 pulse(0 {vdd} 1.25n 50p 50p 2.45n 5n)
xbuf clkb lck vdd 0 clock_buffer
xbias vdd 0 nbias ncas bias

* devices under test, trim at mid code
xsingle vdd 0 inp inn lck dps dns qs nbias ncas fps cps fns cns comparator
xtrims vdd 0 fps cps fns cns low mid7 low low low low low low low low low low low low low low low trim_load
xdual vdd 0 inp inn rp rn lck dpd dnd qd nbias ncas fpd cpd fnd cnd comparator_dual
xtrimd vdd 0 fpd cpd fnd cnd low mid7 low low low low low low low low low low low low low low low trim_load
vhigh mid7 0 {vdd}
vlow low 0 0

* next-stage loads
cdps dps 0 20f
cdns dns 0 20f
cqs qs 0 10f
cdpd dpd 0 20f
cdnd dnd 0 20f
cqd qd 0 10f

.ic v(xsingle.qb)={vdd} v(qs)=0 v(xdual.qb)={vdd} v(qd)=0
.control
set num_threads=1
tran 5p 27.5n
let half = v(vdd)[0]/2
set half = $&half
meas tran ts1 trig v(lck) val=$half rise=1 targ v(qs) val=$half rise=1
meas tran ts2 trig v(lck) val=$half rise=2 targ v(qs) val=$half fall=1
meas tran ts3 trig v(lck) val=$half rise=3 targ v(qs) val=$half rise=2
meas tran ts4 trig v(lck) val=$half rise=4 targ v(qs) val=$half fall=2
meas tran td1 trig v(lck) val=$half rise=1 targ v(qd) val=$half rise=1
meas tran td2 trig v(lck) val=$half rise=2 targ v(qd) val=$half fall=1
meas tran td3 trig v(lck) val=$half rise=3 targ v(qd) val=$half rise=2
meas tran td4 trig v(lck) val=$half rise=4 targ v(qd) val=$half fall=2
meas tran ts6 trig v(lck) val=$half rise=6 targ v(qs) val=$half fall=3
meas tran td6 trig v(lck) val=$half rise=6 targ v(qd) val=$half fall=3
let single = 1e9*max(max(max(max(ts1,ts2),ts3),ts4),ts6)
let dual = 1e9*max(max(max(max(td1,td2),td3),td4),td6)
let worst = max(single,dual)
echo "decision_single_ns = $&single"
echo "decision_dual_ns = $&dual"
echo "decision_ns = $&worst"
.endc
.end
