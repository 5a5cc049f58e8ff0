# SISBAR datasheet

SISBAR is a differential voltage reference of 1.000 V between VREFP and VREFN, centred at 1.65 V,
for a 3.0-3.6 V supply over -40 to 85 C. You connect a 200 pF reservoir across VREFP and VREFN and
drive the test interface from a tester or hold RST_N low. The circuit needs no trim and no external
bias.

Every figure on this page is from the transistor-level schematics with the drawn array extracted
(its coupling capacitance lumped to VSS), from the run of `signoff run signoff/sisbar.toml` whose
table is in the README. No figure comes from a model. "Every corner" means tt, ss_cold and ff_hot,
and the two crossings of passives against transistors (ss_low_rc and ff_high_rc). The plots are
drawn from the same run by `tools/plot_datasheet.py`.

## Electrical characteristics

| Parameter | Condition | Value | Limit |
|---|---|---|---|
| Vref (VREFP - VREFN) | tt, 27 C, whole circuit after a pass through every test channel | 1.0028 V | 0.970-1.030 V |
| Vref | every corner at its own temperature, whole circuit | 0.9994-1.0028 V | 0.9625-1.0375 V |
| Vref at 27 C | each corner's process and supply | 1.0021-1.0036 V | 0.970-1.030 V |
| Vref mismatch sigma | tt, 27 C, 30 fixed-seed samples | 6.6 mV | 12 mV |
| Common mode (VREFP + VREFN)/2 | every corner | 1.635-1.658 V | 1.600-1.700 V |
| Temperature coefficient, box method | -40 to 85 C, worst corner (ff_high_rc) | 26.6 ppm/C | 60 ppm/C |
| Differential supply rejection, DC | worst corner (ss_low_rc) | 80.3 dB | 60 dB |
| Differential supply rejection, DC | 3.0 and 3.6 V, -40 and 85 C, every corner | 67.0 dB at worst | 60 dB |
| Differential supply rejection, 100 kHz | 200 pF across the outputs | 0.2 to 2.5 dB | 45 dB (stretch, missed) |
| Load-step error 1.5 us after each edge | 0.5 pF at 500 kHz, worst corner (ff_high_rc) | 0.47 mV | 1 mV |
| Load-step error, 85 C | ss, high resistors, 3.0 V | 0.47 mV | 1 mV |
| Supply current | tt, 3.3 V, 27 C | 219 uA | 400 uA |
| Start-up error from 50 us on | 10 us supply ramp, VDDD present or absent | below 0.01 % | 1 % |
| Test pin error | 10 pF tester load, worst channel and corner | 0.042 mV | 1 mV |
| Vref shift in test mode | settled, worst channel and corner | 0.085 mV | 0.5 mV |
| Vref shift in test mode | 3.6 V and 85 C, every corner | 0.10 mV | 0.5 mV |
| Phase margin, core, bufp, bufn, CM loop | worst corner of each | 63.0, 64.2, 80.6, 64.9 deg | 50 deg |

## Typical curves

![Vref against temperature at the three corners](plots/vref_vs_temperature.png)

![Differential supply rejection at the three corners](plots/psrr.png)

The rejection falls from its DC value above about 20 Hz. The mirror gate line VG does not follow VDD
above the core loop's crossover, so supply ripple modulates the output current directly. The stretch
row at 100 kHz is missed.

## Test interface

The protocol and its timing limits are in the README. You must leave each channel selected for its
settling window before you read TPIN: 20 us for E1, 30 us for E2, 10 us for VREFP and VREFN, and 40 us
for RM. E2 and RM need the longest windows because the make of E2 throws Vref up and the make of RM
draws charge out of the R2 midpoint.

Each channel change disturbs Vref while the tester load settles. The table gives the largest
excursion of Vref from its value with test mode off, and the time from the make until Vref stays
within 0.5 mV of its settled value, printed by the top bench (tmode_peak_mv and tmode_recovery_us)
in the same run.

| Channel | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| E1 | +24 mV, 11.7 us | +24 mV, 12.6 us | +24 mV, 10.2 us | +25 mV, 8.5 us | +23 mV, 15.1 us |
| E2 | +195 mV, 15.8 us | +234 mV, 19.0 us | +195 mV, 13.1 us | +263 mV, 12.8 us | +160 mV, 19.8 us |
| VREFP | -30 mV, 2.3 us | -27 mV, 2.1 us | -33 mV, 2.2 us | -26 mV, 1.5 us | -33 mV, 3.2 us |
| VREFN | -20 mV, 2.9 us | -20 mV, 2.4 us | -20 mV, 3.3 us | -20 mV, 1.9 us | -19 mV, 3.8 us |
| RM | -187 mV, 18.5 us | -181 mV, 21.5 us | -193 mV, 20.6 us | -206 mV, 14.0 us | -169 mV, 23.9 us |

The second passes (E1 from TPIN at VSS, VREFP again, E2 from TPIN at VREFP) agree with the first
within 1.5 mV and 0.1 us.

## Area

The bipolar core and its resistor array (sisbar_array) is the one drawn block. Its layout is
178.0 x 150.5 um, or 26,785 um2, the figure sisbar_array.area_um2 of the lvs check in
`signoff run signoff/array.toml`. The other blocks are not drawn, so the area of the whole IP is not
reported yet.
