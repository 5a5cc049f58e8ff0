# SISBAR differential voltage reference

SISBAR delivers 1.000 V between VREFP and VREFN, centred at 1.65 V, to the column ADCs of a CMOS
image sensor. It runs from a 3.0-3.6 V analog supply over -40 to 85 C and is built from the SKY130
5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), pnp_05v5, res_high_po and cap_mim_m3_1. A
current-mode (Banba) bandgap core sets a current whose mirror copy flows through a floating resistor
R2 split at its midpoint. A common-mode loop holds that midpoint at 1.65 V, and two unity-gain
buffers drive the 200 pF reservoir across the outputs. A production tester can put either pnp
emitter, VREFP, VREFN or the R2 midpoint on TPIN through a shifted-in word. Through the same port it
trims the ratio R3/R1, and so the slope of Vref, with a six-bit code chosen from one reading of the
pnp emitters at 27 C. Between frames the chip's logic can turn every current off through PD_IN.

## Block diagram

```
        VDD 3.3 V
  +--------------------------------------------------------------------------+
  | sisbar_mirror: cascoded PMOS bank on VG, cascode line VC (MIM to VDD)    |
  |  IA    IB    ITAIL ISINK ICASC   IOUT   ICM   IBP   IBN   ICMA   ISU     |
  +--|-----|-----|-----|-----|-------|------|-----|-----|-----|------|------+
     VA    VB    '-----+-----'       RP     VCM   |     |     |      '-> sisbar_startup (pulls VG)
  +--+-----+-+         |         +---+------+--+  |     |     '-> CM amp tail
  | array    |   sisbar_opamp    | sisbar_outstage|  |     '-> bufn tail
  | Q1, Q2x8 |   (folded cascode,| R2a RM R2b     |  '-> bufp bias
  | R1 2x26  |   20 pF MIM from  | NMOS sink,     |  RP -> sisbar_bufp -> VREFP --+
  | R3a, R3b |   VG to VDD)      | CM amp         |  RN -> sisbar_bufn -> VREFN --+-- 200 pF
  | R2a R2b  |                   +----------------+
  +----+-----+
       | taps TA0-TA5, TB0-TB5: six trim segments at the VSS end of R3a and of R3b
  +----+------------------------------------------------------------+
  | sisbar_trim: 12 NMOS switches, each shorting one segment,       |
  | gate drivers, six sisbar_shifter (one a bit, for both branches) |
  +----+------------------------------------------------------------+
       ^ TRIM[5:0], TRIMB[5:0]
  VA, VB -> sisbar_opamp -> VG, the mirror's gate line

  sisbar_pd: one sisbar_shifter, PMOS switches that pull VG and VC to VDD,
             PDH -> sisbar_startup (holds the kick off, opens the pull-up string)
  sisbar_tmux: E1 E2 VREFP VREFN RM -> TPIN, precharge PRL (VSS) and PRH (VREFN),
               one sisbar_shifter a select line
  sisbar_ctrl (SystemVerilog, VDDD 1.8 V): TCK TDI TLATCH RST_N PD_IN -> SEL[6:0] SELB[6:0] -> sisbar_tmux
                                                                        TRIM[5:0] TRIMB[5:0] -> sisbar_trim
                                                                        PD PDB -> sisbar_pd
                                                                        TDO
```

## Pins and test interface

The pins, the test protocol and its timing limits, the trim words and the electrical
characteristics at every corner are in the SISBAR datasheet, in the doc folder. Its sections Test
interface, Trim and Controller give the protocol that the controller's testbench checks.

## Power-down

PD_IN, from the chip's 1.8 V logic, passes through the controller without a clock as PD and PDB.
In sisbar_pd a level shifter, which powers up in the running state whether VDDD is present, absent
or late, drives two PMOS switches that pull VG and VC to VDD. Every current in SISBAR is a mirror
copy taken from those lines, so all of them stop, and PDH opens the start-up circuit's pull-up
string, the one resistor string fed from VDD. The controller holds PD off while RST_N is low, while
a test channel is made and while the trim is unlocked, so a power-down cannot disturb a tester.
VREFP and VREFN float in power-down, and their common mode sinks toward VSS, so every wake-up is a
full restart: the start-up circuit kicks the core as at power-up. The trim code and the test
multiplexer keep their state. The benches `pd`, `pd_ramp` and `pd_pulse` measure the standby
current and the wake-up from a drifted common mode, with PD across the supply ramp and in pulses
from 10 ns to 3 us. The datasheet's section Power-down gives the timing, the holds and the
figures, and the design note on power-down lists every static path checked.

## Results

The figures below come from `signoff run signoff/sisbar.toml`, run by `.ci/run` on a clean clone of
the circuits, benches, model and logic as committed here, and are copied from the `spec/table.md` that the run
leaves. Analog figures are from transistor-level netlists in which the three drawn blocks are
extracted: the array (Magic's netlist with its coupling capacitance lumped to VSS), the op-amp and
the mirror (Magic's netlists whole), as the Layout section describes. The other blocks are
schematics. Each figure is at the corner given. The specification's corners are tt (3.3 V, 27 C), ss_cold (ss, high resistors and
capacitors, 3.0 V, -40 C) and ff_hot (ff, low resistors and capacitors, 3.6 V, 85 C). Every row is
also held at ss_low_rc (ss, low resistors and capacitors, 3.0 V, -40 C) and ff_high_rc (ff, high
resistors and capacitors, 3.6 V, 85 C), where the passives are set against the transistors. The
model row compares the real-number model with the same transistors at each corner, and the
controller's rows come from its RTL and from its routed layout.

`signoff/array.toml`, `signoff/opamp.toml`, `signoff/mirror.toml` and `signoff/sisbar.toml` end in
SIGNOFF PASS. Four project rows of
`signoff/sisbar.toml` are stretch rows, printed with their figure on every run and gating nothing:
the output noise (noise_band, 60 uV), the rejection at 100 kHz at the supply and temperature
crossings (psrr_100k_crossing, 45 dB), the mismatch sigma of the common mode (vcm_sigma, 10 mV)
and the trimmed box TC in each mismatch sample (tc_trimmed_mismatch, 20 ppm/C). The gating rows
noise_band_gate (at most 150 uV), psrr_100k_crossing_gate (at least 40 dB) and
tc_trimmed_mismatch_gate (at most 50 ppm/C) hold the figures reached with margin, and func_cm holds
the common mode's window at every corner. Each goal keeps a line in `signoff/pending`
(goal-noise_band, goal-psrr_100k_crossing, goal-vcm_sigma and goal-tc_trimmed_mismatch) with its
best figure and the reason it is not met. In this run vcm_sigma is met (7.9 mV), but on the
schematics the same 30 seeds gave 11.4 mV, and 30 samples estimate a sigma only to about 13 %, so
its line stays. A key without a colon is the project's own, so these lines leave the verdict alone.
Every locked row is met, and each planted fault of every configuration is caught in the same run.
On 8 cores the whole of `.ci/run` took 17 minutes for the last commit of the circuit and its
configurations, of which the sign-off run of `signoff/sisbar.toml` took 16 (46 rows, 8 faults).

The one-temperature trim keeps every corner within 20 ppm/C, but over the 10 mismatch samples it
gives 16.7 to 36.4 ppm/C, no better than the samples untrimmed (17.0 to 27.5 ppm/C). The slope
errors that mismatch leaves come from the mirror units and from Q1's XTI, which E1 and E2 at one
temperature do not show. The datasheet's section Trim gives every sample, and the two-temperature
procedure that the trim bench compares gives 14.3 to 18.3 ppm/C.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| func_typ | top.vref_v | at least 0.97, at most 1.03 V | 1.0013 V | tt | transistors, array, op-amp and mirror extracted | met |
| func | top.vref_v | at least 0.9625, at most 1.0375 V | 0.99839 V | ff_hot | transistors, array, op-amp and mirror extracted | met |
| func_cm | top.vcm_v | at least 1.6, at most 1.7 V | 1.6407 V | ss_low_rc | transistors, array, op-amp and mirror extracted | met |
| vref_27c | op.vref_v | at least 0.97, at most 1.03 V | 1.0022 V | ss_cold temp=27 | transistors, array, op-amp and mirror extracted | met |
| vref_sigma | op.vref_v | at most 0.012 V | 0.0059305 V | tt, sigma of 30 samples | transistors, array, op-amp and mirror extracted | met |
| tc_box | tempco.tc_ppm | at most 60 ppm/C | 17.972 ppm/C | ss_cold | transistors, array, op-amp and mirror extracted | met |
| psrr_dc | psrr.psrr_dc_db | at least 60 dB | 80.863 dB | ss_low_rc | transistors, array, op-amp and mirror extracted | met |
| load_settle | loadstep.err_mv | at most 1 mV | 0.40361 mV | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| tpin_err | top.tpin_err_mv | at most 1 mV | 0.042672 mV | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| tmode_shift | top.tmode_shift_mv | at most 0.5 mV | 0.0801 mV | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| idd | idd.idd_ua | at most 400 uA | 224.86 uA | tt | transistors, array, op-amp and mirror extracted | met |
| tc_box_typ | tempco.tc_ppm | at most 30 ppm/C | 17.672 ppm/C | tt | transistors, array, op-amp and mirror extracted | met (stretch) |
| psrr_100k | psrr.psrr_100k_db | at least 45 dB | 45.744 dB | ff_hot | transistors, array, op-amp and mirror extracted | met (stretch) |
| pm_core | stab.pm_core_deg | at least 50 deg | 63.41 deg | ss_low_rc | transistors, array, op-amp and mirror extracted | met |
| pm_bufp | stab.pm_bufp_deg | at least 50 deg | 62.187 deg | ss_low_rc | transistors, array, op-amp and mirror extracted | met |
| pm_bufn | stab.pm_bufn_deg | at least 50 deg | 80.488 deg | ff_hot | transistors, array, op-amp and mirror extracted | met |
| pm_cm | stab.pm_cm_deg | at least 50 deg | 64.308 deg | ff_hot | transistors, array, op-amp and mirror extracted | met |
| startup | startup.err_pct | at most 1 % | 0.0021932 % | ss_low_rc | transistors, array, op-amp and mirror extracted | met |
| model_vref | model.err_mv | at most 2 mV | 0.072733 mV | ss_cold | model against transistors, array, op-amp and mirror extracted | met |
| ctrl_bench | ctrl_tb.failures | at most 0 failures | 0 failures | one run, no analog corner | RTL in Verilator | met |
| ctrl_reset | ctrl_reset.unknown_outputs | at most 0 outputs | 0 outputs | one run, no analog corner | RTL in Icarus | met |
| ctrl_violations | ctrl_flow.violations | at most 0 violations | 0 violations | slow and fast Liberty, 5 % derate | routed controller, OpenROAD | met |
| ctrl_setup | ctrl_flow.setup_slack_ns | at least 0 ns | 6.8495 ns | slow and fast Liberty, 5 % derate | routed controller, OpenROAD | met |
| ctrl_hold | ctrl_flow.hold_slack_ns | at least 0 ns | 0.3053 ns | slow and fast Liberty, 5 % derate | routed controller, OpenROAD | met |
| load_settle_hot | loadstep.err_mv | at most 1 mV | 0.42625 mV | ss_cold temp=85 | transistors, array, op-amp and mirror extracted | met |
| startup_vref | startup.vref_settled_v | at least 0.9625, at most 1.0375 V | 0.99839 V | ff_hot | transistors, array, op-amp and mirror extracted | met |
| psrr_dc_crossing | psrr.psrr_dc_db | at least 60 dB | 67.089 dB | ss_low_rc temp=85 vdd=3.0 | transistors, array, op-amp and mirror extracted | met |
| psrr_100k_crossing | psrr.psrr_100k_db | at least 45 dB | 43.21 dB | ff_hot temp=85 vdd=3.0 | transistors, array, op-amp and mirror extracted | missed (stretch) |
| psrr_100k_crossing_gate | psrr.psrr_100k_db | at least 40 dB | 43.21 dB | ff_hot temp=85 vdd=3.0 | transistors, array, op-amp and mirror extracted | met |
| psrr_10k | psrr.psrr_10k_db | at least 60 dB | 64.831 dB | ss_cold | transistors, array, op-amp and mirror extracted | met |
| tmode_shift_hot_high | top.tmode_shift_mv | at most 0.5 mV | 0.0801 mV | ff_high_rc temp=85 vdd=3.6 | transistors, array, op-amp and mirror extracted | met |
| noise_band | noise.vrms_band_uv | at most 60 uV | 135.95 uV | ff_high_rc | transistors, array, op-amp and mirror extracted | missed (stretch) |
| noise_band_gate | noise.vrms_band_uv | at most 150 uV | 135.95 uV | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| vcm_sigma | op.vcm_v | at most 0.01 V | 0.0078953 V | tt, sigma of 30 samples | transistors, array, op-amp and mirror extracted | met (stretch) |
| trim_reset_code | startup.trim_code_vddd0 | at least 32, at most 32 code | 32 code | tt | transistors, array, op-amp and mirror extracted | met |
| tc_trimmed | trim.tc_trimmed_ppm | at most 20 ppm/C | 19.362 ppm/C | ff_hot | transistors, array, op-amp and mirror extracted | met |
| tc_trimmed_mismatch | trim.tc_trimmed_ppm | at most 20 ppm/C in each of 10 samples | 36.439 ppm/C | tt sample 9 | transistors, array, op-amp and mirror extracted | missed (stretch) |
| vref_trimmed | trim.vref_trimmed_v | at least 0.97, at most 1.03 V | 1.0022 V | ss_cold | transistors, array, op-amp and mirror extracted | met |
| vref_trimmed_mismatch | trim.vref_trimmed_v | at least 0.97, at most 1.03 V in each of 10 samples | 1.0242 V | tt sample 9 | transistors, array, op-amp and mirror extracted | met |
| trim_decode | trim_decode.code_errors | at most 0 codes | 0 codes | tt | transistors, array, op-amp and mirror extracted | met |
| tc_trimmed_mismatch_gate | trim.tc_trimmed_ppm | at most 50 ppm/C in each of 10 samples | 36.439 ppm/C | tt sample 9 | transistors, array, op-amp and mirror extracted | met |
| model_vref_typ | model.err_mv | at most 2 mV | 0.058073 mV | tt | model against transistors, array, op-amp and mirror extracted | met |
| pd_mask | top.pd_mask_vref_mv | at most 0.5 mV | 0.2097 mV | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| pd_mask_pin | top.pd_mask_pd_max_v | at most 0.18 V | 8.67e-05 V | ff_hot | transistors, array, op-amp and mirror extracted | met |
| idd_pd | pd.idd_pd_ua | at most 1 uA | 0.03569 uA | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| idd_pd_ramp | pd_ramp.idd_pd_ua | at most 1 uA | 0.011429 uA | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| wake_err | pd.wake_err_pct | at most 1 % | 0.0020018 % | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| wake_vref | pd.wake_vref_v | at least 0.9625, at most 1.0375 V | 0.99837 V | ff_hot | transistors, array, op-amp and mirror extracted | met |
| wake_err_ramp | pd_ramp.wake_err_pct | at most 1 % | 0.00024022 % | ff_high_rc | transistors, array, op-amp and mirror extracted | met |
| wake_vref_ramp | pd_ramp.wake_vref_v | at least 0.9625, at most 1.0375 V | 0.99837 V | ff_hot | transistors, array, op-amp and mirror extracted | met |
| wake_err_pulse | pd_pulse.wake_err_pct | at most 1 % | 0.00032052 % | ff_hot pd_width=10n | transistors, array, op-amp and mirror extracted | met |
| wake_vref_pulse | pd_pulse.wake_vref_v | at least 0.9625, at most 1.0375 V | 0.99837 V | ff_hot pd_width=10n | transistors, array, op-amp and mirror extracted | met |

The core amplifier is a single-stage folded cascode whose output, the mirror gate line VG, carries
its dominant pole as a capacitor to VDD. VG therefore follows supply ripple, the mirror's VSG stays
put, and Vref rejects the ripple by 46 dB or more at 100 kHz at every corner. At 3.0 V and 85 C
IOUT's cascode sits about 0.15 V above its Vdsat, and the rejection there falls to 43.3-44.6 dB at
100 kHz. The design notes on supply rejection at 100 kHz and at 3.0 V and 85 C record the attempts
at that row.

The bench `noise` runs ngspice's .noise of VREFP - VREFN with 200 pF across the outputs and
integrates 0.1-10 Hz and 10 Hz-100 kHz. Its figures are small-signal estimates, and it also prints
each block's share of the noise power. It holds the trim at the reset code, and leaves the NMOS of
the trim switches and of the test multiplexer out of the shares, because the kit gives a fully-on
5 V NMOS negative thermal noise. Q1's flicker noise leads, and the design note on the noise-band
attempts explains why the 60 uV target is out of reach in this core.

### Schematic and extracted layout

The op-amp's offset and the mirror's ratios carry most of Vref's mismatch, and the drawn blocks'
capacitance sets the rejection above 1 kHz, so these rows are given for both views. The layout
column is the table above (the array, the op-amp and the mirror extracted). The schematic column
comes from `signoff sim signoff/sisbar.toml psrr noise --schematic --samples 0` and `signoff sim
signoff/sisbar.toml op --schematic --corner tt --samples 30` on the same commit, every block from
its schematic, the array's too. The op-amp's and the mirror's schematics carry no wire loads now.

| Row | Limit | Schematics | Array, op-amp and mirror extracted |
|---|---|---|---|
| psrr_100k | at least 45 dB (stretch) | 44.52 dB at ff_high_rc | 45.74 dB at ff_hot |
| psrr_10k | at least 60 dB | 72.12 dB at ss_low_rc | 64.83 dB at ss_cold |
| noise_band | at most 60 uV (stretch), 150 uV gated by noise_band_gate | 135.51 uV at ff_high_rc | 135.95 uV at ff_high_rc |
| vref_sigma | at most 0.012 V | 6.56 mV, tt, 30 samples | 5.93 mV, tt, 30 samples |
| vcm_sigma | at most 0.010 V (stretch) | 11.40 mV, tt, 30 samples | 7.90 mV, tt, 30 samples |

The rejection at 10 kHz fell to 58.9 dB at ff_high_rc when the mirror was first extracted, because
its drawn cascodes carry less drain junction to the VDD well than the schematic's did. Two 40 fF
MIM capacitors from IA and IB to VDD now put that supply feed-forward back (the design note on
supply rejection at 10 kHz with the drawn mirror). On the schematics, whose cascode junctions are
larger, the same capacitors overshoot a little at 100 kHz.

A sample keeps its seed on both netlists, but the extracted netlists list their devices in another
order, so one sample's draw for a given device can differ between the two. Compare the sigmas, not
single samples.

### Planted faults

Each fault is a patch applied to a copy of the project, and the run must see the row named below
fail with it.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit, fault_circuit_error | the start-up kick's drain typed as VC instead of VG (`tests/faults/startup_kick_open.patch`) | startup_vref, startup |
| fault_circuit_model | R2b one unit long in the array generator (`tests/faults/r2b_one_unit_long.patch`) | model_vref_typ (model_vref at tt) |
| fault_trim_wiring | TRIM4 and TRIM5 swapped where the analog top wires the trim (`tests/faults/trim_bits_swapped.patch`) | trim_decode (also tc_trimmed, 30.0 ppm/C at tt in a copy) |
| fault_logic | the precharge's end flops clocked on TLATCH rising (`tests/faults/ctrl_precharge_end_on_rising.patch`) | ctrl_bench |
| fault_logic_unlock | a channel word leaves the trim unlock set (`tests/faults/ctrl_channel_word_keeps_unlock.patch`) | ctrl_bench |
| fault_pd_pullup | the start-up pull-up's series PMOS left out, so its string conducts in power-down (`tests/faults/startup_pullup_uncut.patch`) | idd_pd |
| fault_logic_pd_unlock | PD passes through in the unlock window before its loading edge (`tests/faults/ctrl_pd_unmasked_in_unlock.patch`) | ctrl_bench |
| in `signoff/array.toml` | the four corner Q2 emitters left unconnected (`tests/faults/array_q2_corner_open.patch`) | LVS of the drawn array |
| in `signoff/opamp.toml` | the gate of one finger of the PMOS cascode XM9 left off VC (`tests/faults/opamp_cascode_gate_open.patch`) | LVS of the drawn op-amp |
| in `signoff/mirror.toml` | the IOUT cascode XMO2 gate left off the VC line (`tests/faults/mirror_cascode_gate_open.patch`) | LVS of the drawn mirror |

That makes ten planted slips in eleven fault entries: four in circuits, three in the logic and three
in the layouts.

## Trim

R3a and R3b each end at their VSS end in six binary-weighted segments, from 1/8 to 4 units of the
unit resistor. sisbar_trim shorts every segment whose TRIM bit is 0 with an NMOS switch, and both
branches take the same code, so R3 is 120 + code/8 units in each (124 units at the reset code 32).
A code moves the slope of Vref by about 1.4 ppm/C and Vref by about -0.57 mV (the trim and top
benches at tt, schematic with the array extracted). The tester writes the code through the test
port as an unlock word followed by a trim word, a trim word never disturbs the channel being
observed, and RST_N returns the code to 32. The register is volatile, so the host writes the code
after every power-up and reset. The datasheet's section Trim gives the words, the code table and
the procedure's equations.

The one-temperature procedure runs at 27 C. It reads E1 (Vbe1 of Q1) and E2 on TPIN, extrapolates
Vbe1 over temperature with the pnp's VG0 and ETA from the model's fit at tt, and takes the R3/R1
that gives the lowest box TC from -40 to 85 C. The code whose R3 lies nearest that ratio times R1
(13 units) is written. `tools/trim_procedure.py` holds the computation.

The command bench `trim` (`benches/trim_bench.py`) runs the procedure on the transistors, with the
tester's pins, the controller's RTL in d_cosim and TPIN into its 10 pF. At each corner and sample
it powers up at 27 C, reads E1 and E2 at the reset code and chooses the code. It then sweeps Vref
from -40 to 85 C at the reset code, writes the chosen code through the controller at
27 C, reads it back from the analog top's six trim pins and sweeps again at that code. The sweeps hold the
controller's outputs at the code read back, and the bench fails if Vref after the write and the
sweep's Vref at 27 C differ by more than 200 uV. Last, it runs the two-temperature procedure for
comparison. Vref at -40 and 85 C at the reset code and 8 codes above gives the slope per code and
the code that nulls the end-to-end slope, which is swept as well. Each sweep runs in 10 C steps and then adds the 5 C points either side of its highest and lowest
Vref, which gives the box TC of a 5 C grid from 16 or 17 temperatures. Each deck, its log and its sweep
table stay in the run folder, and the figures are printed to `command.log`:

| Figure | Meaning |
|---|---|
| vbe1_v, dvbe_mv | E1, and E1 - E2, read on TPIN at 27 C and the reset code |
| trim_code, trim_code_ideal, trim_clamped | the one-temperature code, the fractional code it rounds, and 1 if it hit the end of the range |
| tc_untrimmed_ppm, vref_untrimmed_v | box TC and Vref at 27 C at the reset code |
| tc_trimmed_ppm, vref_trimmed_v | box TC and Vref at 27 C at the chosen code, held by the rows tc_trimmed and vref_trimmed |
| vref_trimmed_min_v, vref_trimmed_max_v | the lowest and highest Vref of the trimmed sweep |
| vref_written_v | Vref at 27 C after the write through the controller |
| trim_code_two_temp, slope_per_code_uv | the two-temperature code, and the end-to-end slope change per code in uV/C |
| tc_two_temp_ppm, vref_two_temp_v | box TC and Vref at 27 C at the two-temperature code |

The deck `benches/trim_decode.sp` drives the analog top's trim pins with each bit alone, with no
bit and with every bit, and reads the code back from the six switch gates. It prints code_errors,
which the row trim_decode holds to 0 at every corner. It takes seconds where the trim bench takes
minutes, so the trim wiring fault is aimed at it.

## Real-number model

`model/sisbar_vref.sv` models Vref and the common mode against temperature, VDD and load current,
from the core's equations. In power-down it holds Vref's last value, gives NaN for the common mode
and the single outputs and draws the standby current, and it wakes a stated delay after PD falls.
The command bench `model` (`model/model_bench.py`) simulates the array, the core, the output stage
and the buffers alone through the decks in `benches/model/`, fits every parameter of the model to
those blocks (`model/fit.py`), then runs the model in Icarus and the whole circuit in ngspice from
-40 to 85 C and prints the worst difference in Vref (err_mv), the same at 3.0 and 3.6 V, under the
load step's average current and at trim code 40, one unit of R3 above reset (err_code_mv), and the
worst difference in common mode. The comparison runs with PD low, and the model's testbench then
checks its power-down sequence, which the bench requires to pass. The datasheet's section
Real-number model gives the equations and the figures of each corner.

## Controller

`rtl/sisbar_ctrl.sv` is checked by three command benches, each run once because no analog corner
bears on it: `ctrl_tb` (the self-checking testbench `tb/ctrl_tb.sv` in Verilator), `ctrl_reset`
(`tb/ctrl_reset.sv` in Icarus) and `ctrl_flow` (`flow/ctrl_flow.sh`, the stock OpenROAD flow on
sky130hd with the slow and fast corners and a 5 % derate, constrained by `flow/sisbar_ctrl.sdc`).
The controller also holds the trim register, its unlock and its reset code. The whole-circuit bench
`top` runs the same RTL through d_cosim, and writes the trim while E1 and while E2 are observed.

## Using the repository

You need the SKY130 kit under `$PDK_ROOT`, ngspice with its Verilator code-model generator
(`ngspice vlnggen`), Verilator, Icarus Verilog (`iverilog` and `vvp`), Python 3 with numpy, pytest
and matplotlib, the klayout Python module for `make layout`, Magic, Netgen and KLayout for the
checks of the layout, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for the
controller's flow, and the `signoff` command. The `signoff` command is the project's sign-off: only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | builds the controller library and runs the whole-circuit bench `top` at typical; it prints vref_v and vcm_v among the bench's figures, and how far each trim write moves Vref and the core current |
| `make test` | runs the unit tests of the measurement code and the benches, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/sisbar.toml BENCH --corner tt --samples 0` | one bench at one corner while you design |
| `signoff sim signoff/sisbar.toml trim --corner tt --samples 0` | the one-temperature trim on the transistors at one corner, with the sweeps at the reset code, the chosen code and the two-temperature code |
| `signoff sim signoff/sisbar.toml trim --corner tt --samples 10` | the same in each of the 10 fixed-seed mismatch samples that the rows tc_trimmed_mismatch and vref_trimmed_mismatch judge |
| `python3 tools/trim_procedure.py --e1 E1 --e2 E2 --vg0 VG0 --eta ETA` | the one-temperature code from an E1 and E2 reading in volts; `--dvbe-tc` takes the pair's drift and `--switch` a closed switch in units, and it prints r3_r1, trim_code and trim_code_ideal |
| `make plots` | draws the datasheet's plots into `doc/plots/` from the last `signoff run signoff/sisbar.toml` (needs matplotlib); it draws every plot whose run data is there and fails, naming the folder, on any other |
| `python3 tools/plot_datasheet.py --runs RUN/spec --only trim` | draws `trim_tc_histogram.png`, the box TC of each trim sample before and after the trim, from the spec folder of a run of the trim bench with samples |
| `make area` | prints the device area of each block that is not drawn, summed from its schematic, and their total; wiring, spacing, wells and guard rings are left out |
| `make ctrl-tb` | builds the controller's self-checking testbench in Verilator under `build/ctrl` and runs it; it prints the failed checks as `failures` |
| `make ctrl-reset` | runs the controller's reset test in Icarus, once with every input unknown while RST_N is low and once with every input known and TLATCH low; it prints `unknown_outputs` and fails on any unknown output |
| `make layout` | draws sisbar_array, sisbar_opamp and sisbar_mirror into `build/layout/` and prints the positions of the array's trim taps |
| `make layout-plot` | writes the pictures `doc/plots/sisbar_array_layout.png`, `sisbar_opamp_layout.png` and `sisbar_mirror_layout.png` of the drawn blocks |
| `signoff run signoff/array.toml` | DRC, LVS, extraction and the resistor-ratio row of the drawn array alone; `signoff/opamp.toml` and `signoff/mirror.toml` do the same for the op-amp and the mirror, each with its own row |
| `flow/ctrl_flow.sh RUN_FOLDER` | takes the controller through the stock OpenROAD flow on sky130hd into RUN_FOLDER and prints violations, setup_slack_ns, hold_slack_ns and area_um2 (slack is the worst of the slow and fast corners with the 5% derate) |
| `make extract` | extracts the drawn blocks and writes the netlists that the benches simulate, `build/extracted/sisbar_array_lumped.spice`, `sisbar_opamp.spice` and `sisbar_mirror.spice` |
| `make -k recorded` | every recorded run below, outside CI; each fails on a missed row, and `-k` goes on to the rest (`RECORDED_JOBS=N` sets the cores each uses) |
| `make crossings-recorded` | each block's benches at the crossings of the supply, temperature and passive ranges; the note on crossing runs holds its results |
| `make mismatch-recorded` | the op bench with 30 mismatch samples at ss_cold and ff_hot and 200 at tt; the note on recorded mismatch runs holds its results |
| `make mismatch-budget-recorded` | the 200 samples at tt of `make mismatch-recorded`, then each block's share of the Vref and VCM sigmas by `tools/mismatch_budget.py`; the note on mismatch contributions holds its results |
| `make channel-pairs-recorded` | every ordered pair of test channels at tt, ss_cold and ff_hot; the note on channel pairs holds its results |
| `make vddd-late-recorded` | the startup bench with VDDD 100 us behind VDD at tt, ss_cold and ff_hot |
| `make coupling-recorded` | the main benches at tt on the lumped array netlist and on Magic's whole netlist |
| `make opamp-gain-recorded` | the gain from the core op-amp's input to Vref at tt, ss_cold and ff_hot, which sets the op-amp's share of the output noise |

`.ci/run` installs what it needs, builds everything and runs `make test`, then prints the open items.

## Layout

Three blocks are drawn: the bipolar core with its resistor array (sisbar_array), the core op-amp
(sisbar_opamp) and the PMOS mirror bank (sisbar_mirror). `make layout` runs their scripts in
`layout/` with `$PYTHON_EXE` (python3 when it is unset), which must import the klayout module, and
writes `build/layout/CELL.gds`. Each block has its own configuration of kind analog
(`signoff/array.toml`, `signoff/opamp.toml` and `signoff/mirror.toml`), which checks it in Magic's
and KLayout's DRC and in netgen's LVS, extracts it with capacitance only and runs one row on the
block alone. `make extract` writes the netlists that every bench in `signoff/sisbar.toml`
simulates in place of these three schematics. The other blocks are simulated as schematics with
their wire load estimates.

Extraction numbers a block's devices anew, so a bench cannot probe a device inside a drawn block
by name (`@m.xana.xmirror.xma1...[id]` finds nothing). The analog top therefore passes the mirror's
IA, IB, IOUT and ICM outputs through zero-volt sources (Via, Vib, Viout and Vicm), and the benches
read those currents as `i(v.xana.via)` and so on, which give the same figure on the schematic and
on the layout. The unit tests fail on any device probe inside the array, the op-amp or the mirror.
The output stage and the buffers are still schematics, and the op and loadstep benches probe
their devices by name.

| Block | Drawn as | Area |
|---|---|---|
| sisbar_array | pnp field and resistor field, below | 31,632 um2 (sisbar_array.area_um2), 197.6 x 160.1 um |
| sisbar_opamp | input pair as a cross-coupled common centroid with dummies, NMOS sinks and PMOS load each interdigitated, 20 pF MIM | 31,363 um2 (sisbar_opamp.area_um2), 191.9 x 163.4 um |
| sisbar_mirror | matched units (IA, IB, IOUT, ICM) interdigitated in one row with dummies at both ends, their cascodes in a second row, 5 pF MIM, two 40 fF feed-forward MIMs | 27,582 um2 (sisbar_mirror.area_um2), 472.3 x 58.4 um |

Each area is the lvs check's figure from the block's own configuration. Every port is labelled on
metal in the top cell of each block.

### sisbar_opamp and sisbar_mirror

VG and VC run over an n-well tied to VDD in both blocks, so their extracted capacitance lands on
VDD and not on VSS. The architecture (revision 2, part 1) allows VG only 16 to 57 fF to VSS for 50
dB of rejection at 100 kHz, so these two netlists are simulated as Magic extracts them, and their
coupling capacitors are not lumped to VSS as the array's are. The op-amp's and the mirror's wire
load estimates are gone from their schematics, because the extracted netlists carry the wiring.

### sisbar_array

The script takes the unit counts from `tools/gen_array.py`, so after you change a count you must
regenerate `spice/sisbar_array.spice` and redraw the layout. It reads the pnp cell from the kit
under `$PDK_ROOT`. `make extract` has Magic extract the GDS (through `signoff extract`, capacitance
only, no wire resistance) and `tools/ground_coupling.py` lumps each coupling capacitor to VSS at
both of its nets. Every bench in `signoff/sisbar.toml` simulates that netlist. The interleaved chains
couple almost every resistor node to every other one, and Magic's netlist as it stands runs four to
eight times slower in ngspice (the stability bench took 21 minutes at ss_cold), so CI could not run
it at every corner. `make coupling-recorded` runs both netlists at tt outside CI, and
`signoff sim signoff/sisbar.toml BENCH -D array_netlist=sisbar_array` simulates Magic's netlist
whole.

The cell is 197.6 x 160.1 um as `make layout` draws it, or 31,632 um2 (the lvs check's figure
sisbar_array.area_um2). A 5 x 5 field of `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` holds Q1 at its centre, the eight
Q2 units around it and a ring of 16 dummies. The resistor field beside it holds 8 rows of 70 slots of
res_high_po units (w = 1.41 um, l = 5.75 um) inside a substrate tap ring, 537 of them active and 23
dummies. Every row ends in a dummy, and a short row gets a second one.

| Resistor | Units | Drawn as |
|---|---|---|
| R1 | 52, worth 13 | two strings of 26 in parallel, four times the area of the 13-unit R1 of revision 1 |
| R3a, R3b | 141 each, worth 120 + code/8 | 120 units in series above six trim segments of 21 units |
| R2a, R2b | 101 and 102 | one string each |

The trim segments of each branch, from the VSS end up, are bit 0 (eight units in parallel, 1/8
unit), bit 1 (four in parallel), bit 2 (two in parallel), bit 3 (one unit), bit 4 (two in series)
and bit 5 (four in series). A segment below one unit is built from whole units in parallel, so it
keeps the unit's material and head ratio, and the segments of R3a and R3b are drawn alike. The two
R1 strings, R3a, R3b, R2a and R2b are interleaved along one serpentine path through the rows, and
each unit is drawn in the same orientation. Jumpers run on met2 above and below each row, and the
rows and ports meet on met3.

Each trim tap leaves its node's met2 track through a via 1.5 um back from the segment's first unit
and runs straight up on met3 over the field to its own label above it. The taps of even rows and of
odd rows then lie on two grids 1 um apart, which leaves 0.6 um between their met3 runs, and the
script stops with an error if a tap finds another tap above it (the note on the tap columns). Magic
extracts each unit as `sky130_fd_pr__res_high_po_1p41` with l = 5.75 um, which the kit's models pass
on to the schematic's `sky130_fd_pr__res_high_po` with w = 1.41 um. In ngspice at tt and 27 C, one
unit of either gives 1602.2 Ohm. The trim switch bank (sisbar_trim) and its level shifters are not
drawn.

| Port | Connects |
|---|---|
| VA | Q1 emitter, top of R3a |
| VB | top of both R1 strings and of R3b |
| E2 | Q2 emitters, bottom of both R1 strings |
| RP | top of R2a |
| RM | R2a to R2b, the midpoint of R2 |
| RN | bottom of R2b |
| TA0-TA5 | R3a's trim taps: TAk is the upper node of segment k, TA5 the foot of the 120 units, and segment 0 ends on VSS |
| TB0-TB5 | the same taps of R3b |
| VSS | bottom of trim segment 0 of R3a and R3b, pnp bases and collectors, every dummy and the tap ring |

Every port is labelled on met3 in the top cell.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf subcircuit a file, and the analog top `sisbar_analog.spice` |
| `benches/` | ngspice decks, one job each, and the trim bench's script; `benches/include/` holds shared fixtures |
| `rtl/`, `tb/` | the controller, its d_cosim wrapper, its testbench and its reset test |
| `model/` | the real-number model, its testbench, its parameter fit and the model bench; the block decks it runs are in `benches/model/` |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `layout/` | the klayout.db scripts that draw sisbar_array, sisbar_opamp and sisbar_mirror, and the script of their pictures |
| `tools/` | measurement code (`measure.py`), the trim procedure, the generators of the resistor array and the tester stimulus, the datasheet plots and the device-area estimate |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet, the block list, the design review table and the design notes |
