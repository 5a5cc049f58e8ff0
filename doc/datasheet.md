# SISBAR datasheet

SISBAR is a differential voltage reference of 1.000 V between VREFP and VREFN, centred at 1.65 V,
for the column ADCs of a CMOS image sensor. It runs from a 3.0-3.6 V analog supply over -40 to 85 C
and is built from the SKY130 5 V devices, pnp_05v5, res_high_po and cap_mim_m3_1. A current-mode
bandgap core sets a current whose mirror copy flows through a floating resistor R2. A common-mode
loop holds the midpoint of R2 at 1.65 V, and two unity-gain buffers drive the reservoir across the
outputs. A production tester can put either pnp emitter, VREFP, VREFN or the R2 midpoint on the test
pin TPIN. The circuit needs no trim and no external bias.

## Sources of the figures

Every figure on this page names its source:

- **Schematic, array extracted.** The transistor-level schematics, with the drawn bipolar core and
  resistor array (sisbar_array) extracted by Magic and its coupling capacitance lumped to VSS.
- **Model.** The real-number SystemVerilog model, with parameters from block simulations of the
  same netlists at the same corner.
- **Layout.** The drawn array's own layout, and the controller's routed layout from the OpenROAD flow.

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
| RST_N | input | asynchronous reset, active low |
| TDO | output | last bit of the shift register |

## Operation

You connect a 200 pF reservoir across VREFP and VREFN and hold RST_N low until VDDD has settled.
Test mode is then off, every test switch is open, and Vref is within 1 % of its final value 50 us
after the start of a 10 us supply ramp. If VDDD is absent, every level shifter of the test
multiplexer resolves off and the reference starts in the same way. The outputs are meant for the
sampling capacitors of column ADCs, switched across them. The load-step figures below are for a
discharged 0.5 pF switched across the outputs at each rising edge of a 500 kHz clock.

## Electrical characteristics

Min and max are over every corner, and typ is tt. Every row is from the schematic with the array
extracted, except the model row.

| Parameter | Condition | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Vref (VREFP - VREFN) | whole circuit at each corner's temperature, after a pass through every test channel | 0.9994 V | 1.0028 V | 1.0028 V | 0.9625-1.0375 V (0.970-1.030 V at tt) |
| Vref at 27 C | each corner's process and supply | 1.0021 V | 1.0028 V | 1.0036 V | 0.970-1.030 V |
| Vref mismatch sigma | tt, 27 C, 30 fixed-seed samples | | 6.58 mV | | 12 mV |
| Common mode (VREFP + VREFN)/2 | whole circuit | 1.6352 V | 1.6513 V | 1.6583 V | 1.600-1.700 V |
| Temperature coefficient, box method | -40 to 85 C | 24.4 ppm/C | 25.4 ppm/C | 26.6 ppm/C | 60 ppm/C (30 at tt, stretch) |
| Differential supply rejection, DC | at each corner's supply | 80.3 dB | 85.1 dB | 90.6 dB | at least 60 dB |
| Differential supply rejection, DC | 3.0 and 3.6 V, -40 and 85 C, with each corner's process and passives | 67.0 dB | | 102.3 dB | at least 60 dB |
| Differential supply rejection, 100 kHz | 200 pF across the outputs | 0.15 dB | 0.95 dB | 2.55 dB | at least 45 dB (stretch, missed) |
| Load-step error 1.5 us after each edge | 0.5 pF at 500 kHz, 200 pF across the outputs | 0.028 mV | 0.170 mV | 0.465 mV | 1 mV |
| Load-step error, 85 C | each corner's process, passives and supply | 0.162 mV | 0.302 mV | 0.472 mV | 1 mV |
| Supply current | tt, 3.3 V, 27 C | | 219 uA | | 400 uA |
| Start-up error from 50 us on | 10 us supply ramp, VDDD present or absent | 0.0029 % | 0.0051 % | 0.0094 % | 1 % |
| Settled Vref after the ramp | VDDD present or absent | 0.9994 V | 1.0028 V | 1.0028 V | 0.9625-1.0375 V |
| Test pin error | 10 pF tester load, worst channel | 0.0010 mV | 0.0010 mV | 0.042 mV | 1 mV |
| Vref shift in test mode, settled | worst channel | 0.020 mV | 0.027 mV | 0.085 mV | 0.5 mV |
| Vref shift in test mode, settled | 3.6 V and 85 C, each corner's process and passives | 0.030 mV | 0.037 mV | 0.100 mV | 0.5 mV |
| Phase margin, core op-amp loop | worst of test mode off, E1 and E2 observed | 63.0 deg | 67.3 deg | 70.1 deg | 50 deg |
| Phase margin, VREFP buffer | worst of differential and common mode | 64.2 deg | 66.6 deg | 68.7 deg | 50 deg |
| Phase margin, VREFN buffer | worst of differential and common mode | 80.6 deg | 81.4 deg | 82.3 deg | 50 deg |
| Phase margin, common-mode loop | worst of test mode off and RM observed | 64.9 deg | 79.1 deg | 79.4 deg | 50 deg |
| Model against transistors | worst Vref difference, -40 to 85 C (model) | 0.057 mV | 0.057 mV | 0.066 mV | 2 mV |

The differential rejection falls from its DC value above about 20 Hz and is near 0 dB at 100 kHz,
because the mirror gate line VG does not follow VDD above the core loop's crossover, so supply
ripple modulates the output current directly. The stretch row at 100 kHz is missed, and the four
attempts at it are recorded in the design notes.

## Typical curves

Each curve is at tt, ss_cold and ff_hot, from the sign-off run above.

![Vref against temperature (schematic, array extracted)](plots/vref_vs_temperature.png)

![Vref against temperature from the model and from the transistors](plots/vref_vs_temperature_model.png)

![Differential supply rejection against frequency (schematic, array extracted)](plots/psrr.png)

![Load-step response (schematic, array extracted)](plots/loadstep.png)

![Start-up from a 10 us supply ramp (schematic, array extracted)](plots/startup.png)

![Vref mismatch, 30 samples at tt (schematic, array extracted)](plots/vref_mismatch.png)

## Test interface

The tester shifts an 8-bit word into the controller, LSB first, on rising TCK edges while TLATCH is
low. Bits [2:0] select the channel and bits [7:3] are reserved and ignored. Raising TLATCH turns
every channel off. The first rising TCK edge while TLATCH is high loads the word and, before E1 or
E2, starts a precharge of TPIN (to VREFN before E1, to VSS before E2), because the 10 pF tester load
would otherwise pull the emitter node far enough to cut the core current. Lowering TLATCH ends the
precharge and closes the new channel. A window in which TLATCH rises and falls with no TCK edge
leaves every channel off. TDO is the last bit of the shift register.

| Code | Channel on TPIN | Settling window before you read TPIN |
|---|---|---|
| 0, 6, 7 | none | |
| 1 | E1, emitter of Q1 | 20 us |
| 2 | E2, emitter of Q2 | 30 us |
| 3 | VREFP | 10 us |
| 4 | VREFN | 10 us |
| 5 | RM, midpoint of R2, behind about 100 kOhm | 40 us |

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
| E1 | +24 mV, 11.7 us | +24 mV, 12.6 us | +24 mV, 10.2 us | +25 mV, 8.5 us | +23 mV, 15.1 us |
| E2 | +195 mV, 15.8 us | +234 mV, 19.0 us | +195 mV, 13.1 us | +263 mV, 12.8 us | +160 mV, 19.8 us |
| VREFP | -30 mV, 2.3 us | -27 mV, 2.1 us | -33 mV, 2.2 us | -26 mV, 1.5 us | -33 mV, 3.2 us |
| VREFN | -20 mV, 2.9 us | -20 mV, 2.4 us | -20 mV, 3.3 us | -20 mV, 1.9 us | -19 mV, 3.8 us |
| RM | -187 mV, 18.5 us | -181 mV, 21.5 us | -193 mV, 20.6 us | -206 mV, 14.0 us | -169 mV, 23.9 us |

The second passes of the same bench (E1 from TPIN at VSS, VREFP again, E2 from TPIN at VREFP) agree
with the first within 1.5 mV and 0.1 us.

## Controller

The controller (`rtl/sisbar_ctrl.sv`) runs on VDDD from the sky130hd cells. Its self-checking
testbench runs in Verilator around a model of the protocol written from the description above. It
steps every code, every ordered pair of codes, every word with reserved bits set, windows with no
TCK edge and with several, TLATCH raised on a falling TCK edge, reset in the middle of a shift and
random sequences, at the timing limits. It checks break before make, the precharge, TDO, SELB
against SEL and that no two channels are ever on together. It made 72,317 checks with no failure.
In Icarus, with every other input unknown while RST_N is low, no output was unknown at any of 31,149
samples from the assertion of reset on.

| Figure | Value | Source |
|---|---|---|
| Routing and antenna violations | 0 | routed layout, OpenROAD flow on sky130hd |
| Worst setup slack, slow and fast corners, 5 % derate | 38.53 ns | routed layout, TCK at 10 MHz |
| Worst hold slack, slow and fast corners, 5 % derate | 0.293 ns | routed layout |
| Standard-cell area | 985 um2 | routed layout |
| Die | 80 x 80 um | floorplan of the flow |

Both corners are timed on the flow's one RC extraction (the sky130hd platform has a single set of
extraction rules), with their own Liberty loaded one at a time. The hold margin is least at the
fast corner.

## Real-number model

The model (`model/sisbar_vref.sv`) gives VREFP, VREFN, Vref and the common mode against
temperature, VDD and the current drawn from VREFP into VREFN. It follows the core's equations:

- Unit resistor: Ru(T) = R_UNIT (1 + R_TC1 dT + R_TC2 dT^2), with dT = T - 27 C, and R1, R3 and R2
  as 13, 125 and 204 drawn units.
- Q1's base-emitter voltage: Vbe1 = VG0 - (VG0 - VBE_NOM) T/T0 - ETA Vt ln(T/T0).
- The pair's difference: dVbe = N_DVBE (1 + N_DVBE_TC dT) Vt ln 8.
- Core current: I = (dVbe - Vos)/R1 + (Vbe1 - Vos)/R3, where Vos is the op-amp's systematic offset.
- Vref = k I R2 + Vos_p - Vos_n - (Rout_p + Rout_n) Iload, with k = IOUT/IB and each buffer's
  offset and closed-loop output resistance.

The bench `model` takes every parameter from block simulations at the corner it runs at, never from
the whole circuit's Vref:

- The array alone gives the unit resistor from R2 over -40 to 85 C.
- The core (array, op-amp, mirror and start-up, each mirror output held at its level in the whole
  circuit) gives Vbe1, dVbe, Vos, k and the bias currents at six temperatures, and their slopes
  between 3.0 and 3.6 V.
- The output stage with R2, fed the core's currents, gives Rcm and the common-mode amplifier's
  offset.
- The buffers at the output stage's levels give their offsets, output resistances and supply slopes.

It then runs the model in Icarus and the whole circuit in ngspice from -40 to 85 C and compares
them.

| Corner | Vref, corner's supply | Vref at 3.0 V | Vref at 3.6 V | Vref, 0.25 uA load | VCM |
|---|---|---|---|---|---|
| tt | 0.057 mV | 0.065 mV | 0.063 mV | 0.053 mV | 0.095 mV |
| ss_cold | 0.066 mV | 0.062 mV | 0.073 mV | 0.057 mV | 0.115 mV |
| ff_hot | 0.062 mV | 0.071 mV | 0.058 mV | 0.063 mV | 0.093 mV |
| ss_low_rc | 0.058 mV | 0.047 mV | 0.081 mV | 0.048 mV | 0.102 mV |
| ff_high_rc | 0.065 mV | 0.066 mV | 0.064 mV | 0.059 mV | 0.091 mV |

Each entry is the worst |model - transistors| over the temperatures of that comparison (26 points
for the first column, six for the others). The load is the load step's average current, 0.5 pF
charged to 1 V at 500 kHz. The specification's limit is 2 mV on the first column. At tt the fitted
parameters include R_UNIT = 1602.16 Ohm, VG0 = 1.104 V, VBE_NOM = 0.7048 V, ETA = 4.95,
N_DVBE = 1.013, Vos = -0.10 mV, k = 0.49995, and Rout of 1457 and 1507 Ohm for the VREFP and VREFN
buffers. Each run folder keeps the whole set in `model_params.txt`.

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
| Core op-amp offset (VA - VB) | 0.581 mV | 5.57 mV |
| Mirror ratio IOUT/IA | 0.327 % | 3.38 mV |
| Mirror ratio IA/IB | 0.279 % | 4.43 mV |
| VREFP buffer offset | 0.253 mV | 0.25 mV |
| VREFN buffer offset | 0.385 mV | 0.39 mV |
| R1, R2/R3 units, pnp and what the fit leaves | | 1.90 mV |
| Vref, over the 200 samples | | 7.65 mV |

Over those 200 samples the common mode has a sigma of 12.35 mV, and three sigma plus its offset
from 1.65 V is 38.1 mV, inside the 50 mV half-window. The sign-off run's 30 samples give a Vref sigma
of 6.58 mV.

## Area

| Block | Area | Source |
|---|---|---|
| sisbar_array, bipolar core and resistor array | 26,785 um2 (178.0 x 150.5 um) | layout, `signoff run signoff/array.toml` |
| sisbar_ctrl, controller | 985 um2 of cells, in an 80 x 80 um die | routed layout, OpenROAD flow |
| sisbar_opamp | 8,342 um2 | estimate, sum of device areas |
| sisbar_mirror | 4,885 um2 | estimate, sum of device areas |
| sisbar_outstage | 13,214 um2 | estimate, sum of device areas |
| sisbar_bufp | 28,456 um2 | estimate, sum of device areas |
| sisbar_bufn | 19,369 um2 | estimate, sum of device areas |
| sisbar_startup | 1,164 um2 | estimate, sum of device areas |
| sisbar_tmux | 181 um2 | estimate, sum of device areas |

The estimates are sums of MOS gate, resistor and MIM areas from the schematics (`make area`), 75,611
um2 in all, and leave out wiring, spacing, wells and guard rings. They are a lower bound: the same
sum over the drawn array gives 5,079 um2 against its layout's 26,785 um2. The whole IP is not drawn,
so its area is not given.
