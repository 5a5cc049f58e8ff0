# One-temperature trim over mismatch samples

The trim bench at tt with 10 fixed-seed mismatch samples (`signoff sim signoff/sisbar.toml trim
--corner tt --samples 10`, main at 582d8dc, schematic with the array extracted) gave a trimmed box
TC of 16.6-42.1 ppm/C, above 20 ppm/C in 7 samples and worse than the same sample untrimmed in 7.
The two-temperature procedure of the same bench gave 15.0-20.0 ppm/C in every sample. At the five
corners without mismatch the one-temperature code gives 16.8-19.4 ppm/C, so tc_trimmed is met and
only the row over the samples is missed.

| Sample | E1 - E2 (mV) | Untrimmed (ppm/C) | One-temperature code, TC | Two-temperature code, TC |
|---|---|---|---|---|
| none | 54.473 | 17.66 | 34, 17.42 | 33, 16.91 |
| 1 | 54.066 | 25.17 | 43, 34.72 | 25, 20.01 |
| 2 | 54.230 | 22.75 | 39, 16.97 | 40, 16.42 |
| 3 | 54.279 | 23.47 | 39, 29.52 | 25, 18.22 |
| 4 | 54.379 | 17.83 | 36, 16.61 | 35, 15.90 |
| 5 | 54.597 | 24.07 | 30, 26.19 | 42, 16.29 |
| 6 | 54.628 | 23.42 | 31, 24.10 | 42, 15.01 |
| 7 | 54.207 | 20.82 | 40, 27.26 | 28, 17.77 |
| 8 | 54.711 | 39.61 | 30, 42.14 | 57, 16.31 |
| 9 | 54.448 | 19.25 | 34, 17.64 | 37, 16.13 |
| 10 | 54.303 | 21.01 | 37, 24.96 | 27, 18.31 |

## Where the slope errors come from

Copies of a sample's untrimmed sweep deck were run with the kit's mismatch switched off inside one
block (the subcircuit parameter `mc_mm_switch=0`, which leaves every other device's draw as it
was; the shares add up to the whole error within 0.2 uV/C). Without mismatch the end-to-end slope
of Vref is -1.62 uV/C, and one code moves it by 1.43 uV/C.

| Share of the slope error (uV/C) | Sample 1 | Sample 8 |
|---|---|---|
| Whole error | +11.9 | -34.8 |
| sisbar_mirror | +18.9 | -15.8 |
| sisbar_opamp | -0.8 | -1.7 |
| sisbar_array, resistors | not run | -2.7 |
| sisbar_array, pnp | -6.2 with the resistors | -14.8 |

Two more decks at tt without mismatch put 1 mV more gate drive on single devices of the mirror:

| 1 mV more on | E1 | E1 - E2 | Vref | Code of the flattest slope | One-temperature code |
|---|---|---|---|---|---|
| IA's two units | +0.40 mV | +0.270 mV | +2.44 mV | +2.9 | -5.6 |
| IOUT's unit | 0 | 0 | +4.39 mV | +5.5 | 0 |

The mirror units run in strong inversion, where a threshold mismatch gives a current error in
proportion to gm/I, and gm/I falls with the mobility as the temperature rises (by roughly a
quarter from -40 to 85 C if the mobility goes as T^-1.5, an estimate that was not simulated). The ratio errors IOUT/IA
and IA/IB therefore drift with temperature. IOUT/IA's drift does not reach E1 or E2 at all.
IA/IB's does, but through the share of E1 - E2 that follows E1, which the procedure reads as a
larger proportional part and answers with a code in the wrong direction. In the kit's pnp model
the saturation current's mismatch also scales XTI (by five times the same draw). Q1 is one unit,
and its XTI error bends E1 - E2 over temperature, which R3/R1 multiplies by about 9.6. The
saturation current's share of the same draw is visible in E1 - E2 at 27 C, but with the opposite
sign to IA/IB's, so one reading cannot tell them apart.

Sample 1 has no code at all that gives 20 ppm/C: its flattest code (25, the two-temperature code)
gives 20.01 ppm/C, because its curvature is larger than the design's.

## Attempts

Attempts 2 and 3 were judged on the bench's own sweeps of each sample (reset code, the
one-temperature code and the two-temperature code), with Vref at other codes interpolated linearly
in the code. That interpolation gives 20.03 ppm/C for sample 1 at code 25, where the swept code
gave 20.01.

1. The one-temperature procedure as built: the code whose R3/R1 puts the slope's zero at the box
   optimum from E1 and E1 - E2 at 27 C with VG0 and ETA of the model's fit. Worst 42.1 ppm/C
   (sample 8), 7 of 10 samples above 20 ppm/C, mean 25.2 ppm/C (bench run above).
2. A mirror-aware reading. The difference of E1 - E2 from the design's 54.473 mV is taken as
   IA/IB's share, with the sensitivities of the table above. The procedure removes that share from
   both readings and adds the 2.9 codes a millivolt that the flattest slope moves. At the five
   corners E1 - E2 lies within 54.462-54.491 mV, so the correction leaves their codes alone.
   Worst 33.6 ppm/C (sample 8), 8 of 10 above 20 ppm/C, mean 21.9 ppm/C.
3. Attempt 2 with Vref at 27 C read as well (VREFP and VREFN are on TPIN). The part of Vref's
   difference from the design that IA/IB does not explain is taken as IOUT/IA, at 5.5 codes for
   4.39 mV. The op-amp offset moves Vref as much as IOUT/IA does and shows nowhere else, so the
   estimate is poor. Worst 33.6 ppm/C, 6 of 10 above 20 ppm/C.

For scale, the design's own flattest code (33) in every sample gives a worst of 38.4 ppm/C and a
mean of 22.9 ppm/C, about what the trim gives. A one-temperature reading of E1, E2 and Vref cannot
see the slope errors that set the spread, and in sample 1 no code reaches the row. The procedure
is kept as built. tc_trimmed_mismatch is a stretch row at its unchanged 20 ppm/C, and
tc_trimmed_mismatch_gate holds the figure reached (42.1 ppm/C) at 50 ppm/C. Where a part must
meet 20 ppm/C, the two-temperature procedure that the bench compares does so in 9 of the 10
samples (sample 1 at 20.01 ppm/C).
