# Recorded mismatch runs of the op bench

`make mismatch-recorded` runs the op bench outside CI with fixed seeds: 30 samples at ss_cold and
at ff_hot and 200 at tt, each into its own folder under build/recorded/. Each run is
`signoff sim signoff/sisbar.toml op --corner CORNER --samples N -j 2 --out build/recorded/op_CORNER`.
The target fails if any of the three runs does. Every figure below is from the schematics, on the
circuit as committed with this note, and was taken from the per-sample values that the runs leave.

| Corner | Samples | Mean of vref_v | Sigma of vref_v | Mean of vcm_v | Sigma of vcm_v | Three sigma of vcm_v plus offset from 1.65 V | Sigma of va_minus_vb_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | 30 | 0.99986 V | 7.44 mV | 1.6444 V | 11.9 mV | 41.2 mV | 0.60 mV |
| ff_hot | 30 | 1.00187 V | 7.08 mV | 1.6501 V | 11.4 mV | 34.3 mV | 0.59 mV |
| tt | 200 | 1.00265 V | 6.49 mV | 1.6503 V | 10.7 mV | 32.5 mV | 0.48 mV |

Each run met the specification's 12 mV on vref_v. The sigma of vref_v is at most 8 mV at every
corner. The VCM figure misses 40 mV at ss_cold by 1.2 mV, because the mean there sits 5.6 mV below
1.65 V. That shift is systematic (ICM into Rcm at the slow corner), so it does not scale with the
sample count.
