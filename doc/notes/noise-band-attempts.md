# Output noise from 10 Hz to 100 kHz

The project row noise_band holds the output noise across the 200 pF reservoir to at most 60 uV rms
from 10 Hz to 100 kHz at every corner. The noise bench integrates ngspice's .noise about the DC
operating point, so every figure below is a small-signal estimate on transistors, with the drawn
array extracted. The row is missed by a factor of two to three and stands in `signoff/pending`.

## Circuit as built

`signoff sim signoff/sisbar.toml noise --corner tt,ss_cold,ff_hot,ss_low_rc,ff_high_rc --samples 0`
(run folder build/noise_5c) gives:

| Corner | vrms_band_uv | vrms_lf_uv | vn_1hz_nv | vn_1khz_nv | vn_100khz_nv |
|---|---|---|---|---|---|
| tt | 144.5 | 68.2 | 31780 | 1128 | 229.7 |
| ss_cold | 133.8 | 69.1 | 32207 | 1122 | 186.4 |
| ff_hot | 154.3 | 68.0 | 31654 | 1136 | 282.3 |
| ss_low_rc | 126.6 | 61.8 | 28770 | 1002 | 236.6 |
| ff_high_rc | 159.2 | 75.4 | 35130 | 1268 | 193.8 |

The shares of the band's noise power by block (share_*_pct) are:

| Block | tt | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| array pnp | 42.4 % | 49.3 % | 38.0 % | 46.2 % | 41.2 % |
| op-amp | 33.9 % | 27.1 % | 39.2 % | 30.5 % | 35.7 % |
| mirror | 12.0 % | 13.1 % | 10.6 % | 11.9 % | 12.0 % |
| array resistors | 11.2 % | 10.1 % | 11.7 % | 11.2 % | 10.6 % |
| output stage | 0.3 % | 0.3 % | 0.3 % | 0.2 % | 0.3 % |
| buffers | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % |

Q1 is the largest single source (28.3 % of the band at tt and 62 % of the 0.1-10 Hz noise, nearly
all of it flicker noise). Next come the op-amp's NMOS load and PMOS pair (9.5, 9.3, 7.5 and 7.5 % at tt) and the
mirror's IOUT and IB devices. The band's power is spread over frequency: 24 % lies below 1 kHz and
56 % above 10 kHz at tt, where the 5 pF across R2 and the core loop roll it off.

## Budget for the rebuilt op-amp

Everything except the op-amp gives 117 uV at tt (the band's 144.5 uV with the op-amp's 33.9 %
removed), and 105-128 uV over the corners. That alone is twice the 60 uV target, and Q1 alone
gives 77 uV at tt (74 uV of it flicker noise). So no op-amp meets noise_band in the present circuit. The array's
pnp noise, the mirror and the resistors must come down as well.

The op-amp's input noise reaches Vref through the gain from its input to the output, which
`make opamp-gain-recorded` measures with `benches/opamp_gain.sp` (run folder
build/recorded/opamp_gain). The gain is 9.62 at 1 Hz and 1 kHz, 9.53 at 10 kHz and 4.85 at 100 kHz
at tt (9.46 to 9.67 below 10 kHz over tt, ss_cold and ff_hot). The rev. 1 op-amp's 84 uV at the
output is therefore 10.6 uV rms at its input over the band, about 34 nV/rtHz if it were white.

For an input noise density of e_w (1 + f_c/f) in power, the output power is
e_w^2 (I_0 + f_c I_1), with I_0 the integral of |gain|^2 from 10 Hz to 100 kHz and I_1 that of
|gain|^2 / f. From the measured gain, I_0 = 6.03e6 Hz and I_1 = 800 at tt (5.44e6 and 784 at
ss_cold, 6.81e6 and 822 at ff_hot). The largest white density e_w that the op-amp may have is:

| Flicker corner f_c | Op-amp takes all of 60 uV, tt | ss_cold | ff_hot | Op-amp takes half the power (42.4 uV), tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 | 24.4 nV/rtHz | 25.7 | 23.0 | 17.3 nV/rtHz | 18.2 | 16.3 |
| 100 Hz | 24.3 | 25.5 | 22.9 | 17.2 | 18.1 | 16.2 |
| 1 kHz | 23.0 | 24.1 | 21.7 | 16.2 | 17.0 | 15.4 |
| 10 kHz | 16.0 | 16.5 | 15.5 | 11.3 | 11.6 | 10.9 |

The first half of the table is a bound that holds only if the rest of the circuit were silent. In
a split where the op-amp takes half the noise power, the new op-amp may have at most about
15 nV/rtHz white with a flicker corner of 1 kHz (about half the rev. 1 density), and the other
blocks must be brought from 117 uV down to 42 uV.

## Attempts

Each attempt changed `spice/sisbar_outstage.spice` alone and ran the noise, startup, loadstep, stab,
top and psrr benches at tt (`signoff sim signoff/sisbar.toml ... --corner tt --samples 0`). The
capacitors filter the core's current noise in R2 before the buffers. A filter pole low enough to
reach 60 uV would need about 1.6 nF across R2 (a 300 Hz pole), and R2 times that capacitance also
delays Vref's recovery from each test-mode disturbance. No attempt was kept.

| Attempt | noise_band | Cost | Run |
|---|---|---|---|
| Circuit as built (5 pF across R2, 2.9 pF from RN to VSS) | 144.5 uV | tmode_shift 0.027 mV, tmode_shift_hot_high 0.037 mV, pm_cm 79.1 deg, startup 0.005 %, load_settle 0.170 mV | build/base_tt, build/base_tt2 |
| 1. 20 pF across R2 (pole 24 kHz) | 116.0 uV | tmode_shift 2.45 mV and tmode_shift_hot_high 2.56 mV, both missed (limit 0.5 mV); startup 0.22 %, load_settle 0.206 mV | build/att1_tt |
| 2. 10 pF across R2 (pole 49 kHz) | 130.8 uV | tmode_shift 0.229 mV and tmode_shift_hot_high 0.349 mV, met but with most of their margin gone | build/att2_tt |
| 3. 10 pF from RP and from RN to VSS (RN's 2.9 pF enlarged) | 200.3 uV | pm_cm 56.4 deg, pm_bufp 62.2 deg, psrr_100k -6.4 dB: the caps to VSS peak the common-mode loop, and the density from 30 to 100 kHz rises to 530-620 nV/rtHz | build/att3_tt |

The best figure stays that of the circuit as built, 126.6-159.2 uV over the corners. Reaching
60 uV needs lower pnp flicker noise in the core (more emitter area or a different core current),
a quieter mirror and a quieter op-amp together, which the output stage cannot supply.

## With the folded-cascode op-amp

The rebuilt core op-amp (a folded cascode with long, strongly inverted sinks and load) took the
op-amp's share of the band from 34 % to 9-14 %. The run
`signoff sim signoff/sisbar.toml psrr noise --corner tt,ss_cold,ff_hot,ss_low_rc,ff_high_rc --samples 0`
(schematics with the drawn array extracted, run folder build/w_psrr_noise) gives:

| Corner | vrms_band_uv | vrms_lf_uv | array pnp | array resistors | mirror | op-amp |
|---|---|---|---|---|---|---|
| tt | 124.6 | 66.1 | 56.6 % | 15.1 % | 16.2 % | 11.6 % |
| ss_cold | 119.2 | 67.3 | 61.7 % | 12.7 % | 16.4 % | 8.7 % |
| ff_hot | 129.2 | 65.5 | 53.5 % | 16.6 % | 15.1 % | 14.2 % |
| ss_low_rc | 110.7 | 59.9 | 59.7 % | 14.5 % | 15.4 % | 10.1 % |
| ff_high_rc | 136.3 | 73.0 | 55.8 % | 14.5 % | 16.5 % | 12.5 % |

The output stage and the buffers stay below 0.6 % together. From 0.1 to 10 Hz the array's pnp give
96-97 %.

## Why the row is out of reach in this core

Q1's flicker noise is a base-current noise of power KF Ib^AF / f, with AF = 1.30 in the kit's
pnp_05v5 model. It appears as a voltage on VA, which the core treats as an op-amp offset and
passes to Vref with a gain near k R2/R1 (9.6 measured by `make opamp-gain-recorded`). Splitting
Q1 into N units at the same current scales that power by N^-0.3, so doubling Q1 (and Q2) would
take the pnp share down by only about 10 % in power. Without the pnp at all, the rest of the circuit
still gives about 82 uV at tt (the array's resistors and the mirror are about 15 % each). Meeting
60 uV therefore needs a different core (higher current density in fewer, larger resistors, or a
lower gain from VA to Vref), which is outside this revision. The row stays in `signoff/pending`
with its best figure, 136.3 uV at ff_high_rc (124.6 uV at tt).

A larger capacitor across R2 (8.2 pF in place of 5 pF), tried for the supply rejection at 3.0 V and
85 C, gave 117.5 uV at tt and 127.7 uV at ff_high_rc, but it cost tmode_shift its margin and was
not kept (the note on supply rejection at 3.0 V and 85 C).
