# Mismatch contributions to Vref and VCM

Vref is k IOUT/IA times R2/R3 times the bandgap voltage, and an op-amp offset Vos adds about
k (R2/R1) Vos, a gain near 9. VCM is ICM x Rcm, and ICM is a copy of the same core current, so the
op-amp offset moves VCM through the PTAT part of the current (Vos / Vt ln8 of about 43 % of it).
The op-amp dominated both sigmas. Its input pair went from 100/8 to 400/8 on each side (3200 um2),
in weak inversion, where the NMOS load's share through gm3/gm1 is smaller too. It was then halved
to 200/8 (1600 um2), as the last section explains, and that is the pair that is built.

## Figures from the sign-off command

Schematic, `signoff sim signoff/sisbar.toml op --corner tt --samples 30 -j 2` (the CI seeds).

| Figure | Before (9bb7072) | Now |
|---|---|---|
| sigma of vref_v | 10.06 mV | 7.10 mV |
| sigma of vcm_v | 16.2 mV | 11.4 mV |
| mean of vcm_v over the samples | not kept | 1.6510 V |
| three sigma of vcm_v plus its offset from 1.65 V | about 49 mV (three sigma alone) | 35.1 mV |
| sigma of va_minus_vb_mv | 0.95 mV | 0.59 mV |

## Share of each block, from runs

These come from a copy of the op bench deck on the schematics with the kit's mismatch switch on,
seeds 1 to 60, that also prints IA, IB, IOUT, ICM and both buffer offsets. Each share is the
least-squares slope of Vref (or of the VCM reference node) on that quantity times the quantity's
sigma. With 60 samples each share is good to about 10 %, and the shares do not add exactly because
the regressors are not independent.

| Contribution to sigma of Vref | Before | Now |
|---|---|---|
| Op-amp offset (sigma of VA - VB 0.79 mV before, 0.44 mV now) | 7.2 mV | 3.9 mV |
| IOUT/IA (0.36 %) | 3.2 mV | 3.2 mV |
| IA/IB (0.27 %) | 3.5 mV | 3.5 mV |
| bufp offset (0.29 mV, 0.27 mV) | 0.3 mV | 0.3 mV |
| bufn offset (0.40 mV, 0.34 mV) | 0.4 mV | 0.3 mV |
| Rest: R1, R2/R3 units, pnp | 1.7 mV | 1.7 mV |
| Total over these 60 samples | 7.8 mV | 5.2 mV |

| Contribution to sigma of the VCM reference (ICM x Rcm) | Before | Now |
|---|---|---|
| Op-amp offset | 10.8 mV | 5.0 mV |
| ICM/IA (0.33 %) | 4.1 mV | 4.3 mV |
| Rest: R1, R3, Rcm, pnp | 6.5 mV | 6.3 mV |
| Total over these 60 samples | 13.3 mV | 9.2 mV |

## Op-amp share, by hand

With the kit's coefficients (5 V PMOS 12 mV um, 5 V NMOS 8.2 mV um) and the tt operating point of
the psrr bench (gm1 and gm3 of XM1 and XM3):

| Part | Before | Now |
|---|---|---|
| Pair, sigma of the difference | 0.60 mV (100/8) | 0.30 mV (400/8) |
| NMOS load 4/20, 1.30 mV times gm3/gm1 | 0.37 mV (7.5 / 26 uS) | 0.32 mV (7.5 / 30 uS) |
| Op-amp, total | 0.70 mV | 0.44 mV |

The runs agree within their estimation error.

## What is left

The mirror shares (IOUT/IA and IA/IB) do not shrink with wider units. In strong inversion the
current mismatch of a unit at a given current goes as 1/L, and the 20/20 units already use the
longest length the 5 V PMOS model bins (20.2 um). Stacking units or degenerating them would cost
headroom that IOUT does not have at 3.0 V. The NMOS load's share also goes as 1/L, and its length
is at the same limit.

## Pair halved to 200/8

The 400/8 pair put about 4 pF of gate capacitance on each of VA and VB. When the tester made E2,
the core current then fell to 0.52 of its settled value at ss with low resistors (0.70 at tt), where
the 100/8 pair had held 0.84 and 0.97, and the core loop's margin at that corner was 54.8 deg. A
200/8 pair gave 0.67 and 0.87 and 63.0 deg, so it is the one built.

By hand, the 200/8 pair's difference is 0.42 mV, and with the load's 0.32 mV through gm3/gm1 the
op-amp comes to 0.53 mV. That gives about 4.7 mV of Vref sigma, and with the other shares above,
about 6.9 mV in all. The whole sign-off run (`signoff run signoff/sisbar.toml`, 30 samples at tt on
the schematics with the drawn array extracted, the CI seeds) gave:

| Figure | 200/8, as built |
|---|---|
| sigma of vref_v | 6.58 mV |
| sigma of va_minus_vb_mv | 0.62 mV |
| mean of vcm_v | 1.6494 V |
| sigma of vcm_v | 9.35 mV |
| three sigma of vcm_v plus its offset from 1.65 V | 28.7 mV |

These samples differ from the ones in the first table, because the drawn array replaced the
schematic's and the draws follow the netlist.

## Budget of the circuit as built

`make mismatch-budget-recorded` runs the op bench with 200 fixed-seed samples at tt (the recorded
run op_tt, schematics with the drawn array extracted, 200/8 pair) and `tools/mismatch_budget.py`
on its samples. Vref is exactly RP - RN plus the VREFP buffer's offset minus the VREFN buffer's, so
each buffer's share is the sigma of its own offset. The core's shares are the least-squares
coefficients of RP - RN on the op-amp offset and the two mirror ratios, fitted together, times each
quantity's sigma. VCM is handled in the same way around RM. The shares do not add in quadrature to
the total, because the op-amp offset and IA/IB are not independent across the samples.

| Contribution to sigma of Vref | Its sigma | Share |
|---|---|---|
| Op-amp offset VA - VB | 0.581 mV | 5.57 mV |
| IOUT/IA | 0.327 % | 3.38 mV |
| IA/IB | 0.279 % | 4.43 mV |
| VREFP buffer offset | 0.253 mV | 0.25 mV |
| VREFN buffer offset | 0.385 mV | 0.39 mV |
| Rest: R1, R2/R3 units, pnp and what the fit leaves | | 1.90 mV |
| Sigma of Vref over the 200 samples | | 7.65 mV |

| Contribution to sigma of VCM | Its sigma | Share |
|---|---|---|
| Op-amp offset VA - VB | 0.581 mV | 9.20 mV |
| ICM/IA | 0.33 % | 5.93 mV |
| IA/IB | 0.279 % | 7.60 mV |
| Mean of the buffer offsets | 0.232 mV | 0.23 mV |
| Rest: Rcm, CM amplifier, R1, R3, pnp and what the fit leaves | | 3.47 mV |
| Sigma of VCM over the 200 samples | | 12.35 mV |

The op-amp offset's sigma of 0.58 mV matches the 0.53 mV worked out by hand for the 200/8 pair
within the estimate's spread, and it is still the largest share of both sigmas.

## Revision 2 core amplifier

The folded cascode's pair is 400/4 (1600 um2 a side, as before) at 6.4 uA a side, and the pair runs
at about three times the folded branch's current, so the sinks and the load refer little to the
input. By hand the pair gives 0.42 mV, the two sinks (10/20 at 8.2 uA) 0.20 mV and the load (13/20)
0.09 mV, about 0.47 mV in all. The runs, on the schematics with the drawn array extracted, gave:

| Run | sigma of vref_v | sigma of va_minus_vb_mv | IA/IB | IOUT/IA |
|---|---|---|---|---|
| rev. 1, `op --corner tt --samples 30` on the commit before this amplifier | 6.58 mV | 0.61 mV | 0.277 % | 0.286 % |
| rev. 2, the same command (the CI seeds) | 7.96 mV | 0.53 mV | 0.433 % | 0.423 % |
| rev. 2, samples 31 to 80 of `--samples 80` | 7.29 mV | 0.52 mV | 0.290 % | 0.300 % |
| rev. 2, all 80 samples | 7.50 mV | 0.52 mV | 0.349 % | 0.367 % |

The op-amp's offset fell as planned, but the draws follow the netlist, and the first 30 draws of
this netlist give the mirror's matched units half as much again ratio mismatch as the next 50. The
units and their operating point are those of rev. 1 (Vsd 0.513 V, gds 0.14 uS at tt in both), so
the rise is in the draws and not in the circuit. vref_sigma in CI is therefore 7.96 mV, over the
7 mV design target and within the specification's 12 mV. A pair of 800/4 gave 7.28 mV over the same
30 seeds but cut pm_core to 59.5 deg at ss_low_rc with E2 observed, so it was not kept.

The recorded run `make mismatch-budget-recorded` on the circuit as built (200 samples at tt,
schematics with the drawn array extracted, run folder build/recorded/op_tt) gives a Vref sigma of
6.86 mV, inside the 7 mV target. Its shares are 4.74 mV from the op-amp offset (0.499 mV sigma),
5.27 mV from IA/IB (0.328 %), 3.89 mV from IOUT/IA (0.392 %), 0.26 and 0.43 mV from the buffers and
1.91 mV from the rest. The VCM sigma is 11.85 mV, and three sigma plus its offset from 1.65 V is
35.9 mV.

