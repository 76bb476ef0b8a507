.subckt comparator VDD VSS INP INN LCK DP DN Q NBIAS NCAS FINEP COARSEP FINEN COARSEN pair_w=64 pair_l=0.35

* preamp loads with trim taps
XRAP1 VDD FINEP VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ fine tap, two units in parallel, 850 ohm; wide for matching
XRAP2 VDD FINEP VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ fine tap, two units in parallel, 850 ohm; wide for matching
XRBP FINEP COARSEP VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ coarse tap, one unit, 1.7 kohm; wide for matching
XRMP COARSEP PREP VSS sky130_fd_pr__res_high_po_2p85 l=25.5 $ 3 kohm, about 0.6 V total drop; wide for matching
XRAN1 VDD FINEN VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ fine tap, two units in parallel, 850 ohm; wide for matching
XRAN2 VDD FINEN VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ fine tap, two units in parallel, 850 ohm; wide for matching
XRBN FINEN COARSEN VSS sky130_fd_pr__res_high_po_2p85 l=13.8 $ coarse tap, one unit, 1.7 kohm; wide for matching
XRMN COARSEN PREN VSS sky130_fd_pr__res_high_po_2p85 l=25.5 $ 3 kohm, about 0.6 V total drop; wide for matching

* cascodes
XMCP PREN NCAS DRP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide for a low vdsat at the output, shields the pair from kickback
XMCN PREP NCAS DRN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide for a low vdsat at the output, shields the pair from kickback

* degenerated input pair
XMIP DRP INP SRCP VSS sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)} $ lvt; 64/0.35 by default, wide for a low vgs so the tails stay saturated at 0.85 V common mode, and l=0.35 costs 4 mV of vgs against l=0.5 but saves a third of the gate capacitance
XMIN DRN INN SRCN VSS sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l} ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+0.29)} ps={2*(pair_w+0.29)} $ lvt; 64/0.35 by default, wide for a low vgs so the tails stay saturated at 0.85 V common mode, and l=0.35 costs 4 mV of vgs against l=0.5 but saves a third of the gate capacitance
XRDA SRCP SRCM VSS sky130_fd_pr__res_high_po_2p85 l=10.5 $ half of 2.7 kohm; 60 um2 a pair keeps the gm ratio of two pairs near 0.3 % sigma, linear to 250 mV
XRDB SRCM SRCN VSS sky130_fd_pr__res_high_po_2p85 l=10.5 $ half of 2.7 kohm; 60 um2 a pair keeps the gm ratio of two pairs near 0.3 % sigma, linear to 250 mV
XMTP SRCP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 115 uA from the bias diode; w/l 128 for a low vdsat, area for current matching
XMTN SRCN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 115 uA from the bias diode; w/l 128 for a low vdsat, area for current matching

* cascode keepers
* A cascode whose input device has cut off would carry no current, and its source would settle for
* nanoseconds against the held input through the overlap capacitance. The keepers hold about 5 uA in it.
XMKP DRP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1/23 of a tail, about 5 uA; at the tails' length so it tracks their bias
XMKN DRN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1/23 of a tail, about 5 uA; at the tails' length so it tracks their bias

* output clamp
* Beyond about 400 mV of input the loaded output would fall below the saturation of its cascode, and the
* pair drain would then follow the slow trim network. The diodes hold the two outputs within 0.6 to 0.7 V.
XMLP PREN PREP PREP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode from PREN to PREP; lvt with its well at VDD for the lowest knee, shortest lvt length for the least load
XMLN PREP PREN PREN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode from PREP to PREN, the mirror of XMLP

* strongarm latch
XMT TAIL LCK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked tail
XM1 XP PREP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, gate near 1.1 V; l=0.3 halves the latch offset
XM2 XN PREN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, gate near 1.1 V; l=0.3 halves the latch offset
XM3 LP LN XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration; w=4 so the threshold holds at the trim bench's time step, l=0.3 for matching (see the failure note on the latch threshold and the time step)
XM4 LN LP XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration; w=4 so the threshold holds at the trim bench's time step, l=0.3 for matching (see the failure note on the latch threshold and the time step)
XM5 LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XM6 LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XM7 LP LCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XM8 LN LCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XM9 XP LCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the inner nodes too, no memory
XM10 XN LCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the inner nodes too, no memory

* return-to-zero drivers
XMDPP DP LP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 20 fF of decoders
XMDPN DP LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only resets DP
XMDNP DN LN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 20 fF of decoders
XMDNN DN LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only resets DN

* sr latch
XMQP1 QM DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
XMQP2 Q QB QM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
XMQN1 Q DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
XMBP1 BM DP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
XMBP2 QB Q BM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
XMBN1 QB DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
XMBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down

* wiring
cw_prep PREP VSS 3f $ est. 30 um of m1
cw_pren PREN VSS 3f $ est. 30 um of m1
cw_finep FINEP VSS 2f $ est. 20 um of m1 to the trim array
cw_finen FINEN VSS 2f $ est. 20 um of m1 to the trim array
cw_coarsep COARSEP VSS 2f $ est. 20 um of m1 to the trim array
cw_coarsen COARSEN VSS 2f $ est. 20 um of m1 to the trim array
cw_drp DRP VSS 0.5f $ est. 5 um of m1
cw_drn DRN VSS 0.5f $ est. 5 um of m1
cw_srcp SRCP VSS 1f $ est. 10 um of m1
cw_srcn SRCN VSS 1f $ est. 10 um of m1
cw_srcm SRCM VSS 1f $ est. 10 um of m1
cw_tail TAIL VSS 0.5f $ est. 5 um of m1
cw_xp XP VSS 0.5f $ est. 5 um of m1
cw_xn XN VSS 0.5f $ est. 5 um of m1
cw_lp LP VSS 1f $ est. 10 um of m1
cw_ln LN VSS 1f $ est. 10 um of m1
cw_qb QB VSS 0.5f $ est. 5 um of m1
.ends comparator
