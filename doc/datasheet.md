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
| Vref (VREFP - VREFN) | whole circuit at each corner's temperature, after a pass through every test channel | 0.9991 V | 1.0018 V | 1.0018 V | 0.9625-1.0375 V (0.970-1.030 V at tt) |
| Vref at 27 C | each corner's process and supply | 1.0010 V | 1.0018 V | 1.0026 V | 0.970-1.030 V |
| Vref mismatch sigma | tt, 27 C, 30 fixed-seed samples | | 7.96 mV | | 12 mV |
| Common mode (VREFP + VREFN)/2 | whole circuit | 1.6348 V | 1.6497 V | 1.6549 V | 1.600-1.700 V |
| Temperature coefficient, box method | -40 to 85 C | 21.8 ppm/C | 22.0 ppm/C | 22.5 ppm/C | 60 ppm/C (30 at tt, stretch) |
| Differential supply rejection, DC | at each corner's supply | 89.7 dB | 98.4 dB | 100.5 dB | at least 60 dB |
| Differential supply rejection, DC | 3.0 and 3.6 V, -40 and 85 C, with each corner's process and passives | 68.8 dB | | 114.4 dB | at least 60 dB |
| Differential supply rejection, 1 kHz | 200 pF across the outputs | 80.9 dB | 82.9 dB | 83.1 dB | |
| Differential supply rejection, 10 kHz | 200 pF across the outputs | 61.0 dB | 63.0 dB | 64.0 dB | at least 60 dB (project row) |
| Differential supply rejection, 100 kHz | 200 pF across the outputs | 46.0 dB | 46.7 dB | 46.7 dB | at least 45 dB (stretch) |
| Differential supply rejection, 100 kHz | 3.0 and 3.6 V, -40 and 85 C, with each corner's process and passives | 43.3 dB | | 48.7 dB | at least 45 dB (project row, missed at 85 C and 3.0 V) |
| Differential supply rejection, 1 MHz | 200 pF across the outputs | 45.4 dB | 49.1 dB | 51.6 dB | |
| Output noise, 10 Hz to 100 kHz | 200 pF across the outputs, .noise estimate | 110.7 uV rms | 124.6 uV rms | 136.3 uV rms | at most 60 uV rms (project row, missed) |
| Output noise, 0.1 to 10 Hz | 200 pF across the outputs, .noise estimate | 59.9 uV rms | 66.1 uV rms | 73.0 uV rms | |
| Load-step error 1.5 us after each edge | 0.5 pF at 500 kHz, 200 pF across the outputs | 0.028 mV | 0.138 mV | 0.406 mV | 1 mV |
| Load-step error, 85 C | each corner's process, passives and supply | 0.133 mV | 0.265 mV | 0.429 mV | 1 mV |
| Supply current | tt, 3.3 V, 27 C | | 224 uA | | 400 uA |
| Start-up error from 50 us on | 10 us supply ramp, VDDD present or absent | 0.000004 % | 0.00026 % | 0.0013 % | 1 % |
| Settled Vref after the ramp | VDDD present or absent | 0.9991 V | 1.0018 V | 1.0018 V | 0.9625-1.0375 V |
| Test pin error | 10 pF tester load, worst channel | 0.0011 mV | 0.0011 mV | 0.043 mV | 1 mV |
| Vref shift in test mode, settled | worst channel | 0.0074 mV | 0.031 mV | 0.077 mV | 0.5 mV |
| Vref shift in test mode, settled | 3.6 V and 85 C, each corner's process and passives | 0.011 mV | 0.042 mV | 0.077 mV | 0.5 mV |
| Phase margin, core op-amp loop | worst of test mode off, E1 and E2 observed | 65.4 deg | 70.0 deg | 73.2 deg | 50 deg |
| Phase margin, VREFP buffer | worst of differential and common mode | 62.3 deg | 64.4 deg | 66.2 deg | 50 deg |
| Phase margin, VREFN buffer | worst of differential and common mode | 80.6 deg | 81.5 deg | 82.6 deg | 50 deg |
| Phase margin, common-mode loop | worst of test mode off and RM observed | 64.4 deg | 78.5 deg | 79.5 deg | 50 deg |
| Model against transistors | worst Vref difference, -40 to 85 C (model) | 0.049 mV | 0.060 mV | 0.071 mV | 2 mV |

The core amplifier is a folded cascode whose only high-impedance node is the mirror gate line VG,
and VG's dominant pole is a capacitor to VDD, so VG follows supply ripple and the mirror's output
currents stay put up to well above 100 kHz. Rejection at 100 kHz is weakest at 3.0 V and 85 C, where
IOUT's cascode sits about 0.15 V above its Vdsat. The project row for those crossings is missed by
up to 1.7 dB and stays open, and the design notes record the attempts at it.

The noise figures are small-signal estimates from ngspice's .noise about the operating point. The
project's target of 60 uV rms is missed by about a factor of two, because Q1's flicker noise
appears on Vref like an op-amp offset, with a gain near 9.6. The section Output noise gives each
block's share.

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
small-signal estimate on the schematics with the array extracted, and the test multiplexer's
switches are left out of the shares (the kit gives a fully-on 5 V NMOS switch negative thermal
noise). Each block's share of the noise power from 10 Hz to 100 kHz is:

| Block | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Array pnp (Q1 and Q2) | 56.6 % | 61.7 % | 53.5 % | 59.7 % | 55.8 % |
| Mirror | 16.2 % | 16.4 % | 15.1 % | 15.4 % | 16.5 % |
| Array resistors | 15.1 % | 12.7 % | 16.6 % | 14.5 % | 14.5 % |
| Core op-amp | 11.6 % | 8.7 % | 14.2 % | 10.1 % | 12.5 % |
| Output stage and buffers | 0.6 % | 0.5 % | 0.6 % | 0.4 % | 0.7 % |
| Total, rms | 124.6 uV | 119.2 uV | 129.2 uV | 110.7 uV | 136.3 uV |

| Spot density | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| 1 Hz | 30.8 uV/rtHz | 31.3 uV/rtHz | 30.5 uV/rtHz | 27.9 uV/rtHz | 34.0 uV/rtHz |
| 1 kHz | 1042 nV/rtHz | 1051 nV/rtHz | 1038 nV/rtHz | 934 nV/rtHz | 1161 nV/rtHz |
| 100 kHz | 192 nV/rtHz | 161 nV/rtHz | 227 nV/rtHz | 195 nV/rtHz | 168 nV/rtHz |

From 0.1 to 10 Hz the array's pnp give 96-97 % of the noise, almost all of it Q1's flicker noise.
A larger capacitor across R2 would filter the core's noise, but it slows Vref's recovery after a
test channel is made, so the 5 pF is kept (the design notes give 8.2, 10 and 20 pF).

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
| E1 | +24 mV, 11.5 us | +24 mV, 12.4 us | +24 mV, 10.0 us | +25 mV, 8.5 us | +23 mV, 14.8 us |
| E2 | +137 mV, 16.2 us | +186 mV, 19.9 us | +98 mV, 12.7 us | +175 mV, 13.3 us | +93 mV, 19.5 us |
| VREFP | -31 mV, 4.2 us | -27 mV, 3.9 us | -34 mV, 4.5 us | -26 mV, 3.6 us | -34 mV, 3.0 us |
| VREFN | -19 mV, 2.2 us | -20 mV, 1.9 us | -19 mV, 3.0 us | -20 mV, 1.5 us | -19 mV, 3.1 us |
| RM | -188 mV, 18.4 us | -182 mV, 21.4 us | -194 mV, 20.4 us | -207 mV, 13.9 us | -170 mV, 23.8 us |

The second passes of the same bench (E1 from TPIN at VSS, VREFP again, E2 from TPIN at VREFP) agree
with the first within 1.5 mV and 0.2 us.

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
| tt | 0.060 mV | 0.063 mV | 0.060 mV | 0.055 mV | 0.116 mV |
| ss_cold | 0.071 mV | 0.071 mV | 0.074 mV | 0.064 mV | 0.085 mV |
| ff_hot | 0.049 mV | 0.069 mV | 0.049 mV | 0.046 mV | 0.104 mV |
| ss_low_rc | 0.058 mV | 0.058 mV | 0.068 mV | 0.054 mV | 0.128 mV |
| ff_high_rc | 0.062 mV | 0.075 mV | 0.062 mV | 0.058 mV | 0.111 mV |

Each entry is the worst |model - transistors| over the temperatures of that comparison (26 points
for the first column, six for the others). The load is the load step's average current, 0.5 pF
charged to 1 V at 500 kHz. The specification's limit is 2 mV on the first column. At tt the fitted
parameters include R_UNIT = 1602.16 Ohm, VG0 = 1.104 V, VBE_NOM = 0.7048 V, ETA = 4.97,
N_DVBE = 1.013, Vos = 0.14 uV, k = 0.49995, and Rout of 1454 and 1440 Ohm for the VREFP and VREFN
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
| Core op-amp offset (VA - VB) | 0.499 mV | 4.74 mV |
| Mirror ratio IOUT/IA | 0.392 % | 3.89 mV |
| Mirror ratio IA/IB | 0.328 % | 5.27 mV |
| VREFP buffer offset | 0.258 mV | 0.26 mV |
| VREFN buffer offset | 0.435 mV | 0.43 mV |
| R1, R2/R3 units, pnp and what the fit leaves | | 1.91 mV |
| Vref, over the 200 samples | | 6.86 mV |

Over those 200 samples the common mode has a sigma of 11.85 mV, and three sigma plus its offset
from 1.65 V is 35.9 mV, inside the 50 mV half-window. The sign-off run's 30 samples give a Vref sigma
of 7.96 mV. Thirty samples estimate a sigma to about 13 %, and the first 30 draws of this netlist
give the mirror's matched units more ratio mismatch than the 200 do.

## Area

| Block | Area | Source |
|---|---|---|
| sisbar_array, bipolar core and resistor array | 26,785 um2 (178.0 x 150.5 um) | layout, `signoff run signoff/array.toml` |
| sisbar_ctrl, controller | 985 um2 of cells, in an 80 x 80 um die | routed layout, OpenROAD flow |
| sisbar_opamp | 14,415 um2 | estimate, sum of device areas |
| sisbar_mirror | 7,175 um2 | estimate, sum of device areas |
| sisbar_outstage | 13,214 um2 | estimate, sum of device areas |
| sisbar_bufp | 28,456 um2 | estimate, sum of device areas |
| sisbar_bufn | 19,369 um2 | estimate, sum of device areas |
| sisbar_startup | 939 um2 | estimate, sum of device areas |
| sisbar_tmux | 181 um2 | estimate, sum of device areas |

The estimates are sums of MOS gate, resistor and MIM areas from the schematics (`make area`), 83,749
um2 in all, and leave out wiring, spacing, wells and guard rings. They are a lower bound: the same
sum over the drawn array gives 5,079 um2 against its layout's 26,785 um2. The whole IP is not drawn,
so its area is not given.
