* SISBAR start-up

.subckt sisbar_startup VG ISU VDD VSS

* sense: ISU (1.5 uA once running) into a diode, mirrored onto the pull-up resistor
XMD ISU ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMN K ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5

* pull-up, 2.4 Meg: K falls once ISU passes about 1 uA, above any state with both pnp off
XRK1 VDD RK_1 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK2 RK_1 RK_2 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK3 RK_2 RK_3 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK4 RK_3 K VSS sky130_fd_pr__res_high_po w=0.35 l=430

* kick: strong enough to lift the core out of the state with both pnp off at ss_cold
XMK VG K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* wire load estimate
Cw_k K VSS 10f
Cw_isu ISU VSS 10f
.ends sisbar_startup
