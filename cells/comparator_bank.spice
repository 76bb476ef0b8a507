.subckt comparator_bank VDD VSS VCM BUSP BUSN RP RN FBP FBN LCK CAL_SHORT TSEL NBIAS NCAS
+ TZFB7 TZFB6 TZFB5 TZFB4 TZFB3 TZFB2 TZFB1 TZFB0 TZLO7 TZLO6 TZLO5 TZLO4 TZLO3 TZLO2 TZLO1 TZLO0
+ TZMID7 TZMID6 TZMID5 TZMID4 TZMID3 TZMID2 TZMID1 TZMID0 TZHI7 TZHI6 TZHI5 TZHI4 TZHI3 TZHI2 TZHI1 TZHI0
+ TCLO7 TCLO6 TCLO5 TCLO4 TCLO3 TCLO2 TCLO1 TCLO0 TCHI7 TCHI6 TCHI5 TCHI4 TCHI3 TCHI2 TCHI1 TCHI0
+ DFBP DFBN QFB DLOP DLON QLO DMIDP DMIDN QMID DHIP DHIN QHI

* first-bit comparator
* the first-bit and middle comparators use the zero code only, so their code select is tied low
* The first-bit gates are part of the held sample, and their capacitance changes with the input where the
* pair leaves its linear range, so this pair is 16/0.5 instead of 64/0.35. It decides at zero only.
XFB VDD VSS FBP FBN LCK DFBP DFBN QFB NBIAS NCAS FINEFBP COARSEFBP FINEFBN COARSEFBN comparator pair_w=16 pair_l=0.5
XTFB VDD VSS FINEFBP COARSEFBP FINEFBN COARSEFBN VSS TZFB7 TZFB6 TZFB5 TZFB4 TZFB3 TZFB2 TZFB1 TZFB0 VSS VSS VSS VSS VSS VSS VSS VSS trim_load

* middle comparator
XMID VDD VSS BUSP BUSN LCK DMIDP DMIDN QMID NBIAS NCAS FINEMIDP COARSEMIDP FINEMIDN COARSEMIDN comparator
XTMID VDD VSS FINEMIDP COARSEMIDP FINEMIDN COARSEMIDN VSS TZMID7 TZMID6 TZMID5 TZMID4 TZMID3 TZMID2 TZMID1 TZMID0 VSS VSS VSS VSS VSS VSS VSS VSS trim_load

* upper comparator, residue above the threshold, own cycle-1 code
XHI VDD VSS BUSP BUSN RP RN LCK DHIP DHIN QHI NBIAS NCAS FINEHIP COARSEHIP FINEHIN COARSEHIN comparator_dual
XTHI VDD VSS FINEHIP COARSEHIP FINEHIN COARSEHIN TSEL TZHI7 TZHI6 TZHI5 TZHI4 TZHI3 TZHI2 TZHI1 TZHI0 TCHI7 TCHI6 TCHI5 TCHI4 TCHI3 TCHI2 TCHI1 TCHI0 trim_load

* lower comparator, reference inputs crossed, own cycle-1 code
XLO VDD VSS BUSP BUSN RN RP LCK DLOP DLON QLO NBIAS NCAS FINELOP COARSELOP FINELON COARSELON comparator_dual
XTLO VDD VSS FINELOP COARSELOP FINELON COARSELON TSEL TZLO7 TZLO6 TZLO5 TZLO4 TZLO3 TZLO2 TZLO1 TZLO0 TCLO7 TCLO6 TCLO5 TCLO4 TCLO3 TCLO2 TCLO1 TCLO0 trim_load

* input shorts to vcm
XMSHN SHORTB CAL_SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSHP SHORTB CAL_SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, balanced
XMSFBPN FBP CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSFBPP FBP SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35
XMSFBNN FBN CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSFBNP FBN SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35
XMSBUSPN BUSP CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSBUSPP BUSP SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35
XMSBUSNN BUSN CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSBUSNP BUSN SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35
XMSRPN RP CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSRPP RP SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35
XMSRNN RN CAL_SHORT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, on at 0.9 V with 1.7 V gate drive; small, to keep the bus light
XMSRNP RN SHORTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pfet, minimum length 0.35

* wiring
cw_shortb SHORTB VSS 3f $ est. 30 um of m1
cw_vcm VCM VSS 5f $ est. 50 um of m1 along the bank
.ends comparator_bank
