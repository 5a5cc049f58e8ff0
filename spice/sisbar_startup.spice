* SISBAR start-up

.subckt sisbar_startup VG ISU PDH VDD VSS

* sense: ISU (1.3 to 1.8 uA once running) into about 1 MOhm, so the threshold does not follow VDD
XRS1 ISU RS_1 VSS sky130_fd_pr__res_high_po w=0.35 l=363
XRS2 RS_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=363
XMN K ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ takes K to a few mV once running, even at 3.6 V and 85 C

* pull-up, about 1.7 MOhm at tt: K stays high while ISU is below the sense threshold
* In power-down XMcut opens the string at its VDD end, because ISU is then zero and the string
* would draw about 1.9 uA at tt through XMhold.
XMcut RK_0 PDH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm on, under 0.2 % of the string
XRK1 RK_0 RK_1 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK2 RK_1 RK_2 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK3 RK_2 RK_3 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK4 RK_3 K VSS sky130_fd_pr__res_high_po w=0.35 l=430

* power-down hold: K low, so the kick cannot fight the VG pull-up
XMhold K PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks only leakage once XMcut is off

* kick: a current limited by source degeneration, pulled from VG
* VG's own capacitance integrates the kick, so VG falls smoothly and the op-amp takes over
* without a step. The resistor sits on the source, so that only XMK's drain junction loads VG.
XMK VG K KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRKICK KS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ about 250 kOhm, a kick of about 8 uA at 3.3 V

* wire load estimate
Cw_k K VSS 10f
Cw_rk0 RK_0 VSS 2f
Cw_isu ISU VSS 10f
Cw_ks KS VSS 5f
.ends sisbar_startup
