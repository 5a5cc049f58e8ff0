# E2 moved Vref by 0.68 mV at 3.6 V and 85 C

With a 20 us settling window for E2, `signoff sim signoff/sisbar.toml top --corner ss_cold --at
vdd=3.6 --at temp=85` (schematic) gave tmode_shift_mv 0.68 mV on both E2 passes, against a limit of
0.5 mV. Every other channel stayed under 0.2 mV, and at ss_cold itself E2 gave 0.33 mV.

## Cause
The precharge leaves TPIN at VSS, so the make pulls about 5 pC out of the Q2 emitter. The op-amp
answers by raising the core current for about 2 us, and the extra output current charges the
capacitance on RP and RN. Vref rises by 170 mV at that crossing and then relaxes through R2 with a
time constant near 2 us, so it was still 0.5 mV high at the end of the window and falling. Once E2 was
released, Vref returned to within 0.2 mV of its value with test mode off, so the shift is a matter of
settling time. The start-up node K sits at 0.78 V there in steady state (the leak that limits supply
rejection at 3.6 V and 85 C), but it does not rise during E2. It falls to 0.17 V while the core
current is high and is back within 18 mV by the end of the window, so the start-up cell plays no part
in this shift.

## Fix
E2's settling window in the tester protocol is 30 us. The tester now also shifts its first word in at
50 us, once Vref has settled from power-up, so that the first E1 figures describe the channel change
alone. A precharge level just below the emitter voltage would shrink the disturbance itself, but it
needs a new switch and a reference level in the multiplexer.

The same command then gave tmode_shift_mv_e2 0.009 mV. The table gives the figures after the change
from `signoff sim signoff/sisbar.toml top --corner CORNER --samples 0`, which also runs each corner at
3.6 V and 85 C for the project row tmode_shift_hot_high (schematic). The worst channel at 3.6 V and
85 C on ss is now E1, which is still settling at the end of its own 20 us window.

| Where | E2 shift | E2 recovery to 0.5 mV | Worst channel shift |
|---|---|---|---|
| tt | 0.003 mV | 15.9 us | 0.013 mV (VREFP) |
| tt, 3.6 V, 85 C | 0.002 mV | 16.3 us | 0.033 mV (RM) |
| ss_cold | 0.003 mV | 19.1 us | 0.019 mV (VREFP) |
| ss, 3.6 V, 85 C | 0.009 mV | 20.5 us | 0.146 mV (E1) |
| ff_hot | 0.012 mV | 13.1 us | 0.059 mV (RM) |
