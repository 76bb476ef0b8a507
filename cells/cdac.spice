.subckt cdac_kick_inv A Y VDD VSS l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the kick capacitors are small
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet
.ends cdac_kick_inv

.subckt cdac_octet TOP BOT VSS
XC0 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC3 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC4 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC5 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC6 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XC7 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
cw_bot BOT VSS 2f $ est. m3 plate to substrate and 30 um of m2
.ends cdac_octet

.subckt cdac_booster IN G EN VDD VSS w=12

* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w={max(w/5,0.42)} l=0.15 ad={max(w/5,0.42)*0.29} as={max(w/5,0.42)*0.29} pd={2*(max(w/5,0.42)+0.29)} ps={2*(max(w/5,0.42)+0.29)} $ drives pull-down and bottom reset
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w={max(w/10,0.42)} l=0.15 ad={max(w/10,0.42)*0.29} as={max(w/10,0.42)*0.29} pd={2*(max(w/10,0.42)+0.29)} ps={2*(max(w/10,0.42)+0.29)} $ half the pfet

* boost capacitor
XCB CB CT sky130_fd_pr__cap_mim_m3_1 w={sqrt(12*w)} l={sqrt(12*w)} $ about ten times the gate load on G
XMPC CT G VDD CT sky130_fd_pr__pfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ recharges CB to VDD within the off time
XMBOT CB ENB VSS VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate to ground while off

* gate path
XMTOP G Y CT CT sky130_fd_pr__pfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ connects the boosted plate to G, fast turn-on
XMIN2 CB G IN VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate follows VCM while on
XMIN3 CB EN IN VSS sky130_fd_pr__nfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ holds the bottom plate near VCM at turn-on, so it never swings below ground
XMYH Y G CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MTOP off, weak so MYL1 wins at turn-on
XMYL1 Y EN CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts MTOP at the enable edge
XMYL2 Y G CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls Y fully to VCM so MTOP sees VDD only

* pull-down with cascode
XMC G VDD K VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ keeps G minus VDD off the pull-down oxide
XMOFF K ENB VSS VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ fast fall of G, vcm off before the reference switch closes

cw_g G VSS 2f $ est. 20 um of m1 to both sides
cw_ct CT VSS 2f $ est. 20 um of m1
cw_cb CB VSS 2f $ est. 20 um of m1
cw_y Y VSS 0.5f $ est. 5 um of m1
cw_k K VSS 0.5f $ est. 5 um of m1
cw_enb ENB VSS 1f $ est. 10 um of m1
.ends cdac_booster

.subckt cdac_switch BOTP BOTN VREFP VREFN VCM VDD VSS S1 S0 n=64

* drivers, the logic's own buffers drive the nfet gates
XMS0P S0B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the VREFP pfet gate
XMS0N S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMS1P S1B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the VREFP pfet gate
XMS1N S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* vcm enable, neither control set
XMO1P NOR1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the nor
XMO0P ON S0 NOR1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the nor
XMO1N ON S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMO0N ON S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMONP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the vcm pfet gates
XMONN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* vcm gate booster, shared by both sides
XB VCM GV ON VDD VSS cdac_booster w={max(12*n/64,1.7)} $ sized for both vcm nfets

* p side
XMRPP BOTP S0B VREFP VDD sky130_fd_pr__pfet_01v8 w={max(12*n/64,0.42)} l=0.15 ad={max(12*n/64,0.42)*0.29} as={max(12*n/64,0.42)*0.29} pd={2*(max(12*n/64,0.42)+0.29)} ps={2*(max(12*n/64,0.42)+0.29)} $ 12 um at the 64 group for 0.4 ns at slow_cold
XMRNP BOTP S1 VREFN VSS sky130_fd_pr__nfet_01v8 w={max(4*n/64,0.42)} l=0.15 ad={max(4*n/64,0.42)*0.29} as={max(4*n/64,0.42)*0.29} pd={2*(max(4*n/64,0.42)+0.29)} ps={2*(max(4*n/64,0.42)+0.29)} $ 4 um at the 64 group, matches the pfet
XMVNP BOTP GV VCM VSS sky130_fd_pr__nfet_01v8 w={max(6*n/64,0.42)} l=0.15 ad={max(6*n/64,0.42)*0.29} as={max(6*n/64,0.42)*0.29} pd={2*(max(6*n/64,0.42)+0.29)} ps={2*(max(6*n/64,0.42)+0.29)} $ gate at VCM + VDD, about 170 ohm at the 64 group
XMVPP BOTP ONB VCM VCM sky130_fd_pr__pfet_01v8_lvt w={max(3*n/64,2)} l=0.35 ad={max(3*n/64,2)*0.29} as={max(3*n/64,2)*0.29} pd={2*(max(3*n/64,2)+0.29)} ps={2*(max(3*n/64,2)+0.29)} $ lvt, well on VCM so no body effect, 3.6 to 5.4 kohm at the 64 group without the booster; at VREFP its drain leaks 6 nA at fast_hot

* n side
XMRPN BOTN S1B VREFP VDD sky130_fd_pr__pfet_01v8 w={max(12*n/64,0.42)} l=0.15 ad={max(12*n/64,0.42)*0.29} as={max(12*n/64,0.42)*0.29} pd={2*(max(12*n/64,0.42)+0.29)} ps={2*(max(12*n/64,0.42)+0.29)} $ 12 um at the 64 group for 0.4 ns at slow_cold
XMRNN BOTN S0 VREFN VSS sky130_fd_pr__nfet_01v8 w={max(4*n/64,0.42)} l=0.15 ad={max(4*n/64,0.42)*0.29} as={max(4*n/64,0.42)*0.29} pd={2*(max(4*n/64,0.42)+0.29)} ps={2*(max(4*n/64,0.42)+0.29)} $ 4 um at the 64 group, matches the pfet
XMVNN BOTN GV VCM VSS sky130_fd_pr__nfet_01v8 w={max(6*n/64,0.42)} l=0.15 ad={max(6*n/64,0.42)*0.29} as={max(6*n/64,0.42)*0.29} pd={2*(max(6*n/64,0.42)+0.29)} ps={2*(max(6*n/64,0.42)+0.29)} $ gate at VCM + VDD, about 170 ohm at the 64 group
XMVPN BOTN ONB VCM VCM sky130_fd_pr__pfet_01v8_lvt w={max(3*n/64,2)} l=0.35 ad={max(3*n/64,2)*0.29} as={max(3*n/64,2)*0.29} pd={2*(max(3*n/64,2)+0.29)} ps={2*(max(3*n/64,2)+0.29)} $ lvt, well on VCM so no body effect, 3.6 to 5.4 kohm at the 64 group without the booster; at VREFP its drain leaks 6 nA at fast_hot

cw_s0b S0B VSS 1f $ est. 10 um of m1
cw_s1b S1B VSS 1f $ est. 10 um of m1
cw_on ON VSS 1f $ est. 10 um of m1
cw_onb ONB VSS 1f $ est. 10 um of m1
cw_gv GV VSS 2f $ est. 20 um of m1 to both sides
cw_nor1 NOR1 VSS 0.2f $ est. 2 um of m1
cw_botp BOTP VSS {1f+0.1f*n} $ est. m2 feed to the group
cw_botn BOTN VSS {1f+0.1f*n} $ est. m2 feed to the group
.ends cdac_switch

.subckt cdac TOPP TOPN VREFP VREFN VCM VDD VSS S16 S15 S14 S13 S12 S11 S10 S06 S05 S04 S03 S02 S01 S00 SMP BUS

* injection kicks, equal charge onto both top plates
* The sampling kick rises two slow gates after SMP falls, once the sampling switch has opened. The join kick rises
* as the interleave switch closes and covers the first-bit switch's opening and the interleave switch's turn-on.
XKS1 SMP KS1 VDD VSS cdac_kick_inv l=0.4
XKS2 KS1 KS2 VDD VSS cdac_kick_inv l=0.4
XKS3 KS2 KS VDD VSS cdac_kick_inv
XKSP KS TOPP sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ sized on the held common mode at the first-bit latch
XKSN KS TOPN sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ sized on the held common mode at the first-bit latch
XKJ1 BUS KJ1 VDD VSS cdac_kick_inv l=0.4
XKJ2 KJ1 KJ VDD VSS cdac_kick_inv
XKJP KJ TOPP sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ sized on the bus common mode at the cycle-1 latch
XKJN KJ TOPN sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ sized on the bus common mode at the cycle-1 latch
cw_ks1 KS1 VSS 0.2f $ est. 2 um of m1
cw_ks2 KS2 VSS 0.2f $ est. 2 um of m1
cw_ks KS VSS 1f $ est. 10 um of m1 to both sides
cw_kj1 KJ1 VSS 0.2f $ est. 2 um of m1
cw_kj KJ VSS 1f $ est. 10 um of m1 to both sides

* p side units
XUP6a TOPP BP6 VSS cdac_octet $ 64 units
XUP6b TOPP BP6 VSS cdac_octet $ 64 units
XUP6c TOPP BP6 VSS cdac_octet $ 64 units
XUP6d TOPP BP6 VSS cdac_octet $ 64 units
XUP6e TOPP BP6 VSS cdac_octet $ 64 units
XUP6f TOPP BP6 VSS cdac_octet $ 64 units
XUP6g TOPP BP6 VSS cdac_octet $ 64 units
XUP6h TOPP BP6 VSS cdac_octet $ 64 units
XUP5a TOPP BP5 VSS cdac_octet $ 32 units
XUP5b TOPP BP5 VSS cdac_octet $ 32 units
XUP5c TOPP BP5 VSS cdac_octet $ 32 units
XUP5d TOPP BP5 VSS cdac_octet $ 32 units
XUP4a TOPP BP4 VSS cdac_octet $ 16 units
XUP4b TOPP BP4 VSS cdac_octet $ 16 units
XUP3a TOPP BP3 VSS cdac_octet $ 8 units
XCP2a BP2 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP2b BP2 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP2c BP2 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP2d BP2 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP1a BP1 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP1b BP1 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCP0a BP0 TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCPD VCM TOPP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ dummy unit, bottom plate on VCM

* n side units
XUN6a TOPN BN6 VSS cdac_octet $ 64 units
XUN6b TOPN BN6 VSS cdac_octet $ 64 units
XUN6c TOPN BN6 VSS cdac_octet $ 64 units
XUN6d TOPN BN6 VSS cdac_octet $ 64 units
XUN6e TOPN BN6 VSS cdac_octet $ 64 units
XUN6f TOPN BN6 VSS cdac_octet $ 64 units
XUN6g TOPN BN6 VSS cdac_octet $ 64 units
XUN6h TOPN BN6 VSS cdac_octet $ 64 units
XUN5a TOPN BN5 VSS cdac_octet $ 32 units
XUN5b TOPN BN5 VSS cdac_octet $ 32 units
XUN5c TOPN BN5 VSS cdac_octet $ 32 units
XUN5d TOPN BN5 VSS cdac_octet $ 32 units
XUN4a TOPN BN4 VSS cdac_octet $ 16 units
XUN4b TOPN BN4 VSS cdac_octet $ 16 units
XUN3a TOPN BN3 VSS cdac_octet $ 8 units
XCN2a BN2 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN2b BN2 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN2c BN2 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN2d BN2 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN1a BN1 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN1b BN1 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCN0a BN0 TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ unit
XCND VCM TOPN sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ dummy unit, bottom plate on VCM

* group switches
XS6 BP6 BN6 VREFP VREFN VCM VDD VSS S16 S06 cdac_switch n=64
XS5 BP5 BN5 VREFP VREFN VCM VDD VSS S15 S05 cdac_switch n=32
XS4 BP4 BN4 VREFP VREFN VCM VDD VSS S14 S04 cdac_switch n=16
XS3 BP3 BN3 VREFP VREFN VCM VDD VSS S13 S03 cdac_switch n=8
XS2 BP2 BN2 VREFP VREFN VCM VDD VSS S12 S02 cdac_switch n=4
XS1 BP1 BN1 VREFP VREFN VCM VDD VSS S11 S01 cdac_switch n=2
XS0 BP0 BN0 VREFP VREFN VCM VDD VSS S10 S00 cdac_switch n=1

cw_topp TOPP VSS 8f $ est. 150 um of m4 over the array
cw_topn TOPN VSS 8f $ est. 150 um of m4 over the array
.ends cdac
