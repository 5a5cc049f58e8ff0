* SISBAR power-down

.subckt sisbar_pd PD PDB PDH VG VC VDD VSS

* level shifter from the 1.8 V domain
* The shifter powers up with ON low, which is "running" here, so the part gives Vref whether VDDD
* is present, absent or late.
Xshift PD PDB on onb VDD VSS sisbar_shifter

* drivers, so that no switch gate loads the shifter's latch
* PDHB falls and PDH rises in power-down.
XMip1 PDHB on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two small gates, tens of ns are plenty
XMin1 PDHB on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two small gates, tens of ns are plenty
XMip2 PDH PDHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two small gates in the start-up
XMin2 PDH PDHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two small gates in the start-up

* pull-ups on VG and VC
* Both drains sit in the n-well tied to VDD, so their junctions land on VDD, and the gate overlap
* lands on PDHB, which XMip1 holds at VDD while running. Of the 1.1 fF that XMpg puts on VG at
* tt, none is on VSS, so it adds nothing to VG's VSS-side budget.
XMpg VG PDHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts VG's 20 pF in about 1 us at ss_cold, leaks about 0.1 fA off at tt
XMpc VC PDHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts VC's 5 pF in about 0.3 us at ss_cold

* wire load estimate
* VG's and VC's routes to the switches are left out, because they run over the VDD-tied n-well.
Cw_pdhb PDHB VSS 5f
Cw_pdh PDH VSS 10f
.ends sisbar_pd
