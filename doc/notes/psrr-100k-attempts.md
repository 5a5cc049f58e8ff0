# Differential supply rejection at 100 kHz

The stretch row psrr_100k asks for 45 dB with 200 pF across the outputs. The circuit gives 0.6 to
4 dB at every corner and crossing, from
`signoff sim signoff/sisbar.toml psrr --corner tt,ss_cold,ff_hot --at vdd=3.0,3.6 --at temp=-40,85 -j 2`
(schematic). At the three corners alone the bench gives 1.36 dB (tt), 2.61 dB (ss_cold) and
0.69 dB (ff_hot).

## Cause

The Miller capacitor holds VG to N2, and N2 is the drain of the NMOS load, a node referenced to
VSS. Above the core loop's crossover (250 to 400 kHz) the loop gain at 100 kHz is only about 4, so
VDD ripple appears almost in full across the source and gate of every mirror PMOS and modulates
IOUT and ICM.

## Attempts

Each figure is the 100 kHz point of an AC run from VDD in a copy of the psrr bench deck at tt,
3.3 V, 27 C (schematic), against 1.39 dB for the circuit as committed in the same deck.

| Attempt | psrr_100k | DC slope of Vref | Note |
|---|---|---|---|
| 20 pF MIM from VG to VDD | 0.41 dB | 0.049 mV/V | the op-amp's output is about 15 kOhm at 100 kHz, so the capacitor moves VG by only a few percent of the ripple |
| 40 pF MIM from VG to VDD | -0.01 dB | 0.050 mV/V | same |
| Second stage into a diode-connected PMOS (100/20) in place of RL, so that VG sits a VSG below VDD | 2.92 dB | 0.049 mV/V | N2 still follows VG through the Miller capacitor, so VG follows VDD by about half |
| Compensation capacitor returned to VDD instead of VG | -1.34 dB | 0.082 mV/V | N2 then carries the ripple to M5's gate |

None was kept. The row needs an op-amp whose output stage is referenced to VDD all the way back to
the Miller node, for example a first stage with a PMOS load (an NMOS input pair cannot work at VA
of 0.6 V) or a folded stage whose output node sits on PMOS cascodes, or far more loop gain at
100 kHz. Either means a new core op-amp and a new stability pass.
