* SISBAR PMOS current mirror bank

.subckt sisbar_mirror VG VC IA IB ITAIL ISINK ICASC IOUT ICM IBP IBN ICMA ISU VDD VSS

* cascode bias, self-biased replica (Figure 2b of the low-power differential bandgap paper)
* VC sits one Ic*Rc drop below the replica's gate, so every source below keeps Vsd near Vdsat + 0.15 V
XMC1 XC YC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41 $ replica of a matched unit
XMC2 YC VC XC VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81 $ replica of the cascodes
* Rc is drawn over the n-well, so its body is VDD and its capacitance lands on VDD with VC's
XRC1 YC RC_1 VDD sky130_fd_pr__res_high_po w=0.69 l=102 $ Rc about 96k: 0.29 V at 3 uA
XRC2 RC_1 VC VDD sky130_fd_pr__res_high_po w=0.69 l=102

* replica sink: a copy of the core current, so VC follows VDD one for one
* a resistor to VSS here let VC move 0.84 V per volt of VDD and cost 10 dB of supply rejection
XMX1 XSINK VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11 $ 3 uA, no cascode so it starts with VG alone
XMX2 XSINK XSINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMX3 VC XSINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* core branch A, two matched units of 3 uA
* W L = 400 um2 a unit keeps IA/IB and IOUT/IA near 0.3 % sigma at Vov about 0.35 V
XMA1 XA1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMA2 XA2 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMA3 IA VC XA1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81 $ cascode at W/L = 10
XMA4 IA VC XA2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81

* core branch B, two matched units
XMB1 XB1 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMB2 XB2 VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMB3 IB VC XB1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
XMB4 IB VC XB2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81

* output current, one matched unit: k = IOUT/IA = 0.5
* IOUT works into RP at 2.15 V, so at 3.0 V and 85 C its cascode has the least headroom. The wide
* cascodes and the shorter Rc leave it 0.15 V above Vdsat there, where the 20/4 cascodes left 0.08 V.
* Draw XMO2 as two fingers around one drain, because its drain junction sits in the VDD well and
* feeds supply ripple straight into RP.
XMO1 XO VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMO2 IOUT VC XO VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16

* common-mode reference current, one matched unit into Rcm
XMM1 XM VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
XMM2 ICM VC XM VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81

* bias outputs: compact units of the same W/L, matching not needed
XMT1 XT VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=10 as=10 pd=41 ps=41 $ op-amp tail, 12 uA
XMT2 ITAIL VC XT VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
XMK1 ISINK VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=15 ad=2.5 as=2.5 pd=11 ps=11 $ op-amp sink bias, 1 uA
XMK2 ICASC VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=15 ad=2.5 as=2.5 pd=11 ps=11 $ op-amp cascode bias, 1 uA
XMP1 XP VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=5 as=5 pd=21 ps=21 $ bufp bias, 6 uA
XMP2 IBP VC XP VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMQ1 XQ VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11 $ CM amp bias, 3 uA
XMQ2 ICMA VC XQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMS1 XS VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=5 ad=1.25 as=1.25 pd=6 ps=6 $ start-up sense, 1.5 uA
XMS2 ISU VC XS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6

* bufn tail, 72 uA, no cascode: the pair source sits 0.7 V below VDD at ss_cold
* 24 times a compact unit's W/L gives bufn 0.47 mS of gm at ss, 3.0 V and 85 C, where load settling is slowest.
* Keep the device short at this W/L. Its drain is bufn's common source, which follows VSS, so its
* gate-drain overlap counts in VG's capacitance to VSS (25 fF at 120/5).
XMN1 IBN VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2.5 ad=30 as=30 pd=121 ps=121

* supply feed-forward into the core's branches, top plate on IA and IB, bottom plate on VDD
* VG trails VDD by the core loop's finite gain from 1 to 10 kHz, and that error reaches IOUT. The
* ripple current these put into VA and VB turns the loop back by the same amount, which was worth
* 6 dB at 10 kHz with the drawn mirror (note on supply rejection with the drawn mirror).
XCFA IA VDD sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF
XCFB IB VDD sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF

* hold VC to VDD above the core loop's crossover, bottom plate on VDD
* 5 pF as four units, because the kit's MIM generator stops at 30 um a side
XCVC1 VC VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCVC2 VC VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCVC3 VC VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCVC4 VC VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends sisbar_mirror
