* Vref+ output buffer
.subckt sisbar_bufp IN FB OUT IBP VDD VSS

* mirror IBP into the tail
XMB IBP IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of IBP
XMT1 TAIL IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twelve units set the tail near 72 uA at tt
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
XM1 X1 IN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=4 ad=203 as=203 pd=1400.58 ps=1400.58 $ weak inversion, gm above 0.5 mS at ss, 3.0 V and 85 C
XM2 X2 FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=4 ad=203 as=203 pd=1400.58 ps=1400.58 $ matches XM1

* cascode the pair
* The diode-side drain follows VDD one for one, and without a cascode the pair's own
* output conductance gave 1.3 mV of offset per volt of VDD.
XM5 MIRROR VBN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ short, only its VGS matters
XM6 OUT VBN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ matches XM5

* load with a degenerated low-voltage cascode mirror
* Tie each n-well to its own source, because the lower VSG keeps the cascodes out of
* triode at 3.0 V.
XM3 D3 MIRROR SOURCE3 SOURCE3 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=3 ad=290 as=290 pd=2000.58 ps=2000.58 $ wide and short for low VSG
XM4 D4 MIRROR SOURCE4 SOURCE4 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=3 ad=290 as=290 pd=2000.58 ps=2000.58 $ matches XM3
XM7 MIRROR VBP D3 D3 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 ad=290 as=290 pd=2000.58 ps=2000.58 $ holds D3 at D4
XM8 OUT VBP D4 D4 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 ad=290 as=290 pd=2000.58 ps=2000.58 $ matches XM7
XR3 VDD SOURCE3 VSS sky130_fd_pr__res_high_po w=2.85 l=47 $ about 0.2 V at 35 uA
XR4 VDD SOURCE4 VSS sky130_fd_pr__res_high_po w=2.85 l=47 $ matches XR3

* bias the PMOS cascodes
* XRBP carries a copy of IBP, so VBP sits 0.45 V of resistor drop plus one VSG below VDD
* and leaves XM3 and XM4 about 0.25 V above XR3's drop.
XMSB VBP IBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of IBP
XMBP VBP VBP SBP SBP sky130_fd_pr__pfet_g5v0d10v5 w=167 l=3 ad=48.43 as=48.43 pd=334.58 ps=334.58 $ denser than XM8, which adds about 50 mV to the VSD of XM4
XRBP VDD SBP VSS sky130_fd_pr__res_high_po w=0.69 l=160 $ about 75 kOhm

* bias the NMOS cascodes from the tail
* VBN rides a diode and a resistor above TAIL, so the pair keeps about 0.3 V of VDS
* whatever the process does to VGS.
XMI VBN MIRROR SOURCEI SOURCEI sky130_fd_pr__pfet_g5v0d10v5 w=83 l=3 ad=24.07 as=24.07 pd=166.58 ps=166.58 $ a twelfth of XM3, about 3 uA
XRI VDD SOURCEI VSS sky130_fd_pr__res_high_po w=0.69 l=137 $ twelve times XR3
XRX VBN VX VSS sky130_fd_pr__res_high_po w=0.69 l=187 $ about 90 kOhm, 0.35 V with XMI and XMK
XMX VX VX TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ near the current density of XM5

* start VBN
* XMI takes its gate from MIRROR, so with no current in the load VBN would have none
* either, and the 6 pF or so on VBN then holds the buffer off for tens of microseconds after
* power-up. XMK feeds VBN from the VBP branch, which IBP always biases.
* Keep XMK weak. At 3.0 V it leaves saturation and passes supply ripple onto VBN, and the pair's
* gate-drain overlap carries the cascode source's ripple into RP.
XMK VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA

* hold the common mode
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF holds common-mode phase margin near 66 deg

* add wire loads
Cw_tail TAIL VSS 10f $ wire load estimate
Cw_x1 X1 VSS 10f $ wire load estimate
Cw_x2 X2 VSS 10f $ wire load estimate
Cw_mirror MIRROR VDD 10f $ wire load estimate
Cw_d3 D3 VDD 10f $ wire load estimate
Cw_d4 D4 VDD 10f $ wire load estimate
Cw_source3 SOURCE3 VDD 10f $ wire load estimate
Cw_source4 SOURCE4 VDD 10f $ wire load estimate
Cw_vbp VBP VDD 10f $ wire load estimate
Cw_sbp SBP VDD 5f $ wire load estimate
Cw_vbn VBN VSS 10f $ wire load estimate
Cw_vx VX VSS 5f $ wire load estimate
Cw_sourcei SOURCEI VDD 5f $ wire load estimate

.ends sisbar_bufp
