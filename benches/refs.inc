* references and common mode, from the board through 5 ohm into the on-chip decoupling
* VREFP - VREFN = 0.8 V x (1 + Cp,A / 128 units), with Cp,A the DAC side's switch junctions and wiring.
.param vcm=0.9 vref_half=0.458
vrefp_src refp_s 0 {vcm + vref_half}
vrefn_src refn_s 0 {vcm - vref_half}
vcm_src vcm_s 0 {vcm}
rrefp refp_s vrefp 5
rrefn refn_s vrefn 5
rvcm vcm_s vcm 5
