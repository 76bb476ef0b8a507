.subckt trim_load VDD VSS FINEP COARSEP FINEN COARSEN TSEL Z7 Z6 Z5 Z4 Z3 Z2 Z1 Z0 C7 C6 C5 C4 C3 C2 C1 C0

* code select, cycle-1 code while TSEL is high
XMSN TSELB TSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSP TSELB TSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMZN7 Z7 TSELB B7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP7 Z7 TSEL B7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN7 C7 TSEL B7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP7 C7 TSELB B7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN6 Z6 TSELB B6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP6 Z6 TSEL B6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN6 C6 TSEL B6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP6 C6 TSELB B6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN5 Z5 TSELB B5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP5 Z5 TSEL B5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN5 C5 TSEL B5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP5 C5 TSELB B5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN4 Z4 TSELB B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP4 Z4 TSEL B4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN4 C4 TSEL B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP4 C4 TSELB B4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN3 Z3 TSELB B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP3 Z3 TSEL B3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN3 C3 TSEL B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP3 C3 TSELB B3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN2 Z2 TSELB B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP2 Z2 TSEL B2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN2 C2 TSEL B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP2 C2 TSELB B2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN1 Z1 TSELB B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP1 Z1 TSEL B1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN1 C1 TSEL B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP1 C1 TSELB B1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMZN0 Z0 TSELB B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMZP0 Z0 TSEL B0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMCN0 C0 TSEL B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP0 C0 TSELB B0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit drivers
XMIN7 BN7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP7 BN7 B7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN7 BP7 BN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP7 BP7 BN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN6 BN6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP6 BN6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN6 BP6 BN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP6 BP6 BN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN5 BN5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP5 BN5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN5 BP5 BN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP5 BP5 BN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN4 BN4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP4 BN4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN4 BP4 BN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP4 BP4 BN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN3 BN3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP3 BN3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN3 BP3 BN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP3 BP3 BN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN2 BN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP2 BN2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN2 BP2 BN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP2 BP2 BN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN1 BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP1 BN1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN1 BP1 BN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP1 BP1 BN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMIN0 BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIP0 BN0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMBN0 BP0 BN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBP0 BP0 BN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced

* segments, set bits on the n side, cleared bits on the p side
* every segment of a group is built from one unit resistor, so the binary ratios hold at every corner
* each switch sits at the tap end, so an idle segment rests at vdd and a code change recharges no long resistor
XRN7a0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7b0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7c0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7d0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7e0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7f0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7g0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRN7h0 VDD SN7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XSN7 COARSEN BN7 SN7 VDD sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 ad=2.117 as=2.117 pd=15.18 ps=15.18 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN6a0 VDD SN6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRN6b0 VDD SN6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRN6c0 VDD SN6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRN6d0 VDD SN6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XSN6 COARSEN BN6 SN6 VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN5a0 VDD SN5 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 5, 2 coarse units in parallel
XRN5b0 VDD SN5 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 5, 2 coarse units in parallel
XSN5 COARSEN BN5 SN5 VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN4a0 VDD SN4 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 4, one coarse unit
XSN4 COARSEN BN4 SN4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN3a0 VDD SN3 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 3, 2 fine units in parallel
XRN3b0 VDD SN3 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 3, 2 fine units in parallel
XSN3 FINEN BN3 SN3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN2a0 VDD SN2 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 2, one fine unit
XSN2 FINEN BN2 SN2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN1a0 VDD SN1_01 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 1, 2 fine units in series
XRN1a1 SN1_01 SN1 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 1, 2 fine units in series
XSN1 FINEN BN1 SN1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRN0a0 VDD SN0_01 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRN0a1 SN0_01 SN0_02 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRN0a2 SN0_02 SN0_03 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRN0a3 SN0_03 SN0 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XSN0 FINEN BN0 SN0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ on-resistance near 6 % of the segment, width fitted for binary weight

XRP7a0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7b0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7c0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7d0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7e0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7f0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7g0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XRP7h0 VDD SP7 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 7, 8 coarse units in parallel
XSP7 COARSEP BP7 SP7 VDD sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 ad=2.117 as=2.117 pd=15.18 ps=15.18 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP6a0 VDD SP6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRP6b0 VDD SP6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRP6c0 VDD SP6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XRP6d0 VDD SP6 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 6, 4 coarse units in parallel
XSP6 COARSEP BP6 SP6 VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP5a0 VDD SP5 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 5, 2 coarse units in parallel
XRP5b0 VDD SP5 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 5, 2 coarse units in parallel
XSP5 COARSEP BP5 SP5 VDD sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP4a0 VDD SP4 VSS sky130_fd_pr__res_high_po_0p35 l=60.43 $ bit 4, one coarse unit
XSP4 COARSEP BP4 SP4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP3a0 VDD SP3 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 3, 2 fine units in parallel
XRP3b0 VDD SP3 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 3, 2 fine units in parallel
XSP3 FINEP BP3 SP3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP2a0 VDD SP2 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 2, one fine unit
XSP2 FINEP BP2 SP2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP1a0 VDD SP1_01 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 1, 2 fine units in series
XRP1a1 SP1_01 SP1 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 1, 2 fine units in series
XSP1 FINEP BP1 SP1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on-resistance near 6 % of the segment, width fitted for binary weight
XRP0a0 VDD SP0_01 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRP0a1 SP0_01 SP0_02 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRP0a2 SP0_02 SP0_03 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XRP0a3 SP0_03 SP0 VSS sky130_fd_pr__res_high_po_0p35 l=24.91 $ bit 0, 4 fine units in series
XSP0 FINEP BP0 SP0 VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ on-resistance near 6 % of the segment, width fitted for binary weight

* wiring
cw_sn7 SN7 VSS 0.5f $ est. 5 um of m1
cw_sn6 SN6 VSS 0.5f $ est. 5 um of m1
cw_sn5 SN5 VSS 0.5f $ est. 5 um of m1
cw_sn4 SN4 VSS 0.5f $ est. 5 um of m1
cw_sn3 SN3 VSS 0.5f $ est. 5 um of m1
cw_sn2 SN2 VSS 0.5f $ est. 5 um of m1
cw_sn1 SN1 VSS 0.5f $ est. 5 um of m1
cw_sn0 SN0 VSS 0.5f $ est. 5 um of m1
cw_sp7 SP7 VSS 0.5f $ est. 5 um of m1
cw_sp6 SP6 VSS 0.5f $ est. 5 um of m1
cw_sp5 SP5 VSS 0.5f $ est. 5 um of m1
cw_sp4 SP4 VSS 0.5f $ est. 5 um of m1
cw_sp3 SP3 VSS 0.5f $ est. 5 um of m1
cw_sp2 SP2 VSS 0.5f $ est. 5 um of m1
cw_sp1 SP1 VSS 0.5f $ est. 5 um of m1
cw_sp0 SP0 VSS 0.5f $ est. 5 um of m1
cw_sn1_01 SN1_01 VSS 0.5f $ est. 5 um of m1
cw_sn0_01 SN0_01 VSS 0.5f $ est. 5 um of m1
cw_sn0_02 SN0_02 VSS 0.5f $ est. 5 um of m1
cw_sn0_03 SN0_03 VSS 0.5f $ est. 5 um of m1
cw_sp1_01 SP1_01 VSS 0.5f $ est. 5 um of m1
cw_sp0_01 SP0_01 VSS 0.5f $ est. 5 um of m1
cw_sp0_02 SP0_02 VSS 0.5f $ est. 5 um of m1
cw_sp0_03 SP0_03 VSS 0.5f $ est. 5 um of m1
cw_bn7 BN7 VSS 1f $ est. 10 um of m1
cw_bp7 BP7 VSS 1f $ est. 10 um of m1
cw_bn6 BN6 VSS 1f $ est. 10 um of m1
cw_bp6 BP6 VSS 1f $ est. 10 um of m1
cw_bn5 BN5 VSS 1f $ est. 10 um of m1
cw_bp5 BP5 VSS 1f $ est. 10 um of m1
cw_bn4 BN4 VSS 1f $ est. 10 um of m1
cw_bp4 BP4 VSS 1f $ est. 10 um of m1
cw_bn3 BN3 VSS 1f $ est. 10 um of m1
cw_bp3 BP3 VSS 1f $ est. 10 um of m1
cw_bn2 BN2 VSS 1f $ est. 10 um of m1
cw_bp2 BP2 VSS 1f $ est. 10 um of m1
cw_bn1 BN1 VSS 1f $ est. 10 um of m1
cw_bp1 BP1 VSS 1f $ est. 10 um of m1
cw_bn0 BN0 VSS 1f $ est. 10 um of m1
cw_bp0 BP0 VSS 1f $ est. 10 um of m1
cw_tselb TSELB VSS 2f $ est. 20 um of m1
cw_b7 B7 VSS 0.5f $ est. 5 um of m1
cw_b6 B6 VSS 0.5f $ est. 5 um of m1
cw_b5 B5 VSS 0.5f $ est. 5 um of m1
cw_b4 B4 VSS 0.5f $ est. 5 um of m1
cw_b3 B3 VSS 0.5f $ est. 5 um of m1
cw_b2 B2 VSS 0.5f $ est. 5 um of m1
cw_b1 B1 VSS 0.5f $ est. 5 um of m1
cw_b0 B0 VSS 0.5f $ est. 5 um of m1
.ends trim_load
