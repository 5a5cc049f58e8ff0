# SISBAR datasheet

SISBAR is a differential voltage reference of 1.000 V between VREFP and VREFN, centred at 1.65 V,
for the column ADCs of a CMOS image sensor. It runs from a 3.0-3.6 V analog supply over -40 to 85 C
and is built from the SKY130 5 V devices, pnp_05v5, res_high_po and cap_mim_m3_1. A current-mode
bandgap core sets a current whose mirror copy flows through a floating resistor R2. A common-mode
loop holds the midpoint of R2 at 1.65 V, and two unity-gain buffers drive the reservoir across the
outputs. A production tester can put either pnp emitter, VREFP, VREFN or the R2 midpoint on the test
pin TPIN. It needs no external bias. Through the same test port you can trim the ratio R3/R1, and so
the slope of Vref, with a six-bit code chosen from one reading of the pnp emitters at 27 C. Between
frames the chip's logic can turn every current off through PD_IN.

## Sources of the figures

Every figure on this page names its source:

- **Schematic, array extracted.** The transistor-level schematics, with the drawn bipolar core and
  resistor array (sisbar_array) extracted by Magic and its coupling capacitance lumped to VSS.
- **Model.** The real-number SystemVerilog model, with parameters from block simulations of the
  same netlists at the same corner.
- **Schematic, array, op-amp and mirror extracted.** The same, with the drawn op-amp and mirror
  bank extracted by Magic as well and their coupling kept as extracted. The section Schematic and
  extracted layout compares three rows on both.
- **Layout.** The drawn blocks' own layouts, and the controller's routed layout from the OpenROAD flow.

Unless a figure names another run, it comes from `signoff run signoff/sisbar.toml`, run by `.ci/run`
on a clean clone, whose table is in the README. "Every corner" means the specification's tt (3.3 V,
27 C), ss_cold (ss, high R and C, 3.0 V, -40 C) and ff_hot (ff, low R and C, 3.6 V, 85 C), and the
two crossings of passives against transistors, ss_low_rc (ss, low R and C, 3.0 V, -40 C) and
ff_high_rc (ff, high R and C, 3.6 V, 85 C). The plots are drawn from the same run by
`tools/plot_datasheet.py`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 3.0-3.6 V |
| VSS | supply | ground |
| VDDD | supply | 1.8 V logic supply of the controller and the level shifters' inputs |
| VREFP | output | Vref+, 2.15 V |
| VREFN | output | Vref-, 1.15 V |
| TPIN | analog output | test pin, into a 10 pF tester load |
| TCK | input | test clock, up to 10 MHz |
| TDI | input | test data, shifted LSB first while TLATCH is low |
| TLATCH | input | break on its rising edge, make on its falling edge |
| RST_N | input | asynchronous reset, active low, which also returns the trim to code 32 and holds power-down off |
| PD_IN | input | power-down request from the chip's 1.8 V logic, active high, asynchronous (section Power-down) |
| TDO | output | last bit of the shift register |

## Operation

You connect a 200 pF reservoir across VREFP and VREFN and hold RST_N low until VDDD has settled.
Test mode is then off, every test switch is open, the trim sits at its reset code 32, and Vref is
within 1 % of its final value 50 us after the start of a 10 us supply ramp. If VDDD is absent, every
level shifter of the test multiplexer resolves off, the trim's level shifters resolve to code 32,
the power-down shifter resolves to running, and the reference starts in the same way. You then
write the part's own trim code (section Trim). Keep PD_IN low while the reference is in use.
The outputs are meant for the sampling capacitors of column ADCs, switched across them. The
load-step figures below are for a discharged 0.5 pF switched across the outputs at each rising edge
of a 500 kHz clock.

## Electrical characteristics

Min and max are over every corner, and typ is tt. The power-down rows come from the sign-off run
with the array, the op-amp and the mirror extracted (the power-down issue's). The other rows come
from the sign-off run of the trim issue, with the array extracted and the op-amp and mirror as
schematics, except the model row. The README's results table and the section Schematic and
extracted layout below give the rows of the latest run.

| Parameter | Condition | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Vref (VREFP - VREFN) | whole circuit at each corner's temperature, after a pass through every test channel | 0.9984 V | 1.0013 V | 1.0013 V | 0.9625-1.0375 V (0.970-1.030 V at tt) |
| Vref at 27 C | each corner's process and supply, reset code | 1.0005 V | 1.0013 V | 1.0022 V | 0.970-1.030 V |
| Vref mismatch sigma | tt, 27 C, 30 fixed-seed samples | | 6.43 mV | | 12 mV |
| Common mode (VREFP + VREFN)/2 | whole circuit | 1.6407 V | 1.6546 V | 1.6587 V | 1.600-1.700 V |
| Common-mode mismatch sigma | tt, 27 C, 30 fixed-seed samples | | 11.5 mV | | 10 mV (goal, stretch row vcm_sigma) |
| Temperature coefficient, box method | -40 to 85 C, untrimmed (code 32) | 17.1 ppm/C | 17.7 ppm/C | 18.0 ppm/C | 60 ppm/C (30 at tt, stretch) |
| Temperature coefficient, box method | -40 to 85 C, at the one-temperature code | 16.8 ppm/C | 17.4 ppm/C | 19.4 ppm/C | 20 ppm/C (project row tc_trimmed) |
| Differential supply rejection, DC | at each corner's supply | 81.1 dB | 86.5 dB | 97.6 dB | at least 60 dB |
| Differential supply rejection, 1 kHz | 200 pF across the outputs | 79.3 dB | 81.5 dB | 82.0 dB | |
| Differential supply rejection, 10 kHz | 200 pF across the outputs | 61.1 dB | 63.2 dB | 63.9 dB | at least 60 dB (project row) |
| Differential supply rejection, 100 kHz | 200 pF across the outputs | 46.0 dB | 46.7 dB | 46.8 dB | at least 45 dB (stretch) |
| Differential supply rejection, 1 MHz | 200 pF across the outputs | 45.4 dB | 49.1 dB | 51.6 dB | |
| Output noise, 10 Hz to 100 kHz | 200 pF across the outputs, .noise estimate | 110.4 uV rms | 124.2 uV rms | 136.0 uV rms | 60 uV rms (goal, stretch row noise_band), 150 uV rms gated |
| Output noise, 0.1 to 10 Hz | 200 pF across the outputs, .noise estimate | 59.6 uV rms | 65.8 uV rms | 72.7 uV rms | |
| Load-step error 1.5 us after each edge | 0.5 pF at 500 kHz, 200 pF across the outputs | 0.028 mV | 0.135 mV | 0.401 mV | 1 mV |
| Load-step error, 85 C | each corner's process, passives and supply | 0.131 mV | 0.263 mV | 0.426 mV | 1 mV |
| Supply current | tt, 3.3 V, 27 C | | 225 uA | | 400 uA |
| Supply current in power-down | from a transient, worst of a start in power-down and 40 us after PD from the running state | 0.022 uA | 0.025 uA | 0.036 uA | 1 uA (project row idd_pd) |
| Wake-up error 50 us after PD falls | outputs' common mode drifted to VSS, reservoir at 1 V | 0 % | 0 % | 0.0020 % | 1 % (project row wake_err) |
| Settled Vref after wake-up | same start | 0.9984 V | 1.0013 V | 1.0013 V | 0.9625-1.0375 V (project row wake_vref) |
| Wake-up time | PD falling to Vref within 1 % of its settled value | 18.4 us | 27.1 us | 38.0 us | |
| Start-up error from 50 us on | 10 us supply ramp, VDDD present or absent | 0.000006 % | 0.00006 % | 0.0036 % | 1 % |
| Settled Vref after the ramp | VDDD present or absent | 0.9984 V | 1.0013 V | 1.0013 V | 0.9625-1.0375 V |
| Test pin error | 10 pF tester load, worst channel, made in the top bench's order (E1, E2, VREFP, VREFN, RM, then E1 from VSS, VREFP, E2) with TPIN starting from the previous channel's level | 0.0011 mV | 0.0011 mV | 0.043 mV | 1 mV |
| Vref shift in test mode, settled | worst channel, same order and start | 0.007 mV | 0.030 mV | 0.076 mV | 0.5 mV |
| Vref shift in test mode, settled | 3.6 V and 85 C, each corner's process and passives, same order and start | 0.010 mV | 0.040 mV | 0.076 mV | 0.5 mV |
| Phase margin, core op-amp loop | worst of test mode off, E1 and E2 observed | 64.3 deg | 69.2 deg | 72.5 deg | 50 deg |
| Phase margin, VREFP buffer | worst of differential and common mode | 62.2 deg | 64.3 deg | 66.2 deg | 50 deg |
| Phase margin, VREFN buffer | worst of differential and common mode | 80.5 deg | 81.5 deg | 82.5 deg | 50 deg |
| Phase margin, common-mode loop | worst of test mode off and RM observed | 64.4 deg | 78.5 deg | 79.2 deg | 50 deg |
| Model against transistors | worst Vref difference, -40 to 85 C (model) | 0.048 mV | 0.054 mV | 0.063 mV | 2 mV |

The core amplifier is a folded cascode whose only high-impedance node is the mirror gate line VG,
and VG's dominant pole is a capacitor to VDD, so VG follows supply ripple and the mirror's output
currents stay put up to well above 100 kHz. The rejection at the ends of the supply and temperature
ranges is given below. The noise figures are small-signal estimates from ngspice's .noise about the
operating point, and the section Output noise gives each block's share.

### Supply rejection at the crossings

The rows psrr_dc_crossing and psrr_100k_crossing run the psrr bench at 3.0 and 3.6 V and at -40 and
85 C, with each corner's process and passives, 20 points in all, and the bench prints the rejection
at DC, 1 kHz, 10 kHz and 100 kHz at each. The figures below come from the sign-off run that
`.ci/run` made of the trim issue's last commit (schematics with the array extracted).

| Frequency | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc | Other 15 points, worst | Limit |
|---|---|---|---|---|---|---|---|
| DC, 3.0 V and 85 C | 71.2 dB | 73.0 dB | 68.7 dB | 67.2 dB | 74.4 dB | 81.1 dB | at least 60 dB (psrr_dc_crossing) |
| 1 kHz, 3.0 V and 85 C | 70.6 dB | 71.9 dB | 68.5 dB | 67.0 dB | 72.9 dB | 79.3 dB | none |
| 10 kHz, 3.0 V and 85 C | 59.3 dB | 58.6 dB | 59.9 dB | 59.8 dB | 58.4 dB | 61.1 dB | none at the crossings (psrr_10k holds 60 dB at each corner's own point) |
| 100 kHz, 3.0 V and 85 C | 43.9 dB | 44.6 dB | 43.3 dB | 43.4 dB | 44.5 dB | 45.9 dB | 45 dB goal (psrr_100k_crossing, stretch), 40 dB gated (psrr_100k_crossing_gate) |

At 3.0 V and 85 C the rejection is 6 to 14 dB lower at DC and 1 kHz, and 1 to 3 dB lower at
10 kHz and 100 kHz, than at the worst of the other fifteen points. Every 100 kHz figure below 45 dB
and every 10 kHz figure below 60 dB falls at 3.0 V and 85 C.

The cause is headroom. IOUT works into RP at 2.15 V, so at 3.0 V its 20/20 unit and its 40/4
cascode share 0.85 V, and at 85 C the cascode is left 0.31 V against its own Vdsat of 0.16 V. Every
volt of VDD then lands on the cascode's Vsd, and near the edge of saturation its gate-drain
capacitance couples the cascode line VC, which follows VDD, into RP. Raising the supply alone
restores the rejection, as this sweep at ff_hot and 85 C shows (the note on supply rejection at
3.0 V and 85 C, schematic with the array extracted):

| VDD | DC | 10 kHz | 100 kHz |
|---|---|---|---|
| 3.0 V | 70.4 dB | 60.0 dB | 43.3 dB |
| 3.1 V | 77.1 dB | 61.7 dB | 44.6 dB |
| 3.2 V | 81.5 dB | 62.3 dB | 45.1 dB |
| 3.3 V | 85.0 dB | 62.6 dB | 45.4 dB |
| 3.6 V | 100.5 dB | 63.2 dB | 46.0 dB |

### Goals beyond the specification

Four project rows are stretch rows. Each is printed with its figure on every sign-off run and
gates nothing, and where a figure has been reached, a gating row holds it with margin.

| Row | Goal | Gated | Reached | Why the goal is not met |
|---|---|---|---|---|
| noise_band | at most 60 uV rms, 10 Hz to 100 kHz | at most 150 uV rms (noise_band_gate) | 136.0 uV rms at ff_high_rc, 110.4-136.0 uV over the corners | Q1's flicker noise appears on VA like an op-amp offset and reaches Vref with a gain near 9.6. Splitting Q1 into N units scales its power only as N^-0.3, and without the pnp the rest of the circuit still gives about 82 uV at tt. Three output-stage filters either missed or cost tmode_shift and pm_cm their margin. |
| psrr_100k_crossing | at least 45 dB at 100 kHz at the 20 crossing points | at least 40 dB (psrr_100k_crossing_gate) | 43.3 dB at ff_hot, 3.0 V, 85 C | IOUT's cascode headroom at 3.0 V and 85 C (above). Of 16 recorded attempts, the one that met the row (8.2 pF across R2) left tmode_shift with 16 % of its margin and was not kept. |
| vcm_sigma | common-mode sigma at most 10 mV, 30 samples at tt | none (func_cm holds the common mode's window) | 11.5 mV | The core op-amp's offset and the mirror ratios ICM/IA and IA/IB give the largest shares, and no attempt at them has been made yet (section Mismatch budget by block). |
| tc_trimmed_mismatch | trimmed box TC at most 20 ppm/C in each of 10 samples at tt | at most 50 ppm/C (tc_trimmed_mismatch_gate) | 36.4 ppm/C at worst, 16.7-36.4 ppm/C over the samples | The one-temperature readings cannot see the mirror units' drift with gm/I or Q1's XTI, and in one sample no code reaches 20 ppm/C (section Trim). |

The noise and rejection figures reached come from the sign-off run whose table is in the README,
the common-mode sigma from the op bench's 30 fixed-seed samples at tt, and the trimmed TC from the
trim bench's 10 fixed-seed samples at tt, all on the schematics with the array extracted. The
design notes on the noise-band attempts, on supply rejection at 100 kHz and at 3.0 V and 85 C, on
mismatch contributions and on the one-temperature trim attempts record the attempts.

### Schematic and extracted layout

The op-amp's offset is the largest share of Vref's mismatch sigma and the mirror's ratios IOUT/IA
and IA/IB are the next two, and the drawn blocks' capacitance sets the rejection above 1 kHz. These
rows are therefore given on the schematics of every block (`signoff sim` with `--schematic`, the
same commit) and with the array, the op-amp and the mirror extracted (the sign-off run above). VG
and VC run over an n-well tied to VDD in both drawn blocks, so most of their wiring capacitance
lands on VDD.

| Row | Condition | Schematics | Array, op-amp and mirror extracted | Limit |
|---|---|---|---|---|
| psrr_100k | 100 kHz, 200 pF across the outputs, worst corner | 44.5 dB at ff_high_rc | 45.7 dB at ff_hot | at least 45 dB (stretch) |
| psrr_10k | 10 kHz, worst corner | 72.1 dB at ss_low_rc | 64.8 dB at ss_cold | at least 60 dB |
| noise_band | 10 Hz to 100 kHz, .noise estimate, worst corner | 135.5 uV rms at ff_high_rc | 136.0 uV rms at ff_high_rc | 60 uV rms (goal), 150 uV rms gated |
| vref_sigma | tt, 27 C, 30 fixed-seed samples | 6.56 mV | 5.93 mV | 12 mV |
| vcm_sigma | tt, 27 C, 30 fixed-seed samples | 11.4 mV | 7.9 mV | 10 mV (goal) |

The two 40 fF MIM capacitors from IA and IB to VDD feed supply ripple into the core's branches,
which turns the core loop back by the error that its finite gain leaves from 1 to 10 kHz. They
were added when the extracted mirror gave 58.9 dB at 10 kHz (the design note on supply rejection
at 10 kHz with the drawn mirror).

The extracted netlists list their devices in another order than the schematics, so a sample with
the same seed can draw differently for a given device. Only the sigmas compare.

## Typical curves

Each curve is at tt, ss_cold and ff_hot, from the sign-off run above.

![Vref against temperature (schematic, array extracted)](plots/vref_vs_temperature.png)

![Vref against temperature from the model and from the transistors](plots/vref_vs_temperature_model.png)

![Differential supply rejection against frequency (schematic, array extracted)](plots/psrr.png)

![Output noise density, .noise estimate (schematic, array extracted)](plots/noise_density.png)

![Load-step response (schematic, array extracted)](plots/loadstep.png)

![Start-up from a 10 us supply ramp (schematic, array extracted)](plots/startup.png)

![Vref mismatch, 30 samples at tt (schematic, array extracted)](plots/vref_mismatch.png)

## Output noise

The bench `noise` runs ngspice's .noise of VREFP - VREFN about the DC operating point, with 200 pF
across the outputs, and integrates the density over 0.1-10 Hz and 10 Hz-100 kHz. It is a
small-signal estimate on the schematics with the array extracted. Each block's share of the noise
power from 10 Hz to 100 kHz is:

| Block | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Array pnp (Q1 and Q2) | 56.5 % | 61.6 % | 53.4 % | 59.6 % | 55.6 % |
| Mirror | 16.2 % | 16.5 % | 15.2 % | 15.4 % | 16.6 % |
| Array resistors | 15.2 % | 12.7 % | 16.7 % | 14.5 % | 14.6 % |
| Core op-amp | 11.6 % | 8.7 % | 14.2 % | 10.0 % | 12.5 % |
| Output stage and buffers | 0.5 % | 0.4 % | 0.5 % | 0.4 % | 0.6 % |
| Total, rms | 124.2 uV | 118.9 uV | 128.9 uV | 110.4 uV | 136.0 uV |

| Spot density | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| 1 Hz | 30.7 uV/rtHz | 31.2 uV/rtHz | 30.4 uV/rtHz | 27.8 uV/rtHz | 33.9 uV/rtHz |
| 1 kHz | 1038 nV/rtHz | 1047 nV/rtHz | 1033 nV/rtHz | 930 nV/rtHz | 1157 nV/rtHz |
| 100 kHz | 193 nV/rtHz | 162 nV/rtHz | 228 nV/rtHz | 196 nV/rtHz | 169 nV/rtHz |

The bench holds the trim at the reset code, through the controller's output impedance, so the
five switches of bits 0 to 4 are on in each branch and the switch of bit 5 is off. The kit gives a
fully-on 5 V NMOS negative thermal noise, and NaN at ss_cold with no drain-source voltage, so the
NMOS of the trim switches and of the test multiplexer are left out of the block shares, and the
trim's share is printed as 0. Their listed noise stays in ngspice's total, and the bench fails if
those NMOS together list more than 1 % of that total. The total is therefore the whole circuit's
noise, and the shares name only the blocks whose noise the kit gives as a power.

From 0.1 to 10 Hz the array's pnp give 96-97 % of the noise, almost all of it Q1's flicker noise.
A larger capacitor across R2 would filter the core's noise, but it slows Vref's recovery after a
test channel is made, so the 5 pF is kept (the design notes give 8.2, 10 and 20 pF).

## Test interface

The tester shifts an 8-bit word into the controller, LSB first, on rising TCK edges while TLATCH is
low. In a channel word bits [2:0] select the channel, bits [6:3] are reserved and written as 0, and
bit 7 is 0. A word with bit 7 set, and the unlock key 0x5A, are register words for the trim
(section Trim). Raising TLATCH for a channel word turns every channel off. The first rising TCK
edge while TLATCH is high loads the word and, before E1 or E2, starts a precharge of TPIN (to VREFN
before E1, to VSS before E2), because the 10 pF tester load would otherwise pull the emitter node
far enough to cut the core current. Lowering TLATCH ends the precharge and closes the new channel. A window in which TLATCH rises and falls with no TCK edge
leaves every channel off. TDO is the last bit of the shift register.

| Code | Channel on TPIN | Settling window before you read TPIN |
|---|---|---|
| 0, 6, 7 | none | |
| 1 | E1, emitter of Q1 | 20 us |
| 2 | E2, emitter of Q2 | 30 us |
| 3 | VREFP | 10 us |
| 4 | VREFN | 10 us |
| 5 | RM, midpoint of R2, behind about 100 kOhm | 40 us |

A channel made with TPIN far from its level, for example RM first after power-up with TPIN at VSS,
is still settling at the end of its window, so allow it longer before you read TPIN.

| Timing | Limit |
|---|---|
| TCK frequency | at most 10 MHz |
| First TCK rising edge after TLATCH rises | at least 200 ns |
| TLATCH high | at least 1 us, and at least 500 ns after that first TCK edge |
| TDI and RST_N release | within 10 ns of the falling TCK edge |
| RST_N | held low until VDDD has settled |

E2 and RM need the longest windows, because the make of E2 throws Vref up and the make of RM draws
charge out of the R2 midpoint. The table gives the largest excursion of Vref from its value with
test mode off, and the time from the make until Vref stays within 0.5 mV of its settled value
(schematic, array extracted, top bench's tmode_peak_mv and tmode_recovery_us).

| Channel | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| E1 | +24 mV, 11.5 us | +24 mV, 12.4 us | +24 mV, 10.0 us | +25 mV, 8.5 us | +23 mV, 14.8 us |
| E2 | +137 mV, 16.2 us | +186 mV, 19.9 us | +98 mV, 12.7 us | +175 mV, 13.3 us | +93 mV, 19.5 us |
| VREFP | -31 mV, 4.2 us | -27 mV, 3.9 us | -34 mV, 4.5 us | -26 mV, 3.6 us | -34 mV, 3.0 us |
| VREFN | -19 mV, 2.2 us | -20 mV, 1.9 us | -19 mV, 3.0 us | -20 mV, 1.5 us | -19 mV, 3.1 us |
| RM | -188 mV, 18.4 us | -182 mV, 21.4 us | -194 mV, 20.4 us | -207 mV, 13.9 us | -170 mV, 23.8 us |

The second passes of the same bench (E1 from TPIN at VSS, VREFP again, E2 from TPIN at VREFP) agree
with the first within 1.5 mV and 0.2 us.

## Trim

R3a and R3b each end at their VSS end in six binary-weighted segments of the res_high_po unit. An
NMOS switch (160/0.5, about 13 Ohm) across each segment shorts it while its TRIM bit is 0 and
leaves it in R3 while the bit is 1. One level shifter a bit drives the switches of both branches,
so R3a = R3b at every code. Because Vref = k (R2/R3) [Vbe1 + (R3/R1) dVbe], a higher code gives a
larger R3, a smaller CTAT share, a lower Vref and a more positive slope.

| Bit | Segment | Weight in R3 |
|---|---|---|
| 0 | eight units in parallel | 1/8 unit |
| 1 | four units in parallel | 1/4 unit |
| 2 | two units in parallel | 1/2 unit |
| 3 | one unit | 1 unit |
| 4 | two units in series | 2 units |
| 5 | four units in series | 4 units |

R3 is 120 units plus code/8, and each closed switch adds about 0.008 unit (13.1 Ohm against the
1602 Ohm unit at tt, from the model's fit). R1 is 13 units, two strings of 26 in parallel.

| Code | Segments in R3 | R3, switches left out | R3/R1 |
|---|---|---|---|
| 0 | none | 120 units | 9.231 |
| 32, reset | bit 5 | 124 units | 9.538 |
| 63 | all | 127.875 units | 9.837 |

At tt one code moves Vref by about -0.57 mV and the end-to-end slope by about +1.43 uV/C
(1.43 ppm/C). The top bench's trim writes moved Vref by -4.59 mV from code 32 to code 40
(`signoff sim signoff/sisbar.toml top --corner tt`), and the trim bench measured 1.4346 uV/C a
code (slope_per_code_uv, `signoff sim signoff/sisbar.toml trim --corner tt`), both on the
schematics with the array extracted. The whole range therefore spans about 36 mV of Vref and
90 ppm/C of slope, centred on the reset code.

### Writing the code

The trim uses the test port's words and timing. Each word is shifted in and latched exactly as in
the section Test interface, and loads on the first rising TCK edge while TLATCH is high.

| Word | Bits | Effect |
|---|---|---|
| Unlock key | 0x5A | arms the next window for a trim word, and leaves the channel and the precharge alone |
| Trim word | bit 7 = 1, the code in bits [5:0], bit 6 written as 0 | loads TRIM[5:0] only if the window before it loaded the key, and leaves the channel and the precharge alone |
| Channel word | bit 7 = 0, bits [6:3] written as 0 | selects a channel (section Test interface) and clears the unlock |

These rules hold:

- A trim word loads only in the window right after the key's. A channel word or a trim word in
  between, or a window without a TCK edge, clears the unlock, and a later trim word is ignored. A
  second key instead arms the window after it.
- A loaded trim word clears the unlock, so every write needs its own key.
- A register word never breaks the channel on TPIN and never precharges, so you can write the code
  while E1 or E2 is observed. A revision 1 test program that sets reserved bits never trims the
  part, but its words with bit 7 set, and 0x5A, no longer select a channel.
- RST_N low returns the code to 32 and clears the unlock.
- The code cannot be read back. TDO gives the shift register's last bit only.

To write code 34, shift in 0x5A, raise TLATCH, give the window's TCK edge and lower TLATCH. Then
shift in 0xA2 (0x80 + 34) and latch it in the same way. Allow 20 us after the trim word's window
before you read Vref or TPIN, which is the time the top and trim benches allow.

The register is volatile. You must write the code after every power-up and after every assertion
of RST_N, for example from the host's own fuses. Until you do, the part runs at the reset code, the
untrimmed design.

### Power-up state

Each trim level shifter powers up in the reset code's state whether VDDD is present, absent or
late. Bits 0 to 4 come up at 0 (segment shorted) and bit 5 at 1 (segment in), because bit 5's
shifter takes its inputs crossed. A part that is never trimmed therefore sits at code 32. The
controller's register holds the code's difference from 32, so all its flops reset to 0 and TRIM
reads 32 even before the first edge of RST_N. The startup bench reads the code back from the six
switch gates after the 10 us supply ramp, with VDDD present and absent (trim_code_vddd1 and
trim_code_vddd0), and the row trim_reset_code holds trim_code_vddd0 to 32 at every corner. In the
sign-off run both read 32 at all five corners.

The bench trim_decode drives the analog top's trim pins with each bit alone, with no bit and with
every bit, and reads the code back from the switch gates. The row trim_decode holds the codes read
back wrong to 0 at every corner.

### One-temperature procedure

The tester trims each part at T0 = 27 C:

1. Power up, and release RST_N once VDDD has settled. The part is at code 32.
2. Observe E1 (channel 1) and read TPIN after 20 us. Observe E2 (channel 2) and read TPIN after
   30 us. E1 is Vbe1, and E1 - E2 is the pair's dVbe.
3. Compute the code from the equations below.
4. Write the key and the trim word, and keep the code for every later power-up.

With T in kelvin, t in C, Vt = kT/q and T0 = 300.15 K, the procedure extrapolates the two readings
over the box:

    Vbe1(T) = VG0 - (VG0 - E1) T/T0 - ETA Vt ln(T/T0)
    dVbe(T) = (E1 - E2) (T/T0) (1 + c (t - 27)) / (1 + c (t0 - 27))
    S(T, x) = Vbe1(T) + x dVbe(T)

Vref is k (R2/R3) S(T, R3/R1), and k R2/R3 does not depend on temperature, so Vref's box TC is that
of S:

    TC(x) = (max S - min S) / (S(27 C) x 125 C), over -40 to 85 C in 1 C steps

The ratio x* that gives the lowest TC(x) is found by a golden-section search between 0.5 x0 and
1.5 x0, where x0 nulls the slope at T0:

    x0 = ((VG0 - E1)/T0 + ETA k/q) / ((E1 - E2) (1/T0 + c / (1 + c (t0 - 27))))

The code is the one from 0 to 63 whose R3 lies nearest 13 x* units:

    R3(code) = 120 + sum of w_k over the bits k set + (number of bits clear) Rsw/Ru

with w_k the weights of the table above and Rsw/Ru = 13.13 Ohm / 1602.16 Ohm. VG0 = 1.10359 V,
ETA = 4.966 and c = 2.436e-5 per C are the same for every part. They come from the model's fit to
the core's block simulations at tt (`signoff sim signoff/sisbar.toml model --corner tt --samples 0
--schematic`). With T ln T curvature the box optimum puts the slope's zero near 20 C, not at the
box's middle, 22.5 C (the design review, entry rv1).

`tools/trim_procedure.py` computes the code from a reading. For the readings of the trim bench at
tt (E1 = 0.704785 V, E2 = 0.650313 V):

    python3 tools/trim_procedure.py --e1 0.704785 --e2 0.650313 --vg0 1.10358825 \
        --eta 4.9661363 --dvbe-tc 2.43567026e-05 --switch 0.0081930

prints r3_r1 = 9.558115 and trim_code = 34.

The trim bench compares the code with a two-temperature procedure. It reads Vref at -40 and 85 C at
code 32 and at code 40, takes the slope change per code from the two, and chooses the code that
nulls the end-to-end slope. That procedure needs a part at two temperatures (see Results for when to
use it).

### Results

The bench `trim` runs the procedure on the transistors through the tester and the controller's RTL
in d_cosim, with TPIN into its 10 pF, and then sweeps Vref from -40 to 85 C at the reset code, at the
chosen code and at the two-temperature code. The figures below come from the sign-off run of the
power-down issue's last commit, with the array, the op-amp and the mirror extracted.

| Corner | Code | Box TC at code 32 | Box TC trimmed | Vref trimmed, 27 C | Two-temperature code | Box TC at that code |
|---|---|---|---|---|---|---|
| tt | 34 | 17.67 ppm/C | 17.42 ppm/C | 1.0002 V | 33 | 16.92 ppm/C |
| ss_cold | 32 | 17.97 ppm/C | 17.97 ppm/C | 1.0022 V | 34 | 17.15 ppm/C |
| ff_hot | 36 | 17.11 ppm/C | 19.36 ppm/C | 0.9982 V | 32 | 17.11 ppm/C |
| ss_low_rc | 33 | 17.35 ppm/C | 16.79 ppm/C | 1.0008 V | 33 | 16.79 ppm/C |
| ff_high_rc | 34 | 17.86 ppm/C | 17.55 ppm/C | 1.0001 V | 33 | 17.11 ppm/C |
| Limit | | 60 ppm/C (tc_box) | 20 ppm/C (tc_trimmed) | 0.970-1.030 V (vref_trimmed) | | |

The mismatch samples below come from the same run, 10 fixed-seed samples at tt. The extracted
op-amp and mirror list their devices in another order than the schematics, so each sample draws
differently from the run with only the array extracted (the design note on the one-temperature
trim attempts gives that run: 16.6 to 42.1 ppm/C trimmed, 7 of 10 samples above 20 ppm/C).

| Sample | E1 - E2 | Code | Box TC at code 32 | Box TC trimmed | Vref trimmed, 27 C | Two-temperature code | Box TC at that code |
|---|---|---|---|---|---|---|---|
| 1 | 54.93 mV | 24 | 17.03 ppm/C | 24.29 ppm/C | 1.0183 V | 35 | 15.26 ppm/C |
| 2 | 54.61 mV | 31 | 17.35 ppm/C | 16.70 ppm/C | 1.0045 V | 31 | 16.70 ppm/C |
| 3 | 54.26 mV | 39 | 27.25 ppm/C | 21.03 ppm/C | 0.9931 V | 44 | 16.98 ppm/C |
| 4 | 54.80 mV | 27 | 27.50 ppm/C | 32.23 ppm/C | 1.0086 V | 44 | 17.53 ppm/C |
| 5 | 54.52 mV | 33 | 17.65 ppm/C | 18.39 ppm/C | 1.0018 V | 30 | 16.38 ppm/C |
| 6 | 54.41 mV | 35 | 20.65 ppm/C | 18.32 ppm/C | 0.9922 V | 35 | 18.32 ppm/C |
| 7 | 54.60 mV | 31 | 19.17 ppm/C | 19.95 ppm/C | 1.0091 V | 36 | 16.88 ppm/C |
| 8 | 54.55 mV | 32 | 21.61 ppm/C | 21.61 ppm/C | 1.0038 V | 40 | 16.11 ppm/C |
| 9 | 54.99 mV | 23 | 26.58 ppm/C | 36.44 ppm/C | 1.0242 V | 47 | 14.28 ppm/C |
| 10 | 54.71 mV | 29 | 22.47 ppm/C | 24.81 ppm/C | 1.0085 V | 41 | 15.72 ppm/C |
| Limit | | | | 20 ppm/C in every sample (tc_trimmed_mismatch) | 0.970-1.030 V in every sample (vref_trimmed_mismatch) | | |

Vref at the trimmed code stayed between 0.9922 and 1.0242 V, so vref_trimmed_mismatch is met. The
trimmed box TC ran from 16.7 to 36.4 ppm/C and was above 20 ppm/C in 6 of the 10 samples, against
17.0 to 27.5 ppm/C untrimmed. The two-temperature code gave 14.3 to 18.3 ppm/C in every sample.

The slope errors that mismatch leaves come mostly from the mirror units, whose ratio errors drift
with gm/I over temperature, and from Q1, whose XTI varies with the same draw as its saturation
current. None of them shows in E1 and E2 at one temperature, and IA/IB's share of E1 - E2 even
turns the code the wrong way. In the run with only the array extracted, one sample had no code that
reached 20 ppm/C (20.01 ppm/C at its flattest), and two changed procedures, one that takes IA/IB's share out of E1 - E2 and one that also
reads Vref, brought the worst sample to 33.6 ppm/C and no closer (the design note on the
one-temperature trim attempts). The row tc_trimmed_mismatch is therefore a stretch row, printed on
every run, and tc_trimmed_mismatch_gate holds the figure reached at 50 ppm/C.

The one-temperature code keeps the corners within 20 ppm/C (tc_trimmed). It does not close the
mismatch spread. If a part must meet 20 ppm/C, trim it with the two-temperature procedure, which
needs Vref at -40 and 85 C at the reset code and at a second code.

![Box TC of each mismatch sample at code 32 and at the one-temperature code (transistors, array, op-amp and mirror extracted)](plots/trim_tc_histogram.png)

## Power-down

An image sensor can turn SISBAR off between frames. While PD is asserted, the power-down block
(sisbar_pd) pulls the mirror's gate line VG and its cascode line VC to VDD. Every current in SISBAR
is a copy of the core current taken from these two lines, so the core, the output stage, the
buffers and the start-up circuit all turn off. The one resistor string fed straight from VDD, the
start-up circuit's pull-up, is opened by a series PMOS, and the start-up kick is held off so that
it cannot pull against VG's switch. When PD falls, VG and VC are released and the start-up circuit
restarts the core as it does at power-up.

PD reaches the analog supply's domain through one level shifter of the kind the test multiplexer
uses. It powers up in the running state whether VDDD is present, absent or late, so a part whose
logic supply is not yet up still gives Vref, and PD cannot be asserted while VDDD is absent.

### PD_IN and the controller

The controller passes PD_IN through as PD and PDB without a clock, so the chip's sequencer can use
it while TCK and TLATCH are idle. Test mode has priority, so that a power-down between frames
cannot corrupt a reading on TPIN or a trim procedure. The controller holds PD low (running) in
these cases, whatever PD_IN does:

| Condition | PD held low from | PD follows PD_IN again from |
|---|---|---|
| Reset | RST_N falling | RST_N rising |
| A channel is made | the loading edge of a channel word for E1, E2, VREFP, VREFN or RM | the loading edge of a channel word for code 0, 6 or 7, or TLATCH falling after a channel word's window with no TCK edge |
| The trim is unlocked | the loading edge of the unlock key 0x5A | the loading edge of the next window, or TLATCH falling if that window has no TCK edge |

A register word leaves a made channel made, so a channel's hold on PD lasts through a trim write.
The holds act on PD_IN's level, not on its edges. If PD_IN is high when a hold ends, the part powers
down at that moment, and if a channel is made while the part is powered down, it wakes up. In that
case allow the wake-up time as well as the channel's settling window before you read TPIN.

| Timing | Value |
|---|---|
| PD_IN to PD and PDB inside the controller | at most 10 ns beyond the port delays, a bound that the routed controller meets |
| Shortest PD pulse that flips the power-down shifter fully | 10 ns at ss_cold, from the pd_pulse bench (the design note on power-down) |
| PD falling to Vref within 1 % of its settled value | at most 50 us (row wake_err), and the wake-up time at each corner in section Electrical characteristics |

The rows wake_err_pulse and wake_vref_pulse require a full wake-up after one PD pulse of any width
from 10 ns to 3 us at ss_cold and ff_hot, including a pulse of middle width that leaves VC high
while VG is already near its running value. Shorter pulses are not covered.

### Outputs in power-down

VREFP and VREFN float in power-down. The 200 pF reservoir keeps their difference only roughly,
because the buffers' output devices draw unequal currents from the two plates while their bias
decays, and the common mode sinks toward VSS as it discharges. Every wake-up is therefore a full
restart of the outputs, and the pd bench starts its wake-up from VREFP at 1.0 V and VREFN at 0 V.
Do not sample Vref while PD is asserted or before the wake-up time has passed.

| Figure | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Change of VREFP - VREFN 50 us after PD (vref_hold_drift_mv) | 28.6 mV | 22.3 mV | 35.2 mV | 25.5 mV | 30.9 mV |
| Common mode 50 us after PD (vcm_asleep_v) | 1.462 V | 1.517 V | 1.386 V | 1.460 V | 1.465 V |

The test multiplexer and its level shifters keep their state in power-down, and the controller,
on VDDD, keeps the trim code, so you need not write the code again after a wake-up.

### Power-down rows

The standby current, the wake-up error and the settled Vref at every corner are in the section
Electrical characteristics. Three more cases are held by project rows:

| Row | Case | Worst | Limit |
|---|---|---|---|
| idd_pd_ramp | PD rising halfway up the 10 us supply ramp | 0.011 uA (ff_high_rc) | 1 uA |
| wake_err_ramp, wake_vref_ramp | PD falling at 40 us after that ramp, and the ramp with VDDD absent | 0.00024 % (ff_high_rc), 0.9984 V (ff_hot) | 1 %, 0.9625-1.0375 V |
| wake_err_pulse, wake_vref_pulse | one PD pulse of 10 ns, 30 ns, 100 ns, 300 ns, 1 us or 3 us at ss_cold and ff_hot, worst width | 0.00032 % (ff_hot, every width), 0.9984 V (ff_hot) | 1 %, 0.9625-1.0375 V |

## Controller

The controller (`rtl/sisbar_ctrl.sv`) runs on VDDD from the sky130hd cells. Its self-checking
testbench runs in Verilator around a model of the protocol written from the descriptions above. It
steps every code, every ordered pair of codes, every word with reserved bits set, windows with no
TCK edge and with several, TLATCH raised on a falling TCK edge, reset in the middle of a shift and
random sequences, at the timing limits. For the trim it writes every code with bit 6 clear and set,
tries the trim words that must not load (after a channel word, without the key, a second one after
a load, after windows without a TCK edge), writes register words while each channel is made, and
resets in the key's and in the trim word's window. For power-down it toggles PD_IN in every
protocol state, through each channel's hold and the unlock's, in windows without a TCK edge, and
1 ns before, in the same time step as and 1 ns after each TLATCH edge, and then at scattered times
through the random sequences. It checks break before make, the precharge, TDO, SELB against SEL,
TRIM against its model from power-up on, TRIMB against TRIM, PD against its model and PDB against
PD, and that no two channels are ever on together.

The reset test (`make ctrl-reset`) runs two controllers in Icarus. The first holds TCK, TDI,
TLATCH and PD_IN unknown while RST_N is low, steps them through 0, 1, X and Z, and resets three
times between channel and trim words. Its outputs are sampled on a 0.5 ns grid and at each output
change from the first assertion of RST_N to the end. The second has every input known from time 0,
with TLATCH low, and RST_N is pulsed low for 20 ns, as in a chip-level simulation that resets with
the tester idle. Its outputs are sampled on the same grid from the assertion to 20 ns after the
release. An output that is not 0 or 1 in any sample fails the test.

| Figure | Value | Source |
|---|---|---|
| Failed checks of the self-checking testbench | 0 of 469,033 | RTL in Verilator |
| Unknown outputs after reset with unknown inputs | 0 in 70,962 samples | RTL in Icarus |
| Unknown outputs after reset with TLATCH low | 0 in 81 samples | RTL in Icarus |
| Routing and antenna violations | 0 | routed layout, OpenROAD flow on sky130hd |
| Worst setup slack, slow and fast corners, 5 % derate | 6.849 ns | routed layout, TCK at 10 MHz |
| Worst hold slack, slow and fast corners, 5 % derate | 0.3053 ns | routed layout |
| Standard-cell area | 1,758 um2 | routed layout |
| Die | 80 x 80 um | floorplan of the flow |

The figures are from `signoff sim signoff/sisbar.toml ctrl_tb ctrl_reset ctrl_flow` on the
controller at 35ef60e. Both corners are timed on the flow's one RC extraction (the sky130hd platform
has a single set of extraction rules), with their own Liberty loaded one at a time. PD_IN and RST_N
reach PD through gates only, and each path is bounded at 10 ns beyond its port delays. The worst
setup slack is on the path from RST_N to PD at the slow corner, and the hold margin is least at the
fast corner.

## Real-number model

The model (`model/sisbar_vref.sv`) gives VREFP, VREFN, Vref, the common mode and the supply current
against temperature, VDD, the current drawn from VREFP into VREFN, the trim code and PD. While it
runs, it follows the core's equations:

- Unit resistor: Ru(T) = R_UNIT (1 + R_TC1 dT + R_TC2 dT^2), with dT = T - 27 C. R1 is 13 units and
  R2 203 units. R3 is 120 units plus the weights of the segments that the code leaves in, plus
  R_SWITCH (1 + R_SWITCH_TC1 dT) for each closed switch.
- Q1's base-emitter voltage: Vbe1 = VG0 - (VG0 - VBE_NOM) T/T0 - ETA Vt ln(T/T0).
- The pair's difference: dVbe = N_DVBE (1 + N_DVBE_TC dT) Vt ln 8.
- Core current: I = (dVbe - Vos)/R1 + (Vbe1 - Vos)/R3, where Vos is the op-amp's systematic offset.
- Vref = k I R2 + Vos_p - Vos_n - (Rout_p + Rout_n) Iload, with k = IOUT/IB and each buffer's
  offset and closed-loop output resistance.

The bench `model` takes every parameter from block simulations at the corner it runs at, never from
the whole circuit's Vref:

- The array alone gives the unit resistor from R2 over -40 to 85 C.
- The array with the trim bank, every switch closed and every switch open, gives the switch's
  resistance and its temperature coefficient.
- The core (array, op-amp, mirror and start-up, each mirror output held at its level in the whole
  circuit) gives Vbe1, dVbe, Vos, k and the bias currents at six temperatures, and their slopes
  between 3.0 and 3.6 V.
- The output stage with R2, fed the core's currents, gives Rcm and the common-mode amplifier's
  offset.
- The buffers at the output stage's levels give their offsets, output resistances and supply slopes.

It then runs the model in Icarus and the whole circuit in ngspice from -40 to 85 C and compares
them, at the reset code and at code 40, one unit of R3 above it.

| Corner | Vref, corner's supply | Vref at 3.0 V | Vref at 3.6 V | Vref, 0.25 uA load | VCM |
|---|---|---|---|---|---|
| tt | 0.060 mV | 0.063 mV | 0.060 mV | 0.055 mV | 0.116 mV |
| ss_cold | 0.071 mV | 0.071 mV | 0.074 mV | 0.064 mV | 0.085 mV |
| ff_hot | 0.049 mV | 0.069 mV | 0.049 mV | 0.046 mV | 0.104 mV |
| ss_low_rc | 0.058 mV | 0.058 mV | 0.068 mV | 0.054 mV | 0.128 mV |
| ff_high_rc | 0.062 mV | 0.075 mV | 0.062 mV | 0.058 mV | 0.111 mV |

Each entry is the worst |model - transistors| over the temperatures of that comparison (26 points
for the first column, six for the others). The load is the load step's average current, 0.5 pF
charged to 1 V at 500 kHz. The specification's limit is 2 mV on the first column. The table's
figures come from the sign-off run before the trim. On the circuit with the trim,
`signoff sim signoff/sisbar.toml model --corner tt` (model against the schematic with the array
extracted) gave err_mv = 0.054 mV at the reset code and err_code_mv = 0.067 mV at code 40. In the
sign-off run of the trim issue's last commit err_code_mv was 0.057 to 0.078 mV over the five
corners (0.078 mV at ss_cold), and err_mv 0.048 to 0.063 mV. At tt the fitted parameters include R_UNIT = 1602.16 Ohm,
VG0 = 1.104 V, VBE_NOM = 0.7048 V, ETA = 4.97, N_DVBE = 1.013, Vos = 0.14 uV, k = 0.49995, and Rout
of 1454 and 1440 Ohm for the VREFP and VREFN buffers. Each run folder keeps the whole set in
`model_params.txt`.

### Power-down in the model

The model takes PD as the controller drives it, after the controller's holds:

- PD rising: Vref holds the value it had just before, VREFP, VREFN and the common mode read NaN,
  and the supply current is IDD_PD.
- PD falling: the supply current returns to IDD_RUN at once, and Vref, VREFP, VREFN and the common
  mode stay as in power-down for T_WAKE. After that the running equations above apply again. A new
  PD pulse within T_WAKE starts the delay again from its own falling edge.
- Running: the supply current is IDD_RUN, a constant.

The common mode is not modelled in power-down or during the wake-up, because in the circuit it
sinks toward VSS and the wake-up restarts it (section Outputs in power-down). NaN makes any level
that a testbench derives from VREFP, VREFN or the common mode in that time undefined, where a
number would look valid. The held Vref is a simplification too: the circuit's reservoir drifts by
the figures given there, so use the held value only as a marker, never as a reference.

| Parameter | Value | Source |
|---|---|---|
| IDD_RUN | 225 uA | the idd row at tt; not fitted, and constant over temperature and supply |
| IDD_PD | 1 uA | the limit of the row idd_pd, until the pd bench's figure replaces it |
| T_WAKE | 50 us | the start-up row's time, until the pd bench's wake-up time replaces it |

The model bench's comparison with the transistors runs with PD low. Its testbench then runs a
power-down sequence at the last comparison point and compares the model at each step with a copy
that never powers down, and the bench fails unless all 8 checks pass. The steps are just before PD
rises, just after it, after a change of temperature and supply in power-down, halfway through
T_WAKE, after a second PD pulse within T_WAKE, 1 ns before the delay ends, 1 ns after it, and back
at the last point. At tt (`signoff sim signoff/sisbar.toml model --corner tt --samples 0`, model
against the schematics with the array, the op-amp and the mirror extracted, model at 37a3e90) the
bench gave err_mv = 0.054 mV, err_3v0_mv = 0.067 mV, err_3v6_mv = 0.051 mV, err_load_mv =
0.050 mV and err_code_mv = 0.066 mV, and the power-down sequence passed its 8 checks.

## Mismatch budget by block

The budget comes from the recorded run `make mismatch-budget-recorded`: the op bench with 200
fixed-seed samples at tt and 27 C (schematic, array extracted), and `tools/mismatch_budget.py` on
its samples. Vref is RP - RN plus the VREFP buffer's offset minus the VREFN buffer's, so each
buffer's share is the sigma of its offset. The core's shares are least-squares coefficients of
RP - RN on the op-amp offset and the two mirror ratios, fitted together, times each quantity's sigma.
They do not add exactly in quadrature, because the op-amp offset and IA/IB are correlated across the
samples.

| Source | Its sigma | Share of Vref sigma |
|---|---|---|
| Core op-amp offset (VA - VB) | 0.499 mV | 4.74 mV |
| Mirror ratio IOUT/IA | 0.392 % | 3.89 mV |
| Mirror ratio IA/IB | 0.328 % | 5.27 mV |
| VREFP buffer offset | 0.258 mV | 0.26 mV |
| VREFN buffer offset | 0.435 mV | 0.43 mV |
| R1, R2/R3 units, pnp and what the fit leaves | | 1.91 mV |
| Vref, over the 200 samples | | 6.86 mV |

The sign-off run's 30 samples give a Vref sigma of 6.43 mV. Thirty samples estimate a sigma to
about 13 %, and the first 30 draws of this netlist give the mirror's matched units more ratio
mismatch than the 200 do.

### Common mode

The common mode is set at RM as ICM times Rcm, plus the CM amplifier's offset, and the buffers move
it by the mean of their offsets. ICM is a copy of the core current, so the core op-amp's offset
moves it through the current's PTAT part (about 43 % of the current), and the mirror ratios ICM/IA
and IA/IB move it directly. These three give the largest shares, with Rcm, the CM amplifier, R1,
R3 and the pnp after them (the note on mismatch contributions). Over the
200 recorded samples the common mode has a sigma of 11.85 mV, and three sigma plus its offset from
1.65 V is 35.9 mV. Over the 30 samples of the row vcm_sigma (the op bench at tt and 27 C) the sigma
is 11.5 mV in the sign-off run of the trim issue's last commit, so three sigma is 34.6 mV. Before
the trim array it was 14.3 mV, with the mean 2.8 mV below 1.65 V. Both
sit inside the 50 mV half-window of func_cm, and the second uses most of it. The row's goal of
10 mV is a stretch row.

## Area

| Block | Area | Source |
|---|---|---|
| sisbar_array, bipolar core and resistor array | 31,632 um2, 197.6 x 160.1 um as drawn | layout, sisbar_array.area_um2 of `signoff run signoff/array.toml` |
| sisbar_opamp, core op-amp | 31,363 um2, 191.9 x 163.4 um as drawn | layout, sisbar_opamp.area_um2 of `signoff run signoff/opamp.toml` |
| sisbar_mirror, PMOS mirror bank | 27,582 um2, 472.3 x 58.4 um as drawn | layout, sisbar_mirror.area_um2 of `signoff run signoff/mirror.toml` |
| sisbar_ctrl, controller | 1,758 um2 of cells, in an 80 x 80 um die | routed layout, OpenROAD flow |
| sisbar_outstage | 13,214 um2 | estimate, sum of device areas |
| sisbar_bufp | 28,456 um2 | estimate, sum of device areas |
| sisbar_bufn | 19,369 um2 | estimate, sum of device areas |
| sisbar_startup | 939 um2 | estimate, sum of device areas |
| sisbar_tmux, with its seven level shifters | 181 um2 | estimate, sum of device areas |
| sisbar_trim, with its six level shifters | 1,062 um2 | estimate, sum of device areas |
| sisbar_shifter, one level shifter | 15 um2 | estimate, sum of device areas, counted inside sisbar_tmux and sisbar_trim |

The drawn blocks' areas are the lvs check's figures. The estimates are sums of MOS gate, resistor
and MIM areas from the schematics of the blocks that are not drawn (`make area`), 63,221 um2 in all,
and leave out wiring, spacing, wells and guard rings. sisbar_trim's 1,062 um2 is almost all the
twelve 160/0.5 switches. The estimates are a lower bound: the same sum gives 5,662 um2 for the drawn
array against its layout's bounding box of 31,632 um2, and it gave 14,415 um2 for sisbar_opamp and
7,175 um2 for sisbar_mirror before they were drawn. The whole IP is not drawn, so its area is not
given.
