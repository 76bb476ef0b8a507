* santrimsar analog top

.subckt santrimsar_front INP INN VREFP VREFN VCM VDD VSS SMPA SMPB OWNA OWNB BUSA BUSB HRST LCK
+ PTRA0 PTRA1 PTRA2 PTRA3 PTRB0 PTRB1 PTRB2 PTRB3 FBP FBN BUSP BUSN
+ DFBP DFBN DLOP DLON DMIDP DMIDN DHIP DHIN

* dac a: sampling, first-bit and interleave switches
XSAP INP TOPAP SMPA VDD VSS bootstrap_switch w=36
XSAN INN TOPAN SMPA VDD VSS bootstrap_switch w=36
XFAP FBP TOPAP FBA VDD VSS bootstrap_switch_hold w=7
XFAN FBN TOPAN FBA VDD VSS bootstrap_switch_hold w=7
* The interleave switches take their booster from the bus side. Taken from the held top plate, the booster's
* turn-on shrank the residue by about 0.5 % at the join (0.65 LSB at mid-scale, typical), in step with each
* side's voltage; taken from the bus, which is at VCM on both sides then, its charge is common mode.
XIAP BUSP TOPAP BUSA VDD VSS bootstrap_switch w=7
XIAN BUSN TOPAN BUSA VDD VSS bootstrap_switch w=7
XDA TOPAP TOPAN VREFP VREFN VCM VDD VSS SA16 SA15 SA14 SA13 SA12 SA11 SA10 SA06 SA05 SA04 SA03 SA02 SA01 SA00 SMPA BUSA cdac
XLA DFBP DFBN DLOP DLON DMIDP DMIDN DHIP DHIN LCK PTRA0 PTRA1 PTRA2 PTRA3 SMPA OWNB FBBB FBA FBBA
+ SA16 SA15 SA14 SA13 SA12 SA11 SA10 SA06 SA05 SA04 SA03 SA02 SA01 SA00 VDD VSS dac_logic
cw_topap TOPAP VSS 15f $ est. 150 um of m3 between the array and its three switches
cw_topan TOPAN VSS 15f $ est. 150 um of m3 between the array and its three switches

* dac b
XSBP INP TOPBP SMPB VDD VSS bootstrap_switch w=36
XSBN INN TOPBN SMPB VDD VSS bootstrap_switch w=36
XFBP FBP TOPBP FBB VDD VSS bootstrap_switch_hold w=7
XFBN FBN TOPBN FBB VDD VSS bootstrap_switch_hold w=7
XIBP BUSP TOPBP BUSB VDD VSS bootstrap_switch w=7 $ booster on the bus side, as for dac a
XIBN BUSN TOPBN BUSB VDD VSS bootstrap_switch w=7 $ booster on the bus side, as for dac a
XDB TOPBP TOPBN VREFP VREFN VCM VDD VSS SB16 SB15 SB14 SB13 SB12 SB11 SB10 SB06 SB05 SB04 SB03 SB02 SB01 SB00 SMPB BUSB cdac
XLB DFBP DFBN DLOP DLON DMIDP DMIDN DHIP DHIN LCK PTRB0 PTRB1 PTRB2 PTRB3 SMPB OWNA FBBA FBB FBBB
+ SB16 SB15 SB14 SB13 SB12 SB11 SB10 SB06 SB05 SB04 SB03 SB02 SB01 SB00 VDD VSS dac_logic
cw_topbp TOPBP VSS 15f $ est. 150 um of m3 between the array and its three switches
cw_topbn TOPBN VSS 15f $ est. 150 um of m3 between the array and its three switches

* backend bus and its reset at every hand-over
* lvt devices, because at slow_cold a plain pair at mid-rail is nearly off and the pulse lasts 0.45 ns
XBRP BUSP HRST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 65 fF in about 0.1 ns
XBRN BUSN HRST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 65 fF in about 0.1 ns
XBIN HRSTB HRST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two pfet gates
XBIP HRSTB HRST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet
XBRQ BUSP HRSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nfet, shortest lvt pfet
XBRR BUSN HRSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x nfet, shortest lvt pfet
cw_busp BUSP VSS 30f $ est. 300 um of m3 across the bank
cw_busn BUSN VSS 30f $ est. 300 um of m3 across the bank
cw_fbp FBP VSS 8f $ est. 80 um of m3 to the first-bit comparator
cw_fbn FBN VSS 8f $ est. 80 um of m3 to the first-bit comparator

* decisions to both dac logics
cw_dfb DFBP VSS 10f $ est. 100 um of m2 to both dac logics
cw_dfbn DFBN VSS 10f $ est. 100 um of m2 to both dac logics
cw_dlop DLOP VSS 10f $ est. 100 um of m2 to both dac logics
cw_dlon DLON VSS 10f $ est. 100 um of m2 to both dac logics
cw_dmidp DMIDP VSS 10f $ est. 100 um of m2 to both dac logics
cw_dmidn DMIDN VSS 10f $ est. 100 um of m2 to both dac logics
cw_dhip DHIP VSS 10f $ est. 100 um of m2 to both dac logics
cw_dhin DHIN VSS 10f $ est. 100 um of m2 to both dac logics

* reference and supply decoupling
XCRP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, 0.2 ns recovery through the board's 5 ohm
XCRN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, 0.2 ns recovery through the board's 5 ohm
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF for the VCM switches' return charge, 0.2 ns with 5 ohm
XCDD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 $ 20 pF local supply decoupling
.ends santrimsar_front

.subckt santrimsar_core INP INN VREFP VREFN VCM CLK VDD VSS
+ QFB QLO QMID QHI
+ SMPA_N SMPB_N OWNA_N OWNB_N PTRA0_N PTRA1_N PTRA2_N PTRA3_N PTRB0_N PTRB1_N PTRB2_N PTRB3_N
+ RSEL1_N RSEL2_N RSEL3_N RSEL4_N TSEL_N HOP_N CAL_SHORT CALP CALN
+ TZFB7 TZFB6 TZFB5 TZFB4 TZFB3 TZFB2 TZFB1 TZFB0 TZLO7 TZLO6 TZLO5 TZLO4 TZLO3 TZLO2 TZLO1 TZLO0
+ TZMID7 TZMID6 TZMID5 TZMID4 TZMID3 TZMID2 TZMID1 TZMID0 TZHI7 TZHI6 TZHI5 TZHI4 TZHI3 TZHI2 TZHI1 TZHI0
+ TCLO7 TCLO6 TCLO5 TCLO4 TCLO3 TCLO2 TCLO1 TCLO0 TCHI7 TCHI6 TCHI5 TCHI4 TCHI3 TCHI2 TCHI1 TCHI0

* clock block
XCLK CLK VDD VSS SMPA_N SMPB_N OWNA_N OWNB_N PTRA0_N PTRA1_N PTRA2_N PTRA3_N
+ PTRB0_N PTRB1_N PTRB2_N PTRB3_N RSEL1_N RSEL2_N RSEL3_N RSEL4_N TSEL_N HOP_N
+ LCK SMPA SMPB OWNA OWNB BUSA BUSB PTRA0 PTRA1 PTRA2 PTRA3 PTRB0 PTRB1 PTRB2 PTRB3
+ RSEL1 RSEL2 RSEL3 RSEL4 TSEL HRST RRST REPA REPB clock_phases

* both dacs with their switches, logic and bus
XFRONT INP INN VREFP VREFN VCM VDD VSS SMPA SMPB OWNA OWNB BUSA BUSB HRST LCK
+ PTRA0 PTRA1 PTRA2 PTRA3 PTRB0 PTRB1 PTRB2 PTRB3 FBP FBN BUSP BUSN
+ DFBP DFBN DLOP DLON DMIDP DMIDN DHIP DHIN santrimsar_front

* reference c-dac
XREF RP RN BUSP BUSN VREFP VREFN VCM VDD VSS RSEL1 RSEL2 RSEL3 RSEL4 HRST RRST CALP CALN NBIAS REPA REPB ref_cdac
cw_rp RP VSS 30f $ est. 300 um of m3 to both outer comparators
cw_rn RN VSS 30f $ est. 300 um of m3 to both outer comparators

* comparator bank and bias
XBANK VDD VSS VCM BUSP BUSN RP RN FBP FBN LCK CAL_SHORT TSEL NBIAS NCAS
+ TZFB7 TZFB6 TZFB5 TZFB4 TZFB3 TZFB2 TZFB1 TZFB0 TZLO7 TZLO6 TZLO5 TZLO4 TZLO3 TZLO2 TZLO1 TZLO0
+ TZMID7 TZMID6 TZMID5 TZMID4 TZMID3 TZMID2 TZMID1 TZMID0 TZHI7 TZHI6 TZHI5 TZHI4 TZHI3 TZHI2 TZHI1 TZHI0
+ TCLO7 TCLO6 TCLO5 TCLO4 TCLO3 TCLO2 TCLO1 TCLO0 TCHI7 TCHI6 TCHI5 TCHI4 TCHI3 TCHI2 TCHI1 TCHI0
+ DFBP DFBN QFB DLOP DLON QLO DMIDP DMIDN QMID DHIP DHIN QHI comparator_bank
XBIAS VDD VSS NBIAS NCAS bias
cw_lck LCK VSS 20f $ est. 200 um of m2 from the clock block to the bank
.ends santrimsar_core
