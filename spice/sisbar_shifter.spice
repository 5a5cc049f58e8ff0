* SISBAR level shifter
.subckt sisbar_shifter SEL SELB ON ONB VDD VSS
* input pair, 1.8 V gate drive
XMsel ONB SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the PMOS at 1.62 V drive
XMselb ON SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the PMOS at 1.62 V drive

* cross-coupled load
* XMponb is eight times XMpon to bias the power-up state toward off.
XMpon ON ONB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, loses the power-up race
XMponb ONB ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ still well below the input pair at ss_cold

* power-up pull-down on the on side
* With VDDD absent both inputs are low and ON would float near 0.6 V. XMhold
* pulls it low whenever ONB is high, and it draws nothing once the shifter is on.
XMhold ON ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, yet stronger than XMpon

* power-up coupling, ONB toward VDD and ON toward VSS
* At -40 C the subthreshold currents are too small to decide the latch in a
* slow ramp, so these gate capacitors set its direction first.
XCup VDD ONB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 12 fF from ONB to VDD
XCdown VSS ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 12 fF from ON to VSS

Cw_on ON VSS 10f $ wire load estimate
Cw_onb ONB VSS 10f $ wire load estimate
.ends
