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

## Revision 2: folded-cascode core amplifier

The core amplifier is now a single-stage folded cascode. VG is its only high-impedance node, and
its dominant pole is referred to VDD (the mirror's gate capacitance and a 20 pF MIM whose bottom
plate is on VDD), so the cause above is gone. The rejection at 100 kHz rose from 0.2 to 2.6 dB to
between 46 and 47 dB at the five corners, and the core loop no longer limits it.

### What limits it now

A copy of the psrr bench's deck with a zero-volt source in every branch at RP, RM and RN shows
where the ripple enters the R2 string. At ss_cold (3.0 V, -40 C), on the circuit of attempt 5
below, the currents per volt of VDD were:

| Into | From | 10 kHz | 100 kHz |
|---|---|---|---|
| RP | IOUT (the mirror) | 0.73 nA | 7.9 nA |
| RP | VREFP buffer input | 1.83 nA | 15.1 nA |
| RP | output stage | 0.38 nA | 20.2 nA |
| RN | VREFN buffer input | 1.38 nA | 13.2 nA |
| RN | output stage | 4.74 nA | 29.5 nA |

The terms are of similar size and of different phase, so they partly cancel, and taking one away
can lower the rejection (attempt 4). The VREFP buffer's term came from its VBN start-up feed XMK,
which leaves saturation at 3.0 V and puts supply ripple on VBN. The cascode source X1 follows VBN,
and the input pair's gate-drain overlap (0.41 pF at 700/4) carries it into RP. At 3.6 V the same
term was 0.48 nA at 10 kHz. At 3.0 V and 85 C the IOUT term leads (1.88 nA at 10 kHz with a large
in-phase part, 15.4 nA at 100 kHz at ff_hot), because IOUT's cascode sits close to the edge of
saturation there, as the note on IOUT's cascode headroom describes.

### Attempts

Each figure is the worst over the corners that the run covered, from the psrr bench on the
schematics with the drawn array extracted. "Crossings" is the worst of 3.0 and 3.6 V by -40 and
85 C at those corners.

| Attempt | Change | psrr_10k_db | psrr_100k_db | Crossings at 100 kHz | Run |
|---|---|---|---|---|---|
| 1 | first cut of the folded cascode, op-amp bias copied from its own output | 60.8 dB (tt) | 46.2 dB (tt) | 42.4 dB (tt, 85 C, 3.0 V) | `psrr --corner tt` |
| 2 | IOUT's cascode at 20/2 in two fingers, the same W/L with a quarter of the drain junction | 60.5 dB (ss_cold) | 46.9 dB (ss_cold) | psrr_dc 37.6 dB (ss_cold, -40 C, 3.6 V) | `psrr` at the five corners |
| 3 | IOUT's cascode back at 40/4, drawn as two fingers around one drain | 58.5 dB (ss_cold) | 44.7 dB (ss_cold) | 43.6 dB (tt, 85 C, 3.0 V) | `psrr --corner tt,ss_cold` |
| 4 | every matched cascode drawn as two fingers | 57.5 dB (ss_cold) | 43.7 dB (ss_cold) | 42.8 dB (tt, 85 C, 3.0 V) | `psrr --corner tt,ss_cold` |
| 5 | attempt 3, op-amp bias from the mirror, bufn tail at 60/2.5 in place of 120/5 | 59.2 dB (ss_cold) | 44.9 dB (ss_cold) | 42.9 dB (ff_hot, 85 C, 3.0 V) | the first confirming run, all benches at the five corners |
| 6 | attempt 5 with bufp's XMK at 1/16 in place of 2/8 | 61.0 dB (ff_high_rc) | 46.0 dB (ff_hot) | 43.3 dB (ff_hot, 85 C, 3.0 V) | `psrr` at the five corners |

Attempt 2 was dropped because the 20/2 cascode of IOUT gave a DC rejection of 37.6 dB at ss, 3.6 V
and -40 C (every cascode at 20/2 had given 47.5 dB at 100 kHz at tt alone), and attempt 4 because it
lowered the figures. Attempt 6 meets psrr_100k at every corner and psrr_10k, but missed
psrr_100k_crossing at 3.0 V and 85 C at all five corners (build/base_psrr), where IOUT's cascode
sits 0.15 V above its Vdsat. The note on supply rejection at 3.0 V and 85 C gives the cause.

### Attempts at 3.0 V and 85 C

Attempts 7 to 14 start from attempt 6. Attempt 7 was run with `signoff sim` at 3.0 V and 85 C at the
five corners. Attempts 8 to 13 are copies of the run.sp and cells.spice that the bench leaves at
ff_hot, 3.0 V and 85 C, with one device changed, and attempt 14 is the bench at all 20 points
(schematics with the drawn array extracted). Attempt 6 gives 70.4, 60.0 and 43.3 dB there.

| Attempt | Change | psrr_dc_db | psrr_10k_db | psrr_100k_db | Run |
|---|---|---|---|---|---|
| 7 | IOUT's cascode at 80/8 in two fingers, the same W/L | 70.0 dB (ss_low_rc) | 54.3 dB (ff_high_rc) | 38.9 dB (ff_hot) | build/a1 |
| 8 | Rc of 80 kOhm in place of 96 kOhm, so the cascodes get more of the headroom | 68.4 dB | 60.1 dB | 43.7 dB | build/probe/e_rc80 |
| 9 | Rc of 111 kOhm, so the units get more of it | 70.2 dB | 59.5 dB | 42.8 dB | build/probe/e_rc110 |
| 10 | 5 pF MIM from bufp's VBN to VSS | 70.4 dB | 60.0 dB | 42.4 dB | build/probe/e_vbncap |
| 11 | 2.9 pF MIM from RP to VSS | 70.4 dB | 59.3 dB | 44.9 dB | build/probe/e_rpvss |
| 12 | XCPN at 7 pF in place of 5 pF | 70.4 dB | 60.1 dB | 44.8 dB | build/probe/e_cpn7 |
| 13 | XCPN at 10 pF | 70.4 dB | 60.2 dB | 46.7 dB | build/probe/e_cpn10 |
| 14 | XCPN at 8.2 pF | 68.8 dB (ss_low_rc) | 58.6 dB (ff_high_rc) | 45.6 dB (ff_hot) | build/a7 |

Attempt 7 lowered XMO2's gds by only a quarter at its 0.31 V and doubled its drain junction on RP.
Attempts 8 and 9 move the same 0.26 V of margin between unit and cascode and barely change the
figures. Attempt 10 lowered the figure although it quiets VBN, because the terms into RP differ in
phase, as in attempt 4. Attempt 11 costs 0.7 dB at 10 kHz and misses. Attempt 13 was not taken
through the top bench. Attempt 14 is the smallest XCPN that meets the row, because the test-mode
shift grows with XCPN. Three further runs were diagnostic: without XMO2's drain junction the figure
was 44.4 dB, XCN at 5 pF alone gave 43.4 dB, and a 20 fF MIM from RN to VDD, meant to balance the
supply coupling of RP, gave 43.2 dB (build/probe/e_o2nojn, e_cn5 and e_rnvdd).

Attempt 14 met psrr_100k_crossing at all 20 points, and every row stayed met in the confirming
runs, but E1's test-mode shift rose from 0.077 to 0.414 mV at ff_high_rc and tmode_shift_hot_high to
0.422 mV (limit 0.5 mV). That leaves those locked rows 16-17 % of margin, below the 20 % that the
design keeps on every row it had met, so attempt 14 was not kept either. XCPN stays at 5 pF, and
psrr_100k_crossing stands in `signoff/pending` with attempt 6's 43.3 dB. Raising XCN
from 2.9 to 4.8 pF with it left that shift at 0.408 mV (run build/a8top, ff_high_rc and ss_cold).
Two more attempts split the capacitance between XCPN and a MIM from RP to VSS, to make RP's and
RN's capacitance to VSS alike. At ff_hot, 3.0 V and 85 C they met the row, but in a copy of the top
bench's run.sp at ff_high_rc they missed tmode_shift, so they were not kept:

| Attempt | Change | psrr_100k_db at ff_hot, 3.0 V, 85 C | tmode_shift at ff_high_rc | Run |
|---|---|---|---|---|
| 15 | XCPN at 6.6 pF and 2.9 pF from RP to VSS | 45.9 dB | 0.548 mV | build/probe/e_c2, top_c2 |
| 16 | XCPN at 8.2 pF and 2.9 pF from RP to VSS | 47.0 dB | 0.893 mV | build/probe/e_c3, top_c3 |
