# VG's capacitance to VSS

VG is the only high-impedance node of the core loop. Its dominant pole is referred to VDD: the
mirror's own gate capacitance (about 7 pF) and the op-amp's 20 pF MIM, whose bottom plate is on VDD.
Any capacitance from VG to a node that follows VSS draws a current of j w C_s v_dd when VG follows
VDD, and the loop must supply it. The source-gate ripple that is left is about

    v_sg / v_dd = w C_s / |G + j w C_VG|

where G is the loop's transconductance from VSG back to VG. Every mirror output moves by gm/I times
v_sg, about 4.4 per volt for the 20/20 units at 3 uA, so 50 dB at 100 kHz from this path alone needs
v_sg below 0.072 % of the ripple. The plan put that at 16 to 57 fF for G of 19 to 68 uS.

## Budget as built

The schematic puts every wire estimate on VG on VSS, the pessimistic side, until the op-amp and the
mirror are drawn with VG over an n-well tied to VDD. The device figures come from an AC run of each
device alone at its tt operating point, as the current into the gate (or out of the drain) per volt
on the node that follows VSS.

| Contributor | Estimate | Basis |
|---|---|---|
| VG's gate line along the mirror bank | 34 fF | about 400 um of metal2 at 84 aF/um: 17.5 aF/um2 over 0.5 um and 37.8 aF/um of fringe on each edge, from the kit's Magic extraction rules |
| VG's route to the op-amp and the start-up | 10 fF | about 120 um of the same |
| bufn tail XMN1, gate to drain | 12.6 fF | 60/2.5 and uncascoded, with its drain on bufn's common source (25 fF at the earlier 120/5) |
| op-amp NMOS cascode XM5, drain junction and overlap | 2.3 fF | 4/2, gate on ICASC |
| op-amp bias copies XMK1 and XMK2, gate to drain | 2.1 fF | 5/15 each, drains on the NMOS bias diodes |
| kick device XMK, drain junction and overlap | 1.1 fF | 2/2, off once running |
| replica sink XMX1, gate to drain | 1.1 fF | 5/5, drain on an NMOS diode |
| Total | 63 fF | |

Every other device on VG is a PMOS gate whose source and well are on VDD and whose drain is a
cascode source that follows VC, or the op-amp's PMOS cascode drain in its VDD well.

## What the runs show

The AC run of the psrr bench (schematic, array extracted, at the operating point of the bench's
transient ramp) gives the source-gate ripple of the mirror directly:

| Corner | v_sg / v_dd at 10 kHz | at 100 kHz | share of Vref at 100 kHz |
|---|---|---|---|
| tt | -80.2 dB | -68.2 dB | about -55 dB |
| ss_cold | -81.0 dB | -65.9 dB | about -53 dB |

Both are inside the 0.072 % (-62.9 dB) that 50 dB allows, and below what the formula gives for 63
fF. The capacitive current is not the only one into VG, and it partly cancels the others: in a copy
of the bench on the first cut, removing the 34 fF estimate made v_sg at 100 kHz larger (-73.4 to
-64.1 dB at tt). The figure that counts is Vref's rejection. Removing the same estimate from a copy
of the bench, with the op-amp still biased from its own output, raised it at ss_cold by 1.4 dB at 10
kHz and by 0.3 dB at 100 kHz, so at 100 kHz this path is not what limits the rejection. The note on
supply rejection at 100 kHz lists what does.

Once the bank is drawn, the gate line over the VDD-tied n-well takes most of the 44 fF of wiring
to VDD, and the extracted netlist then replaces this estimate.
