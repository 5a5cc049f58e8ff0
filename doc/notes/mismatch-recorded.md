# Recorded mismatch runs of the op bench

`make mismatch-recorded` runs the op bench outside CI with fixed seeds: 30 samples at ss_cold and
at ff_hot and 200 at tt, each into its own folder under build/recorded/. Each run is
`signoff sim signoff/sisbar.toml op --corner CORNER --samples N --out build/recorded/op_CORNER`.
The target fails if any of the three runs does. Every figure below is from the schematics with the
drawn array extracted, and was taken from the per-sample values that the runs leave. The samples
run at each corner's own temperature (ss_cold at -40 C, ff_hot at 85 C, tt at 27 C), as the
vref_sigma row does, so each corner contributes its process, passives, supply and temperature.

| Circuit | Corner | Samples | Mean of vref_v | Sigma of vref_v | Mean of vcm_v | Sigma of vcm_v | Three sigma of vcm_v plus offset from 1.65 V | Sigma of va_minus_vb_mv |
|---|---|---|---|---|---|---|---|---|
| folded-cascode op-amp | ss_cold | 30 | 1.00046 V | 8.82 mV | 1.6410 V | 15.80 mV | 56.4 mV | 0.54 mV |
| folded-cascode op-amp | ff_hot | 30 | 1.00003 V | 7.44 mV | 1.6447 V | 13.33 mV | 45.3 mV | 0.53 mV |
| folded-cascode op-amp | tt | 200 | 1.00231 V | 6.86 mV | 1.6497 V | 11.85 mV | 35.9 mV | 0.50 mV |
| two-stage op-amp (200/8 pair) | ss_cold | 30 | 1.00022 V | 6.96 mV | 1.6428 V | 9.71 mV | 36.3 mV | 0.63 mV |
| two-stage op-amp (200/8 pair) | ff_hot | 30 | 1.00122 V | 6.40 mV | 1.6479 V | 9.30 mV | 30.0 mV | 0.61 mV |
| two-stage op-amp (200/8 pair) | tt | 200 | 1.00254 V | 7.65 mV | 1.6510 V | 12.35 mV | 38.1 mV | 0.58 mV |

Each run met the specification's 12 mV on vref_v. With the folded-cascode op-amp the 30-sample
runs at ss_cold and ff_hot are over the plan's 8 mV and 40 mV figures, while the 200 samples at tt
are inside both. The runs share their seeds, and the first 30 draws of the present netlist are
unlucky for the mirror: at tt those 30 samples alone give 7.96 mV on vref_v and 14.28 mV on vcm_v,
against 6.86 and 11.85 mV over all 200. Thirty samples estimate a sigma to about 13 %. Scaled by
the same ratio, ss_cold would come to about 13 mV of VCM sigma and about 48 mV of three sigma plus
offset, which is inside func_cm's 50 mV half-window but outside the 40 mV that leaves it 20 % of
margin. VCM's sigma comes mostly from the op-amp offset and the mirror ratios ICM/IA and IA/IB
(the note on mismatch contributions), which the drawn mirror is meant to improve. Each mean lies
within about one standard error of the value without mismatch at the same temperature (1.6440 V at
ss_cold, -40 C, and 1.6468 V at ff_hot, 85 C, from
`signoff sim signoff/sisbar.toml op --corner ss_cold,ff_hot --samples 0 --at temp=-40,85`).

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
