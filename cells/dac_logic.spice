.subckt dac_logic_majority A B C Y VDD VSS
XMN1 YB A NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 0.84 for two in series
XMN2 NA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMN3 YB C NC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ c with either a or b
XMN4 NC A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ either of a and b
XMN5 NC B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ either of a and b
XMP1 YB A PA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the pull-down, small since it only resets
XMP2 PA B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the pull-down
XMP3 YB C PC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the pull-down
XMP4 PC A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the pull-down
XMP5 PC B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the pull-down
XMIN Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter
XMIP Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising output is the fast edge
cw_yb YB VSS 0.5f $ est. 5 um of m1
cw_na NA VSS 0.2f $ est. 2 um of m1
cw_nc NC VSS 0.2f $ est. 2 um of m1
cw_pa PA VSS 0.2f $ est. 2 um of m1
cw_pc PC VSS 0.2f $ est. 2 um of m1
.ends dac_logic_majority

.subckt dac_logic_parity A1 A2 A3 B1 B2 B3 C1 C2 C3 D1 D2 D3 Y VDD VSS
XMNA1 YB A1 NA1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMNA2 NA1 A2 NA2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMNA3 NA2 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMNB1 YB B1 NB1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMNB2 NB1 B2 NB2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMNB3 NB2 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMNC1 YB C1 NC1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMNC2 NC1 C2 NC2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMNC3 NC2 C3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMND1 YB D1 ND1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMND2 ND1 D2 ND2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMND3 ND2 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the first
XMPA1 PA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, minimum since it only resets and loads the decisions least
XMPA2 PA A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPA3 PA A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPB1 PB B1 PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPB2 PB B2 PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPB3 PB B3 PA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPC1 PC C1 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPC2 PC C2 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPC3 PC C3 PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPD1 YB D1 PC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPD2 YB D2 PC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMPD3 YB D3 PC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMIN Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter
XMIP Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising output is the fast edge
cw_yb YB VSS 1f $ est. 10 um of m1
cw_na NA1 VSS 0.2f $ est. 2 um of m1
cw_ma NA2 VSS 0.2f $ est. 2 um of m1
cw_nb NB1 VSS 0.2f $ est. 2 um of m1
cw_mb NB2 VSS 0.2f $ est. 2 um of m1
cw_nc NC1 VSS 0.2f $ est. 2 um of m1
cw_mc NC2 VSS 0.2f $ est. 2 um of m1
cw_nd ND1 VSS 0.2f $ est. 2 um of m1
cw_md ND2 VSS 0.2f $ est. 2 um of m1
cw_pa PA VSS 0.3f $ est. 3 um of m1
cw_pb PB VSS 0.3f $ est. 3 um of m1
cw_pc PC VSS 0.3f $ est. 3 um of m1
.ends dac_logic_parity

.subckt dac_logic_latch PTR LCK D CLR S VDD VSS

* set stack merged into the latch, qb = not(ptr lck d + q)
XMA1 QB PTR N1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three in series, sets without a separate gate
XMA2 N1 LCK N2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with the first
XMA3 N2 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ decision nearest ground, fastest
XMC2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds
XMB1 P1 PTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, reset only
XMB2 P1 LCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, reset only
XMB3 P1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, reset only
XMC4 QB Q P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while set, so the stack wins

* clear side
XMD1 Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulls q down
XMD2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds
XMD3 Q CLR P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMD4 P2 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the first

* output buffer
XMON S QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the c-dac switch inputs
XMOP S QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet

cw_qb QB VSS 0.5f $ est. 5 um of m1
cw_q Q VSS 0.5f $ est. 5 um of m1
cw_n1 N1 VSS 0.1f $ est. 1 um of m1
cw_n2 N2 VSS 0.1f $ est. 1 um of m1
cw_p1 P1 VSS 0.2f $ est. 2 um of m1
cw_p2 P2 VSS 0.1f $ est. 1 um of m1
.ends dac_logic_latch

.subckt dac_logic_done PTR LCK DP DN CLR DONEB VDD VSS

* set stack, doneb = not(ptr lck (dp + dn) + done)
XMA1 DONEB PTR N1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the group latches
XMA2 N1 LCK N2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ lck falls before ptr0 rises, so the last decision of clock 2 cannot set it
XMA3 N2 DP VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ either decision
XMA4 N2 DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ either decision
XMC2 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds
XMB1 P1 PTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, reset only
XMB2 P1 LCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, reset only
XMB3 P1 DP P3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ both decisions low, reset only
XMB4 P3 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the above
XMC4 DONEB DONE P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while set, so the stack wins

* clear side
XMD1 DONE CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulls done down
XMD2 DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds
XMD3 DONE CLR P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMD4 P2 DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the first

cw_doneb DONEB VSS 0.5f $ est. 5 um of m1
cw_done DONE VSS 0.5f $ est. 5 um of m1
cw_n1 N1 VSS 0.1f $ est. 1 um of m1
cw_n2 N2 VSS 0.1f $ est. 1 um of m1
cw_p1 P1 VSS 0.2f $ est. 2 um of m1
cw_p2 P2 VSS 0.1f $ est. 1 um of m1
cw_p3 P3 VSS 0.1f $ est. 1 um of m1
.ends dac_logic_done

.subckt dac_logic_nand3 A B C Y VDD VSS
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three, only the slow turn-on edge
XMN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
XMN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ any low input turns the switch off, the fast edge
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ any low input turns the switch off, the fast edge
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ any low input turns the switch off, the fast edge
cw_n1 N1 VSS 0.1f $ est. 1 um of m1
cw_n2 N2 VSS 0.1f $ est. 1 um of m1
.ends dac_logic_nand3

.subckt dac_logic_nand2 A B Y VDD VSS
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
cw_n1 N1 VSS 0.1f $ est. 1 um of m1
.ends dac_logic_nand2

.subckt dac_logic_inv A Y VDD VSS w=0.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ set by the load
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={2*w*0.29} as={2*w*0.29} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)} $ 2x nfet
.ends dac_logic_inv

.subckt dac_logic DFBP DFBN DLOP DLON DMIDP DMIDN DHIP DHIN LCK PTR0 PTR1 PTR2 PTR3 CLR OWNX FBXB FB FBB
+ S16 S15 S14 S13 S12 S11 S10 S06 S05 S04 S03 S02 S01 S00 VDD VSS

* first-bit switch window
* The switch closes while the other dac owns the bus and opens on this dac's first-bit decision. It waits for
* the other dac's switch to open (FBXB), so the two never conduct together, and both stay open in calibration.
XDONE PTR0 LCK DFBP DFBN CLR DONEB VDD VSS dac_logic_done
XFBG OWNX DONEB FBXB FBB VDD VSS dac_logic_nand3
XFBI FBB FB VDD VSS dac_logic_inv w=1.26

* the 64 group waits for the first-bit switch to open
XARD1 FBB ARD1 VDD VSS dac_logic_inv w=0.42
XARD2 ARD1 ARD2 VDD VSS dac_logic_inv w=0.42
XARG PTR0 ARD2 ARMB VDD VSS dac_logic_nand2
XARI ARMB ARM VDD VSS dac_logic_inv w=1.26

* upper bit, majority
XUP1 DLOP DMIDP DHIP UP1 VDD VSS dac_logic_majority
XUP0 DLON DMIDN DHIN UP0 VDD VSS dac_logic_majority

* lower bit, parity
XLO1 DLOP DMIDN DHIN DLON DMIDP DHIN DLON DMIDN DHIP DLOP DMIDP DHIP LO1 VDD VSS dac_logic_parity
XLO0 DLON DMIDN DHIN DLOP DMIDP DHIN DLOP DMIDN DHIP DLON DMIDP DHIP LO0 VDD VSS dac_logic_parity

* group latches
XL16 ARM LCK DFBP CLR S16 VDD VSS dac_logic_latch
XL06 ARM LCK DFBN CLR S06 VDD VSS dac_logic_latch
XL15 PTR1 LCK UP1 CLR S15 VDD VSS dac_logic_latch
XL05 PTR1 LCK UP0 CLR S05 VDD VSS dac_logic_latch
XL14 PTR1 LCK LO1 CLR S14 VDD VSS dac_logic_latch
XL04 PTR1 LCK LO0 CLR S04 VDD VSS dac_logic_latch
XL13 PTR2 LCK UP1 CLR S13 VDD VSS dac_logic_latch
XL03 PTR2 LCK UP0 CLR S03 VDD VSS dac_logic_latch
XL12 PTR2 LCK LO1 CLR S12 VDD VSS dac_logic_latch
XL02 PTR2 LCK LO0 CLR S02 VDD VSS dac_logic_latch
XL11 PTR3 LCK UP1 CLR S11 VDD VSS dac_logic_latch
XL01 PTR3 LCK UP0 CLR S01 VDD VSS dac_logic_latch
XL10 PTR3 LCK LO1 CLR S10 VDD VSS dac_logic_latch
XL00 PTR3 LCK LO0 CLR S00 VDD VSS dac_logic_latch

cw_up1 UP1 VSS 2f $ est. 20 um of m1 to three latches
cw_up0 UP0 VSS 2f $ est. 20 um of m1 to three latches
cw_lo1 LO1 VSS 2f $ est. 20 um of m1 to three latches
cw_lo0 LO0 VSS 2f $ est. 20 um of m1 to three latches
cw_fb FB VSS 3f $ est. 30 um of m1 to the two first-bit switches
cw_fbb FBB VSS 3f $ est. 30 um of m2 to the other dac logic
cw_arm ARM VSS 1f $ est. 10 um of m1 to two latches
.ends dac_logic
