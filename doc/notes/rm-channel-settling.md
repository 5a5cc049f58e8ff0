# Observing RM moved Vref by 30 mV

In the first run of the top bench, every channel met its rows except RM: TPIN was 11.6 mV from RM
and Vref 31.6 mV from its value with test mode off, 15 us after the make.

## Cause
TPIN arrives at the RM channel charged to VREFN, 0.5 V below RM, so the make draws about 5 pC out
of the R2 midpoint. The CM loop holds RM by lowering the sink current, so R2b carries IOUT less the
tester current and Vref drops by that current times R2b (about 0.2 V at first). The CM loop's sink
saturates in the first microseconds, and the loop was also under-damped with RM observed
(48 degrees). A larger series resistor ahead of RM only spreads the same charge over a longer time.

## Fix
The CM loop was damped (see the note on bufn and the CM loop), and the RM channel's settling window
in the tester protocol is 40 us. The top bench then gave an RM error of 1.1 uV on TPIN and a Vref
shift of 4 uV at tt; the worst channel over the three corners is 0.33 mV of shift (E2 at ss_cold).
A precharge of TPIN near 1.65 V before RM would shorten the window but needs a new switch and
controller state; it is not built.
