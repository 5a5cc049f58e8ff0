# Supply rejection at 3.0 V and 85 C

The psrr bench missed the psrr_100k_crossing row (45 dB) at 3.0 V and 85 C only, at all five
corners: 43.3 dB at ff_hot, 43.5 dB at ss_low_rc, 43.9 dB at tt, 44.5 dB at ff_high_rc and 44.6 dB at
ss_cold. The DC rejection at those points was 68.8 to 76.6 dB, against 89 to 114 dB at the other
fifteen (`signoff sim signoff/sisbar.toml psrr` at the five corners, run build/base_psrr, schematics
with the drawn array extracted).

## Cause

IOUT works into RP at 2.15 V, so at 3.0 V its 20/20 unit XMO1 and its 40/4 cascode XMO2 share
0.85 V. At 85 C the unit needs a Vdsat of 0.43 V and the replica leaves it 0.54 V, so XMO2 gets
only 0.31 V against its own Vdsat of 0.16 V. The units' Vsd is set by the replica and does not move
with VDD. Of the devices in IOUT's and ICM's path and in the buffers' tails and loads, only two
take the supply change across their own Vsd and sit within 0.15 V of Vdsat at 3.0 V: XMO2 (0.15 V)
and bufp's VBN feed XMK (0.09 V, whose share was cut in attempt 6 of the note on supply rejection
at 100 kHz).

The operating point and an AC run from VDD with a zero-volt source between the mirror's IOUT and RP
give, at ff_hot and 85 C (copies of the bench's run.sp, schematic):

| At ff_hot, 85 C | 3.0 V | 3.6 V |
|---|---|---|
| XMO2 Vsd, Vdsat | 0.309 V, 0.159 V | 0.904 V, 0.157 V |
| XMO2 gds | 0.317 uS | 0.101 uS |
| XMO2 intrinsic gate-drain capacitance | 3.4 fF | 0.07 fF |
| XMO2 drain junction | 10.7 fF | 9.5 fF |
| IOUT into RP per volt of VDD, DC | 1.15 nA | 0.14 nA |
| IOUT into RP per volt of VDD, 100 kHz | 15.2 nA (capacitive) | 11.2 nA |
| Across R2 per volt of VDD, DC and 100 kHz | 0.33 mV, 6.8 mV | 0.04 mV, 4.9 mV |

At DC, RP holds still and every volt on VDD lands on XMO2's Vsd. Its VSG then falls by gds/gm, so
IOUT's unit gains 4.7 mV more Vsd per volt than the branch A units, which the core loop holds. With
the unit's 0.22 uS of output conductance that is the 1.15 nA per volt above, and R2 turns it into
0.33 mV per volt. At 100 kHz the same cascode, near the edge of saturation, couples VC (which
follows VDD) into RP through a larger gate-drain capacitance, and its drain junction has less
reverse bias. bufp adds a term of similar size through its pair's gate-drain overlap, and the sum
flows through R2 in parallel with the 5 pF XCPN, whose reactance at 100 kHz (318 kOhm) is close to
R2 itself.

Raising the supply alone restores the figures, which confirms that the cause is headroom. At
ff_hot and 85 C:

| VDD | psrr_dc_db | psrr_10k_db | psrr_100k_db |
|---|---|---|---|
| 3.0 V | 70.4 | 60.0 | 43.3 |
| 3.1 V | 77.1 | 61.7 | 44.6 |
| 3.2 V | 81.5 | 62.3 | 45.1 |
| 3.3 V | 85.0 | 62.6 | 45.4 |
| 3.6 V | 100.5 | 63.2 | 46.0 |

## What was tried

The headroom cannot be bought inside the mirror. Longer cascodes lower XMO2's gds by only a
quarter at 0.31 V and add drain junction on RP, and a different Rc only moves the 0.26 V of margin
between unit and cascode (attempts 7 to 9 in the note on supply rejection at 100 kHz). Wider units
load VG and cost pm_core (the note on IOUT's cascode headroom).

A larger XCPN shunts the injected current across R2. At 8.2 pF (64 x 64 um) in place of 5 pF it
lowers the impedance that the current sees at 100 kHz from about 215 kOhm to about 160 kOhm, and
psrr_100k_crossing was met at all 20 points, with 45.6 dB at ff_hot, 3.0 V and 85 C the worst (run
build/a7). The DC rejection at 3.0 V and 85 C did not move (68.8 dB at ss_low_rc), because it is
set by IOUT's cascode.

The larger capacitor slows Vref's recovery after E1 is observed. The precharge moves RM by about
50 mV, the CM loop turns part of that into a step across R2, and the step decays with a time
constant of about 2.7 us with 5 pF and about 4 us with 8.2 pF, so 19 us after the make ten times
more of it is left (waveforms from copies of the top bench's run.sp at ff_high_rc). On the
confirming runs (build/confirm against build/base_confirm, five corners) tmode_shift rose from
0.077 to 0.414 mV at ff_high_rc and tmode_shift_hot_high from 0.077 to 0.422 mV at ss_cold, 3.6 V,
85 C, against the specification's 0.5 mV. Every other row kept its margin, and noise_band fell from
136.3 to 127.7 uV. A 7 pF capacitor gives 44.8 dB at ff_hot and misses the row, and raising XCN
with XCPN left the E1 shift at 0.41 mV.

The change was not kept. It would leave two locked rows 16-17 % of margin, below the 20 % that the
design keeps, to meet a project row. XCPN stays at 5 pF, and psrr_100k_crossing stands in
`signoff/pending` at 43.3 dB. The lasting fix is more headroom for IOUT, which needs a mirror unit
with a lower Vdsat and a new stability pass, best done with the drawn mirror.
