# SISBAR datasheet

SISBAR is a differential voltage reference of 1.000 V between VREFP and VREFN, centred at 1.65 V,
for a 3.0-3.6 V supply over -40 to 85 C. You connect a 200 pF reservoir across VREFP and VREFN and
drive the test interface from a tester or hold RST_N low. The circuit needs no trim and no external
bias.

Every figure on this page is from the transistor-level schematics, from the run of
`signoff run signoff/sisbar.toml` whose table is in the README; no layout is extracted yet and no
figure comes from a model. The plots are drawn from the same run by `tools/plot_datasheet.py`.

## Electrical characteristics

| Parameter | Condition | Value | Limit |
|---|---|---|---|
| Vref (VREFP - VREFN) | tt, 27 C, whole circuit after a pass through every test channel | 1.0021 V | 0.970-1.030 V |
| Vref at 27 C | each corner's process and supply | 1.0015-1.0027 V | 0.970-1.030 V |
| Vref mismatch sigma | tt, 27 C, 30 fixed-seed samples | 10.1 mV | 12 mV |
| Common mode (VREFP + VREFN)/2 | every corner | 1.643-1.650 V | 1.600-1.700 V |
| Temperature coefficient, box method | -40 to 85 C, worst corner (ff_hot) | 26.5 ppm/C | 60 ppm/C |
| Differential supply rejection, DC | worst corner (ss_cold) | 67.8 dB | 60 dB |
| Differential supply rejection, 100 kHz | 200 pF across the outputs | about 0 dB | 45 dB (stretch, missed) |
| Load-step error 1.5 us after each edge | 0.5 pF at 500 kHz, worst corner | 0.20 mV | 1 mV |
| Load-step error, 85 C | ss, high resistors, 3.0 V | 0.48 mV | 1 mV |
| Supply current | tt, 3.3 V, 27 C | 217 uA | 400 uA |
| Start-up error from 50 us on | 10 us supply ramp, VDDD present or absent | below 0.0001 % | 1 % |
| Test pin error | 10 pF tester load, worst channel and corner | 0.037 mV | 1 mV |
| Vref shift in test mode | settled, worst channel and corner (E2 at ss_cold) | 0.33 mV | 0.5 mV |
| Phase margin, core, bufp, bufn, CM loop | worst corner of each | 73.9, 76.2, 79.2, 67.5 deg | 50 deg |

## Typical curves

![Vref against temperature at the three corners](plots/vref_vs_temperature.png)

![Differential supply rejection at the three corners](plots/psrr.png)

The rejection falls from its DC value above about 20 Hz. The mirror gate line VG does not follow VDD
above the core loop's crossover, so supply ripple modulates the output current directly; this is
open.

## Test interface

The protocol and its timing limits are in the README. You must leave each channel selected for its
settling window before you read TPIN: 20 us for E1, 30 us for E2, 10 us for VREFP and VREFN, and 40 us
for RM. E2 and RM need the longest windows because the make of E2 throws Vref up and the make of RM
draws charge out of the R2 midpoint.

## Area

The bipolar core and its resistor array (sisbar_array) is the one drawn block. Its layout is
178.0 x 150.5 um, or 26,785 um2, the figure sisbar_array.area_um2 of the lvs check in
`signoff run signoff/array.toml`. The other blocks are not drawn, so the area of the whole IP is not
reported yet.
