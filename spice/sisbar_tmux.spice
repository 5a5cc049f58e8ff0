* SISBAR test multiplexer
.subckt sisbar_tmux E1 E2 VREFP VREFN RM TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB0 SELB1 SELB2
+ SELB3 SELB4 SELB5 SELB6 VDD VSS

* channel gates
Xe1 E1 TPIN SEL0 SELB0 VDD VSS sisbar_tmux_gate
Xe2 E2 TPIN SEL1 SELB1 VDD VSS sisbar_tmux_gate
Xvrefp VREFP TPIN SEL2 SELB2 VDD VSS sisbar_tmux_gate
Xvrefn VREFN TPIN SEL3 SELB3 VDD VSS sisbar_tmux_gate

* midpoint channel behind its isolation resistor
* The series resistor keeps the 10 pF tester load off the common-mode loop's
* sense node, so RM needs a settling window of about 10 us on the tester.
XRrm1 RM rm_mid VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ half of 100 kOhm
XRrm2 rm_mid rm_gate VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ half of 100 kOhm
Xrm rm_gate TPIN SEL4 SELB4 VDD VSS sisbar_tmux_gate
Cw_rm_mid rm_mid VSS 5f $ wire load estimate
Cw_rm_gate rm_gate VSS 10f $ wire load estimate

* precharge to VSS
Xprl_shift SEL5 SELB5 prl_on prl_onb VDD VSS sisbar_shifter
XMprl TPIN prl_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges 10 pF well inside the window

* precharge to VREFN
Xprh VREFN TPIN SEL6 SELB6 VDD VSS sisbar_tmux_gate
.ends

.subckt sisbar_tmux_gate A B SEL SELB VDD VSS
Xshift SEL SELB on onb VDD VSS sisbar_shifter
XMn A on B VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 4 kOhm with the PMOS at ss_cold
XMp A onb B VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ covers the top of the range
.ends
