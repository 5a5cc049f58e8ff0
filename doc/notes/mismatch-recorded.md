# Recorded mismatch runs of the op bench

`make mismatch-recorded` runs the op bench outside CI with fixed seeds: 30 samples at ss_cold and
at ff_hot and 200 at tt, each into its own folder under build/recorded/. Each run is
`signoff sim signoff/sisbar.toml op --corner CORNER --samples N --out build/recorded/op_CORNER`.
The target fails if any of the three runs does. Every figure below is from the schematics with the
drawn array extracted, on the circuit with the 200/8 op-amp pair, and was taken from the
per-sample values that the runs leave. The op bench runs at 27 C, so each corner contributes its
process, passives and supply.

| Corner | Samples | Mean of vref_v | Sigma of vref_v | Mean of vcm_v | Sigma of vcm_v | Three sigma of vcm_v plus offset from 1.65 V | Sigma of va_minus_vb_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | 30 | 1.00022 V | 6.96 mV | 1.6428 V | 9.71 mV | 36.3 mV | 0.63 mV |
| ff_hot | 30 | 1.00122 V | 6.40 mV | 1.6479 V | 9.30 mV | 30.0 mV | 0.61 mV |
| tt | 200 | 1.00254 V | 7.65 mV | 1.6510 V | 12.35 mV | 38.1 mV | 0.58 mV |

Each run met the specification's 12 mV on vref_v, and the sigma of vref_v is within the plan's
8 mV at every corner. Three sigma of VCM plus its offset stays inside 40 mV, which leaves 20 % of
func_cm's 50 mV half-window, at every corner. The margin is least at tt over 200 samples (1.9 mV).
The 200 samples give a larger VCM sigma than CI's 30 at tt (9.35 mV). Thirty samples estimate a
sigma to about 13 %, so CI's figure sits about two of those below. At ss_cold the samples' mean of
vcm_v lies 13 mV below the value without mismatch (1.6555 V), and at ff_hot 3.8 mV above it
(1.6441 V). Neither shift is explained yet, and the one at ss_cold is seven times the standard
error of a 30-sample mean.
