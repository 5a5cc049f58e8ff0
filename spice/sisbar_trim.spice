* SISBAR R3 trim switches
.subckt sisbar_trim TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VDD VSS

* one shifter a bit, shared by both branches
* A shifter powers up with ON low and ONB high, and an inverter drives the switches so that their
* 0.3 pF of gate never loads the shifter's latch. Bits 0 to 4 reset to 0 (segment shorted), so their
* inverters take ON. Bit 5 resets to 1 (segment in), so its inputs are crossed and its inverter takes
* ONB. That holds the reset code 32 whether VDDD is present, absent or late.
Xshift0 TRIM0 TRIMB0 on0 onb0 VDD VSS sisbar_shifter
Xshift1 TRIM1 TRIMB1 on1 onb1 VDD VSS sisbar_shifter
Xshift2 TRIM2 TRIMB2 on2 onb2 VDD VSS sisbar_shifter
Xshift3 TRIM3 TRIMB3 on3 onb3 VDD VSS sisbar_shifter
Xshift4 TRIM4 TRIMB4 on4 onb4 VDD VSS sisbar_shifter
Xshift5 TRIMB5 TRIM5 on5 onb5 VDD VSS sisbar_shifter

* gate drivers
XMip0 gate0 on0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 0.3 pF in tens of ns
XMin0 gate0 on0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no speed needed
XMip1 gate1 on1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1 gate1 on1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip2 gate2 on2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2 gate2 on2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip3 gate3 on3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin3 gate3 on3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip4 gate4 on4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin4 gate4 on4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip5 gate5 onb5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin5 gate5 onb5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches across each segment, drain on its upper tap
* 160/0.5 gives about 14 Ohm at 3.0 V, so the on-resistance's temperature coefficient moves the
* slope by under 1 ppm/C even with all six closed. Every tap sits within 45 mV of VSS.

XMa0 TA0 gate0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMa1 TA1 gate1 TA0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMa2 TA2 gate2 TA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMa3 TA3 gate3 TA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMa4 TA4 gate4 TA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMa5 TA5 gate5 TA4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb0 TB0 gate0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb1 TB1 gate1 TB0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb2 TB2 gate2 TB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb3 TB3 gate3 TB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb4 TB4 gate4 TB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2
XMb5 TB5 gate5 TB4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=185.2 ps=185.2

* wire load estimate, gate lines across both branches
Cw_gate0 gate0 VSS 20f
Cw_gate1 gate1 VSS 20f
Cw_gate2 gate2 VSS 20f
Cw_gate3 gate3 VSS 20f
Cw_gate4 gate4 VSS 20f
Cw_gate5 gate5 VSS 20f
.ends
