* SISBAR core op-amp

.subckt sisbar_opamp INP INN OUT ITAIL VDD VSS N2

* input pair on the ITAIL node, n-well tied to the common source
* W L = 1600 um2 each holds the pair near 0.42 mV sigma, and W/L = 25 puts it in weak inversion,
* where its gm is high enough that the load's mismatch adds little
* Keep the pair's gate area at this size. At 400/8 its capacitance on VA and VB let the make of E2
* pull the core current down to 0.52 of its settled value at ss with low resistors, and cost 8 deg
* of core margin.
XM1 N1 INN ITAIL ITAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=8 ad=100 as=100 pd=401 ps=401
XM2 N2 INP ITAIL ITAIL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=8 ad=100 as=100 pd=401 ps=401

* NMOS mirror load, strong inversion so its mismatch counts little at the input
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9
XM4 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9

* second stage at the load's current density, so N2 rests at N1 and the stage adds no offset
XM5 OUT N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37 l=20 ad=18.5 as=18.5 pd=75 ps=75 $ 14 uA
XRL OUT VDD VSS sky130_fd_pr__res_high_po w=0.69 l=220 $ 104k carries VSG/RL, about 14 uA

* Miller compensation with a nulling resistor
XRZ N2 NZ VSS sky130_fd_pr__res_high_po w=1.41 l=86 $ 20k, above 1/gm5 so the zero is in the left half plane
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF sets the core loop near 400 kHz

* wire load estimate
Cw_n1 N1 VSS 10f
Cw_n2 N2 VSS 10f
Cw_tail ITAIL VSS 20f
.ends sisbar_opamp
