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
sigma to about 13 %, so CI's figure sits about two of those below. The recorded runs put the samples at each corner's own temperature (ss_cold at -40 C, ff_hot at
85 C), as the vref_sigma row does, so each mean must be held against the value without mismatch at
that temperature.

## Mean of vcm_v at ss_cold and ff_hot

An earlier version of this note found the mean of vcm_v 13 mV low at ss_cold and 3.8 mV high at
ff_hot. Both shifts came from the comparison, not from the circuit: the means were held against the
value without mismatch at 27 C, while the samples ran at -40 C and 85 C. VCM is ICM times Rcm, and
it rises about 15 mV from -40 to 85 C. The runs below are on the circuit of the rev. 1 op-amp, on
the schematics with the drawn array extracted.

| Corner | vcm_v without mismatch at 27 C | at the samples' temperature | Mean of 30 samples | Difference | Standard error of the mean |
|---|---|---|---|---|---|
| ss_cold | 1.6555 V | 1.6449 V (-40 C) | 1.6428 V | -2.1 mV | 1.8 mV |
| ff_hot | 1.6441 V | 1.6496 V (85 C) | 1.6479 V | -1.7 mV | 1.7 mV |

The values without mismatch come from
`signoff sim signoff/sisbar.toml op --corner ss_cold,ff_hot --samples 0 --at temp=-40,27,85`, and
the means from the 30-sample runs of `make mismatch-recorded`. Each mean lies within about one
standard error of its own corner's value. A copy of the op bench that also printed the VCM
reference node, RM, ICM and the Vsd of ICM's source and cascode showed the same means on the
reference node (1.6434 V at ss_cold) and on RM (1.6424 V), so the shift does not arise in the CM
loop or the buffers. In every sample at ss_cold ICM's source kept a Vsd of 0.45 V or more against its
Vdsat of 0.30 V (without mismatch), its cascode 0.84 V or more against 0.11 V, and bufn's tail
0.35 V above its Vdsat. No
device sits at a headroom edge, so nothing was changed.
