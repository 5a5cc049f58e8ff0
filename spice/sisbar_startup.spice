* SISBAR start-up

.subckt sisbar_startup N2 ISU VDD VSS

* sense: ISU (1.3 to 1.8 uA once running) into about 1 MOhm, so the threshold does not follow VDD
XRS1 ISU RS_1 VSS sky130_fd_pr__res_high_po w=0.35 l=363
XRS2 RS_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=363
XMN K ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ takes K to a few mV once running, even at 3.6 V and 85 C

* pull-up, 2.4 Meg: K stays high while ISU is below the sense threshold
XRK1 VDD RK_1 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK2 RK_1 RK_2 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK3 RK_2 RK_3 VSS sky130_fd_pr__res_high_po w=0.35 l=430
XRK4 RK_3 K VSS sky130_fd_pr__res_high_po w=0.35 l=430

* kick into the op-amp's first-stage output
* The kick current enters N2 and is integrated by the Miller capacitor, so VG falls smoothly and
* the op-amp takes over without a step. A kick on VG fought the second stage's load resistor and
* released so abruptly that the core relaxed back into the state with both pnp off.
XMK KD K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XRKICK PD KD VSS sky130_fd_pr__res_high_po w=0.35 l=720 $ about 1 MOhm limits the kick near 2 uA
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMP2A N2 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ two copies of XMP1: the kick must lift
XMP2B N2 PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ VG past the mirror's threshold at ss, low R, -40 C

* wire load estimate
Cw_k K VSS 10f
Cw_isu ISU VSS 10f
Cw_pd PD VDD 5f
.ends sisbar_startup
