* Vref+ output buffer
.subckt sisbar_bufp IN FB OUT IBP VDD VSS

* mirror IBP into the tail
XMB IBP IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of IBP
XMT1 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twelve units set the tail near 76 uA at tt
XMT2 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT3 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT4 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT5 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT6 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT7 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT8 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT9 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT10 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT11 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB
XMT12 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit, same as XMB

* compare IN with FB, which the top ties to OUT
XM1 MIRROR IN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=4 ad=203 as=203 pd=1400.58 ps=1400.58 $ weak inversion, gm above 0.5 mS at ss and 85 C
XM2 OUT FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=4 ad=203 as=203 pd=1400.58 ps=1400.58 $ matches XM1

* load with a degenerated mirror
* Tie each n-well to its own source, because the lower VSG keeps XM1 out of triode at
* 3.0 V and -40 C.
XM3 MIRROR MIRROR SOURCE3 SOURCE3 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=3 ad=290 as=290 pd=2000.58 ps=2000.58 $ wide and short for low VSG
XM4 OUT MIRROR SOURCE4 SOURCE4 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=3 ad=290 as=290 pd=2000.58 ps=2000.58 $ matches XM3
XR3 VDD SOURCE3 VSS sky130_fd_pr__res_high_po w=2.85 l=47 $ about 0.2 V at 38 uA
XR4 VDD SOURCE4 VSS sky130_fd_pr__res_high_po w=2.85 l=41.1 $ shorter than XR3 to return the current that XRC1 takes

* cancel the supply slope
* XRC1 to XRC4 draw about 5 uA from SOURCE4 that grows with VDD, to cancel the Early effect
* of XM1 and XM4 (alone 1.5 to 2.2 mV of offset per volt). Retune their length if the IBP
* current at a corner moves by more than 10 %.
XRC1 SOURCE4 CANCEL1 VSS sky130_fd_pr__res_high_po w=0.35 l=154.5 $ four segments, about 0.6 MOhm in all
XRC2 CANCEL1 CANCEL2 VSS sky130_fd_pr__res_high_po w=0.35 l=154.5 $ cancellation segment
XRC3 CANCEL2 CANCEL3 VSS sky130_fd_pr__res_high_po w=0.35 l=154.5 $ cancellation segment
XRC4 CANCEL3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=154.5 $ cancellation segment

* hold the common mode
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF holds common-mode phase margin near 70 deg

* add wire loads
Cw_tail TAIL VSS 10f $ wire load estimate
Cw_mirror MIRROR VDD 10f $ wire load estimate
Cw_source3 SOURCE3 VDD 10f $ wire load estimate
Cw_source4 SOURCE4 VDD 10f $ wire load estimate
Cw_cancel1 CANCEL1 VSS 5f $ wire load estimate
Cw_cancel2 CANCEL2 VSS 5f $ wire load estimate
Cw_cancel3 CANCEL3 VSS 5f $ wire load estimate

.ends sisbar_bufp
