* Vref- output buffer
.subckt sisbar_bufn IN FB OUT IBN VDD VSS

* compare IN with FB, which the top ties to OUT
* Tie the n-well to the common source, because body effect would take the last 0.1 V of
* the IBN source's headroom at 3.0 V and -40 C.
* Keep the pair's gate area small. All of its gate capacitance couples IN to the tail,
* which follows OUT, and IN sits on RN, a high-impedance node.
XM1A MIRROR IN IBN IBN sky130_fd_pr__pfet_g5v0d10v5 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ 0.51 mS at ss and 85 C; L = 3 holds the supply slope near 45 uV/V
XM1B MIRROR IN IBN IBN sky130_fd_pr__pfet_g5v0d10v5 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ second half of XM1
XM2A OUT FB IBN IBN sky130_fd_pr__pfet_g5v0d10v5 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ matches XM1A
XM2B OUT FB IBN IBN sky130_fd_pr__pfet_g5v0d10v5 w=750 l=3 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ matches XM1B

* load with a degenerated mirror
XM3 MIRROR MIRROR SOURCE3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ keeps MIRROR near OUT for low systematic offset
XM4 OUT MIRROR SOURCE4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM3
* Keep the degeneration near 0.15 V. IBN has no cascode and moves about 2 % per volt of
* VDD, and each volt of drop at MIRROR turns that into more offset.
XR3 SOURCE3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ about 4 kOhm, 0.15 V at 36 uA
XR4 SOURCE4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.5 $ matches XR3

* hold the common mode
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF for common-mode phase margin

* add wire loads
Cw_mirror MIRROR VSS 10f $ wire load estimate
Cw_source3 SOURCE3 VSS 10f $ wire load estimate
Cw_source4 SOURCE4 VSS 10f $ wire load estimate

.ends sisbar_bufn
