.subckt bias VDD VSS NBIAS NCAS

* constant-gm core
XMN1 NCORE NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ core diode
XMN2 PB NCORE SR VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 4x of the diode sets gm = 1/RB
XRB SR VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.95 $ about 3.9 kohm, sets about 23 uA
XMP3 NCORE PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long l, mirror accuracy
XMP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to the mirror above

* start-up
XMS1 PB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the mirror gate down out of the zero state
XMS2 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMS3 KICK NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the kick off once current flows

* tail mirror diode
XMP6 NBIAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the core current
XMN6 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ same length as a tail; width sets 115 uA tails at their own vds near 0.25 V

* cascode gate
XMP5 NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the core current
XMN5 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode holds the pair drains near 0.5 V at slow_cold and 0.8 V at fast_hot

* decoupling
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the tail gates against latch kickback
XCC NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the cascode gates

cw_nbias NBIAS VSS 5f $ est. 50 um of m1 to the bank
cw_ncas NCAS VSS 5f $ est. 50 um of m1 to the bank
cw_ncore NCORE VSS 1f $ est. 10 um of m1
cw_pb PB VSS 1f $ est. 10 um of m1
cw_kick KICK VSS 0.5f $ est. 5 um of m1
cw_sr SR VSS 0.5f $ est. 5 um of m1
.ends bias
