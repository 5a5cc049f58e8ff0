* Area case: one MOS with two fingers, a repeated local subcircuit and one of each passive
* w is the total width of both fingers, so XM1's gate is 10 x 2 = 20 um2, not 40.

.subckt area_fingers A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
+ m=2 $ 6 um2
XR1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 35 um2
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 50 um2
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 44.89 um2
Xu1 A VSS area_unit
Xu2 B VSS area_unit
Cw_a A VSS 10f $ wire load estimate, no area
.ends area_fingers

.subckt area_unit P N
XRU P N N sky130_fd_pr__res_high_po w=1 l=7 $ 7 um2 each
.ends area_unit
