.subckt bootstrap_switch IN OUT EN VDD VSS w=36

* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w={max(w/5,0.42)} l=0.15 ad={max(w/5,0.42)*0.29} as={max(w/5,0.42)*0.29} pd={2*(max(w/5,0.42)+0.29)} ps={2*(max(w/5,0.42)+0.29)} $ drives pull-down and bottom reset
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w={max(w/10,0.42)} l=0.15 ad={max(w/10,0.42)*0.29} as={max(w/10,0.42)*0.29} pd={2*(max(w/10,0.42)+0.29)} ps={2*(max(w/10,0.42)+0.29)} $ half the pfet

* boost capacitor
XCB CB CT sky130_fd_pr__cap_mim_m3_1 w={sqrt(12*w)} l={sqrt(12*w)} $ about ten times the gate load on G
XMPC CT G VDD CT sky130_fd_pr__pfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ recharges CB to VDD within the off time
XMBOT CB ENB VSS VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate to ground while off

* gate path
XMTOP G Y CT CT sky130_fd_pr__pfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ connects the boosted plate to G, fast turn-on
XMIN2 CB G IN VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate follows IN while on
XMIN3 CB EN IN VSS sky130_fd_pr__nfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ holds the bottom plate near IN at turn-on, so it never swings below ground
XMYH Y G CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MTOP off, weak so MYL1 wins at turn-on
XMYL1 Y EN CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts MTOP at the enable edge; at w=1 MYH won with a 0.4 ns enable edge and IN above 1.3 V at slow_cold
XMYL2 Y G CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls Y fully to IN so MTOP sees VDD only

* pull-down with cascode
XMC G VDD K VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ keeps G minus VDD off the pull-down oxide
XMOFF K ENB VSS VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ fast fall of G sets the sampling instant

* main switch
XMS OUT G IN VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 30 ohm at w=36, about 150 ohm at w=7

cw_g G VSS {0.1f*w} $ est. gate strap, 5 um of m1 per 10 um of switch
cw_ct CT VSS 2f $ est. 20 um of m1
cw_cb CB VSS 2f $ est. 20 um of m1
cw_y Y VSS 0.5f $ est. 5 um of m1
cw_k K VSS 0.5f $ est. 5 um of m1
cw_enb ENB VSS 1f $ est. 10 um of m1
.ends bootstrap_switch

* The first-bit switches hold a node that floats on both sides, the comparator's gates on IN and the
* held top plate on OUT. In bootstrap_switch the bottom plate is pulled to ground at the same edge as
* G, and while G is still high MIN2 connects IN to that falling plate, which dragged the comparator's
* side down by 200 to 400 mV and part of it through the closing switch into the held top plate. This
* variant grounds the bottom plate only after G has fallen.
.subckt bootstrap_switch_hold IN OUT EN VDD VSS w=7

* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w={max(w/5,0.42)} l=0.15 ad={max(w/5,0.42)*0.29} as={max(w/5,0.42)*0.29} pd={2*(max(w/5,0.42)+0.29)} ps={2*(max(w/5,0.42)+0.29)} $ drives pull-down and bottom reset
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w={max(w/10,0.42)} l=0.15 ad={max(w/10,0.42)*0.29} as={max(w/10,0.42)*0.29} pd={2*(max(w/10,0.42)+0.29)} ps={2*(max(w/10,0.42)+0.29)} $ half the pfet

* boost capacitor
XCB CB CT sky130_fd_pr__cap_mim_m3_1 w={sqrt(12*w)} l={sqrt(12*w)} $ about ten times the gate load on G
XMPC CT G VDD CT sky130_fd_pr__pfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ recharges CB to VDD within the off time
XMBOT CB ENB CBM VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate to ground while off; lets go at once when EN rises
XMBD CBM ENBD VSS VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ closes only once G has fallen, so MIN2 never drags IN and the held side towards ground
XMD1P END1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay about 0.2 ns at typical, l=0.5 so it tracks the fall of G over the corners
XMD1N END1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage, half the pfet
XMD2P ENBD END1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second delay stage
XMD2N ENBD END1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second delay stage, half the pfet

* gate path
XMTOP G Y CT CT sky130_fd_pr__pfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ connects the boosted plate to G, fast turn-on
XMIN2 CB G IN VSS sky130_fd_pr__nfet_01v8 w={w/4} l=0.15 ad={w/4*0.29} as={w/4*0.29} pd={2*(w/4+0.29)} ps={2*(w/4+0.29)} $ bottom plate follows IN while on
XMIN3 CB EN IN VSS sky130_fd_pr__nfet_01v8 w={max(w/8,0.42)} l=0.15 ad={max(w/8,0.42)*0.29} as={max(w/8,0.42)*0.29} pd={2*(max(w/8,0.42)+0.29)} ps={2*(max(w/8,0.42)+0.29)} $ holds the bottom plate near IN at turn-on, so it never swings below ground
XMYH Y G CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MTOP off, weak so MYL1 wins at turn-on
XMYL1 Y EN CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts MTOP at the enable edge; at w=1 MYH won with a 0.4 ns enable edge and IN above 1.3 V at slow_cold
XMYL2 Y G CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls Y fully to IN so MTOP sees VDD only

* pull-down with cascode
XMC G VDD K VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ keeps G minus VDD off the pull-down oxide
XMOFF K ENB VSS VSS sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w/2*0.29} as={w/2*0.29} pd={2*(w/2+0.29)} ps={2*(w/2+0.29)} $ fast fall of G opens the switch once the first-bit decision is held

* main switch
XMS OUT G IN VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 30 ohm at w=36, about 150 ohm at w=7

cw_g G VSS {0.1f*w} $ est. gate strap, 5 um of m1 per 10 um of switch
cw_ct CT VSS 2f $ est. 20 um of m1
cw_cb CB VSS 2f $ est. 20 um of m1
cw_y Y VSS 0.5f $ est. 5 um of m1
cw_k K VSS 0.5f $ est. 5 um of m1
cw_enbd ENBD VSS 0.5f $ est. 5 um of m1
cw_enb ENB VSS 1f $ est. 10 um of m1
.ends bootstrap_switch_hold
