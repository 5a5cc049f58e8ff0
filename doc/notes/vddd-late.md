# Start-up with VDDD 100 us late

The plan review's case DR9 asks whether the test multiplexer stays open when VDD powers up long
before the 1.8 V logic supply. With VDDD absent, every select and its complement are low, so each
level shifter must resolve to off on its own. The startup bench covers VDDD ramping with VDD and
VDDD held at 0 V. This recorded run delays the VDDD ramp of the first case by 100 us, so that VDDD
arrives after the core has settled and the shifters see their inputs rise from a resolved state.

## Run

`make vddd-late-recorded`, which is `signoff sim signoff/sisbar.toml startup --corner
tt,ss_cold,ff_hot --samples 0 --at logic_delay=100e-6`, on the schematics with the drawn array
extracted, with the 200/8 op-amp pair and the doubled start-up kick. The tester holds TPIN at 1 V
through 1 kOhm, so a channel that closes shows as current.

| Corner | Settled Vref | err_pct from 50 us on | Largest TPIN current |
|---|---|---|---|
| tt | 1.0028 V | 0.0051 % | 5.6 pA |
| ss_cold | 1.0005 V | 0.0048 % | 6.1 pA |
| ff_hot | 1.0014 V | 0.0059 % | 131 pA |

The figures equal those of the case with VDDD absent within 1 pA, so no channel closes when VDDD
arrives late, and Vref is not disturbed by its arrival. Every row of the bench is met.
