.subckt bias VDD VSS NBIAS NCAS

* constant-gm core
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ tail mirror reference, 1/5 of a tail
XMN2 PB NBIAS SR VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 4x of the diode sets gm = 1/RB
XRB SR VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.95 $ about 3.9 kohm, sets about 23 uA
XMP3 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long l, mirror accuracy
XMP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the mirror above

* start-up
XMS1 PB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the mirror gate down out of the zero state
XMS2 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMS3 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the kick off once current flows

* cascode gate
XMP5 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current as the core
XMN5 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode puts NCAS near 1.3 V, 0.5 V above the pair drains

* decoupling
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the tail gates against latch kickback
XCC NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the cascode gates

cw_nbias NBIAS VSS 5f $ est. 50 um of m1 to the bank
cw_ncas NCAS VSS 5f $ est. 50 um of m1 to the bank
cw_pb PB VSS 1f $ est. 10 um of m1
cw_kick KICK VSS 0.5f $ est. 5 um of m1
cw_sr SR VSS 0.5f $ est. 5 um of m1
.ends bias
