# Start-up kick stays partly on at 3.6 V and 85 C

The first start-up cell compared ISU, a copy of the core current, with the current of a 2.4 MOhm
pull-up. ISU entered the diode XMD and XMN mirrored it 1:1 onto node K, which drove the kick device
XMK on VG. The cell must hold the kick fully on in the state with both pnp off and fully off once
the core runs. The second condition failed at 3.6 V and 85 C. The cell now built senses ISU on a
resistor and kicks the op-amp's first-stage output instead (see the last section).

## Symptom

All figures are from the schematics. The sensitivities come from a copy of the run.sp that
`signoff sim signoff/sisbar.toml psrr --corner CORNER --at vdd=VDD --at temp=TEMP` leaves, with its
.control block changed to an AC run at 0.1 Hz after the bench's optran (per volt of VDD).

| Process | VDD | Temperature | VA - VB | Across R2 | K | psrr_dc_db |
|---|---|---|---|---|---|---|
| tt | 3.0 V | -40 C | -2.7 uV/V | 0.093 mV/V | 0.22 V | 68.3 dB |
| tt | 3.0 V | 85 C | -4.2 uV/V | 0.289 mV/V | 0.29 V | 64.4 dB |
| tt | 3.6 V | -40 C | -2.1 uV/V | 0.032 mV/V | 0.59 V | 74.7 dB |
| tt | 3.6 V | 85 C | -197.3 uV/V | 1.932 mV/V | 0.71 V | 56.1 dB |
| ss, high resistors | 3.0 V | -40 C | -2.7 uV/V | 0.087 mV/V | 0.24 V | 68.3 dB |
| ss, high resistors | 3.0 V | 85 C | -4.0 uV/V | 0.246 mV/V | 0.32 V | 65.1 dB |
| ss, high resistors | 3.6 V | -40 C | -2.5 uV/V | 0.035 mV/V | 0.67 V | 74.1 dB |
| ss, high resistors | 3.6 V | 85 C | -394.7 uV/V | 3.806 mV/V | 0.79 V | 49.3 dB |
| ff, low resistors | 3.0 V | -40 C | -2.9 uV/V | 0.103 mV/V | 0.21 V | 68.2 dB |
| ff, low resistors | 3.0 V | 85 C | -4.9 uV/V | 0.377 mV/V | 0.27 V | 63.1 dB |
| ff, low resistors | 3.6 V | -40 C | -2.0 uV/V | 0.033 mV/V | 0.53 V | 75.4 dB |
| ff, low resistors | 3.6 V | 85 C | -99.4 uV/V | 1.025 mV/V | 0.64 V | 63.6 dB |

The psrr_dc_db column is from `signoff sim signoff/sisbar.toml psrr --corner tt,ss_cold,ff_hot
--at vdd=3.0,3.6 --at temp=-40,85 -j 2` on the circuit as committed, and includes both buffers.
The three corners of the specification pass (63.6 dB at ff_hot is the worst), but the crossings at
3.6 V and 85 C with tt and ss process do not.

## Cause

The kick is released when XMN can sink the pull-up current, (VDD - K)/Rpu. That threshold rises
with VDD and falls with the resistor corner, so it spans about 0.9 to 1.2 uA of ISU. Running, ISU
is 1.3 to 1.8 uA, so at 3.6 V and 85 C XMN only just exceeds the pull-up and K rests near the
kick's threshold. XMK then sinks a few hundred nA from VG that grows with VDD, and the op-amp
absorbs it with an input error of 0.1 to 0.4 mV per volt.

The threshold cannot simply be lowered. At ss_cold the state with both pnp off holds up to VA of
about 0.7 V (ISU near 0.75 uA), so a threshold that follows VDD has no room between the two
limits at every corner.

## Attempts

Each attempt was checked with a 10 ns and a 10 us supply ramp at tt, ss_cold, ff_hot and the ss
3.6 V 85 C and ff 3.0 V -40 C crossings (copies of the startup deck, tester holding TPIN at 1 V),
and with the AC operating point of the stability bench at ss_cold.

| Attempt | Running K, worst | Result |
|---|---|---|
| Pull-up of 3.0 MOhm | 0.3 V | stayed with both pnp off from the 10 us ramp at ss_cold and at ff, 3.0 V, -40 C (Vref 0.43 V and 0.42 V) |
| Pull-up of 2.7 MOhm | 0.3 V | stayed with both pnp off from the 10 us ramp at ff, 3.0 V, -40 C (Vref 0.49 V) |
| ISU into about 1 MOhm of res_high_po, XMN gated by that voltage, unlimited kick | 0.02 V | 0.055 mV/V across R2 at ss, 3.6 V, 85 C, but a relaxation oscillation after a supply step at tt |
| The same with a kick resistor of 30 to 125 kOhm | 0.01 V | below 0.16 mV/V across R2 at every crossing, but a relaxation oscillation of about 4 us period at ss_cold with TPIN held at 1 V; `signoff sim signoff/sisbar.toml startup --corner ss_cold` gave err_pct 2.67 % (final Vref 0.57 V), and the stability bench's AC operating point fell into the same cycle |
| The same with 265 to 360 kOhm in XMN's source | 0.25-0.5 V | relaxation at -40 C from the 10 us ramp (Vref 0.67-0.73 V) |
| The same with 2 to 4 pF on K, or 1 MOhm ahead of K | 0.55-1.1 V | worse in both respects |
| A degenerated diode (XMD over 150 to 200 kOhm) against a 450 to 600 kOhm pull-up | 1.13 V | starts at every case, but the kick is on at 3.6 V and 85 C (Vref 1.06-1.08 V) |

Except where a signoff command is named, these come from copies of the startup deck on the
schematics. The first resistor-sensed version was run with the op-amp and mirror of the previous
commit, every other one with the circuit as committed.

The resistor-sensed versions have a threshold that does not depend on VDD and release the kick
cleanly once running. Their release is abrupt, though. A kick edge pulls N2 down through the Miller
capacitor, and while both pnp are off the op-amp sees no error that would restore it. RL then lifts
VG before N2 recovers, the op-amp's tail current (a copy of the core current) collapses and the
kick fires again. The cell that is built releases the kick in proportion to ISU and never enters
that cycle.

## Fix as built

The resistor sense works once the kick no longer acts on VG. In the version below, K drives XMK,
which draws about 2 uA through a 1 MOhm resistor from a PMOS diode, and a matching PMOS sources
that current into N2, the op-amp's first-stage output. The Miller capacitor integrates it, so VG
falls smoothly, nothing fights RL, and the op-amp takes over without a step. Running, K rests at
6 to 12 mV and XMK carries no current.

| Check (schematic, copies of the benches with the ports changed) | Result |
|---|---|
| 10 ns and 10 us supply ramps, tester holding TPIN at 1 V, at the five cases above | Vref settles at 0.9984 to 1.0023 V in every case |
| startup deck at tt, ss_cold, ff_hot, VDDD present and absent | err_pct at most 0.010 % (ss_cold) |
| stability deck, core loop, worst of test mode off, E1 and E2 | 61.9, 62.8 and 60.9 deg at tt, ss_cold and ff_hot |
| across R2 at 3.6 V and 85 C (ss, tt, ff) | 0.054, 0.061 and 0.070 mV/V |
| Vref at ss, 3.6 V and 85 C | 0.34 mV/V, of which bufp is 0.35 mV/V |
| across R2 at ff, 3.0 V, 85 C | 0.38 mV/V, unchanged |

The cell is ISU into two 363 um segments of 0.35 um res_high_po, XMN (8/2) gated by that node
against the 2.4 MOhm pull-up on K, XMK (4/4) from K into a 720 um segment of 0.35 um res_high_po
from a diode-connected PMOS (2/4), and a second 2/4 PMOS from VDD into N2. It needs an N2 port on
sisbar_opamp, N2 in place of VG on sisbar_startup, and the same wiring in the analog top and in the
stability bench, which wires the leaf cells itself. All of this is built.

The crossing runs then found one more case. At ss with low resistors, 3.0 V and -40 C the core
started only after 62 us. The kick current of about 1.6 uA entered N2, but with both op-amp inputs
at 0 V the pair conducted it from N2 into its tail and on into the NMOS load, so N2 sat one load
VGS above ground. The second stage then carried only about 4.6 times the load current, and with low
resistors its 88 kOhm load resistor pulled VG just 1.2 V below VDD, at the mirror's threshold. The
kick's output PMOS is now two copies of its diode (XMP2A, XMP2B), which doubles the kick. The
startup bench then met its rows at tt, ss_cold, ff_hot, ss_low_rc and ff_high_rc, each at 3.0 and
3.6 V and -40 and 85 C (`signoff sim signoff/sisbar.toml startup --corner
tt,ss_cold,ff_hot,ss_low_rc,ff_high_rc --at vdd=3.0,3.6 --at temp=-40,85`, 0.0094 % at worst).
Every row is now also held at ss_low_rc and ff_high_rc.

The whole sign-off run (`signoff run signoff/sisbar.toml`, schematics with the drawn array
extracted, with the op-amp pair at 200/8) then gave, over the five corners:

| Row | Worst | Where |
|---|---|---|
| psrr_dc_crossing (vdd 3.0 and 3.6 V, -40 and 85 C) | 67.0 dB | ss_low_rc, 3.0 V, 85 C |
| psrr_dc | 80.3 dB | ss_low_rc |
| startup | 0.0094 % | ff_high_rc |
| startup_vref | 0.9994 to 1.0028 V | |
| pm_core | 63.0 deg | ss_low_rc |

The planted fault fault_circuit leaves XMK's drain open. Its start-up runs settle near 0 V (-0.048
to -0.009 V on the cell with the single kick copy), so startup_vref and startup both fail, which is
what the fault check requires.

## Revision 2

The folded-cascode core amplifier has no N2, and the kick now pulls a limited current from VG.
The note on the start-up kick on VG describes the cell and its runs.
