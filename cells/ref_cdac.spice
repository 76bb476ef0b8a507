.subckt ref_cdac_kick_inv A Y VDD VSS l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the kick capacitors are small
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
.ends ref_cdac_kick_inv

.subckt ref_cdac_reset WIN HRST CALP CALN RST VDD VSS
XCN1 CALB CALP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static nor, minimum
XCN2 CALB CALN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static nor, minimum
XCP1 CN1 CALP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static nor, minimum
XCP2 CALB CALN CN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static nor, minimum
XCI1 CAL CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCI2 CAL CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XAN1 RSTB WIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ aoi21, the window alone
XAN2 RSTB HRST AN VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ aoi21, stacked pair at 2x
XAN3 AN CAL VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ aoi21, stacked pair at 2x
XAP1 AP WIN VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ aoi21, series pull-up at 2x
XAP2 RSTB HRST AP VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ aoi21, series pull-up at 2x
XAP3 RSTB CAL AP VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ aoi21, series pull-up at 2x
XON RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives both reset switches and the selects, 25 fF
XOP RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 2x nfet
cw_rstb RSTB VSS 0.5f $ est. 5 um of m1
cw_an AN VSS 0.2f $ est. 2 um of m1
cw_ap AP VSS 0.2f $ est. 2 um of m1
cw_cal CAL VSS 0.5f $ est. 5 um of m1
.ends ref_cdac_reset

.subckt ref_cdac_drive_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the four selects, 12 fF
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2x nfet
.ends ref_cdac_drive_inv

.subckt ref_cdac_octet TOP BOT VSS
XC0 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC3 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC4 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC5 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC6 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC7 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
cw_bot BOT VSS 2f $ est. m3 plate to substrate and 30 um of m2
.ends ref_cdac_octet

.subckt ref_cdac_up BOT VREFP VCM VDD VSS UP n=32
* drivers
XMUP UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the large reference gate
XMUN UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
XMDP UPD UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores UP with drive
XMDN UPD UPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* to VREFP while UP, else to VCM
XMR BOT UPB VREFP VDD sky130_fd_pr__pfet_01v8 w={max(16*n/32,0.42)} l=0.15 ad={max(16*n/32,0.42)*0.29} as={max(16*n/32,0.42)*0.29} pd={2*(max(16*n/32,0.42)+0.29)} ps={2*(max(16*n/32,0.42)+0.29)} $ 16 um at the 32 group for 0.23 ns at slow_cold
XMV BOT UPD VCM VCM sky130_fd_pr__pfet_01v8_lvt w={max(3*n/32,2)} l=0.35 ad={max(3*n/32,2)*0.29} as={max(3*n/32,2)*0.29} pd={2*(max(3*n/32,2)+0.29)} ps={2*(max(3*n/32,2)+0.29)} $ lvt with its well on VCM, no body effect, returns the plate within the reset pulse; the plate at VREFP forward biases its drain by 0.4 V, well under 1 uA
XML BOT UPB VCM VSS sky130_fd_pr__nfet_01v8_lvt w={max(2*n/32,0.42)} l=0.15 ad={max(2*n/32,0.42)*0.29} as={max(2*n/32,0.42)*0.29} pd={2*(max(2*n/32,0.42)+0.29)} ps={2*(max(2*n/32,0.42)+0.29)} $ lvt, conducts one gate after the select falls, before the booster has risen
XBV VCM BOT UPB VDD VSS bootstrap_switch w={max(6*n/32,4)} $ gate at VCM + VDD, at least 4 so it turns on within the reset pulse

cw_upb UPB VSS 1f $ est. 10 um of m1
cw_upd UPD VSS 1f $ est. 10 um of m1
cw_bot BOT VSS {1f+0.35f*n} $ est. plate to substrate and m2 feed
.ends ref_cdac_up

.subckt ref_cdac_down BOT VREFN VCM VDD VSS UP n=32
* drivers
XMUP UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the large reference gate
XMUN UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
XMDP UPD UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores UP with drive
XMDN UPD UPB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* to VREFN while UP, else to VCM
XMR BOT UPD VREFN VSS sky130_fd_pr__nfet_01v8 w={max(6*n/32,0.42)} l=0.15 ad={max(6*n/32,0.42)*0.29} as={max(6*n/32,0.42)*0.29} pd={2*(max(6*n/32,0.42)+0.29)} ps={2*(max(6*n/32,0.42)+0.29)} $ 6 um at the 32 group for 0.23 ns at slow_cold
XMV BOT UPD VCM VDD sky130_fd_pr__pfet_01v8 w={max(3*n/32,0.42)} l=0.15 ad={max(3*n/32,0.42)*0.29} as={max(3*n/32,0.42)*0.29} pd={2*(max(3*n/32,0.42)+0.29)} ps={2*(max(3*n/32,0.42)+0.29)} $ plain gate, helps at fast_hot only
XML BOT UPB VCM VSS sky130_fd_pr__nfet_01v8_lvt w={max(2*n/32,0.42)} l=0.15 ad={max(2*n/32,0.42)*0.29} as={max(2*n/32,0.42)*0.29} pd={2*(max(2*n/32,0.42)+0.29)} ps={2*(max(2*n/32,0.42)+0.29)} $ lvt, conducts one gate after the select falls, before the booster has risen
XBV VCM BOT UPB VDD VSS bootstrap_switch w={max(6*n/32,4)} $ gate at VCM + VDD, at least 4 so it turns on within the reset pulse

cw_upb UPB VSS 1f $ est. 10 um of m1
cw_upd UPD VSS 1f $ est. 10 um of m1
cw_bot BOT VSS {1f+0.35f*n} $ est. plate to substrate and m2 feed
.ends ref_cdac_down

.subckt ref_cdac_select RSEL RRST UP VDD VSS
XMIP RSELB RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMIN RSELB RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, quasi-static
XMP1 N1 RRST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
XMP2 UP RSELB N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
XMN1 UP RRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset wins at once
XMN2 UP RSELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down
cw_rselb RSELB VSS 0.5f $ est. 5 um of m1
cw_n1 N1 VSS 0.2f $ est. 2 um of m1
.ends ref_cdac_select

.subckt ref_cdac_tie A B EN VDD VSS
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, quasi-static
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt passes VCM at slow_cold; w=1 settled the bus onto the threshold with a 1.5 ns tau there
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, 0.35 is its shortest l; 2x nfet
cw_enb ENB VSS 0.5f $ est. 5 um of m1
.ends ref_cdac_tie

.subckt ref_cdac RP RN BUSP BUSN VREFP VREFN VCM VDD VSS RSEL1 RSEL2 RSEL3 RSEL4 HRST RRST CALP CALN NBIAS REPA REPB

* reset: the clock block's window in conversion, the hand-over pulse in the threshold rounds
* The pulse is kept out of conversion, because it ends while the joining DAC disturbs the bus.
XRST RRST HRST CALP CALN RRSTI VDD VSS ref_cdac_reset

* cycle selects held off during the reset
* The selects are released two gates after the reset falls, once the bootstrapped reset switches are off.
XSD1 RRSTI RRSTN VDD VSS ref_cdac_kick_inv l=0.4
XSD2 RRSTN RRSTD VDD VSS ref_cdac_drive_inv
XSEL1 RSEL1 RRSTD UP1 VDD VSS ref_cdac_select
XSEL2 RSEL2 RRSTD UP2 VDD VSS ref_cdac_select
XSEL3 RSEL3 RRSTD UP3 VDD VSS ref_cdac_select
XSEL4 RSEL4 RRSTD UP4 VDD VSS ref_cdac_select

* p side units, 128 with the fixed ones
XUP1a RP BP1 VSS ref_cdac_octet $ 32 units, cycle 1
XUP1b RP BP1 VSS ref_cdac_octet $ 32 units, cycle 1
XUP1c RP BP1 VSS ref_cdac_octet $ 32 units, cycle 1
XUP1d RP BP1 VSS ref_cdac_octet $ 32 units, cycle 1
XUP2a RP BP2 VSS ref_cdac_octet $ 8 units, cycle 2
XCP3a BP3 RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, cycle 3
XCP3b BP3 RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, cycle 3
XCP3c BP3 RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, cycle 3
XCP3d BP3 RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, cycle 3
XCP4a BP4 RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit, cycle 4
XUPVa RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVb RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVc RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVd RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVe RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVf RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVg RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVh RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVi RP VCM VSS ref_cdac_octet $ fixed units on VCM
XUPVj RP VCM VSS ref_cdac_octet $ fixed units on VCM
XCPVa VCM RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ fixed unit on VCM
XCPVb VCM RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ fixed unit on VCM
XCPVc VCM RP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ fixed unit on VCM

* n side units
XUN1a RN BN1 VSS ref_cdac_octet $ 32 units, cycle 1
XUN1b RN BN1 VSS ref_cdac_octet $ 32 units, cycle 1
XUN1c RN BN1 VSS ref_cdac_octet $ 32 units, cycle 1
XUN1d RN BN1 VSS ref_cdac_octet $ 32 units, cycle 1
XUN2a RN BN2 VSS ref_cdac_octet $ 8 units, cycle 2
XUNVa RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVb RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVc RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVd RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVe RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVf RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVg RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVh RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVi RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVj RN VCM VSS ref_cdac_octet $ fixed units on VCM
XUNVk RN VCM VSS ref_cdac_octet $ fixed units on VCM

* group switches
XSP1 BP1 VREFP VCM VDD VSS UP1 ref_cdac_up n=32
XSP2 BP2 VREFP VCM VDD VSS UP2 ref_cdac_up n=8
XSP3 BP3 VREFP VCM VDD VSS UP3 ref_cdac_up n=4
XSP4 BP4 VREFP VCM VDD VSS UP4 ref_cdac_up n=1
XSN1 BN1 VREFN VCM VDD VSS UP1 ref_cdac_down n=32
XSN2 BN2 VREFN VCM VDD VSS UP2 ref_cdac_down n=8

* top-plate reset
XRP VCM RP RRSTI VDD VSS bootstrap_switch w=12 $ 80 ohm, clears the top plate within the 0.5 ns pulse
XRN VCM RN RRSTI VDD VSS bootstrap_switch w=12 $ 80 ohm, clears the top plate within the 0.5 ns pulse

* reset kick, equal charge onto both top plates
* The reset switches leave the top plates about 12 mV below VCM, while the comparators' input pairs see the
* bus near VCM. The kick rises two slow gates after the pulse ends, once the reset switches are off.
XKR1 RRSTI KR1 VDD VSS ref_cdac_kick_inv l=0.4
XKR2 KR1 KR2 VDD VSS ref_cdac_kick_inv l=0.4
XKR3 KR2 KR VDD VSS ref_cdac_kick_inv
XKRP KR RP sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ 7 fF, lifts the top plates back to VCM at typical
XKRN KR RN sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ 7 fF, lifts the top plates back to VCM at typical
cw_kr1 KR1 VSS 0.2f $ est. 2 um of m1
cw_kr2 KR2 VSS 0.2f $ est. 2 um of m1
cw_kr KR VSS 1f $ est. 10 um of m1 to both sides

* replica of the main node's switches, held off
XLSP VCM RP VSS VDD VSS bootstrap_switch w=36 $ sampling switch junction
XLSN VCM RN VSS VDD VSS bootstrap_switch w=36 $ sampling switch junction
XLFP VCM RP VSS VDD VSS bootstrap_switch w=7 $ first-bit switch, top-plate side
XLFN VCM RN VSS VDD VSS bootstrap_switch w=7 $ first-bit switch, top-plate side

* replica of the two interleave switches
* A closed switch adds its booster's nodes to the node it drives, and their junctions change with the corner,
* so each replica has both terminals on the top plate and the booster follows it as in the core. The clock
* block switches them only while the top plates are reset, because each booster draws charge from the plate.
XLAP RP RP REPA VDD VSS bootstrap_switch w=7 $ interleave switch of dac a
XLAN RN RN REPA VDD VSS bootstrap_switch w=7 $ interleave switch of dac a
XLBP RP RP REPB VDD VSS bootstrap_switch w=7 $ interleave switch of dac b
XLBN RN RN REPB VDD VSS bootstrap_switch w=7 $ interleave switch of dac b

* replica of the middle comparator's input pair, the third pair on the bus
XLPP VDD RP LSRCP VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as the comparators' input device
XLPN VDD RN LSRCN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as the comparators' input device
XLRA LSRCP LSRCM VSS sky130_fd_pr__res_high_po_2p85 l=10.5 $ as the comparators' degeneration
XLRB LSRCM LSRCN VSS sky130_fd_pr__res_high_po_2p85 l=10.5 $ as the comparators' degeneration
XLTP LSRCP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ as the comparators' tail
XLTN LSRCN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ as the comparators' tail

* replica of the main node's other mim capacitance: its dummy unit and kick capacitors, less this node's kick
* The mim capacitance moves by -21 to +25 % over the corners and the junctions and gates by a few percent, so each
* kind is copied in kind and the node ratio holds at every corner.
XLGP VSS RP sky130_fd_pr__cap_mim_m3_1 w=4.67 l=4.67 $ 46.5 fF, one unit and 41 fF of kicks
XLGN VSS RN sky130_fd_pr__cap_mim_m3_1 w=4.67 l=4.67 $ 46.5 fF, one unit and 41 fF of kicks

* calibration ties
XTPP BUSP RP CALP VDD VSS ref_cdac_tie
XTPN BUSN RN CALP VDD VSS ref_cdac_tie
XTNP BUSP RN CALN VDD VSS ref_cdac_tie
XTNN BUSN RP CALN VDD VSS ref_cdac_tie

cw_rrsti RRSTI VSS 3f $ est. 30 um of m1 to both reset switches and the kick
cw_rrstn RRSTN VSS 0.5f $ est. 5 um of m1
cw_rrstd RRSTD VSS 2f $ est. 20 um of m1 to the four selects
cw_up1 UP1 VSS 1f $ est. 10 um of m1
cw_up2 UP2 VSS 1f $ est. 10 um of m1
cw_up3 UP3 VSS 1f $ est. 10 um of m1
cw_up4 UP4 VSS 1f $ est. 10 um of m1
cw_lsrcp LSRCP VSS 1f $ est. 10 um of m1
cw_lsrcn LSRCN VSS 1f $ est. 10 um of m1
cw_lsrcm LSRCM VSS 1f $ est. 10 um of m1
cw_rp RP VSS 23f $ est. 150 um of m4 over the array and 100 um to the comparators, with the dac's own top-plate wiring
cw_rn RN VSS 23f $ est. 150 um of m4 over the array and 100 um to the comparators, with the dac's own top-plate wiring
.ends ref_cdac
