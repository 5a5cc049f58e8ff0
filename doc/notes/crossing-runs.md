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

Every row was met at every crossing. psrr_100k, a stretch row, was missed at all of them (0.57 to
3.2 dB).

| Figure | ss_cold | ff_hot, 3.0 V | ss_cold, 3.6 V, 85 C | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| Vref, whole circuit (top) | 1.0006 V | 1.0017 V | 1.0029 V | 0.9994 V | 1.0028 V |
| VCM, whole circuit (top) | 1.6450 V | 1.6512 V | 1.6594 V | 1.6352 V | 1.6588 V |
| tc_box | 25.2 ppm/C | 26.5 ppm/C | 25.4 ppm/C | 24.5 ppm/C | 27.2 ppm/C |
| psrr_dc | 83.1 dB | 68.4 dB | 87.6 dB | 80.0 dB | 89.9 dB |
| load_settle | 0.14 mV | 0.17 mV | 0.46 mV | 0.03 mV | 0.46 mV |
| tmode_shift | 0.029 mV | 0.053 mV | 0.097 mV | 0.018 mV | 0.083 mV |
| pm_core | 61.9 deg | 60.3 deg | 66.2 deg | 54.8 deg | 65.2 deg |
| pm_bufp | 67.8 deg | 65.0 deg | 68.4 deg | 64.2 deg | 68.7 deg |
| pm_bufn | 82.3 deg | 80.6 deg | 81.7 deg | 80.9 deg | 81.8 deg |
| pm_cm | 79.5 deg | 64.9 deg | 72.6 deg | 78.8 deg | 76.3 deg |
| startup | 0.0040 % | 0.0056 % | 0.0094 % | 0.0025 % | 0.0090 % |

The core loop has its least margin at ss_low_rc (54.8 deg), 4.8 deg above the specification's
50 deg and below the plan's 60 deg target.
