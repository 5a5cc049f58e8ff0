# Start-up kick on VG

The folded-cascode core amplifier has no internal high-impedance node, so the start-up kick now
acts on VG itself. The sense is unchanged: ISU flows into about 1 MOhm of res_high_po, and XMN
pulls K low against a 2.4 MOhm pull-up once ISU passes 0.9 to 1.2 uA. While K is high, XMK (2/2)
pulls a current from VG through a 250 kOhm source resistor, about 8 uA at 3.3 V. The mirror's
gate capacitance and the op-amp's 20 pF MIM to VDD integrate it, so VG falls at a few volts per
ten microseconds, and the op-amp takes over without a step. Rev. 1 could not do this, because a
kick on VG fought the second stage's 104 kOhm load resistor and released abruptly.

The resistor sits on XMK's source, so that only XMK's drain junction and overlap (about 1.1 fF)
load VG when the kick is off. Once running, K rests at about 9 mV and XMK carries under 1 pA at tt.

## Runs

The confirming run `signoff sim signoff/sisbar.toml op idd tempco psrr startup loadstep stab top
--corner tt,ss_cold,ff_hot,ss_low_rc,ff_high_rc --samples 0 -j 4` (schematic, array extracted),
VDDD present and absent, gave:

| Corner | vref_settled_v, worst | err_pct, worst |
|---|---|---|
| tt | 1.0018 V | 0.00026 % |
| ss_cold | 0.99994 V | 0.0013 % |
| ff_hot | 0.99955 V | 0.0000037 % |
| ss_low_rc | 0.99914 V | 0.00021 % |
| ff_high_rc | 1.0002 V | 0.00026 % |

## Planted fault

The fault `tests/faults/startup_kick_open.patch` types XMK's drain as VC in place of VG. VC is not a
port of sisbar_startup, so the name makes a net of its own inside the cell, the kick never reaches
the mirror gates, and the core never starts. `signoff run signoff/sisbar.toml --only faults -j 4` ran both
entries that plant it on the circuit before its last three changes (op-amp bias from the mirror,
bufn tail at 60/2.5, bufp's weaker XMK), and ended in PASS for all four faults. The startup bench
on a patched copy of the circuit as built, at the five corners, gave the same figures:

| Entry | Row | Result under the fault |
|---|---|---|
| fault_circuit | startup_vref | -0.049 to -0.0083 V, all 10 runs outside 0.9625 to 1.0375 V |
| fault_circuit_error | startup | 0.14 to 2.43 %, 3 of 5 corners above 1 % |
