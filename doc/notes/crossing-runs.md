# Crossing runs

The specification's corners put slow transistors with high resistors at 3.0 V and -40 C, and fast
ones with low resistors at 3.6 V and 85 C. These runs take each block's benches (op, startup,
tempco, psrr, loadstep, stab and top) to the other crossings that its ranges allow: fast and hot at
low supply, slow and hot at high supply, and the passives set against the transistors (ss with low
resistors and capacitors, ff with high). Every row is judged at each crossing.

## Runs

`make crossings-recorded`, which runs `signoff sim benches/recorded.toml BENCHES --corner CORNER
--at ...` once for each crossing, on the schematics with the drawn array extracted. An `--at` point
replaces the supply or temperature of every row, so rows whose own point differs (vref_27c at 27 C,
psrr_dc_crossing) are taken at the crossing's point instead.

| Crossing | Corner and point |
|---|---|
| slow and cold | ss_cold (ss, high R and C, 3.0 V, -40 C) |
| fast and hot, low supply | ff_hot at 3.0 V (ff, low R and C, 85 C) |
| slow and hot, high supply | ss_cold at 3.6 V and 85 C |
| passives against transistors | ss_low_rc (ss, low R and C, 3.0 V, -40 C) and ff_high_rc (ff, high R and C, 3.6 V, 85 C) |

## Finding

The first passives run, on the circuit before the start-up kick was doubled, missed the startup row
at ss_low_rc with 110.9 %: the core started only after 62 us, where the row allows 50 us. The note on
the start-up kick gives the cause and the fix. Both passive corners are now corners of
`signoff/sisbar.toml`, so every row is held there in CI.

## Results after the fix

Every row was met at every crossing, on the circuit with the doubled kick and the 200/8 op-amp
pair. psrr_100k, a stretch row, was missed at all of them.

| Figure | ss_cold | ff_hot, 3.0 V | ss_cold, 3.6 V, 85 C | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Vref, whole circuit (top) | 1.0005 V | 1.0014 V | 1.0027 V | 0.9994 V | 1.0025 V |
| VCM, whole circuit (top) | 1.6449 V | 1.6507 V | 1.6591 V | 1.6352 V | 1.6583 V |
| tc_box | 24.8 ppm/C | 26.0 ppm/C | 25.0 ppm/C | 24.4 ppm/C | 26.6 ppm/C |
| psrr_dc | 83.3 dB | 68.6 dB | 88.0 dB | 80.3 dB | 90.6 dB |
| psrr_100k (stretch) | 1.94 dB | 0.42 dB | 1.53 dB | 2.55 dB | 1.37 dB |
| load_settle | 0.14 mV | 0.17 mV | 0.46 mV | 0.03 mV | 0.47 mV |
| tmode_shift | 0.040 mV | 0.052 mV | 0.100 mV | 0.020 mV | 0.085 mV |
| lowest core current ratio (top) | 0.88 | 0.93 | 0.99 | 0.67 | 0.96 |
| pm_core | 69.0 deg | 66.1 deg | 71.0 deg | 63.0 deg | 70.1 deg |
| pm_bufp | 67.8 deg | 65.0 deg | 68.4 deg | 64.2 deg | 68.7 deg |
| pm_bufn | 82.3 deg | 80.6 deg | 81.7 deg | 80.9 deg | 81.8 deg |
| pm_cm | 79.4 deg | 64.9 deg | 72.6 deg | 78.8 deg | 76.3 deg |
| startup | 0.0045 % | 0.0057 % | 0.0097 % | 0.0029 % | 0.0094 % |

The lowest core current ratio is the top bench's icore_min_ratio, the lowest current of core
branch A through every channel change against its settled value. It is lowest at ss_low_rc, where
the make of E2 takes it to 0.67. The plan's bound is one half.
