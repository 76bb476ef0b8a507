* clock block: clock buffer, retiming flip-flops and hand-over pulse

.subckt clock_phases_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ unit logic gate
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 2x nfet for equal edges
.ends clock_phases_inv

.subckt clock_phases_inv4 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ drives 50 to 100 fF in 60 ps
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98 $ 2x nfet
.ends clock_phases_inv4

.subckt clock_phases_inv16 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.38 ps=21.38 $ clock trunk, 300 fF in 60 ps
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=20.8 l=0.15 ad=6.03 as=6.03 pd=42.18 ps=42.18 $ 2x nfet
.ends clock_phases_inv16

.subckt clock_phases_slow A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate sets the pulse width
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long gate sets the pulse width
.ends clock_phases_slow

.subckt clock_phases_nand A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ stacked pair at 2x unit
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ stacked pair at 2x unit
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ parallel pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ parallel pull-up
.ends clock_phases_nand

.subckt clock_phases_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ stack of three at 3x unit
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ stack of three at 3x unit
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ stack of three at 3x unit
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ parallel pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ parallel pull-up
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ parallel pull-up
.ends clock_phases_nand3

* latch, transparent while CK is low
.subckt clock_phases_latch D Q CK CKB VDD VSS
XT1N D CKB m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input, open while CK low
XT1P D CK m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI1 m1 m2 VDD VSS clock_phases_inv
XI2 m2 Q VDD VSS clock_phases_inv
XT2N Q CK m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
XT2P Q CKB m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
.ends clock_phases_latch

* static master-slave flip-flop, rising edge of CK, output buffered
.subckt clock_phases_dff D Q CK CKB VDD VSS
XT1N D CKB m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master input, open while CK low
XT1P D CK m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XI1 m1 m2 VDD VSS clock_phases_inv
XI2 m2 m3 VDD VSS clock_phases_inv
XT2N m3 CK m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, minimum
XT2P m3 CKB m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, minimum
XT3N m2 CK s1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ slave input, open while CK high
XT3P m2 CKB s1 VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ unit, fast edge into the slave
XI3 s1 s2 VDD VSS clock_phases_inv
XI4 s2 s3 VDD VSS clock_phases_inv
XT4N s3 CKB s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, minimum
XT4P s3 CK s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, minimum
XI5 s2 qb VDD VSS clock_phases_inv
XI6 qb Q VDD VSS clock_phases_inv4
cw_s1 s1 VSS 0.5f $ est. 5 um of li1
cw_q Q VSS 2f $ est. 20 um of m1
.ends clock_phases_dff

.subckt clock_phases CLK VDD VSS SMPA_N SMPB_N OWNA_N OWNB_N PTRA0_N PTRA1_N PTRA2_N PTRA3_N
+ PTRB0_N PTRB1_N PTRB2_N PTRB3_N RSEL1_N RSEL2_N RSEL3_N RSEL4_N TSEL_N HOP_N
+ LCK SMPA SMPB OWNA OWNB BUSA BUSB PTRA0 PTRA1 PTRA2 PTRA3 PTRB0 PTRB1 PTRB2 PTRB3
+ RSEL1 RSEL2 RSEL3 RSEL4 TSEL HRST RRST REPA REPB

* clock buffer
XC1 CLK c1 VDD VSS clock_phases_inv
XC2 c1 c2 VDD VSS clock_phases_inv4
XC3 c2 CKB VDD VSS clock_phases_inv16
XC4 CKB CK VDD VSS clock_phases_inv16
cw_ck CK VSS 20f $ est. 200 um of m2 over 18 flip-flops
cw_ckb CKB VSS 20f $ est. 200 um of m2 over 18 flip-flops

* latch clock, high while CLK is low
XL1 CKB l1 VDD VSS clock_phases_inv4
XL2 l1 LCK VDD VSS clock_phases_inv16
cw_lck LCK VSS 30f $ est. 300 um of m2 to the comparator bank and both DAC logics

* retiming of the controller's one-clock-early controls
XFSA SMPA_N SMPA CK CKB VDD VSS clock_phases_dff
XFSB SMPB_N SMPB CK CKB VDD VSS clock_phases_dff
XFOA OWNA_N OWNA CK CKB VDD VSS clock_phases_dff
XFOB OWNB_N OWNB CK CKB VDD VSS clock_phases_dff
XFA0 PTRA0_N PTRA0 CK CKB VDD VSS clock_phases_dff
XFA1 PTRA1_N PTRA1 CK CKB VDD VSS clock_phases_dff
XFA2 PTRA2_N PTRA2 CK CKB VDD VSS clock_phases_dff
XFA3 PTRA3_N PTRA3 CK CKB VDD VSS clock_phases_dff
XFB0 PTRB0_N PTRB0 CK CKB VDD VSS clock_phases_dff
XFB1 PTRB1_N PTRB1 CK CKB VDD VSS clock_phases_dff
XFB2 PTRB2_N PTRB2 CK CKB VDD VSS clock_phases_dff
XFB3 PTRB3_N PTRB3 CK CKB VDD VSS clock_phases_dff
XFR1 RSEL1_N RSEL1 CK CKB VDD VSS clock_phases_dff
XFR2 RSEL2_N RSEL2 CK CKB VDD VSS clock_phases_dff
XFR3 RSEL3_N RSEL3 CK CKB VDD VSS clock_phases_dff
XFR4 RSEL4_N RSEL4 CK CKB VDD VSS clock_phases_dff
XFT TSEL_N TSEL CK CKB VDD VSS clock_phases_dff

* hand-over pulse
* HOP_N is latched while CLK is low and gates the clock edge itself, as in a clock-gating cell, so the pulse
* starts two gates after the edge instead of after a flip-flop. Its width is one delay chain.
XLH HOP_N hop CK CKB VDD VSS clock_phases_latch
XD1 c2 h1 VDD VSS clock_phases_slow
XD2 h1 h2 VDD VSS clock_phases_slow
XD3 h2 h3 VDD VSS clock_phases_slow
XP1 hop c2 h3 hrstb VDD VSS clock_phases_nand3
XP2 hrstb HRST VDD VSS clock_phases_inv4
cw_hrst HRST VSS 15f $ est. 150 um of m2 to the bus and reference resets

* interleave enables, broken by the pulse
* The ownership is delayed by four gates so that the DAC that joins cannot glitch on before the pulse starts.
XOA1 OWNA oa1 VDD VSS clock_phases_inv
XOA2 oa1 oa2 VDD VSS clock_phases_inv
XOA3 oa2 oa3 VDD VSS clock_phases_inv
XOA4 oa3 oa4 VDD VSS clock_phases_inv
XGA oa4 hrstb busab VDD VSS clock_phases_nand
XBA busab BUSA VDD VSS clock_phases_inv4
XOB1 OWNB ob1 VDD VSS clock_phases_inv
XOB2 ob1 ob2 VDD VSS clock_phases_inv
XOB3 ob2 ob3 VDD VSS clock_phases_inv
XOB4 ob3 ob4 VDD VSS clock_phases_inv
XGB ob4 hrstb busbb VDD VSS clock_phases_nand
XBB busbb BUSB VDD VSS clock_phases_inv4

* reference reset window and replica enables
* The reference C-DAC is reset in the second half of the last clock of each conversion, after the cycle-4
* decisions, while the bus and the comparators are still. Released during the hand-over pulse, it took an
* offset of up to 1 mV from the bus disturbance of the join. The window opens five slow gates after the
* latch clock and closes seven later, inside the half period at slow_cold. The replica enables for the
* next conversion are latched inside the window, because each booster draws charge from the top plates.
XE1 l1 e1 VDD VSS clock_phases_slow
XE2 e1 e2 VDD VSS clock_phases_slow
XE3 e2 e3 VDD VSS clock_phases_slow
XE4 e3 e4 VDD VSS clock_phases_slow
XE5 e4 lckd VDD VSS clock_phases_slow
XE6 lckd e6 VDD VSS clock_phases_slow
XE7 e6 e7 VDD VSS clock_phases_slow
XE8 e7 e8 VDD VSS clock_phases_slow
XE9 e8 e9 VDD VSS clock_phases_slow
XE10 e9 e10 VDD VSS clock_phases_slow
XE11 e10 e11 VDD VSS clock_phases_slow
XE12 e11 lckdb VDD VSS clock_phases_slow
XW1 hop lckd lckdb winb VDD VSS clock_phases_nand3
XW2 winb RRST VDD VSS clock_phases_inv4
XLRA OWNA_N REPA winb RRST VDD VSS clock_phases_latch
XLRB OWNB_N REPB winb RRST VDD VSS clock_phases_latch
cw_rrst RRST VSS 10f $ est. 100 um of m2 to the reference C-DAC
cw_repa REPA VSS 5f $ est. 50 um of m2 to the replicas
cw_repb REPB VSS 5f $ est. 50 um of m2 to the replicas
.ends clock_phases
