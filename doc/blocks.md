# SISBAR leaf blocks

Each leaf is a hand-written subcircuit in `spice/`, except `sisbar_array`, which
`tools/gen_array.py` types out from its unit counts. The analog top `spice/sisbar_analog.spice`
connects them.

| Leaf | Ports | Contents |
|---|---|---|
| sisbar_array | VA VB E2 RP RM RN VSS | Q1 and eight Q2 units of pnp_05v5_W3p40L3p40 with a dummy ring; R1 13, R3a and R3b 125 each, R2a and R2b 102 each, of one res_high_po unit (w 1.41 um, l 5.75 um), and 21 dummy units. This is the drawn block (`layout/sisbar_array.py`). |
| sisbar_opamp | INP INN OUT ITAIL VDD VSS N2 | PMOS pair of 200/8 with its n-well on the tail, NMOS mirror load, NMOS second stage into a 104 kOhm load, 8 pF Miller capacitor behind 20 kOhm |
| sisbar_mirror | VG IA IB ITAIL IOUT ICM IBP IBN ICMA ISU VDD VSS | matched 20/20 units with 40/4 cascodes on VC, compact 5/5 units for bias outputs, the cascode bias replica and its sink |
| sisbar_outstage | RP RM RN VCM ICMA VDD VSS | Rcm of about 540 kOhm, NMOS sink, CM amplifier with its own bias diode, Miller compensation from the sink gate to RN, RP-RN and RN capacitors |
| sisbar_bufp | IN FB OUT IBP VDD VSS | NMOS-input OTA, its pair cascoded from the tail and its PMOS load a degenerated low-voltage cascode mirror, 20 pF MIM on OUT |
| sisbar_bufn | IN FB OUT IBN VDD VSS | PMOS-input OTA with its tail from IBN and its n-well on the common source, 20 pF MIM on OUT |
| sisbar_startup | N2 ISU VDD VSS | ISU into about 1 MOhm sensed against a 2.4 MOhm pull-up, a kick of about 2 uA into the op-amp's first-stage output N2 |
| sisbar_tmux | E1 E2 VREFP VREFN RM TPIN SEL0-SEL6 SELB0-SELB6 VDD VSS | five transmission gates, RM behind 100 kOhm, PRL and PRH precharge switches, one level shifter each |

## Ports that differ from the plan

| Leaf | Change | Reason |
|---|---|---|
| sisbar_mirror | VSS added | The cascode bias line is sunk by an NMOS copy of the core current. A resistor to VSS there let VC move 0.84 V per volt of VDD. |
| sisbar_outstage | ICM removed | The mirror's ICM output enters the outstage at VCM and flows through Rcm, so the two ports were one node. |
| sisbar_bufp, sisbar_bufn | FB added | The inverting input is a port so that the stability bench can break each buffer's loop with a probe. The analog top ties FB to OUT. |
| sisbar_opamp, sisbar_startup | N2 added to the op-amp, N2 in place of VG on the start-up | The start-up kick enters the op-amp's first-stage output, where the Miller capacitor integrates it. A kick on VG stayed partly on at 3.6 V and 85 C, and a kick on VG that released cleanly made the core relax back to its state with both pnp off. |
