# Every ordered pair of test channels

The recorded run of channel pairs steps the tester through all 30 ordered pairs of the six channel
codes (E1, E2, VREFP, VREFN, RM and none) in one walk, with the settling windows of the protocol and
the precharge that the controller applies before E1 and E2. You run it with
`make channel-pairs-recorded`, which calls `signoff sim benches/recorded.toml channel_pairs --corner
CORNER --samples 0 --out build/recorded/channel_pairs_CORNER` for tt, ss_cold and ff_hot. It is kept
out of CI because each corner simulates 728 us of the whole circuit. The deck
(`benches/channel_pairs.sp`) is written by `tools/gen_tester.py --pairs`.

For each pair the run prints three figures. The core current ratio is the lowest current of core
branch A from the break before the second channel to the end of its window, divided by the current
with test mode off at the end of the run. The TPIN error is the mean difference between TPIN and the
selected node over the last microsecond of the window (none selects no node, so it has no TPIN
error). The Vref shift is the mean Vref over that microsecond against Vref with test mode off.

## Results

All figures are from the transistor-level schematics with the drawn array extracted, run once on
the circuit with the 200/8 op-amp pair and the doubled start-up kick. Every pair meets the
specification's 1 mV TPIN limit and 0.5 mV shift limit. No channel change takes the core current
below 0.86 of its settled value, against the half that the design review set as the bound. The
worst pair at each corner is:

| Corner | Lowest core current ratio | Largest TPIN error | Largest Vref shift |
|---|---|---|---|
| tt | 0.869 (RM to E2) | 1.7 uV (E2 to RM) | 0.035 mV (none to E1) |
| ss_cold | 0.883 (VREFN to E2) | 1.3 uV (none to E1) | 0.046 mV (none to E1) |
| ff_hot | 0.934 (RM to E2) | 19.6 uV (VREFP to RM) | 0.030 mV (VREFP to RM) |

The first run, with the 100/8 pair and the first start-up cell on the schematics, gave a lowest
ratio of 0.982 at tt. The larger pair puts more capacitance on VA and VB, so the make of E2 moves
the core further.

Every pair:

| From | To | tt ratio | tt TPIN (uV) | tt shift (mV) | ss_cold ratio | ss_cold TPIN (uV) | ss_cold shift (mV) | ff_hot ratio | ff_hot TPIN (uV) | ff_hot shift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| none | E1 | 0.998 | 0.8 | 0.035 | 0.998 | 1.3 | 0.046 | 0.998 | 0.4 | 0.030 |
| E1 | none | 1.000 | - | 0.025 | 1.000 | - | 0.018 | 1.000 | - | 0.030 |
| none | E2 | 0.869 | 0.4 | 0.016 | 0.883 | 0.5 | 0.011 | 0.934 | 0.1 | 0.026 |
| E2 | none | 1.000 | - | 0.017 | 1.000 | - | 0.014 | 1.000 | - | 0.018 |
| none | VREFP | 0.999 | 0.0 | 0.026 | 0.998 | 0.1 | 0.030 | 0.999 | 0.3 | 0.022 |
| VREFP | none | 1.000 | - | 0.012 | 1.000 | - | 0.009 | 1.000 | - | 0.014 |
| none | VREFN | 0.998 | 0.0 | 0.020 | 0.998 | 0.1 | 0.013 | 0.998 | 0.2 | 0.023 |
| VREFN | none | 1.000 | - | 0.010 | 1.000 | - | 0.008 | 1.000 | - | 0.011 |
| none | RM | 1.000 | 0.6 | 0.007 | 1.000 | 0.4 | 0.005 | 1.000 | 18.5 | 0.020 |
| RM | E1 | 0.998 | 0.8 | 0.008 | 0.998 | 1.2 | 0.025 | 0.997 | 0.4 | 0.001 |
| E1 | E2 | 0.869 | 0.4 | 0.004 | 0.883 | 0.5 | 0.002 | 0.934 | 0.1 | 0.012 |
| E2 | E1 | 0.998 | 0.8 | 0.006 | 0.998 | 1.2 | 0.024 | 0.998 | 0.4 | 0.003 |
| E1 | VREFP | 0.999 | 0.0 | 0.013 | 0.998 | 0.1 | 0.019 | 0.999 | 0.3 | 0.009 |
| VREFP | E1 | 0.998 | 0.8 | 0.006 | 0.998 | 1.2 | 0.024 | 0.997 | 0.4 | 0.004 |
| E1 | VREFN | 1.000 | 0.0 | 0.001 | 1.000 | 0.0 | 0.000 | 1.000 | 0.1 | 0.001 |
| VREFN | E1 | 0.998 | 0.8 | 0.005 | 0.998 | 1.2 | 0.023 | 0.997 | 0.4 | 0.004 |
| E1 | RM | 1.000 | 1.3 | 0.003 | 1.000 | 0.1 | 0.000 | 1.000 | 17.5 | 0.025 |
| RM | E2 | 0.869 | 0.4 | 0.001 | 0.883 | 0.5 | 0.001 | 0.934 | 0.1 | 0.009 |
| E2 | VREFP | 0.999 | 0.0 | 0.016 | 0.998 | 0.1 | 0.024 | 0.999 | 0.3 | 0.009 |
| VREFP | E2 | 0.869 | 0.4 | 0.001 | 0.883 | 0.5 | 0.001 | 0.934 | 0.1 | 0.008 |
| E2 | VREFN | 1.000 | 0.0 | 0.001 | 1.000 | 0.0 | 0.003 | 1.000 | 0.1 | 0.002 |
| VREFN | E2 | 0.869 | 0.4 | 0.000 | 0.883 | 0.5 | 0.001 | 0.934 | 0.1 | 0.008 |
| E2 | RM | 1.000 | 1.7 | 0.002 | 1.000 | 0.4 | 0.001 | 1.000 | 17.8 | 0.028 |
| RM | VREFP | 1.000 | 0.0 | 0.005 | 0.999 | 0.1 | 0.011 | 1.000 | 0.3 | 0.002 |
| VREFP | VREFN | 0.998 | 0.0 | 0.010 | 0.998 | 0.1 | 0.006 | 0.998 | 0.2 | 0.011 |
| VREFN | VREFP | 0.999 | 0.0 | 0.009 | 0.999 | 0.1 | 0.015 | 0.999 | 0.3 | 0.004 |
| VREFP | RM | 1.000 | 1.0 | 0.001 | 1.000 | 1.2 | 0.001 | 1.000 | 19.6 | 0.030 |
| RM | VREFN | 0.999 | 0.0 | 0.005 | 0.999 | 0.0 | 0.005 | 0.999 | 0.1 | 0.005 |
| VREFN | RM | 1.000 | 0.6 | 0.001 | 1.000 | 0.5 | 0.001 | 1.000 | 18.6 | 0.028 |
| RM | none | 1.000 | - | 0.001 | 1.000 | - | 0.004 | 1.000 | - | 0.000 |
