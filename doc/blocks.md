# SISBAR leaf blocks

Each leaf is a hand-written subcircuit in `spice/`, except `sisbar_array`, which
`tools/gen_array.py` types out from its unit counts. The analog top `spice/sisbar_analog.spice`
connects them. sisbar_array, sisbar_opamp and sisbar_mirror are drawn (`layout/`), and every bench
simulates their extracted netlists. The other leaves are simulated as schematics.

The analog top also holds four zero-volt sources, Via, Vib, Viout and Vicm, in series with the
mirror's IA, IB, IOUT and ICM outputs. The benches read the mirror's currents through them, because
extraction numbers the mirror's devices anew and a device probe then finds nothing. On the mirror's
side the nets are IA, IB, IOUT and ICM, and on the load's side VA, VB, RP and VCM.

| Leaf | Ports | Contents |
|---|---|---|
| sisbar_array | VA VB E2 RP RM RN VSS TA0-TA5 TB0-TB5 | Q1 and eight Q2 units of pnp_05v5_W3p40L3p40 with a dummy ring; R1 as two strings of 26 units in parallel, R3a and R3b each 120 units above six trim segments (1/8 to 4 units, 21 units drawn) with a tap above each, R2a 101 and R2b 102, of one res_high_po unit (w 1.41 um, l 5.75 um), and 23 dummy units. Drawn by `layout/sisbar_array.py`. |
| sisbar_opamp | INP INN OUT ITAIL ISINK ICASC VC VDD VSS | single-stage folded cascode: PMOS pair of 400/4 with its n-well on the tail (12 uA), NMOS sinks of 10/20 at about 8.2 uA with 1.8 uA left for each folded branch, NMOS cascodes up to OUT, a PMOS load of 13/20 cascoded from VC, the sink and cascode bias diodes, and a 20 pF MIM from OUT to VDD. Drawn by `layout/sisbar_opamp.py`. |
| sisbar_mirror | VG VC IA IB ITAIL ISINK ICASC IOUT ICM IBP IBN ICMA ISU VDD VSS | matched 20/20 units with 40/4 cascodes on VC (IOUT's drawn as two fingers), compact units for the bias outputs, the op-amp's 12 uA tail and its two 1 uA bias currents, the cascode bias replica and its sink, and a 5 pF MIM from VC to VDD. Drawn by `layout/sisbar_mirror.py`. |
| sisbar_outstage | RP RM RN VCM ICMA VDD VSS | Rcm of about 540 kOhm, NMOS sink, CM amplifier with its own bias diode, Miller compensation from the sink gate to RN, RP-RN and RN capacitors |
| sisbar_bufp | IN FB OUT IBP VDD VSS | NMOS-input OTA, its pair cascoded from the tail and its PMOS load a degenerated low-voltage cascode mirror, 20 pF MIM on OUT |
| sisbar_bufn | IN FB OUT IBN VDD VSS | PMOS-input OTA with its tail from IBN and its n-well on the common source, 20 pF MIM on OUT |
| sisbar_startup | VG ISU PDH VDD VSS | ISU into about 1 MOhm sensed against a pull-up string of about 1.7 MOhm at tt, a kick of about 8 uA pulled from VG through a 250 kOhm source resistor; in power-down PDH turns on an NMOS (1/1) that holds the kick's gate low and turns off a PMOS (1/1) in series at the VDD end of the pull-up string |
| sisbar_tmux | E1 E2 VREFP VREFN RM TPIN SEL0-SEL6 SELB0-SELB6 VDD VSS | five transmission gates, RM behind 100 kOhm, PRL and PRH precharge switches, one sisbar_shifter each |
| sisbar_trim | TA0-TA5 TB0-TB5 TRIM0-TRIM5 TRIMB0-TRIMB5 VDD VSS | twelve 160/0.5 NMOS switches, each across one trim segment with its drain on the segment's upper tap, six gate drivers, and one sisbar_shifter a bit shared by both branches; bit 5's shifter takes its inputs crossed so that every bit powers up at the reset code 32 |
| sisbar_pd | PD PDB PDH VG VC VDD VSS | one sisbar_shifter from PD and PDB, powering up in the running state, two inverters (1/0.5) that give PDHB and PDH so that no switch loads the shifter's latch, and two PMOS switches (2/1) from PDHB that pull VG and VC to VDD, their drains in the n-well tied to VDD so that they add nothing to VG's capacitance to VSS |
| sisbar_shifter | SEL SELB ON ONB VDD VSS | the level shifter from VDDD to VDD: an NMOS input pair, a cross-coupled PMOS load biased toward its power-up state, a weak pull-down on ON and gate capacitors that set its direction during a slow ramp |

## Ports that differ from the plan

| Leaf | Change | Reason |
|---|---|---|
| sisbar_mirror | VSS, VC, ISINK and ICASC added | The cascode bias line is sunk by an NMOS copy of the core current, because a resistor to VSS there let VC move 0.84 V per volt of VDD. VC is the op-amp's cascode bias as well as the bank's, and ISINK and ICASC are copies of the core current that bias the op-amp's sinks and cascodes. |
| sisbar_outstage | ICM removed | The mirror's ICM output enters the outstage at VCM and flows through Rcm, so the two ports were one node. In the analog top Vicm sits between them. |
| sisbar_bufp, sisbar_bufn | FB added | The inverting input is a port so that the stability bench can break each buffer's loop with a probe. The analog top ties FB to OUT. |
| sisbar_opamp | ISINK, ICASC and VC added, no start-up node | The sinks and the NMOS cascodes are biased from two mirror outputs, and the PMOS load's cascodes share the mirror's cascode line. The start-up kick acts on VG, which is the op-amp's output, so the op-amp needs no port of its own for it. |
| sisbar_startup | the kick node is VG | The kick pulls a limited current from VG, where the mirror's gate capacitance and the op-amp's MIM integrate it. |
