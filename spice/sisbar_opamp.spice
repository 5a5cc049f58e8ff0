* SISBAR core op-amp

.subckt sisbar_opamp INP INN OUT ITAIL ISINK ICASC VC VDD VSS

* input pair on the ITAIL node, n-well tied to the common source
* W L = 1600 um2 each holds the pair near 0.42 mV sigma. W/L = 100 keeps it near weak inversion
* at 6 uA a side, so its gm stays well above the sinks' and the load's.
XM1 F1 INN ITAIL ITAIL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58
XM2 F2 INP ITAIL ITAIL sky130_fd_pr__pfet_g5v0d10v5 w=400 l=4 ad=116 as=116 pd=800.58 ps=800.58

* folding sinks, about 8.2 uA each, long and strongly inverted for offset and flicker noise
* The pair runs at over three times the folded branch's 1.8 uA, because at L = 20 um a sink's current
* mismatch no longer falls with W and only the pair's gm can shrink it at the input.
XM3 F1 ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 F2 ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascodes up to the output and the load's diode side
* XM5's drain is on OUT, so its junction is kept small: it counts against VG's budget to VSS.
XM5 OUT ICASC F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 D2 ICASC F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded PMOS load at the mirror's current density, so the mirror's VC biases its cascodes
XM7 X1 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM8 X2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
XM9 OUT VC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM10 D2 VC X2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sink and cascode bias from the mirror's ISINK and ICASC, 1 uA each
* Take them from the mirror, not from OUT: a bias copied from OUT inside the amplifier closes a
* local loop through the sinks whose gain sign follows the load mirror's ratio error, and it made
* the amplifier's own output conductance negative.
XM11 ISINK ISINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.45 l=20 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ narrow, so near an eighth of a sink
XM12 ICASC ICASC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ leaves a sink about 0.2 V above its Vdsat at tt

* dominant pole on OUT, referred to VDD
* The bottom plate (second terminal, metal3) goes to VDD so that its own capacitance to the
* substrate stays off OUT.
XCC OUT VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF

.ends sisbar_opamp
